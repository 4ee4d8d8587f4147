# ----------------------------------------------------------------------
# rostank_ldo.tcl  drawn regulator, pass device and compensation
# ----------------------------------------------------------------------

set row_gap   1.4
set spine_gap 1.5
set pass_w    10
set pass_nf   96
set pass_l    0.18
set strap_w   4.0
set rail_w    5.0

source layout/draw.tcl

load rostank_ldo -silent
units internal
snap internal
box values 0 0 0 0

# ----------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------
# Each resistor lies along its row with both ends dropping to the channel
# below it.

proc divider_row {name y_start device length first second} {
    channel $name [expr {$y_start + $::track_pitch}] -1
    set y [expr {$y_start + $::track_pitch + 2.0}]
    set cx [expr {$length / 2.0 + 2.0}]
    poly_res $device 0.35 $length $cx $y R90
    lassign [res_ends $length $cx $y R90] x1 - x2 -
    drop $name $first $x1 $y
    drop $name $second $x2 $y
    set ::row_right($name) [expr {$x2 + 1.0}]
    return [expr {$y + 2.0}]
}

set y [divider_row rbot 0 xrbot 88 vss tap]    ;# RBOT: 0.35 x 88
set y [divider_row rtop $y xrtop 72 vreg tap]  ;# RTOP: 0.35 x 72

# ----------------------------------------------------------------------
# Nfet rows
# ----------------------------------------------------------------------
# The input pair is W 8 units in the order D M1 M2 M2 M1 D, common
# centroid, with off dummies tied to vss. It sits at the row's end nearest
# the spines, because the feedback net's wiring adds a pole with the
# divider's 36 kOhm.

set y [row ninput 0 $y $row_gap [list \
    [list xmb0 sky130_fd_pr__nfet_01v8 4 1   {ibias vss} ibias vss] \
    [list xmta sky130_fd_pr__nfet_01v8 4 1   {tail vss}  ibias vss] \
    [list xmtb sky130_fd_pr__nfet_01v8 4 1   {tail vss}  ibias vss] \
    [list xmn9a sky130_fd_pr__nfet_01v8 4 1  {pbias vss} ibias vss] \
    [list xmn9b sky130_fd_pr__nfet_01v8 4 1  {pbias vss} ibias vss] \
    [list xm6  sky130_fd_pr__nfet_01v8 2 0.5 {x vss}     x     vss] \
    [list xm7a sky130_fd_pr__nfet_01v8 2 0.5 {ng vss}    x     vss] \
    [list xm7b sky130_fd_pr__nfet_01v8 2 0.5 {ng vss}    x     vss] \
    [list xm7c sky130_fd_pr__nfet_01v8 2 0.5 {ng vss}    x     vss] \
    [list xm7d sky130_fd_pr__nfet_01v8 2 0.5 {ng vss}    x     vss] \
    [list xm7e sky130_fd_pr__nfet_01v8 2 0.5 {ng vss}    x     vss] \
    [list xm7f sky130_fd_pr__nfet_01v8 2 0.5 {ng vss}    x     vss] \
    [list xdn0 sky130_fd_pr__nfet_01v8_lvt 8 0.8 {vss vss}  vss      vss] \
    [list xm1a sky130_fd_pr__nfet_01v8_lvt 8 0.8 {n0 tail}  feedback vss] \
    [list xm2a sky130_fd_pr__nfet_01v8_lvt 8 0.8 {n1 tail}  vref     vss] \
    [list xm2b sky130_fd_pr__nfet_01v8_lvt 8 0.8 {n1 tail}  vref     vss] \
    [list xm1b sky130_fd_pr__nfet_01v8_lvt 8 0.8 {n0 tail}  feedback vss] \
    [list xdn1 sky130_fd_pr__nfet_01v8_lvt 8 0.8 {vss vss}  vss      vss]]]

