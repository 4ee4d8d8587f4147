# ----------------------------------------------------------------------
# rostank_bias.tcl  drawn bias block, mirrors and kick capacitors
# ----------------------------------------------------------------------

set row_gap   1.4
set spine_gap 1.5

source layout/draw.tcl

load rostank_bias -silent
units internal
snap internal
box values 0 0 0 0

# ----------------------------------------------------------------------
# Nfet mirror and cascodes
# ----------------------------------------------------------------------
# W 2 L 4 units in the order D MN1A MN0A MN2 MN0B MN1B D, so that the
# input diode, the pmos reference feed and the cascode feed share one
# centroid. The dummies are off and tied to vss.

set y [row nmirror 0 0 $row_gap [list \
    [list xdn0  sky130_fd_pr__nfet_01v8 2 4 {vss vss}   vss   vss] \
    [list xmn1a sky130_fd_pr__nfet_01v8 2 4 {m1 vss}    ibias vss] \
    [list xmn0a sky130_fd_pr__nfet_01v8 2 4 {ibias vss} ibias vss] \
    [list xmn2  sky130_fd_pr__nfet_01v8 2 4 {m2 vss}    ibias vss] \
    [list xmn0b sky130_fd_pr__nfet_01v8 2 4 {ibias vss} ibias vss] \
    [list xmn1b sky130_fd_pr__nfet_01v8 2 4 {m1 vss}    ibias vss] \
    [list xdn1  sky130_fd_pr__nfet_01v8 2 4 {vss vss}   vss   vss] \
    [list xmn1c sky130_fd_pr__nfet_01v8 10 1 [alternate pb m1 9]   [repeat ibias 8] vss] \
    [list xmn2c sky130_fd_pr__nfet_01v8 10 1 [alternate vcas m2 5] [repeat ibias 4] vss]]]

# ----------------------------------------------------------------------
# Power-down switches and inverters
# ----------------------------------------------------------------------

set y [row nswitch 0 $y $row_gap [list \
    [list xmin   sky130_fd_pr__nfet_01v8 0.5  0.15 {pdb pdl}   pd   vss] \
    [list xmsi   sky130_fd_pr__nfet_01v8 1    1    {ibias vss} pd   vss] \
    [list xmsm1  sky130_fd_pr__nfet_01v8 1    0.15 {m1 vss}    pd   vss] \
    [list xmsm2  sky130_fd_pr__nfet_01v8 1    0.15 {m2 vss}    pd   vss] \
    [list xmin2  sky130_fd_pr__nfet_01v8 2    0.15 {pdd vss}   pdb  vss] \
    [list xminl  sky130_fd_pr__nfet_01v8 0.42 8    {pdl vss}   vdd  vss] \
    [list xcpl   sky130_fd_pr__nfet_01v8 2    2    {vss vss}   pdl  vss]]]

# ----------------------------------------------------------------------
# Pfet mirror, one diffusion
# ----------------------------------------------------------------------
# Twenty-six W 40 units of two 20 um fingers about a shared drain, with a
# dummy finger at each end. The core's twenty-one units lie ten and
# eleven about the others, which sit in the middle about the regulator's
# unit, so that every output shares the input's centroid.

set units [concat [repeat a2 10] {a3 a0 a1 a0 a3} [repeat a2 11]]
set columns {vdd vdd}
foreach drain $units { lappend columns $drain vdd }
lappend columns vdd
set gates [concat vdd [repeat pb 52] vdd]
set y [row pmirror 0 $y $row_gap [list \
    [list xmp sky130_fd_pr__pfet_01v8 20 1 $columns $gates vdd]]]

# ----------------------------------------------------------------------
# Pfet cascodes, reference diode and power-down switches
# ----------------------------------------------------------------------
# Cascode units are two 10 um fingers, in the mirror's order

