# ----------------------------------------------------------------------
# rostank_vco.tcl  drawn VCO core, switched bank and varactor
# ----------------------------------------------------------------------

# bias diode and its decoupling, as in the core schematic
set mr_w      4
set mr_nf     1
set cd_size   14

# tank trunks, bank pitch and bank bus positions
set trunk_x       7.2
set trunk_w       4.0
set bank_trunk_x  9.2
set bank_trunk_w  12.0
set strap_outer_x 12.2
set branch_x      25.5
set branch_w      12.0
set jog_h         10.0
set unit_dy       11.6
set unit_y0       6.0
set gate_bus_x    {-1.2 -0.4 0.4 1.2}
set bias_bus_x    {60.5 61.3 62.1 62.9}
set spine_x       59.3
set vreg_x        -64.5
set vmid_x        -65.5
set vss_x         -66.5
set top_y         241.5
set mn_y          224.0
set mp_y          232.2

source layout/draw.tcl

# top of a bank switch's ring to the vss spines, on metal1 below the
# capacitors; the ring's sides stay li, because the gate join runs there
proc tap_to_spines {name box} {
    lassign $box x1 y1 x2 y2
    hwire metal1 [expr {-$::spine_x}] $::spine_x [expr {$y2 - 0.265}] 0.23
    tied $name
}

# ----------------------------------------------------------------------
# Interdigitated cross-coupled pair with a dummy finger at each end
# ----------------------------------------------------------------------
# Units of two fingers share a drain; pattern gives each unit's device.
# Device A drains to tankp and device B to tankn; gates of A leave to the
# right and gates of B to the left on two buses each side.

proc pair {name kind w pattern x y pad strap source_w gate_a_x gate_b_x} {
    set units [string length $pattern]
    set nf [expr {2 * $units + 2}]
    set box [device $name $kind $x $y N w $w l 0.15 nf $nf guard 1 \
        viagl 100 viagr 100]
    set ring_left  [expr {[lindex $box 0] + 0.265}]
    set ring_right [expr {[lindex $box 2] - 0.265}]
    set half [expr {$w / 2.0}]
    tied $name

    # The source strap carries the rail and runs between the two drain
    # straps, so that tankp and tankn each lie beside it once
    set y_tankp  [expr {$y - $strap}]
    set y_source $y
    set y_tankn  [expr {$y + $strap}]
    # metal3 stops two columns in, 1.34 um clear of the coupling capacitors
    set strap_left  [column_x $x $nf 0.15 2]
    set strap_right [column_x $x $nf 0.15 [expr {$nf - 2}]]
    hwire metal2 $ring_left $ring_right $y_source $source_w
    hwire metal3 [expr {$strap_left - 0.3}] [expr {$strap_right + 0.3}] $y_source $source_w
    rect via2 $strap_left [expr {$y_source - 0.4}] $strap_right [expr {$y_source + 0.4}]
    hwire metal2 -$::trunk_x [column_x $x $nf 0.15 $nf] $y_tankp 1.1
    hwire metal2 [column_x $x $nf 0.15 0] $::trunk_x $y_tankn 1.1
    via via1 $ring_left $y_source
    via via1 $ring_right $y_source
    stack -$::trunk_x $y_tankp 2 5
    stack $::trunk_x $y_tankn 2 5
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [column_x $x $nf 0.15 $k]
        if {$k >= 2 && $k <= 2 * $units && $k % 2 == 0} {
            set unit [expr {($k - 2) / 2}]
            set ydrain [expr {[string index $pattern $unit] eq "A" ? $y_tankp : $y_tankn}]
            via_column $cx $ydrain
        } else {
            via_column $cx $y_source
        }
    }

    # dummy gates tied to their source columns
    set c0 [column_x $x $nf 0.15 0]
    set c1 [column_x $x $nf 0.15 1]
    rect metal1 [expr {$c0 - 0.115}] [expr {$y - $half - $pad - 0.115}] \
        [expr {$c1 + 0.115}] [expr {$y - $half + 0.1}]
    set c0 [column_x $x $nf 0.15 [expr {$nf - 1}]]
    set c1 [column_x $x $nf 0.15 $nf]
    rect metal1 [expr {$c0 - 0.115}] [expr {$y + $half - 0.1}] \
        [expr {$c1 + 0.115}] [expr {$y + $half + $pad + 0.115}]

    # gate buses, A nearer the device above and B nearer below, so that
    # each tank node sees its own gate bus as closely as the other's
    foreach side {1 -1} {
        set y_pad [expr {$y + $side * ($half + $pad)}]
        set near [expr {$y + $side * ($half + 0.9)}]
        set far  [expr {$y + $side * ($half + 1.6)}]
        if {$side > 0} {
            set y_a $near; set y_b $far
        } else {
            set y_a $far; set y_b $near
        }
        set a_left 1e9
        set b_right -1e9
        for {set unit 0} {$unit < $units} {incr unit} {
            # even fingers carry their gate contact on top, odd ones below
            set j [expr {$side > 0 ? 2 * $unit + 2 : 2 * $unit + 3}]
            set fx [finger_x $x $nf 0.15 $j]
            if {[string index $pattern $unit] eq "A"} {
                set y_bus $y_a
                set a_left [expr {min($a_left, $fx)}]
            } else {
                set y_bus $y_b
                set b_right [expr {max($b_right, $fx)}]
            }
            vwire metal1 $fx $y_pad $y_bus 0.2
            via via1 $fx $y_bus
        }
        hwire metal2 $a_left $gate_a_x $y_a 0.3
        hwire metal2 $gate_b_x $b_right $y_b 0.3
    }
}

