# ----------------------------------------------------------------------
# rostank_cml2cmos.tcl  drawn CML to CMOS converter
# ----------------------------------------------------------------------

# rows, rails and the middle channel, bottom to top
set vcm_y    -30.3
set res_top  -6.5
set cap_y    -7.6
set gate_y   -5.6
set bias_y   -4.8
set vss_y    -3.6
set n_y       0.0
set mid_y0    3.4
set p_y      10.3
set vdd_y    14.2
set rail_w    1.0

source layout/draw.tcl

load rostank_cml2cmos -silent
units internal
snap internal
box values 0 0 0 0

# ----------------------------------------------------------------------
# Rails and tracks
# ----------------------------------------------------------------------
# Supply rails, from the average current limits at Tj 90 C and the sheet
# and via resistances of the kit's technology LEF (sky130_fd_sc_hd__nom):
#   metal3 6.8 mA/um, 0.047 Ohm/sq; via1 0.29 mA, 4.5 Ohm; via2 0.48 mA
# The converter, the TSPC divider behind it and the out4 load draw
# 1.17 mA from vdd on average at ff_hot (converter bench), and a margin
# of 2 asks 2.4 mA of each rail.
#   vdd, vss rails  metal3 1.0 x 30 um, 30 sq, 1.4 Ohm, 6.8 mA limit
#                   drop 0.8 mV at 1.17 mA, fed at one end, loaded evenly
#   each column     one via1 cut for each 0.6 um of its half width and
#                   one via2; the tail's 0.21 mA splits over three
#                   source columns, 0.07 mA a column
# The amplifier's output, the slowest fast net, runs about 5 um of
# 0.3 um metal3 (0.8 Ohm) and 7 um of 0.2 um metal2 or 0.23 um metal1
# (about 4 Ohm): 5 Ohm into 15 fF is under 0.1 ps, so no resistance or
# inductance estimate is placed in the netlist.

track_channel rails  metal3 $rail_w
track_channel middle metal3 0.3
track rails vss $vss_y
track rails vdd $vdd_y

# Tracks whose spans do not meet share a level. Where one column's nfet
# and pfet reach two tracks on the same side, the nfet's lies lower, so
# that their metal2 never meets.
foreach level {{nbias tail mid} {left rtop} {right} {pd} {pdb}} k {0 1 2 3 4} {
    foreach net $level { track middle $net [expr {$mid_y0 + 0.8 * $k}] }
}

# ----------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------
# The input pair and the mirror load are mirrored about x = 0, each half
# with its ring tap on the outer side. The inverters stand as nfet and
# pfet in one column, gates and drains joined straight across.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set wells {}

# bias: reference switch and the pd-gated pull-up of the divider
fet xm3 $nfet -12.2 $n_y 1 {nbias pd vss} vss w 0.42
lappend wells [fet xm1 $pfet -12.2 $p_y -1 {rtop pd vdd} vdd w 1]
vwire metal1 -12.2 $inner(xm3) $inner(xm1) 0.23
gate_tap -12.2 $track_y(middle,pd) pd -0.9
sd_line [lindex $sd(xm3,nbias) 0] $n_y nbias
sd_line [lindex $sd(xm1,rtop) 0] $p_y rtop

# reference diode and tail, gates on the bias line below the row
fet xm2 $nfet -9.4 $n_y 1 {nbias nbias vss} vss w 1 l 0.5
sd_line [lindex $sd(xm2,nbias) 0] $n_y nbias
gate_line -9.4 $inner(xm2) nbias -0.9
fet xm4 $nfet -5.4 $n_y 1 {tail nbias vss} vss w 2 l 0.5 nf 4   ;# W 8 nf 4
foreach cx $sd(xm4,tail) { sd_line $cx $n_y tail }
vwire metal1 -5.4 $outer(xm4) $bias_y 0.23
via via1 -5.4 $bias_y
hwire metal2 -9.4 -5.4 $bias_y 0.3
via via1 -9.4 $bias_y

# left power-down pull-up
lappend wells [fet xm14 $pfet -4.6 $p_y -1 {left pdb vdd} vdd w 0.42]
sd_line [lindex $sd(xm14,left) 0] $p_y left
gate_line -4.6 $inner(xm14) pdb -0.9