set y [row nswitch 0 $y $row_gap [list \
    [list xmin sky130_fd_pr__nfet_01v8 0.5 0.5  {pdb vss}  pd    vss] \
    [list xmsb sky130_fd_pr__nfet_01v8 1   0.15 {ibias vss} pd   vss] \
    [list xmsn sky130_fd_pr__nfet_01v8 1   0.15 {n1 vss}   pd    vss] \
    [list xmsd sky130_fd_pr__nfet_01v8 1   0.5  {vreg vss} pd    vss] \
    [list xmsx sky130_fd_pr__nfet_01v8 0.5 0.15 {x vss}    pd    vss] \
    [list xmkn sky130_fd_pr__nfet_01v8 4   0.15 {pdk vss}  pda   vss] \
    [list xman sky130_fd_pr__nfet_01v8 2   0.15 {pda vss}  pd    vss] \
    [list xcb  sky130_fd_pr__nfet_01v8 10  5    {vss vss}  ibias vss]]]

# ----------------------------------------------------------------------
# Pfet rows
# ----------------------------------------------------------------------
# The mirror is W 2 units in the order D M3 M4 M4 M3 D, common centroid,
# with off dummies tied to vdd, at the row's end nearest the spines, as
# is the input pair, so that n0 and n1 stay short.

set y [row pmirror 0 $y $row_gap [list \
    [list xm5a sky130_fd_pr__pfet_01v8 4 0.5  {p5 vdd}    n1    vdd] \
    [list xm5b sky130_fd_pr__pfet_01v8 4 0.5  {p5 vdd}    n1    vdd] \
    [list xmp9a sky130_fd_pr__pfet_01v8 8 1   {pbias vdd} pbias vdd] \
    [list xmp9b sky130_fd_pr__pfet_01v8 8 1   {pbias vdd} pbias vdd] \
    [list xmip sky130_fd_pr__pfet_01v8 1 0.15 {pdb vdd}   pd    vdd] \
    [list xms5 sky130_fd_pr__pfet_01v8 4 0.15 {x p5}      pd    vdd] \
    [list xmsp sky130_fd_pr__pfet_01v8 1 0.15 {pbias vdd} pdb   vdd] \
    [list xmsg sky130_fd_pr__pfet_01v8 4 0.15 {ng vdd}    pdb   vdd] \
    [list xmkp sky130_fd_pr__pfet_01v8 0.42 4 {pdk vdd}   pda   vdd] \
    [list xmap sky130_fd_pr__pfet_01v8 1 0.15 {pda vdd}    pd    vdd] \
    [list xdp0 sky130_fd_pr__pfet_01v8 2 0.5 {vdd vdd} vdd vdd] \
    [list xm3a sky130_fd_pr__pfet_01v8 2 0.5 {n0 vdd}  n0  vdd] \
    [list xm4a sky130_fd_pr__pfet_01v8 2 0.5 {n1 vdd}  n0  vdd] \
    [list xm4b sky130_fd_pr__pfet_01v8 2 0.5 {n1 vdd}  n0  vdd] \
    [list xm3b sky130_fd_pr__pfet_01v8 2 0.5 {n0 vdd}  n0  vdd] \
    [list xdp1 sky130_fd_pr__pfet_01v8 2 0.5 {vdd vdd} vdd vdd]]]

set pullups {}
foreach unit {a b c d e f g h i j k l} {
    lappend pullups [list xm8$unit sky130_fd_pr__pfet_01v8 8 1 {ng vdd} pbias vdd]
}
set y [row ppullup 0 $y $row_gap $pullups]

# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------
# The outer Miller capacitor, then the pbias kick from its driver's
# output pdk with pbias's capacitor to vss and the inner Miller
# capacitor, and the decoupling with the ibias kick next to the pass
# device's drain

set y [mim_row miller 0 $y -1 {
    {xcm1a 10 vreg n1} {xcm1b 10 vreg n1} {xcm1c 10 vreg n1}
    {xcm1d 10 vreg n1} {xcm1e 10 vreg n1}}]
set y [mim_row kick 0 $y -1 {
    {xckb 38 pdk pbias} {xcpb 25 pbias vss} {xcm2 20 vreg ng}}]
set y [mim_row decoupling 0 $y 1 {
    {xcouta 30 vreg vss} {xcoutb 30 vreg vss} {xcoutc 30 vreg vss}
    {xcki 15 pdb ibias}}]

