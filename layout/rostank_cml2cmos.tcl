# ----------------------------------------------------------------------
# rostank_cml2cmos.tcl  drawn CML to CMOS converter
# ----------------------------------------------------------------------

# rows and channels, bottom to top
set res_top_y  0.0
set ng_y0      1.6
set n_y        8.1
set nsd_y0    13.1
set psd_y0    18.9
set p_y       28.0
set pg_y0     31.3
set vss_y     12.0
set vdd_y     24.0
set rail_w     1.0
set vcm_y    -24.3
set cap_y    -12.0

source layout/draw.tcl

load rostank_cml2cmos -silent
units internal
snap internal
box values 0 0 0 0

# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------
# Supply rails, from the average current limits at Tj 90 C and the sheet
# and via resistances of the kit's technology LEF (sky130_fd_sc_hd__nom):
#   metal3 6.8 mA/um, 0.047 Ohm/sq; via1 0.29 mA, 4.5 Ohm; via2 0.48 mA
# The converter, the TSPC divider behind it and the out4 load draw
# 0.77 mA from vdd on average at ff_hot (converter bench), and a margin
# of 2 asks 1.55 mA of each rail.
#   vdd, vss rails  metal3 1.0 x 26 um, 26 sq, 1.2 Ohm, 6.8 mA limit
#                   drop 0.5 mV at 0.77 mA, fed at one end, loaded evenly
#   each device     one via1 and one via2 a column; the tail's 0.21 mA
#                   splits over three source columns, 0.07 mA a cut
# Tracks are short (under 35 um) and carry gate currents only, so no
# resistance or inductance estimate is placed in the netlist.

channel ng  metal2 0.2
channel nsd metal3 0.3
channel psd metal3 0.3
channel pg  metal2 0.2
channel res metal2 0.3

foreach net {gatep gaten rtop nbias pd right mid} k {0 1 2 3 4 5 6} {
    track ng $net [expr {$ng_y0 + 0.5 * $k}]
}
track nsd vss $vss_y $rail_w
foreach net {tail left nbias right out mid pdb} k {0 1 2 3 4 5 6} {
    track nsd $net [expr {$nsd_y0 + 0.8 * $k}]
}
foreach net {pdb out mid left rtop right} k {0 1 2 3 4 5} {
    track psd $net [expr {$psd_y0 + 0.8 * $k}]
}
track psd vdd $vdd_y $rail_w
foreach net {pd left pdb right mid} k {0 1 2 3 4} {
    track pg $net [expr {$pg_y0 + 0.5 * $k}]
}
track res vcm $vcm_y

# ----------------------------------------------------------------------
# nfet row
# ----------------------------------------------------------------------
# The input pair is mirrored about x = 0, each half with its ring tap on
# the outer side.

set n_channels {nsd ng vss}
set nfet sky130_fd_pr__nfet_01v8
mos xm15 $nfet -14.8 $n_y 1 {pdb pd vss}      $n_channels w 0.42
mos xm3  $nfet -12.2 $n_y 1 {nbias pd vss}    $n_channels w 0.42
mos xm2  $nfet  -9.6 $n_y 1 {nbias nbias vss} $n_channels w 1 l 0.5
mos xm4  $nfet  -5.6 $n_y 1 {tail nbias vss}  $n_channels w 2 l 0.5 nf 4
mos xm5  ${nfet}_lvt -1.6 $n_y 1 {left gatep tail}  $n_channels w 4
mos xm6  ${nfet}_lvt  1.6 $n_y 1 {right gaten tail} $n_channels w 4 side right
mos xm10 $nfet   4.2 $n_y 1 {mid right vss}   $n_channels w 1
mos xm12 $nfet   6.8 $n_y 1 {out mid vss}     $n_channels w 2

# ----------------------------------------------------------------------
# pfet row
# ----------------------------------------------------------------------
# The mirror load and its power-down pull-ups are mirrored about x = 0.

