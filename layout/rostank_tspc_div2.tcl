# ----------------------------------------------------------------------
# rostank_tspc_div2.tcl  drawn TSPC divide-by-2 and output driver
# ----------------------------------------------------------------------

# rows and channels, bottom to top
set ng_y0      0.0
set n_y        5.8
set vss_y      9.0
set nsd_y0    10.1
set psd_y0    17.3
set vdd_y     24.0
set p_y       29.0
set pg_y0     33.6
set rail_w     1.0

# one column for each nfet and the pfet on the same gate above it
set pitch      3.0

source layout/draw.tcl

load rostank_tspc_div2 -silent
units internal
snap internal
box values 0 0 0 0

# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------
# Supply rails, from the average current limits at Tj 90 C and the sheet
# and via resistances of the kit's technology LEF (sky130_fd_sc_hd__nom):
#   metal3 6.8 mA/um, 0.047 Ohm/sq; via1 0.29 mA, 4.5 Ohm; via2 0.48 mA
# The converter bench's 0.77 mA at ff_hot holds the converter, this
# divider and the out4 load, and bounds this block's own current; a
# margin of 2 asks 1.55 mA of each rail.
#   vdd, vss rails  metal3 1.0 x 36 um, 36 sq, 1.7 Ohm, 6.8 mA limit
#                   drop 0.7 mV at 0.77 mA, fed at one end, loaded evenly
#   each device     one via1 and one via2 a column; the output pfet
#                   charges 50 fF at 1.35 GHz, 0.13 mA against 0.29 mA
# Tracks are short and carry gate currents only, so no resistance or
# inductance estimate is placed in the netlist.

channel ng  metal2 0.2
channel nsd metal3 0.3
channel psd metal3 0.3
channel pg  metal2 0.2

foreach net {pd clk clock state sample eval buffer} k {0 1 2 3 4 5 6} {
    track ng $net [expr {$ng_y0 + 0.5 * $k}]
}
track nsd vss $vss_y $rail_w
foreach net {gate clock sample eval second third state buffer out} k {0 1 2 3 4 5 6 7 8} {
    track nsd $net [expr {$nsd_y0 + 0.8 * $k}]
}
foreach net {out buffer state eval sample first clock gate} k {0 1 2 3 4 5 6 7} {
    track psd $net [expr {$psd_y0 + 0.8 * $k}]
}
track psd vdd $vdd_y $rail_w
foreach net {pd clk clock state eval buffer} k {0 1 2 3 4 5} {
    track pg $net [expr {$pg_y0 + 0.5 * $k}]
}

# ----------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------
# Each column's gate net rises on metal4 at the column itself, so that an
# nfet and the pfet above it share their gate without a track between.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set n_channels {nsd ng vss}
set p_channels {psd pg vdd}
set wells {}
set column 0
foreach {n_name n_nets n_w p_name p_nets p_w} {
        xm19 {gate pd vss}         0.42  -    -                 -
        xm4  {clock pd vss}        1     xm1  {gate pd vdd}     4
        xm3  {clock clk vss}       1     xm2  {clock clk gate}  4
        xm10 {second clock vss}    1     xm8  {eval clock vdd}  2
        xm12 {state clock third}   1     xm6  {sample clock first} 2
        xm7  {sample state vss}    1     xm5  {first state vdd} 2
        xm9  {eval sample second}  1     -    -                 -
        xm13 {third eval vss}      1     xm11 {state eval vdd}  2
        xm14 {state pd vss}        0.42  -    -                 -
        xm15 {buffer state vss}    1     xm16 {buffer state vdd} 2
        xm17 {out buffer vss}      3     xm18 {out buffer vdd}  6} {
    set x [expr {$column * $pitch}]
    lappend column_x $x
    mos $n_name $nfet $x $n_y 1 $n_nets $n_channels w $n_w
    if {$p_name ne "-"} {
        lappend wells [mos $p_name $pfet $x $p_y -1 $p_nets $p_channels w $p_w]
    }
    incr column
}
# W as in the schematic: clock gate 4 and 1, stages 2 and 1, the driver
# 6 and 3, power-down pull-downs 0.42

# one well under the row
set wx1 1e9; set wy1 1e9; set wx2 -1e9; set wy2 -1e9
foreach b $wells {
    lassign $b bx1 by1 bx2 by2
    set wx1 [expr {min($wx1,$bx1)}]; set wy1 [expr {min($wy1,$by1)}]
    set wx2 [expr {max($wx2,$bx2)}]; set wy2 [expr {max($wy2,$by2)}]
}
rect nwell $wx1 $wy1 $wx2 $wy2

# ----------------------------------------------------------------------
# Risers and tracks
# ----------------------------------------------------------------------

foreach {net column channels} {
        pd     1 {ng pg}
        clk    2 {ng pg}
        clock  3 {ng nsd psd pg}
        state  5 {ng nsd psd pg}
        sample 6 {ng nsd psd}
        eval   7 {ng nsd psd pg}
        buffer 9 {ng nsd psd pg}} {
    riser $net [lindex $column_x $column] $channels
}
riser gate [expr {0.5 * $pitch}] {nsd psd}
riser out  [expr {10.5 * $pitch}] {nsd psd}
draw_tracks

# ----------------------------------------------------------------------
# Guard ring and ports
# ----------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
select clear
set ring [list [expr {$x1 / 200.0 - 1.5}] [expr {$y1 / 200.0 - 1.5}] \
               [expr {$x2 / 200.0 + 1.5}] [expr {$y2 / 200.0 + 1.5}]]
guard_ring {*}$ring

# the ring's metal1 meets the vss rail at the left edge
set ring_m1 [expr {[lindex $ring 0] - 0.4}]
stack $ring_m1 $vss_y 1 3
hwire metal3 $ring_m1 -0.5 $vss_y $rail_w

label_port vss metal3 [expr {$ring_m1 + 1.0}] $vss_y
label_port vdd metal3 4.0 $vdd_y
label_port pd  metal2 1.0 $track_y(ng,pd)
label_port clk metal2 5.75 $track_y(ng,clk)
label_port out metal3 31.0 $track_y(nsd,out)

write_cell rostank_tspc_div2