# ----------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------
# Even columns are sources on vdd, odd ones drains on vreg. Each strap is
# metal2 under metal3 over its half of the fingers, and the metal3 runs
# on to its spine. Gate contacts alternate: even fingers on top, odd ones
# below, each row joined on metal1.

channel pass_low [expr {$y + $track_pitch}] -1
set y0 [expr {$y + $track_pitch + 2.0}]
set yc [expr {$y0 + $pass_w / 2.0}]
set box [device xmpass sky130_fd_pr__pfet_01v8 0 $yc N w $pass_w l $pass_l nf $pass_nf \
    viagl 100]   ;# MPASS: W 960 L 0.18 nf 96
set shift [expr {-[lindex $box 0]}]
select cell xmpass
move e ${shift}um
select clear
set pass_x $shift
set pass_right [expr {[lindex $box 2] + $shift}]
tied xmpass

set y_vdd  [expr {$y0 + $pass_w / 4.0}]
set y_vreg [expr {$y0 + 3.0 * $pass_w / 4.0}]
set first_column [column_x $pass_x $pass_nf $pass_l 0]
set last_column  [column_x $pass_x $pass_nf $pass_l $pass_nf]
for {set k 0} {$k <= $pass_nf} {incr k} {
    via_column [column_x $pass_x $pass_nf $pass_l $k] [expr {$k % 2 ? $y_vreg : $y_vdd}]
}
foreach y_strap [list $y_vdd $y_vreg] {
    hwire metal2 [expr {$first_column - 0.16}] [expr {$last_column + 0.16}] $y_strap $strap_w
    rect via2 [expr {$first_column}] [expr {$y_strap - $strap_w / 2.0 + 0.2}] \
        [expr {$last_column}] [expr {$y_strap + $strap_w / 2.0 - 0.2}]
}

set y_top [expr {$y0 + $pass_w + 0.32}]
set y_bottom [expr {$y0 - 0.32}]
set top_first [finger_x $pass_x $pass_nf $pass_l 2]
set top_last  [finger_x $pass_x $pass_nf $pass_l $pass_nf]
set bottom_first [finger_x $pass_x $pass_nf $pass_l 1]
set bottom_last  [finger_x $pass_x $pass_nf $pass_l [expr {$pass_nf - 1}]]
rect metal1 [expr {$top_first - 0.145}] [expr {$y_top - 0.115}] \
    [expr {$top_last + 0.145}] [expr {$y_top + 0.115}]
rect metal1 [expr {$bottom_first - 0.145}] [expr {$y_bottom - 0.115}] \
    [expr {$bottom_last + 0.145}] [expr {$y_bottom + 0.115}]
vwire metal1 $top_first $y_top [expr {$y_top + 0.55}] 0.23
vwire metal1 $bottom_first [expr {$y_bottom - 0.55}] $y_bottom 0.23
channel pass_high [expr {$y_top + 0.55 + 1.2}] 1
drop pass_high ng $top_first [expr {$y_top + 0.55}]
drop pass_low ng $bottom_first [expr {$y_bottom - 0.55}]
drop pass_low vdd [expr {[lindex $box 0] + $shift + 0.265}] [expr {$y0 + 0.21}]
set row_right(pass) $pass_right