set y [row pcascode 0 $y $row_gap [list \
    [list xmccore1 sky130_fd_pr__pfet_01v8 10 0.5 [alternate a2 ibias_core 21] [repeat vcas 20] vdd] \
    [list xmccmla  sky130_fd_pr__pfet_01v8 10 0.5 {a3 ibias_cml a3}            {vcas vcas}     vdd] \
    [list xmc0a    sky130_fd_pr__pfet_01v8 10 0.5 {a0 pb a0}                   {vcas vcas}     vdd] \
    [list xmcldo   sky130_fd_pr__pfet_01v8 10 0.5 {a1 ibias_ldo a1}            {vcas vcas}     vdd] \
    [list xmc0b    sky130_fd_pr__pfet_01v8 10 0.5 {a0 pb a0}                   {vcas vcas}     vdd] \
    [list xmccmlb  sky130_fd_pr__pfet_01v8 10 0.5 {a3 ibias_cml a3}            {vcas vcas}     vdd] \
    [list xmccore2 sky130_fd_pr__pfet_01v8 10 0.5 [alternate a2 ibias_core 23] [repeat vcas 22] vdd] \
    [list xmpv     sky130_fd_pr__pfet_01v8 4    2    {vcas vdd}  vcas vdd] \
    [list xmip     sky130_fd_pr__pfet_01v8 4    0.15 {pdb vdd}   pd   vdd] \
    [list xmsp     sky130_fd_pr__pfet_01v8 1    0.15 {pb vdd}    pdb  vdd] \
    [list xmip2    sky130_fd_pr__pfet_01v8 0.42 8    {pdd vdd}   pdb  vdd]]]

# ----------------------------------------------------------------------
# Kick capacitors
# ----------------------------------------------------------------------

set y [mim_row kick_low 0 $y -1 {
    {xckp 44 pdd pb}
    {xckc 8  pdb ibias_core}}]
set y [mim_row kick_high 0 $y 1 {
    {xckv 18 pdd vcas}
    {xcki 16 pdb ibias}}]

# ----------------------------------------------------------------------
# Spines and ports
# ----------------------------------------------------------------------
# The block's largest current is the core's 210 uA from vdd. Rails are
# 2 um of metal4 (13.6 mA at the kit's 6.8 mA/um, a margin of 65 at
# twice 210 uA) with two via3 cuts at each track (0.96 mA). The vdd
# spine's 40 um at 0.047 Ohm/sq is 0.94 Ohm, 0.2 mV at 210 uA, and the
# core's 0.5 um metal3 track about 40 um long is 3.8 Ohm, 0.8 mV.

set right 0
foreach name [array names row_right] { set right [expr {max($right, $row_right($name))}] }
set x [expr {$right + 3.0}]
foreach net {vss vdd} {
    spine $net [expr {$x + 1.0}] 2.0 2
    set x [expr {$x + 2.0 + $spine_gap}]
}
foreach net {ibias pd ibias_ldo ibias_core ibias_cml pb vcas m1 m2 a0 a1 a2 a3 pdb pdl pdd} {
    spine $net [expr {$x + 0.3}] 0.6
    set x [expr {$x + $spine_gap}]
}
# The mirror's 260 uA would drop about 1 mV along its 0.5 um vdd track,
# mostly at the far units, which are the core's. A 3 um strap over the
# mid-height of every source column brings the drop to about 0.1 mV.
select cell xmp
lassign [box values] bx1 by1 bx2 by2
select clear
set mirror_x [expr {($bx1 + $bx2) / 400.0}]
set mirror_y [expr {($by1 + $by2) / 400.0}]
set mirror_nf [expr {[llength $columns] - 1}]
set sources {}
foreach net $columns k [lsearch -all $columns *] {
    if {$net ne "vdd"} { continue }
    set cx [column_x $mirror_x $mirror_nf 1 $k]
    via_column $cx $mirror_y
    lappend sources $cx
}
set strap_left [expr {[lindex $sources 0] - 0.16}]
hwire metal2 $strap_left [expr {[lindex $sources end] + 0.16}] $mirror_y 3.0
rect via2 [lindex $sources 0] [expr {$mirror_y - 1.3}] [lindex $sources end] [expr {$mirror_y + 1.3}]
hwire metal3 $strap_left [expr {$spine_x(vdd) + 1.0}] $mirror_y 3.0
rect via3 [expr {$spine_x(vdd) - 0.8}] [expr {$mirror_y - 1.3}] \
    [expr {$spine_x(vdd) + 0.8}] [expr {$mirror_y + 1.3}]
spine_reach vdd $mirror_y

route

foreach net {vdd vss ibias pd ibias_ldo ibias_core ibias_cml} {
    label_port $net metal4 $spine_x($net) $spine_high($net)
}

# inner nets named as in the schematic, for the benches' probes
foreach net {pb vcas m1 m2 a0 a1 a2 a3 pdb pdl pdd} {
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

write_cell rostank_bias