set p_channels {psd pg vdd}
set pfet sky130_fd_pr__pfet_01v8
set wells {}
lappend wells [mos xm16 $pfet -10.5 $p_y -1 {pdb pd vdd}    $p_channels w 0.84]
lappend wells [mos xm1  $pfet  -7.6 $p_y -1 {rtop pd vdd}   $p_channels w 1]
lappend wells [mos xm14 $pfet  -4.7 $p_y -1 {left pdb vdd}  $p_channels w 0.42]
lappend wells [mos xm7  $pfet  -1.8 $p_y -1 {left left vdd} $p_channels w 4]
lappend wells [mos xm8  $pfet   1.8 $p_y -1 {right left vdd} $p_channels w 4 side right]
lappend wells [mos xm9  $pfet   4.7 $p_y -1 {right pdb vdd} $p_channels w 0.42 side right]
lappend wells [mos xm11 $pfet   7.6 $p_y -1 {mid right vdd} $p_channels w 2]
lappend wells [mos xm13 $pfet  10.5 $p_y -1 {out mid vdd}   $p_channels w 4]

# one well under the row
set wx1 1e9; set wy1 1e9; set wx2 -1e9; set wy2 -1e9
foreach b $wells {
    lassign $b bx1 by1 bx2 by2
    set wx1 [expr {min($wx1,$bx1)}]; set wy1 [expr {min($wy1,$by1)}]
    set wx2 [expr {max($wx2,$bx2)}]; set wy2 [expr {max($wy2,$by2)}]
}
rect nwell $wx1 $wy1 $wx2 $wy2

# ----------------------------------------------------------------------
# Input bias resistors and coupling capacitors
# ----------------------------------------------------------------------
# R3 and R4 and the capacitors C3 and C4 are mirrored about x = 0. Every
# resistor rises from its top end to its net's gate track and leaves its
# bottom end on the vcm track.

foreach name {xr3 xr1 xr2 xr4} x {-7.5 -3.6 3.4 7.5} length {20 21 4.5 20} \
        net {gatep rtop nbias gaten} {
    set y [expr {$res_top_y - $length / 2.0 - 1.0}]
    poly_res $name 0.35 $length $x $y N
    lassign [res_ends $length $x $y N] - bottom - top
    vwire metal1 $x $top [land ng $net $x] 0.25
    via via1 $x $bottom
    vwire metal2 $x $vcm_y $bottom 0.3
    lappend track_x(res,vcm) $x
}
# R1 0.35 x 21, R2 0.35 x 4.5, R3 and R4 0.35 x 20, as drawn above

foreach name {xc3 xc4} side {-1 1} net {gatep gaten} port {inp inn} {
    set x [expr {$side * 11.5}]
    mim $name $x $cap_y 4 [expr {$side < 0 ? "FLIP" : "N"}]   ;# C3, C4: 4 um square
    # bottom plate up to the gate track on metal3, outside the top plate
    set xs [expr {$side * 13.5}]
    set y_track $track_y(ng,$net)
    vwire metal3 $xs [expr {$cap_y + 1.5}] $y_track 0.5
    via via2 $xs $y_track
    lappend track_x(ng,$net) $xs
    set top [mim_top_x $x [expr {$side < 0 ? "FLIP" : "N"}]]
    square metal4 $top $cap_y 1.0
    label_port $port metal4 $top $cap_y
}

# ----------------------------------------------------------------------
# Risers and tracks
# ----------------------------------------------------------------------
# The amplifier's outputs and the inverters' nodes rise beside their own
# devices, so that their tracks stay a few microns long.

foreach {net x channels} {
        right  3.0 {ng nsd psd pg}
        left  -3.2 {nsd psd pg}
        mid    5.5 {ng nsd psd pg}
        out    8.8 {nsd psd}
        pdb  -13.5 {nsd psd pg}
        nbias -11.0 {ng nsd}
        pd   -16.0 {ng pg}
        rtop  -8.8 {ng psd}} {
    riser $net $x $channels
}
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
hwire metal3 $ring_m1 -14.0 $vss_y $rail_w

label_port vss metal3 [expr {$ring_m1 + 1.0}] $vss_y
label_port vdd metal3 -10.0 $vdd_y
label_port pd  metal2 -12.0 $track_y(pg,pd)
label_port out metal3 8.0 $track_y(nsd,out)

write_cell rostank_cml2cmos