# input pair and mirror load
foreach side {-1 1} n_name {xm5 xm6} p_name {xm7 xm8} out {left right} \
        in {gatep gaten} ring {left right} {
    set x [expr {$side * 1.6}]
    fet $n_name ${nfet}_lvt $x $n_y 1 [list $out $in tail] vss w 4 side $ring
    lappend wells [fet $p_name $pfet $x $p_y -1 [list $out left vdd] vdd w 4 side $ring]
    sd_join [lindex $sd($n_name,$out) 0] $n_y $p_y $out
    sd_line [lindex $sd($n_name,tail) 0] $n_y tail
    gate_line $x $inner($p_name) left [expr {$side * 0.9}]
}

# right power-down pull-up
lappend wells [fet xm9 $pfet 4.6 $p_y -1 {right pdb vdd} vdd w 0.42]
sd_line [lindex $sd(xm9,right) 0] $p_y right
gate_line 4.6 $inner(xm9) pdb -0.9

# inverters: the two output stages, then the pd inverter
foreach x {7.6 10.6 13.6} n_name {xm10 xm12 xm15} p_name {xm11 xm13 xm16} \
        in {right mid pd} out {mid out pdb} n_w {2 2 0.42} p_w {3 4 0.84} {
    fet $n_name $nfet $x $n_y 1 [list $out $in vss] vss w $n_w
    lappend wells [fet $p_name $pfet $x $p_y -1 [list $out $in vdd] vdd w $p_w]
    sd_join [lindex $sd($n_name,$out) 0] $n_y $p_y $out
    vwire metal1 $x $inner($n_name) $inner($p_name) 0.23
    gate_tap $x $track_y(middle,$in) $in -0.9
}

# one well under the pfet row
well_over $wells

# ----------------------------------------------------------------------
# Input bias resistors and coupling capacitors
# ----------------------------------------------------------------------
# R3 and R4 and the capacitors C3 and C4 are mirrored about x = 0. Every
# resistor takes its net at the top end and leaves its bottom end on the
# vcm line.

foreach name {xr1 xr2 xr3 xr4} x {-14.0 -9.4 -1.6 1.6} length {21 4.5 20 20} {
    set y [expr {$res_top - $length / 2.0 - 1.0}]
    poly_res $name 0.35 $length $x $y N
    lassign [res_ends $length $x $y N] - bottom - top
    via via1 $x $bottom
    vwire metal2 $x $vcm_y $bottom 0.3
}
# R1 0.35 x 21, R2 0.35 x 4.5, R3 and R4 0.35 x 20, as drawn above
hwire metal2 -14.0 1.6 $vcm_y 0.3

# rtop rises on metal4 to its track, beside the row
stack -14.0 $res_top 1 4
via via3 -14.0 $track_y(middle,rtop)
lappend track_x(middle,rtop) -14.0
vwire metal4 -14.0 [expr {$res_top - 0.2}] [expr {$track_y(middle,rtop) + 0.2}] 0.4

# the reference diode's gate and the pair's gates drop to their resistors
vwire metal1 -9.4 $outer(xm2) $res_top 0.23
foreach side {-1 1} n_name {xm5 xm6} name {xc3 xc4} port {inp inn} {
    set x [expr {$side * 1.6}]
    vwire metal1 $x $outer($n_name) $res_top 0.23
    stack $x $gate_y 1 3
    set orient [expr {$side < 0 ? "N" : "FLIP"}]
    mim $name [expr {$side * 5.5}] $cap_y 4 $orient   ;# C3, C4: 4 um square
    hwire metal3 $x [expr {$side * 3.0}] $gate_y 0.5
    set top [mim_top_x [expr {$side * 5.5}] $orient]
    square metal4 $top $cap_y 1.0
    label_port $port metal4 $top $cap_y
}
draw_tracks

# ----------------------------------------------------------------------
# Guard ring and ports
# ----------------------------------------------------------------------

set ring [ring_around_cell]

# the ring's metal1 meets the vss rail at the left edge
set ring_m1 [expr {[lindex $ring 0] - 0.4}]
stack $ring_m1 $vss_y 1 3
hwire metal3 $ring_m1 -12.0 $vss_y $rail_w

label_port vss metal3 [expr {$ring_m1 + 1.0}] $vss_y
label_port vdd metal3 -10.0 $vdd_y
label_port pd  metal3 0.0 $track_y(middle,pd)
label_port out metal2 10.84 5.0

write_cell rostank_cml2cmos