# ----------------------------------------------------------------------
# Small bank drivers, one row per bit
# ----------------------------------------------------------------------
# Each device's drain and source drop on metal2 to metal3 tracks below the
# row, and its gate rises on metal1 to metal2 tracks above it.

proc driver_row {bit y0 gate_y} {
    # widths of the bank schematic, rising with the bit
    set scale [expr {$bit + 1}]
    set devices [list \
        [list mdp${bit}a sky130_fd_pr__pfet_01v8      2                  codeb$bit vreg  code$bit] \
        [list mdp${bit}b sky130_fd_pr__pfet_01v8      [expr {2*$scale}]  gate$bit  vreg  codeb$bit] \
        [list mbp$bit    sky130_fd_pr__pfet_01v8      [expr {4*$scale}]  bias$bit  vmid  gate$bit] \
        [list mdn${bit}a sky130_fd_pr__nfet_01v8      1                  codeb$bit vss   code$bit] \
        [list mdn${bit}b sky130_fd_pr__nfet_01v8      $scale             gate$bit  vss   codeb$bit] \
        [list mbh$bit    sky130_fd_pr__nfet_01v8_lvt  [expr {2*$scale}]  vmid      bias$bit codeb$bit] \
        [list mbl$bit    sky130_fd_pr__nfet_01v8_lvt  [expr {2*$scale}]  bias$bit  vss   gate$bit]]

    # track heights: sources and drains below, gates above
    set low {vss vreg vmid bias gate codeb}
    foreach net $low { dict set track $net [expr {$y0 - 1.5 - 0.85 * [lsearch $low $net]}] }
    set high [list code$bit codeb$bit gate$bit]
    foreach net $high { dict set track_up $net [expr {$gate_y - 1.2 + 0.6 * [lsearch $high $net]}] }
    set left 1e9
    set wells {}

    set x -68.5
    foreach dev $devices {
        lassign $dev name kind w drain source gate
        set cy [expr {$y0 + $w / 2.0}]
        set pad [expr {[string match *pfet* $kind] ? 0.32 : 0.275}]
        # n-well rings to vreg, p-tap rings to vss
        set box [device $name $kind $x $cy N w $w l 0.15 nf 1 viagl 100]
        set ring_x [expr {[lindex $box 0] + 0.265}]
        set ring_net [expr {[string match *pfet* $kind] ? "vreg" : "vss"}]
        via via1 $ring_x [expr {$y0 + 0.3}]
        vwire metal2 $ring_x [dict get $track $ring_net] [expr {$y0 + 0.3}] 0.2
        via via2 $ring_x [dict get $track $ring_net]
        tied $name
        foreach k {0 1} net [list $drain $source] {
            set net [regsub {[0-9]$} $net {}]
            set cx [column_x $x 1 0.15 $k]
            via via1 $cx [expr {$y0 + 0.3}]
            vwire metal2 $cx [dict get $track $net] [expr {$y0 + 0.3}] 0.2
            via via2 $cx [dict get $track $net]
        }
        # the unused lower gate contact needs metal1 area
        rect metal1 [expr {$x - 0.145}] [expr {$y0 - $pad - 0.3}] \
            [expr {$x + 0.145}] [expr {$y0 - $pad + 0.115}]
        if {[string match *pfet* $kind]} {
            lappend wells $box
        }
        set y_gate [dict get $track_up $gate]
        vwire metal1 $x [expr {$y0 + $w + $pad}] $y_gate 0.2
        via via1 $x $y_gate
        set left [expr {min($left, $x)}]
        set x [expr {$x - ([string match mdp*b $name] || [string match mbp* $name] ? 3.6 : 2.6)}]
    }

    # one well under the row's pfets
    well_over $wells
    set left [expr {$left - 1.6}]

    # tracks to the supply buses, the bias buses and the joins
    foreach net $low { hwire metal3 [expr {$left - 1.0}] -68.0 [dict get $track $net] 0.3 }
    hwire metal3 -68.0 $::vss_x  [dict get $track vss]  0.3
    hwire metal3 -68.0 $::vreg_x [dict get $track vreg] 0.3
    hwire metal3 -68.0 $::vmid_x [dict get $track vmid] 0.3
    via via3 $::vss_x  [dict get $track vss]
    via via3 $::vreg_x [dict get $track vreg]
    via via3 $::vmid_x [dict get $track vmid]
    set y_bias [dict get $track bias]
    hwire metal3 -68.0 -63.8 $y_bias 0.3
    via via2 -63.8 $y_bias
    set bus_x [expr {-[lindex $::bias_bus_x $bit]}]
    hwire metal2 -63.8 $bus_x $y_bias 0.3
    via via2 $bus_x $y_bias

    # codeb and gate rise to their gate tracks at the row's left end
    foreach net [list codeb gate] offset {0 0.8} {
        set jx [expr {$left - $offset}]
        set y_low [dict get $track $net]
        set y_high [dict get $track_up $net$bit]
        hwire metal3 $jx [expr {$left - 1.0}] $y_low 0.3
        via via3 $jx $y_low
        vwire metal4 $jx $y_low $y_high 0.3
        stack $jx $y_high 2 4
    }
    foreach net $high {
        hwire metal2 [expr {$left - 3.6}] -68.3 [dict get $track_up $net] 0.3
    }
    hwire metal2 $left [lindex $::gate_bus_x $bit] $gate_y 0.3
    via via2 [lindex $::gate_bus_x $bit] $gate_y
    label_port code$bit metal2 [expr {$left - 3.4}] [dict get $track_up code$bit]
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

load rostank_vco -silent
units internal
snap internal
box values 0 0 0 0

# ----------------------------------------------------------------------
# Switched bank
# ----------------------------------------------------------------------
# Position p = 1..15 along the axis holds a unit of bit 3 - (trailing
# zeros of p), so each bit's units sit symmetrically about the centre.

set count {0 0 0 0}
for {set i 0} {$i < 15} {incr i} {
    set p [expr {$i + 1}]
    set zeros 0
    while {$p % 2 == 0} { set p [expr {$p / 2}]; incr zeros }
    set bit [expr {3 - $zeros}]
    set n [lindex $count $bit]
    lset count $bit [expr {$n + 1}]
    set y [expr {$unit_y0 + $i * $unit_dy}]
    lappend unit_y $y

    # switch between the two unit capacitors
    # Every other unit of a bit takes its three outer strips on the tankn
    # side, so that both tank nodes carry the same switch diffusion
    set box [device xms$bit$n sky130_fd_pr__nfet_01v8_lvt 0 $y N w 9 l 0.15 nf 4 \
        viagt 100]   ;# XMS: W 36 nf 4
    set outer [expr {$n % 2 ? -1.5 : 1.5}]
    foreach k {0 2 4} { via via1 [column_x 0 4 0.15 $k] [expr {$y + $outer}] }
    foreach k {1 3}   { via via1 [column_x 0 4 0.15 $k] [expr {$y - $outer}] }
    tap_to_spines xms$bit$n $box
    rect metal2 -2.5 [expr {$y + 1.0}] 1.1 [expr {$y + 2.0}]
    rect metal2 -1.1 [expr {$y - 2.0}] 2.5 [expr {$y - 1.0}]

    # via2 keeps clear of the capacitor, on a widened bottom plate
    foreach side {-1 1} {
        set yv [expr {$y - $side * 1.5}]
        via via2 [expr {$side * 2.3}] $yv
        rect metal3 [expr {$side * 1.95}] [expr {$yv - 0.25}] [expr {$side * 2.75}] [expr {$yv + 0.25}]
    }

    # gate contacts alternate top and bottom, joined on the right
    rect metal1 -1.4 [expr {$y + 4.66}] 1.6 [expr {$y + 4.89}]
    rect metal1 -0.87 [expr {$y - 4.89}] 1.6 [expr {$y - 4.66}]
    rect metal1 1.4 [expr {$y - 4.89}] 1.6 [expr {$y + 4.89}]
    stack [lindex $gate_bus_x $bit] [expr {$y + 4.85}] 1 3

    # mirrored unit capacitors, top plates on the tank
    mim xcp$bit$n -7.93 $y 8.8 FLIP   ;# unit capacitor, 8.8 um square
    mim xcn$bit$n  7.93 $y 8.8 N
    foreach side {-1 1} { top_tongue [expr {$side * $trunk_x}] [expr {$y + 4.4}] 1 }

    # bias resistors from each bottom plate to the bit's bias buses
    foreach side {-1 1} name [list xrp$bit$n xrn$bit$n] {
        poly_res $name 0.35 40 [expr {$side * 36.77}] $y R90   ;# XRP, XRN: 0.35 x 40
        set inner [expr {$side * 15.77}]
        set outer [expr {$side * 57.77}]
        stack $inner $y 1 3
        hwire metal3 $inner [expr {$side * 13.1}] $y 0.4
        via via1 $outer $y
        set bus [expr {$side * [lindex $bias_bus_x $bit]}]
        hwire metal2 $outer $bus $y 0.3
        via via2 $bus $y
    }
}

# bit buses along the bank
set bank_low [lindex $unit_y 0]
set bank_high [lindex $unit_y end]
foreach x $gate_bus_x {
    vwire metal3 $x [expr {$bank_low + 4.55}] [expr {$bank_high + 5.15}] 0.3
}
foreach x $bias_bus_x k {0 1 2 3} {
    set y_join [expr {-1.0 - 0.6 * $k}]
    foreach side {-1 1} {
        vwire metal3 [expr {$side * $x}] [expr {$y_join - 0.15}] [expr {$bank_high + 0.3}] 0.3
        via via2 [expr {$side * $x}] $y_join
    }
    hwire metal2 -$x $x $y_join 0.3
}

# drivers beside a unit of their own bit
foreach bit {0 1 2 3} unit {7 11 5 2} {
    set gate_y [expr {[lindex $unit_y $unit] + $unit_dy / 2.0}]
    set tallest [expr {4 * ($bit + 1)}]
    set y0 [expr {$gate_y - 1.2 - 0.4 - $tallest - 1.0}]
    driver_row $bit $y0 $gate_y
}

# ----------------------------------------------------------------------
# Driver bias divider
# ----------------------------------------------------------------------

poly_res xrtop 1.41 16.9 -40 -5.5 R90   ;# 1.41 x 16.9
poly_res xrbot 1.41 15.7 -40 -9.2 R90   ;# 1.41 x 15.7
mim xcmid -40 -17 10 N                  ;# 10 um square
lassign [res_ends 16.9 -40 -5.5 R90] vmid_a_x - vreg_a_x -
lassign [res_ends 15.7 -40 -9.2 R90] vmid_b_x - vss_b_x -
via via1 $vmid_a_x -5.5
via via1 $vmid_b_x -9.2
vwire metal2 $vmid_b_x -9.36 -5.34 0.32
hwire metal2 $vmid_x [expr {$vmid_b_x + 0.16}] -5.5 0.32
stack $vmid_x -5.5 2 4
stack $vreg_a_x -5.5 1 3
hwire metal3 $vreg_a_x $vreg_x -5.5 0.3
via via3 $vreg_x -5.5
stack $vss_b_x -9.2 1 3
hwire metal3 $vss_b_x $vss_x -9.2 0.3
via via3 $vss_x -9.2
vwire metal3 -36.0 -12.0 -9.2 0.4
hwire metal4 $vmid_x [mim_top_x -40 N] -17 0.6

# ----------------------------------------------------------------------
# Varactor
# ----------------------------------------------------------------------

set var_y 195.7
mim xcvp -19.53 $var_y 32 FLIP   ;# coupling capacitor, 32 um square
mim xcvn  19.53 $var_y 32 N
foreach side {-1 1} {
    top_tongue [expr {$side * $trunk_x}] [expr {$var_y + 16.0}] 1
    top_tongue [expr {$side * $trunk_x}] [expr {$var_y - 16.0}] -1
}

# varactor devices above their coupling capacitors, tune on one strap
set mv_y 216.2
foreach side {-1 1} name {xmvp xmvn} {
    set mx [expr {$side * 13.0}]
    set box [device $name sky130_fd_pr__nfet_01v8_lvt $mx $mv_y N w 5 l 0.5 nf 24 \
        viagl 100 viagr 100]   ;# W 120 nf 24
    set ring_x [expr {$side < 0 ? [lindex $box 0] + 0.265 : [lindex $box 2] - 0.265}]
    vwire metal1 $ring_x $mv_y $mn_y 0.3
    via via1 $ring_x $mn_y
    tied $name
    for {set k 0} {$k <= 24} {incr k} { via via1 [column_x $mx 24 0.5 $k] $mv_y }
    set first [finger_x $mx 24 0.5 1]
    set last [finger_x $mx 24 0.5 24]
    rect metal1 [expr {$first - 0.46}] [expr {$mv_y - 3.2}] \
        [expr {$last + 0.46}] [expr {$mv_y - 2.66}]
    for {set j 2} {$j <= 24} {incr j 4} {
        set fx [finger_x $mx 24 0.5 $j]
        stack $fx [expr {$mv_y - 2.9}] 1 3
        vwire metal3 $fx [expr {$var_y + 16.05}] [expr {$mv_y - 2.9}] 0.4
    }
}
hwire metal2 -88.5 23.5 $mv_y 1.0
label_port vtune metal2 -88.0 $mv_y

# gate bias resistors and their divider
set vgate_y 178.5
foreach side {-1 1} name {xrvp xrvn} {
    set rx [expr {$side * 1.3}]
    poly_res $name 0.35 2 $rx 185 N   ;# XRVP, XRVN: 0.35 x 2
    stack $rx 187 1 3
    hwire metal3 $rx [expr {$side * 2.7}] 187 0.5
    via via1 $rx 183
    vwire metal2 $rx $vgate_y 183 0.3
}
poly_res xrgt 1.41 6 -43 183 N      ;# 1.41 x 6
poly_res xrgb 1.41 33.6 -39 196 N   ;# 1.41 x 33.6
mim xcg -51 185 10 N                ;# 10 um square
via via1 -43 179
vwire metal2 -43 $vgate_y 179 0.3
via via1 -39 178.2
via via1 -43 187
hwire metal2 -43 $vreg_x 187 0.3
stack $vreg_x 187 2 4
via via1 -39 213.8
hwire metal2 -39 $vss_x 213.8 0.3
stack $vss_x 213.8 2 4
set cg_top [mim_top_x -51 N]
vwire metal4 $cg_top [expr {$vgate_y - 0.5}] 180.5 0.6
stack $cg_top [expr {$vgate_y - 0.3}] 2 4
hwire metal2 $cg_top 1.3 $vgate_y 0.4
hwire metal3 -56.0 $vss_x 185 0.4
via via3 $vss_x 185

# ----------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------

# XMN1 and XMN2 are W 40 nf 10 each: ten units of two 4 um fingers
pair xmn sky130_fd_pr__nfet_01v8_lvt 4 ABBABAABBA 0 $mn_y 0.275 1.3 1.2 8.45 -8.45

# XMP1 and XMP2 are W 80 nf 16 each: sixteen units of two 5 um fingers
pair xmp sky130_fd_pr__pfet_01v8 5 ABBAABBAABBAABBA 0 $mp_y 0.32 1.6 1.3 \
    $trunk_x -$trunk_x
foreach y_bus [list [expr {$mp_y - 3.4}] [expr {$mp_y + 4.1}]] {
    stack -$trunk_x $y_bus 2 5
}
foreach y_bus [list [expr {$mp_y - 4.1}] [expr {$mp_y + 3.4}]] {
    stack $trunk_x $y_bus 2 5
}

# coupling capacitors, gates of the nfet pair on their bottom plates
mim xccp -16.6 227.5 14 FLIP   ;# coupling capacitor, 14 um square
mim xccn  16.6 227.5 14 N
foreach side {-1 1} {
    foreach y_bus [list [expr {$mn_y - 3.6}] [expr {$mn_y + 3.6}] \
                        [expr {$mn_y - 2.9}] [expr {$mn_y + 2.9}]] {
        if {($side < 0) == (abs($y_bus - $mn_y) > 3.0) == ($y_bus > $mn_y)} {
            via via2 [expr {$side * 8.45}] $y_bus
            rect metal3 [expr {$side * 8.2}] [expr {$y_bus - 0.25}] \
                [expr {$side * 8.9}] [expr {$y_bus + 0.25}]
        }
    }
    set top [mim_top_x [expr {$side * 16.6}] [expr {$side < 0 ? "FLIP" : "N"}]]
    set y_via [top_tongue $top [expr {227.5 + 7.0}] 1]
    rect metal5 [expr {$side * 5.2}] [expr {$y_via - 0.8}] \
        [expr {$top + $side * 1.7}] [expr {$y_via + 0.8}]
}

# gate bias resistors to ibias
set ibias_y 240.0
foreach side {-1 1} name {xrbp xrbn} {
    poly_res $name 0.35 40 [expr {$side * 48.1}] 222.0 R90   ;# XRBP, XRBN: 0.35 x 40
    set inner [expr {$side * 27.1}]
    set outer [expr {$side * 69.1}]
    stack $inner 222.0 1 3
    hwire metal3 $inner [expr {$side * 24.4}] 222.0 0.4
    stack $outer 222.0 1 3
    vwire metal3 $outer 222.0 $ibias_y 0.3
    via via2 $outer $ibias_y
}
hwire metal2 -69.1 72.0 $ibias_y 0.4
label_port ibias metal2 71.5 $ibias_y

# ----------------------------------------------------------------------
# Supply rails
# ----------------------------------------------------------------------
# Sized for 4 mA with an electromigration margin of 2, so for 8 mA, from
# the average current limits at Tj 90 C and the sheet and via resistances
# in the kit's technology LEF (sky130_fd_sc_hd__nom.tlef):
#   metal3, metal4   6.8 mA/um    0.047 Ohm/sq
#   via1             0.29 mA      4.5 Ohm a cut
#   via2, via3       0.48 mA      3.41 Ohm a cut
# Both rails leave the top edge between the tank trunks, a few microns
# from the pairs. Drops are at 4 mA. A strap fed at one end and loaded
# evenly drops I R / 2.
#
# vreg, to the pfet pair's 19 source columns
#   metal4 rail    5.6 x 11.3 um, 2.0 sq     0.095 Ohm  0.38 mV  38 mA limit
#   via3 array     26 cuts                   0.131 Ohm  0.52 mV  12.5 mA limit
#   metal3 strap   1.3 x 7.9 um beyond the rail, 6.1 sq, 0.286 Ohm,
#                  2.1 mA at its root        0.30 mV             8.8 mA limit
#   via2 array     72 cuts                   0.047 Ohm  0.19 mV  34 mA limit
#   via1           3 cuts a column, 0.25 mA a column    0.38 mV  0.87 mA limit
#   total                                               1.8 mV
#   worst margin   via1, 3.5
#
# vss, from the nfet pair's 13 source columns
#   metal4 rail    5.6 x 19.5 um, 3.5 sq     0.164 Ohm  0.65 mV  38 mA limit
#   via3 array     26 cuts                   0.131 Ohm  0.52 mV  12.5 mA limit
#   metal3 strap   1.2 x 5.0 um beyond the rail, 4.2 sq, 0.196 Ohm,
#                  2.2 mA at its root        0.22 mV             8.2 mA limit
#   via2 array     42 cuts                   0.081 Ohm  0.32 mV  20 mA limit
#   via1           3 cuts a column, 0.4 mA a column     0.60 mV  0.87 mA limit
#   total                                               2.3 mV
#   worst margin   via1, 2.2
# The drain columns carry the same current through three cuts each.
set rail_w    5.6
set vreg_rail -3.2
set vss_rail   3.2

# Both rails run down over both pairs, so that each pair's drain straps
# see the same metal4 above them
vwire metal4 $vreg_rail [expr {$mn_y - 2.0}] $top_y $rail_w
rect via3 [expr {$vreg_rail - 2.6}] [expr {$mp_y - 0.45}] \
    [expr {$vreg_rail + 2.6}] [expr {$mp_y + 0.45}]
vwire metal4 $vss_rail [expr {$mn_y - 2.0}] $top_y $rail_w
rect metal3 [expr {$vss_rail - 2.8}] [expr {$mn_y - 0.6}] \
    [expr {$vss_rail + 2.8}] [expr {$mn_y + 0.6}]
rect via3 [expr {$vss_rail - 2.6}] [expr {$mn_y - 0.4}] \
    [expr {$vss_rail + 2.6}] [expr {$mn_y + 0.4}]

# vreg to the bank's and varactor's buses and the decoupling gates
set tie_y 239.0
hwire metal3 $vreg_x 46.0 $tie_y 0.5
via via3 $vreg_x $tie_y
rect metal4 [expr {$vreg_rail - 2.8}] [expr {$tie_y - 0.25}] \
    [expr {$vreg_rail + 2.8}] [expr {$tie_y + 0.25}]
rect via3 [expr {$vreg_rail - 2.6}] [expr {$tie_y - 0.16}] \
    [expr {$vreg_rail + 2.6}] [expr {$tie_y + 0.16}]
hwire metal2 $vss_x 66.5 $mn_y 0.6
stack $vss_x $mn_y 2 4

# ----------------------------------------------------------------------
# Decoupling
# ----------------------------------------------------------------------
# Two nfet_01v8 MOS capacitors beside the pairs, gates on vreg and
# channels on vss, 2.64 pF together at tt and 1.45 V, so that the core's
# ripple at twice the tank frequency closes here and not through the
# regulator.

set dc_y 231.5
set dc_w 6
set dc_l 4
set dc_nf 7
foreach side {-1 1} name {xmcd1 xmcd2} {
    set dx [expr {$side * 44.0}]
    set box [device $name sky130_fd_pr__nfet_01v8 $dx $dc_y N w $dc_w l $dc_l \
        nf $dc_nf viagl 100 viagr 100]   ;# MCD1, MCD2: W 42 L 4 nf 7
    set ring_left  [expr {[lindex $box 0] + 0.265}]
    set ring_right [expr {[lindex $box 2] - 0.265}]

    # channel ends and ring on metal3 to vss
    hwire metal3 $ring_left $ring_right $dc_y 0.6
    for {set k 0} {$k <= $dc_nf} {incr k} { stack [column_x $dx $dc_nf $dc_l $k] $dc_y 1 3 }
    stack $ring_left $dc_y 1 3
    stack $ring_right $dc_y 1 3
    vwire metal3 $dx [expr {$mn_y - 0.25}] $dc_y 0.6
    via via2 $dx $mn_y
    tied $name

    # gate contacts of both rows joined, then up to the vreg tie
    set first [finger_x $dx $dc_nf $dc_l 1]
    set last  [finger_x $dx $dc_nf $dc_l $dc_nf]
    set y_top [expr {$dc_y + $dc_w / 2.0 + 0.275}]
    set y_bot [expr {$dc_y - $dc_w / 2.0 - 0.275}]
    foreach y_row [list $y_top $y_bot] {
        rect metal1 [expr {$first - 0.3}] [expr {$y_row - 0.115}] \
            [expr {$last + 0.3}] [expr {$y_row + 0.115}]
    }
    for {set j 1} {$j <= $dc_nf} {incr j} {
        set fx [finger_x $dx $dc_nf $dc_l $j]
        via via1 $fx $y_top
        via via1 $fx $y_bot
        vwire metal2 $fx $y_bot $y_top 0.3
    }
    set fx [finger_x $dx $dc_nf $dc_l [expr {$side < 0 ? 4 : 3}]]
    vwire metal2 $fx $y_top $tie_y 0.3
    via via2 $fx $tie_y
}

# bias diode: even columns to ibias above, odd columns to vss below
set mr_x 66.0
set mr_y 232.0
set box [device xmr sky130_fd_pr__nfet_01v8_lvt $mr_x $mr_y N w $mr_w l 0.15 nf $mr_nf \
    viagl 100]
set ring_x [expr {[lindex $box 0] + 0.265}]
vwire metal1 $ring_x $mn_y $mr_y 0.3
via via1 $ring_x $mn_y
tied xmr
set offset [expr {$mr_w < 1.0 ? 0.0 : $mr_w / 4.0}]
for {set k 0} {$k <= $mr_nf} {incr k} {
    set cx [column_x $mr_x $mr_nf 0.15 $k]
    if {$k % 2 == 0} {
        set yv [expr {$mr_y + $offset}]
        via via1 $cx $yv
        vwire metal2 $cx $yv $ibias_y 0.2
    } else {
        set yv [expr {$mr_y - $offset}]
        via via1 $cx $yv
        vwire metal2 $cx $mn_y $yv 0.2
    }
}

# gate contacts on both sides, joined right of the device
set first [finger_x $mr_x $mr_nf 0.15 1]
set join [expr {[column_x $mr_x $mr_nf 0.15 $mr_nf] + 0.45}]
foreach side {1 -1} {
    set y_pad [expr {$mr_y + $side * ($mr_w / 2.0 + 0.275)}]
    rect metal1 [expr {$first - 0.145}] [expr {$y_pad - 0.115}] \
        [expr {$join + 0.1}] [expr {$y_pad + 0.115}]
}
vwire metal1 $join [expr {$mr_y - $mr_w / 2.0 - 0.39}] [expr {$mr_y + $mr_w / 2.0 + 0.39}] 0.2
vwire metal1 $first [expr {$mr_y + $mr_w / 2.0 + 0.275}] $ibias_y 0.2
via via1 $first $ibias_y

# decoupling capacitor kept 1.34 um clear of the varactor capacitor
set cd_x [expr {38.0 + 0.73 + $cd_size / 2.0}]
mim xcd $cd_x 196.0 $cd_size N
set cd_top [mim_top_x $cd_x N]
vwire metal4 $cd_top 196.0 $ibias_y 0.6
stack $cd_top $ibias_y 2 4
vwire metal3 40.0 196.0 $mn_y 0.4
via via2 40.0 $mn_y

# ----------------------------------------------------------------------
# Tank trunks, supplies and ports
# ----------------------------------------------------------------------

# The bank hangs on trunks of its own (bankp, bankn), which leave the top
# edge outside the core's, so that the netlist can place the trunk's
# inductance in series with the bank alone. The coil's leads join both
# pairs of trunks at the edge. The tap stays at the top, beside the core
# and the varactor, because they hold most of the tank's capacitance at
# code 0, where the high edge has the smaller margin.
#
# The bank trunk is metal5 strapped by metal4 along the whole bank, with
# a via4 bar in every gap between units. Metal4 there is free apart from
# the units' own top plates, which are the same net, and each unit's
# bottom-plate strip at 12.76 um. The strap stops short of that strip,
# because metal4 over it shorts the unit capacitor. Resistance to the
# bank's middle, from the kit's sheet resistances (metal5 0.0285 and
# metal4 0.047 Ohm/sq), with the inductance in rostank_trunk:
#   branch  73.1 um of 12 um metal5                   0.174 Ohm DC
#   jog     16.3 um of 10 um metal5                   0.046 Ohm DC
#   trunk   82.4 um of 12 um metal5 and 9 um metal4   0.135 Ohm DC
# The via4 bars hold several 0.38 Ohm cuts each and add little.
set bank_top [expr {[lindex $unit_y end] + 5.4}]
set bank_bottom 1.5
foreach side {-1 1} {
    set x [expr {$side * $bank_trunk_x}]
    set inner [expr {$x - $side * $bank_trunk_w / 2.0}]
    set branch [expr {$side * $branch_x}]
    vwire metal5 $x $bank_bottom [expr {$bank_top + 0.8}] $bank_trunk_w
    set strap_end [expr {$side * $strap_outer_x}]
    rect metal4 $inner $bank_bottom $strap_end [expr {$bank_top + 0.6}]
    foreach y $unit_y {
        set y_via [expr {$y + 5.4}]
        rect via4 [expr {$inner + $side * 0.45}] [expr {$y_via - 0.59}] \
            [expr {$strap_end - $side * 0.45}] [expr {$y_via + 0.59}]
    }
    rect metal5 $inner [expr {$bank_top + 0.8 - $jog_h}] \
        [expr {$branch + $side * $branch_w / 2.0}] [expr {$bank_top + 0.8}]
    vwire metal5 $branch [expr {$bank_top + 0.8 - $jog_h}] $top_y $branch_w
    vwire metal5 [expr {$side * $trunk_x}] [expr {$var_y - 17.8}] $top_y $trunk_w
}
vwire metal4 $vreg_x -6.0 [expr {$tie_y + 0.25}] 0.6
vwire metal4 $vmid_x -17.3 140.0 0.6
vwire metal4 $vss_x -9.6 [expr {$mn_y + 0.3}] 0.6
# inner nets that the benches probe, named as in the schematic; bit 3's
# units are alike, so only a label tells the match which one is 3_0
set centre [lindex $unit_y 7]
set lowest [lindex $unit_y 0]
foreach {name x y} [list \
        xbank.sp0_0 -2.3 [expr {$centre + 1.5}] xbank.sn0_0 2.3 [expr {$centre - 1.5}] \
        xbank.sp3_0 -2.3 [expr {$lowest + 1.5}] xbank.sn3_0 2.3 [expr {$lowest - 1.5}] \
        xbank.gate0 [lindex $gate_bus_x 0] 100.0 xbank.gate3 [lindex $gate_bus_x 3] 100.0] {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c metal3
}

# vss spines for the bank switches' rings
foreach side {-1 1} {
    vwire metal1 [expr {$side * $spine_x}] [expr {$bank_low - 6.0}] $mn_y 0.3
    via via1 [expr {$side * $spine_x}] $mn_y
}

# ----------------------------------------------------------------------
# Guard ring and ports
# ----------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
select clear
set ring [list [expr {$x1 / 200.0 - 1.5}] [expr {$y1 / 200.0 - 1.5}] \
               [expr {$x2 / 200.0 + 1.5}] [expr {$top_y + 1.0}]]
guard_ring {*}$ring
set edge [expr {[lindex $ring 3] + 1.0}]

# the ring's metal1 meets the vss rail at the top edge
stack $vss_rail [expr {[lindex $ring 3] + 0.4}] 1 4
foreach x [list -$trunk_x $trunk_x] { vwire metal5 $x $top_y $edge $trunk_w }
foreach x [list -$branch_x $branch_x] { vwire metal5 $x $top_y $edge $branch_w }
foreach x [list $vreg_rail $vss_rail] { vwire metal4 $x $top_y $edge $rail_w }

label_port tankp metal5 -$trunk_x [expr {$edge - 0.8}]
label_port tankn metal5 $trunk_x [expr {$edge - 0.8}]
label_port bankp metal5 -$branch_x [expr {$edge - 0.8}]
label_port bankn metal5 $branch_x [expr {$edge - 0.8}]
label_port vreg metal4 $vreg_rail [expr {$edge - 0.8}]
label_port vss metal4 $vss_rail [expr {$edge - 0.8}]

write_cell rostank_vco
