# ----------------------------------------------------------------------
# rostank_tspc_div2.tcl  drawn TSPC divide-by-2 and output driver
# ----------------------------------------------------------------------

# rows, rails and the middle channel, bottom to top
set pd_y     -5.0
set vss_y    -3.6
set n_y       0.0
set mid_y0    3.0
set p_y      13.8
set vdd_y    19.6
set rail_w    1.0

# one column for each nfet and the pfet on the same gate above it
set pitch     3.0
set jog      -0.9

source layout/draw.tcl

load rostank_tspc_div2 -silent
units internal
snap internal
box values 0 0 0 0

# ----------------------------------------------------------------------
# Rails and tracks
# ----------------------------------------------------------------------
# Supply rails, from the average current limits at Tj 90 C and the sheet
# and via resistances of the kit's technology LEF (sky130_fd_sc_hd__nom):
#   metal3 6.8 mA/um, 0.047 Ohm/sq; via1 0.29 mA, 4.5 Ohm; via2 0.48 mA
# The converter bench's 1.17 mA at ff_hot holds the converter, this
# divider and the out4 load, and bounds this block's own current; a
# margin of 2 asks 2.4 mA of each rail.
#   vdd, vss rails  metal3 1.0 x 33 um, 33 sq, 1.6 Ohm, 6.8 mA limit
#                   drop 0.9 mV at 1.17 mA, fed at one end, loaded evenly
#   each column     one via1 cut for each 0.6 um of its half width and
#                   one via2; the clock NOR's W 10 pfets charge about
#                   38 fF at 2.65 GHz, 0.21 mA a column against eight
#                   via1 cuts (2.3 mA) and one via2 (0.48 mA)
# The internal clock, the longest fast net, runs about 9 um of 0.3 um
# metal3 (1.4 Ohm) and 10 um of 0.2 um metal2 or 0.23 um metal1 (about
# 6 Ohm) to each gate: under 8 Ohm into 30 fF is 0.2 ps, and 0.2 mA
# drops under 2 mV, so no resistance or inductance estimate is placed in
# the netlist.

track_channel rails  metal3 $rail_w
track_channel middle metal3 0.3
track_channel outer  metal2 0.3
track rails vss $vss_y
track rails vdd $vdd_y
track outer pd $pd_y

# Tracks whose spans do not meet share a level. Where one column's nfet
# and pfet reach two tracks on the same side, the nfet's lies lower, so
# that their metal2 never meets.
foreach level {{third gate buffer} {second} {state clock} {sample} {eval} {first}} k {0 1 2 3 4 5} {
    foreach net $level { track middle $net [expr {$mid_y0 + 0.8 * $k}] }
}

# ----------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------
# W as in the schematic: clock gate 10 and 2, stages 4 and 2 with the
# evaluating nfets at 3, the driver 6 and 3, power-down pull-downs 0.42

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set wells {}
set column 0
foreach {n_name n_nets n_w p_name p_nets p_w} {
        xm19 {gate pd vss}         0.42  xm1  {gate pd vdd}     10
        xm3  {clock clk vss}       2     xm2  {clock clk gate}  10
        xm4  {clock pd vss}        2     -    -                 -
        xm10 {second clock vss}    3     xm8  {eval clock vdd}  4
        xm12 {state clock third}   3     xm6  {sample clock first} 4
        xm7  {sample state vss}    2     xm5  {first state vdd} 4
        xm9  {eval sample second}  3     -    -                 -
        xm13 {third eval vss}      3     xm11 {state eval vdd}  4
        xm14 {state pd vss}        0.42  -    -                 -
        xm15 {buffer state vss}    2     xm16 {buffer state vdd} 4
        xm17 {out buffer vss}      3     xm18 {out buffer vdd}  6} {
    set x [expr {$column * $pitch}]
    set n_gate [lindex $n_nets 1]
    fet $n_name $nfet $x $n_y 1 $n_nets vss w $n_w
    if {$n_gate eq "pd"} {
        # power-down leaves below the row, from the nfet's outer contact
        vwire metal1 $x $outer($n_name) [land outer pd $x] 0.23
    }
    if {$p_name eq "-"} {
        if {$n_gate ne "pd"} { gate_line $x $inner($n_name) $n_gate $jog }
    } else {
        lappend wells [fet $p_name $pfet $x $p_y -1 $p_nets vdd w $p_w]
        vwire metal1 $x $inner($n_name) $inner($p_name) 0.23
        if {[info exists track_y(middle,$n_gate)]} {
            gate_tap $x $track_y(middle,$n_gate) $n_gate $jog
        }
    }

    # sources and drains into the middle, joined where the nets agree
    foreach net [lsort -unique [concat [lrange $n_nets 0 0] [lrange $n_nets 2 2]]] {
        if {![info exists sd($n_name,$net)]} continue
        foreach cx $sd($n_name,$net) {
            if {$p_name ne "-" && [info exists sd($p_name,$net)] && $cx in $sd($p_name,$net)} {
                sd_join $cx $n_y $p_y $net
            } else {
                sd_line $cx $n_y $net
            }
        }
    }
    if {$p_name ne "-"} {
        foreach net [lsort -unique [concat [lrange $p_nets 0 0] [lrange $p_nets 2 2]]] {
            if {![info exists sd($p_name,$net)]} continue
            foreach cx $sd($p_name,$net) {
                if {[info exists sd($n_name,$net)] && $cx in $sd($n_name,$net)} continue
                sd_line $cx $p_y $net
            }
        }
    }
    incr column
}

# one well under the pfet row
well_over $wells
draw_tracks

# ----------------------------------------------------------------------
# Guard ring and ports
# ----------------------------------------------------------------------

set ring [ring_around_cell]

# the ring's metal1 meets the vss rail at the left edge
set ring_m1 [expr {[lindex $ring 0] - 0.4}]
stack $ring_m1 $vss_y 1 3
hwire metal3 $ring_m1 0.0 $vss_y $rail_w

label_port vss metal3 [expr {$ring_m1 + 1.0}] $vss_y
label_port vdd metal3 1.0 $vdd_y
label_port pd  metal2 3.0 $pd_y
label_port clk metal1 [expr {$pitch}] 5.0
label_port out metal2 [expr {10 * $pitch + 0.24}] 5.0

write_cell rostank_tspc_div2
