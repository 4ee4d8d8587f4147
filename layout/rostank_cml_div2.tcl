# ----------------------------------------------------------------------
# rostank_cml_div2.tcl  drawn CML divide-by-2
# ----------------------------------------------------------------------

# row heights, bottom to top
set vss_y     0.0
set tail_y    5.0
set ibias_y   9.4
set clock_y  15.5
set ckp_y    20.6
set ckn_y    21.4
set latch_y  26.9
set bus_y    {31.9 33.2 34.5 35.8}
set load_y   39.5
set vdd_y    43.6

# device columns of the master latch; the slave takes the same at +x
set latch_x  {-3.0 -7.6 -12.2 -16.8}
set hold_x   -5.3
set track_x  -14.5
set tail_x   -10.0
set cap_x    -22.0
set cap_y     21.0
set load_x   {-4.5 -9.5}

# bias divider rows below the vss rail
set r1_y     -2.5
set r2a_y    -4.5
set r2b_y    -6.5
set ring_x   28.5
set ring_low -8.5
set ring_top 46.5

source layout/draw.tcl

# ----------------------------------------------------------------------
# Local primitives
# ----------------------------------------------------------------------

# via array over a box: cut area and both metals around it
proc via_bar {name x1 y1 x2 y2} {
    lassign $::via_rule($name) lower lower_size upper upper_size cut
    set e 0.06
    rect $lower [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    rect $upper [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    rect $name $x1 $y1 $x2 $y2
}

# two by two via2 cuts, 1.9 mA at 0.48 mA a cut
proc via2_quad {x y} {
    via_bar via2 [expr {$x - 0.34}] [expr {$y - 0.34}] [expr {$x + 0.34}] [expr {$y + 0.34}]
}

# A two-finger device of the latches and clock pairs. Side -1 is the master, drawn
# as the generator gives it; side 1 is the slave, flipped, so that every
# offset below mirrors. The centre column is the drain, the outer two the
# source; both gate rows are joined inside the ring on the inner side.
# Returns the gate stub's x and the top gate row's y.
proc latch_fet {name kind w x y side} {
    set orient [expr {$side > 0 ? "FLIP" : "N"}]
    set box [device $name $kind $x $y $orient w $w l 0.15 nf 2 viagl 100]
    set inner [expr {-$side}]
    set half [expr {$w / 2.0}]

    # drain: six via1 cuts, 1.7 mA; sources: three cuts a column
    via_bar via1 [expr {$x - 0.13}] [expr {$y + 0.15}] [expr {$x + 0.13}] [expr {$y + 2.25}]
    foreach k {-1 1} { via_column [expr {$x + $k * 0.48}] [expr {$y - 1.3}] }

    # gate rows and their join
    set join [expr {$x + $inner * 0.93}]
    set y_top [expr {$y + $half + 0.275}]
    set y_bottom [expr {$y - $half - 0.275}]
    foreach y_row [list $y_top $y_bottom] {
        rect metal1 [expr {$x - $inner * 0.385}] [expr {$y_row - 0.115}] \
            [expr {$join + $inner * 0.1}] [expr {$y_row + 0.115}]
    }
    vwire metal1 $join [expr {$y_bottom - 0.115}] [expr {$y_top + 0.115}] 0.2
    via via1 $join $y_top

    # ring to the row's vss strap below
    set ring [expr {$x - $inner * ([lindex $box 2] - [lindex $box 0]) / 2.0 + $inner * 0.265}]
    vwire metal1 $ring [expr {$y - 4.55}] $y 0.23
    tied $name
    return [list $join $y_top]
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

load rostank_cml_div2 -silent
units internal
snap internal
box values 0 0 0 0

# ----------------------------------------------------------------------
# Latches
# ----------------------------------------------------------------------
# The master is drawn left of the axis and the slave mirrors it, with its
# nets renamed outp to outqp, outn to outqn, outqp to outn, outqn to outp
# and ckp to ckn, which is the divider's own symmetry. Each row lists
# device, kind, width, drain bus and gate bus; buses 0 to 3 are outp,
# outn, outqp and outqn.

set latch_rows {
    {xm10 xm16 5 0 1}
    {xm9  xm15 5 1 0}
    {xm8  xm14 6 0 2}
    {xm7  xm13 6 1 3}
}
# bus of the slave's net for each of the master's
set mirror_bus {2 3 1 0}

foreach row $latch_rows x $latch_x {
    lassign $row master slave w drain gate
    foreach side {-1 1} name [list $master $slave] {
        set dx [expr {-$side * $x}]
        if {$side > 0} {
            set drain_bus [lindex $mirror_bus $drain]
            set gate_bus [lindex $mirror_bus $gate]
        } else {
            set drain_bus $drain
            set gate_bus $gate
        }
        lassign [latch_fet $name sky130_fd_pr__nfet_01v8_lvt $w $dx $latch_y $side] \
            join y_top
        set y_drain [lindex $bus_y $drain_bus]
        set y_gate [lindex $bus_y $gate_bus]

        # drain to its output bus, 0.6 um for 0.8 mA
        vwire metal2 $dx [expr {$latch_y + 0.2}] [expr {$y_drain + 0.4}] 0.6
        via2_quad $dx $y_drain
        vwire metal2 $join $y_top $y_gate 0.3
        via via2 $join $y_gate
    }
}

# sources of each pair on one strap, 0.6 um for 0.8 mA
foreach side {-1 1} {
    foreach pair [list [lrange $latch_x 0 1] [lrange $latch_x 2 3]] {
        set x1 [expr {-$side * [lindex $pair 0]}]
        set x2 [expr {-$side * [lindex $pair 1]}]
        hwire metal2 [expr {min($x1, $x2) - 0.64}] [expr {max($x1, $x2) + 0.64}] \
            [expr {$latch_y - 1.3}] 0.6
    }
}

# clock pairs: the master's track device takes ckp and its hold device
# ckn, the slave's the other way round
set clock_rows [list \
    [list xm5 xm11 $track_x] \
    [list xm6 xm12 $hold_x]]
foreach row $clock_rows {
    lassign $row master slave x
    foreach side {-1 1} name [list $master $slave] {
        set dx [expr {-$side * $x}]
        lassign [latch_fet $name sky130_fd_pr__nfet_01v8_lvt 6 $dx $clock_y $side] \
            join y_top
        # drain up to the pair it steers, sources on the tail strap
        vwire metal2 $dx [expr {$clock_y + 0.2}] [expr {$latch_y - 1.0}] 0.6
        set clock [expr {($name eq "xm5" || $name eq "xm12") ? "ckp" : "ckn"}]
        # Every gate stub rises to the upper bus, so that each clock net
        # carries the same two stubs; ckp's end under the ckn bus.
        vwire metal2 $join $y_top [expr {$ckn_y + 0.15}] 0.3
        via via2 $join [set ${clock}_y]
        lappend stub_x($clock) $join
    }
}
foreach side {-1 1} {
    set x1 [expr {-$side * $track_x}]
    set x2 [expr {-$side * $hold_x}]
    hwire metal2 [expr {min($x1, $x2) - 0.64}] [expr {max($x1, $x2) + 0.64}] \
        [expr {$clock_y - 1.3}] 0.6
}

# output buses, the same length for all four
foreach y $bus_y { hwire metal3 -19.0 19.0 $y 0.8 }

# ----------------------------------------------------------------------
# Tails and their mirror
# ----------------------------------------------------------------------
# W 40 nf 8 each: eight 5 um fingers at L 0.5. Drain columns rise to the
# clock pair's source strap, source columns fall to the vss rail.

foreach side {-1 1} name {xm3 xm4} {
    set dx [expr {-$side * $tail_x}]
    set orient [expr {$side > 0 ? "FLIP" : "N"}]
    device $name sky130_fd_pr__nfet_01v8 $dx $tail_y $orient w 5 l 0.5 nf 8 viagl 100
    set inner [expr {-$side}]
    for {set k 0} {$k <= 8} {incr k} {
        set cx [expr {$dx + ($k - 4) * 0.79}]
        if {$k % 2} {
            via_column $cx [expr {$tail_y + 1.25}]
            vwire metal2 $cx [expr {$tail_y + 1.25}] [expr {$clock_y - 1.3}] 0.3
        } else {
            via_column $cx [expr {$tail_y - 1.25}]
            vwire metal2 $cx $vss_y [expr {$tail_y - 1.25}] 0.3
        }
    }

    # gate row on top, to the ibias bus
    set join [expr {$dx + $inner * 3.61}]
    set y_row [expr {$tail_y + 2.775}]
    rect metal1 [expr {$dx - $inner * 3.0}] [expr {$y_row - 0.115}] \
        [expr {$join + $inner * 0.16}] [expr {$y_row + 0.115}]
    via via1 $join $y_row
    vwire metal2 $join $y_row $ibias_y 0.3

    set ring [expr {$dx - $inner * 3.73}]
    vwire metal1 $ring $vss_y $tail_y 0.23
    tied $name
}
hwire metal2 -6.39 6.39 $ibias_y 0.3

# ----------------------------------------------------------------------
# Reference diode and power-down switch
# ----------------------------------------------------------------------

# XM1: W 1 L 0.5, gate and drain on ibias, source on its own ring
device xm1 sky130_fd_pr__nfet_01v8 -1.5 $tail_y N w 1 l 0.5 nf 1 viagl 100
vwire metal1 -1.5 [expr {$tail_y + 0.66}] [expr {$tail_y + 1.25}] 0.23
via via1 -1.5 [expr {$tail_y + 1.25}]
via via1 -1.105 $tail_y
rect metal2 -1.66 [expr {$tail_y - 0.16}] -0.945 [expr {$ibias_y + 0.15}]
hwire metal1 -2.58 -1.78 $tail_y 0.3
vwire metal1 -2.465 $vss_y $tail_y 0.23
tied xm1

# XM2: W 0.42, pd pulls ibias to vss
device xm2 sky130_fd_pr__nfet_01v8 1.5 $tail_y FLIP w 0.42 l 0.15 nf 1 viagl 100
via via1 1.28 $tail_y
vwire metal2 1.28 $tail_y $ibias_y 0.3
hwire metal1 1.605 2.405 $tail_y 0.3
vwire metal1 2.29 $vss_y $tail_y 0.23
vwire metal1 1.5 [expr {$tail_y + 0.485}] [expr {$tail_y + 3.0}] 0.23
# the unused lower gate contact needs metal1 area
rect metal1 1.355 [expr {$tail_y - 0.8}] 1.645 [expr {$tail_y - 0.37}]
tied xm2

# ----------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------
# res_high_po 1.41 x 1.7, 0.69 k each. A load carries up to 0.8 mA, so
# each head takes six via1 cuts (1.7 mA) and a 0.6 um metal2 drop.

set load_rows {
    {xr5 xr7 0}
    {xr6 xr8 1}
}
foreach row $load_rows x $load_x {
    lassign $row master slave bus
    foreach side {-1 1} name [list $master $slave] {
        set dx [expr {-$side * $x}]
        set out_bus [expr {$side > 0 ? [lindex $mirror_bus $bus] : $bus}]
        poly_res $name 1.41 1.7 $dx $load_y N   ;# XR5 to XR8: 1.41 x 1.7
        lassign [res_ends 1.7 $dx $load_y N] - low - high
        foreach y_head [list $low $high] {
            via_bar via1 [expr {$dx - 0.45}] [expr {$y_head - 0.29}] \
                [expr {$dx + 0.45}] [expr {$y_head + 0.29}]
        }
        set y_out [lindex $bus_y $out_bus]
        vwire metal2 $dx [expr {$y_out - 0.4}] $low 0.6
        via2_quad $dx $y_out
        vwire metal2 $dx $high $vdd_y 0.6
    }
}

# ----------------------------------------------------------------------
# Input coupling and clock bias
# ----------------------------------------------------------------------

# C1 and C2 mirrored, top plates on the tank, bottom plates on the clock
# buses; the tank enters on metal5 above each plate
foreach side {-1 1} name {xc1 xc2} clock {ckp ckn} port {inp inn} {
    set dx [expr {-$side * $cap_x}]
    mim $name $dx $cap_y 4 [expr {$side > 0 ? "FLIP" : "N"}]   ;# 4 um square
    set top [mim_top_x $dx [expr {$side > 0 ? "FLIP" : "N"}]]
    set y_via [top_tongue $top [expr {$cap_y + 2.0}] 1]
    rect metal5 [expr {$top - 1.65}] [expr {$y_via - 0.8}] [expr {$top + 1.65}] [expr {$y_via + 0.8}]
    label_port $port metal5 $top $y_via

    # the clock bus runs from the plate to the far stub
    set far [expr {$side < 0 ? max([lindex $stub_x($clock) 0], [lindex $stub_x($clock) 1]) \
                            : min([lindex $stub_x($clock) 0], [lindex $stub_x($clock) 1])}]
    hwire metal3 $dx $far [set ${clock}_y] 0.4
}

# R3 and R4: 0.35 x 10 from vcm to each clock bus, below its capacitor
foreach side {-1 1} name {xr3 xr4} clock {ckp ckn} {
    set dx [expr {-$side * $cap_x}]
    poly_res $name 0.35 10 $dx 10.0 N   ;# XR3, XR4: 0.35 x 10
    lassign [res_ends 10 $dx 10.0 N] - low - high
    stack $dx $high 1 3
    vwire metal3 $dx $high [expr {$cap_y - 1.0}] 0.4
    stack $dx $low 1 3
}
hwire metal3 -22.0 26.2 4.0 0.4

# R1 from vreg, R2 in two halves to vss; vcm at their right ends
poly_res xr1 0.35 50 0 $r1_y R90     ;# XR1: 0.35 x 50
poly_res xr2a 0.35 47.5 0 $r2a_y R90 ;# XR2: 0.35 x 95 in two halves
poly_res xr2b 0.35 47.5 0 $r2b_y R90
stack 26.0 $r1_y 1 3
vwire metal3 26.0 $r1_y 4.2 0.4
via via1 24.75 $r2a_y
vwire metal2 24.75 $r2a_y $r1_y 0.3
hwire metal2 24.75 26.0 $r1_y 0.3
vwire metal1 -24.75 $r2b_y $r2a_y 0.25
vwire metal1 24.75 [expr {$ring_low - 0.4}] $r2b_y 0.25
via via1 -26.0 $r1_y
label_port vreg metal2 -26.0 $r1_y

# ----------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------
# The divider draws 1.63 mA: two 0.8 mA tails, the 20 uA reference and
# 10 uA through the clock bias. Both rails are sized for it with at least
# the electromigration margin of 2, from the average current limits at
# Tj 90 C and the sheet and via resistances in the kit's technology LEF
# (sky130_fd_sc_hd__nom.tlef):
#   metal1, metal2  2.8 mA/um   0.125 Ohm/sq
#   metal3          6.8 mA/um   0.047 Ohm/sq
#   via1            0.29 mA     4.5 Ohm a cut
#   via2            0.48 mA     3.41 Ohm a cut
#
# vss, metal1 and metal2 in parallel, 2.4 um each, fed at both ends
# through the guard ring
#   limit           13.4 mA, margin 8.2
#   drop            each tail's sources lie 15 to 22 um in from the ring:
#                   7.7 sq, 0.96 Ohm a layer, 0.48 Ohm, 0.4 mV at 0.8 mA
#   via1            eight bars of 15 cuts
# vdd, metal2 and metal3 in parallel, 2.4 um each, fed at its ends
#   limit           23 mA, margin 14
#   drop            the inner loads lie 21.5 um in: 9.0 sq, 1.12 and
#                   0.42 Ohm, 0.31 Ohm, 0.5 mV with both latches' 1.6 mA
#                   through one end
#   via2            seven bars of 12 cuts
# Each load's 0.8 mA crosses six via1 cuts (1.74 mA, margin 2.2) at both
# heads and four via2 cuts (1.9 mA) at its bus. Magic extracts no
# resistance, so the signal wires that carry the tail current are
# estimated here. None lies in a path that the netlist can take beside
# the block's instance, and none moves the ratio:
#   output bus      0.8 um metal3, 5.4 mA; a load to its far drain is
#                   7.7 um, 9.6 sq, 0.45 Ohm against the 0.69 k load
#   drain wires     0.6 um metal2, 1.7 mA; a latch drain to its bus 5 to
#                   9 um, 0.8 to 1.9 Ohm; a clock drain to its pair 9 um,
#                   1.9 Ohm against the pair's 1/gm of about 125 Ohm
#   tail drains     four 0.3 um metal2 wires in parallel, 8 um, 0.8 Ohm
#                   in series with the tail's output resistance
# The tank enters on metal5 over each coupling capacitor, so the cell
# adds no lead of its own to inp and inn.

hwire metal1 [expr {-$ring_x - 0.4}] [expr {$ring_x + 0.4}] $vss_y 2.4
hwire metal2 -27.0 27.0 $vss_y 2.4
foreach x {-26.0 -18.0 -10.0 -1.5 1.5 10.0 18.0 26.0} {
    via_bar via1 [expr {$x - 0.5}] -0.9 [expr {$x + 0.5}] 0.9
}
hwire metal2 -26.0 26.0 $vdd_y 2.4
hwire metal3 -26.0 26.0 $vdd_y 2.4
foreach x {-24.0 -14.0 -7.0 0.0 7.0 14.0 24.0} {
    via_bar via2 [expr {$x - 0.7}] [expr {$vdd_y - 0.9}] [expr {$x + 0.7}] [expr {$vdd_y + 0.9}]
}

# vss straps under the clock and latch rows, joined on the axis to the rail
hwire metal1 -15.7 15.7 [expr {$clock_y - 4.55}] 0.3
hwire metal1 -18.0 18.0 [expr {$latch_y - 4.55}] 0.3
vwire metal1 0.0 $vss_y [expr {$latch_y - 4.4}] 0.3

# ----------------------------------------------------------------------
# Guard ring and ports
# ----------------------------------------------------------------------

guard_ring -$ring_x $ring_low $ring_x $ring_top

label_port vss    metal1 -20.0 $vss_y
label_port vdd    metal2 -20.0 $vdd_y
label_port ibias  metal2 -4.0 $ibias_y
label_port pd     metal1 1.5 [expr {$tail_y + 2.8}]
foreach name {outp outn outqp outqn} y $bus_y {
    label_port $name metal3 18.5 $y
}

write_cell rostank_cml_div2