# ----------------------------------------------------------------------
# Spines, rails and ports
# ----------------------------------------------------------------------
# Rails are sized for the pass device's 8 mA with an electromigration
# margin of 2, so for 16 mA, from the kit's technology LEF
# (sky130_fd_sc_hd__nom.tlef, average current at Tj 90 C):
#   metal2          2.8 mA/um    0.125 Ohm/sq
#   metal3, metal4  6.8 mA/um    0.047 Ohm/sq
#   via1            0.29 mA a cut, 4.5 Ohm
#   via2, via3      0.48 mA a cut, 3.41 Ohm
# Each of vdd and vreg, from the spine to the pass device:
#   metal4 spine  5 um        34 mA limit, margin 4.3
#   via3 array    4 x 4.6 um, 80 cuts or more, 38 mA limit
#   metal3 strap  4 um over 46.3 um, 11.6 sq, 0.54 Ohm, 27 mA limit
#   metal2 strap  4 um under it, 1.45 Ohm, in parallel 0.39 Ohm
#   via2 array    along the whole strap, several hundred cuts
#   via1          3 cuts a column, 0.87 mA against 0.17 mA, margin 5.2
# The strap is fed from one end and loaded evenly, so it drops I R / 2:
# 1.6 mV at 8 mA, 3.2 mV for vdd and vreg together. The spine adds
# under 2 um of metal4 to the ports. Both stay well under 0.5 Ohm, so no
# estimate is placed in the netlist. vss carries the regulator's own
# 0.2 mA and the 0.3 mA discharge at power-down, on a 2 um spine of
# 150 um, 3.5 Ohm, 1 mV. The decoupling's top plates reach the vreg spine
# over about 100 um of 0.5 um metal3, about 9 Ohm in series with 5.4 pF,
# a zero near 3 GHz, far above the loop's 12 MHz crossover.

set right 0
foreach name [array names row_right] { set right [expr {max($right, $row_right($name))}] }
set x [expr {$right + 3.0}]
spine vss [expr {$x + 1.0}] 2.0 2
set x [expr {$x + 2.0 + $spine_gap}]
foreach net {vdd vreg} {
    spine $net [expr {$x + $rail_w / 2.0}] $rail_w 3
    set x [expr {$x + $rail_w + $spine_gap}]
}
foreach net {tap feedback vref ibias pd tail n0 n1 pbias p5 x ng pdb pda pdk} {
    spine $net [expr {$x + 0.3}] 0.6
    set x [expr {$x + $spine_gap}]
}

# The first stage's outputs n0 and n1 and the power-down pair pd and pdb
# would otherwise share long neighbouring tracks (28 fF from n0 to n1 and
# 9 fF from pd to pdb, which kicked pdb 126 mV past the supply at entry).
# n1, the high-impedance node, runs beside the rails and vreg only. The
# pbias kick's driver nets pda and pdk keep away from pd (24 fF from pd
# to pda lifted pda past vdd at entry) and from x (beside x they cost
# 0.4 dB of gain margin at ff_hot and 0.5 mA).
track_order ninput_low   {n1 vss n0 tail ibias pbias x ng}
track_order ninput_high  {feedback vss vref ibias x}
track_order nswitch_low  {pda pdk pdb ibias vss n1 vreg x}
track_order nswitch_high {pd ibias pda}
track_order pmirror_low  {n1 vdd n0 pbias p5 x ng pdb}
track_order pmirror_high {n1 vdd n0 pda pdb pbias pd}

foreach net {vdd vreg} y_strap [list $y_vdd $y_vreg] {
    hwire metal3 $first_column [expr {$spine_x($net) + $rail_w / 2.0}] $y_strap $strap_w
    rect via3 [expr {$spine_x($net) - $rail_w / 2.0 + 0.2}] [expr {$y_strap - $strap_w / 2.0 + 0.2}] \
        [expr {$spine_x($net) + $rail_w / 2.0 - 0.2}] [expr {$y_strap + $strap_w / 2.0 - 0.2}]
    spine_reach $net [expr {$y_strap + $strap_w / 2.0 - 0.5}]
}
route

foreach net {vdd vss vref ibias pd vreg tap feedback} {
    label_port $net metal4 $spine_x($net) $spine_high($net)
}

# inner nets named as in the schematic, for the benches' probes
foreach net {tail n0 n1 pbias p5 x ng pdb pda pdk} {
    box values [u $spine_x($net)] [u $spine_high($net)] [u $spine_x($net)] [u $spine_high($net)]
    label $net c metal4
}

# ----------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------

set ring [ring_around_cell]
set y_ring [expr {[lindex $ring 1] - 0.4}]
vwire metal4 $spine_x(vss) $y_ring $spine_low(vss) 2.0
stack $spine_x(vss) $y_ring 1 4

write_cell rostank_ldo
