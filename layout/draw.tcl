# ----------------------------------------------------------------------
# draw.tcl  drawing primitives shared by the block scripts
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Drawing primitives, in microns
# ----------------------------------------------------------------------

proc u {x} { expr {int(round($x * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
               [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# cut, lower pad and upper pad of each via
array set via_rule {
    via1 {metal1 0.32 metal2 0.32 0.26}
    via2 {metal2 0.37 metal3 0.50 0.28}
    via3 {metal3 0.50 metal4 0.33 0.32}
    via4 {metal4 1.18 metal5 1.60 1.18}
}

proc via {name x y} {
    lassign $::via_rule($name) lower lower_size upper upper_size cut
    square $lower $x $y $lower_size
    square $upper $x $y $upper_size
    square $name $x $y $cut
}

# vias from metal FROM up to metal TO at one point
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# three via1 cuts down one source or drain column (0.29 mA a cut)
proc via_column {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.49}] [expr {$x + 0.16}] [expr {$y + 0.49}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.49}] [expr {$x + 0.16}] [expr {$y + 0.49}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.46}] [expr {$x + 0.13}] [expr {$y + 0.46}]
}

proc label_port {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------
# Kit device generators
# ----------------------------------------------------------------------

# generate a device and centre it on (x, y); returns its bounding box
proc device {name kind x y orient args} {
    set params [sky130::${kind}_defaults]
    foreach {key value} $args { dict set params $key $value }
    box values 0 0 0 0
    magic::gencell sky130::$kind $name {*}$params
    select cell $name
    switch $orient {
        R90    { rotate 90 }
        FLIP   { sideways }
    }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[u $x] - ($x1 + $x2) / 2}]
    set dy [expr {[u $y] - ($y1 + $y2) / 2}]
    move e [expr {$dx / 200.0}]um
    move n [expr {$dy / 200.0}]um
    lassign [box values] x1 y1 x2 y2
    select clear
    if {[string match *fet* $kind]} { lappend ::mos_devices $name }
    return [list [expr {$x1/200.0}] [expr {$y1/200.0}] [expr {$x2/200.0}] [expr {$y2/200.0}]]
}

# Each MOS device's ring is recorded here once it is wired in metal. LVS
# ties every body to the substrate, so it cannot see a floating tap.
set mos_devices {}
proc tied {name} { set ::tied($name) 1 }

# tied p+ ring on the centre line x1 y1 x2 y2, li and metal1 outside it
proc guard_ring {x1 y1 x2 y2} {
    foreach {ax ay bx by dx dy} [list \
            $x1 $y1 $x2 $y1 0 -1  $x1 $y2 $x2 $y2 0 1 \
            $x1 $y1 $x1 $y2 -1 0  $x2 $y1 $x2 $y2 1 0] {
        set mx [expr {$dx * 0.4}]
        set my [expr {$dy * 0.4}]
        rect psd [expr {$ax - 0.205}] [expr {$ay - 0.205}] [expr {$bx + 0.205}] [expr {$by + 0.205}]
        rect li  [expr {min($ax, $ax + $mx) - 0.085 - abs($dy) * 0.4}] \
                 [expr {min($ay, $ay + $my) - 0.085 - abs($dx) * 0.4}] \
                 [expr {max($bx, $bx + $mx) + 0.085 + abs($dy) * 0.4}] \
                 [expr {max($by, $by + $my) + 0.085 + abs($dx) * 0.4}]
        rect metal1 [expr {$ax + $mx - 0.15 - abs($dy) * 0.55}] [expr {$ay + $my - 0.15 - abs($dx) * 0.55}] \
                    [expr {$bx + $mx + 0.15 + abs($dy) * 0.55}] [expr {$by + $my + 0.15 + abs($dx) * 0.55}]
        rect psc  [expr {$ax - 0.085 + abs($dy) * 0.5}] [expr {$ay - 0.085 + abs($dx) * 0.5}] \
                  [expr {$bx + 0.085 - abs($dy) * 0.5}] [expr {$by + 0.085 - abs($dx) * 0.5}]
        rect mcon [expr {$ax + $mx - 0.085 + abs($dy) * 0.5}] [expr {$ay + $my - 0.085 + abs($dx) * 0.5}] \
                  [expr {$bx + $mx + 0.085 - abs($dy) * 0.5}] [expr {$by + $my + 0.085 - abs($dx) * 0.5}]
    }
}

# finger pitch of the kit's generator, read from its cells at L 0.15 and 0.5
proc pitch {l} { expr {$l < 0.26 ? 0.48 : $l + 0.29} }

proc column_x {x nf l k} { expr {$x + ($k - $nf / 2.0) * [pitch $l]} }

proc finger_x {x nf l j} { expr {$x + ($j - 0.5 - $nf / 2.0) * [pitch $l]} }

# the generator stops at 30 um unless told otherwise, and XCVP is 32 um
proc mim {name x y size orient} {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y $orient w $size l $size \
        wmax 32 lmax 32
}

# top plate centre: the bottom-plate strip sits on the unflipped right
proc mim_top_x {x orient} {
    expr {$orient eq "FLIP" ? $x + 0.73 : $x - 0.73}
}

# the top plate takes no via4 over its contact, so metal4 leaves it past
# the plate's edge at y_edge and two via4 land there
proc top_tongue {x y_edge side} {
    set y_via [expr {$y_edge + $side * 1.0}]
    rect metal4 [expr {$x - 1.5}] [expr {$y_edge - $side * 0.4}] \
        [expr {$x + 1.5}] [expr {$y_via + $side * 0.7}]
    via via4 [expr {$x - 0.85}] $y_via
    via via4 [expr {$x + 0.85}] $y_via
    return $y_via
}

proc poly_res {name width length x y orient} {
    set kind [dict get {0.35 0p35 1.41 1p41} $width]
    device $name sky130_fd_pr__res_high_po_$kind $x $y $orient w $width l $length \
        guard 0
}

# end contacts of a poly resistor, along its length
proc res_ends {length x y orient} {
    set d [expr {$length / 2.0 + 1.0}]
    if {$orient eq "R90"} {
        return [list [expr {$x - $d}] $y [expr {$x + $d}] $y]
    }
    return [list $x [expr {$y - $d}] $x [expr {$y + $d}]]
}

# ----------------------------------------------------------------------
# Columns of small devices on net tracks
# ----------------------------------------------------------------------
# An nfet row and a pfet row face each other across a middle channel of
# metal3 tracks, with the supply rails on metal3 outside the rows. Each
# source or drain on a rail drops outward on metal2; the others rise on
# metal2 into the middle, and gates leave a contact on metal1. Each
# script lists its own tracks and wires.

proc track_channel {name layer width} {
    set ::channel_layer($name) $layer
    set ::channel_width($name) $width
}

proc track {channel net y {width ""}} {
    set ::track_y($channel,$net) $y
    set ::track_w($channel,$net) [expr {$width eq "" ? $::channel_width($channel) : $width}]
}

# a via onto the net's track at x, which the track will reach
proc land {channel net x} {
    set y $::track_y($channel,$net)
    lappend ::track_x($channel,$net) $x
    via [expr {$::channel_layer($channel) eq "metal3" ? "via2" : "via1"}] $x $y
    return $y
}

proc draw_tracks {} {
    foreach key [array names ::track_x] {
        set channel [lindex [split $key ,] 0]
        set xs [lsort -real $::track_x($key)]
        hwire $::channel_layer($channel) [expr {[lindex $xs 0] - 0.3}] \
            [expr {[lindex $xs end] + 0.3}] $::track_y($key) $::track_w($key)
    }
}

# One MOS device centred on (x, y), the middle channel on the side toward
# (+1 above, -1 below). Drains take the odd columns counted from the
# ring's metal side, as the schematic's junction areas have them. Columns
# on the rail drop to it, and the others are left in ::sd(NAME,NET).
proc fet {name kind x y toward nets rail args} {
    lassign $nets drain gate source
    set w 1; set l 0.15; set nf 1; set side left
    foreach {key value} $args { set $key $value }
    set ring_via [expr {$side eq "left" ? "viagl" : "viagr"}]
    set box [device $name $kind $x $y N w $w l $l nf $nf $ring_via 100]

    # one via1 cut for each 0.6 um of the column's half width, on the
    # side its metal2 leaves by
    set cuts [expr {max(1, int(($w / 2.0 - 0.2) / 0.6) + 1)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [column_x $x $nf $l $k]
        set from_ring [expr {$side eq "left" ? $k : $nf - $k}]
        set net [expr {$from_ring % 2 ? $drain : $source}]
        set dir [expr {$net eq $rail ? -$toward : $toward}]
        for {set c 0} {$c < $cuts} {incr c} { via via1 $cx [expr {$y + $dir * 0.6 * $c}] }
        if {$net eq $rail} {
            vwire metal2 $cx $y [land rails $rail $cx] 0.2
        } else {
            lappend ::sd($name,$net) $cx
        }
    }

    # gate contacts on both sides; a lone contact needs metal1 area
    set pad [expr {[string match *pfet* $kind] ? 0.32 : 0.275}]
    set ::inner($name) [expr {$y + $toward * ($w / 2.0 + $pad)}]
    set ::outer($name) [expr {$y - $toward * ($w / 2.0 + $pad)}]
    foreach py [list $::inner($name) $::outer($name)] dir [list $toward [expr {-$toward}]] {
        if {$nf > 1} {
            rect metal1 [expr {[finger_x $x $nf $l 1] - 0.25}] [expr {$py - 0.115}] \
                [expr {[finger_x $x $nf $l $nf] + 0.25}] [expr {$py + 0.115}]
        } else {
            rect metal1 [expr {$x - 0.145}] [expr {$py - $dir * 0.115}] \
                [expr {$x + 0.145}] [expr {$py + $dir * 0.45}]
        }
    }

    set ring_x [expr {$side eq "left" ? [lindex $box 0] + 0.265 : [lindex $box 2] - 0.265}]
    via via1 $ring_x $y
    vwire metal2 $ring_x $y [land rails $rail $ring_x] 0.2
    tied $name
    return $box
}

# metal2 from a source or drain at (x, y) to its net's middle track
proc sd_line {x y net} {
    vwire metal2 $x $y [land middle $net $x] 0.2
}

# metal2 joining an nfet's and a pfet's columns, on its track if it has one
proc sd_join {x y1 y2 net} {
    vwire metal2 $x $y1 $y2 0.2
    if {[info exists ::track_y(middle,$net)]} { land middle $net $x }
}

# metal1 from a gate contact to its net's track, where it steps aside by
# jog to reach metal3 clear of the device's own metal2 columns
proc gate_line {x y net jog} {
    set y_track $::track_y(middle,$net)
    vwire metal1 $x $y $y_track 0.23
    gate_tap $x $y_track $net $jog
}

proc gate_tap {x y_track net jog} {
    set xj [expr {$x + $jog}]
    hwire metal1 $x $xj $y_track 0.23
    via via1 $xj $y_track
    land middle $net $xj
}

# the top cell's extent so far, in um
proc cell_box {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# a guard ring 1.5 um outside everything drawn so far; returns its box
proc ring_around_cell {} {
    lassign [cell_box] x1 y1 x2 y2
    set ring [list [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]]
    guard_ring {*}$ring
    return $ring
}

# one nwell over the boxes of a row's pfets
proc well_over {boxes} {
    set wx1 1e9; set wy1 1e9; set wx2 -1e9; set wy2 -1e9
    foreach b $boxes {
        lassign $b bx1 by1 bx2 by2
        set wx1 [expr {min($wx1, $bx1)}]; set wy1 [expr {min($wy1, $by1)}]
        set wx2 [expr {max($wx2, $bx2)}]; set wy2 [expr {max($wy2, $by2)}]
    }
    rect nwell $wx1 $wy1 $wx2 $wy2
}

# ----------------------------------------------------------------------
# Tap check and output
# ----------------------------------------------------------------------

# every MOS device's ring must be wired in metal before the GDS is written
proc check_taps {} {
    set floating {}
    foreach name $::mos_devices {
        if {![info exists ::tied($name)]} { lappend floating $name }
    }
    if {[llength $floating]} {
        puts stderr "rings not wired: $floating"
        quit -noprompt
    }
}

# Magic's own rules, on request, after the GDS is out: the DRC run leaves
# its own CIF style behind, which writes the poly resistors wrongly
proc write_cell {cell} {
    check_taps
    select top cell
    set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
    file mkdir $out
    gds write $out/$cell.gds
    if {[info exists ::env(LAYOUT_DRC)]} {
        drc style drc(full)
        drc check
        drc catchup
        puts "drc_count = [drc listall count total]"
        foreach {why boxes} [drc listall why] {
            puts "drc: $why [llength $boxes] [lrange $boxes 0 2]"
        }
    }
    quit -noprompt
}

# ----------------------------------------------------------------------
# Device rows, channels and spines
# ----------------------------------------------------------------------
# Each terminal drops on metal2 (metal4 from a capacitor plate) to a
# metal3 track of its net in a channel, and each track runs right to a
# metal4 spine of its net. The regulator and the bias block are wired
# this way.

set track_pitch 0.85
set drops {}

# a channel's first track, and the side its further tracks grow to
proc channel {name y side} {
    set ::channel_y($name) $y
    set ::channel_side($name) $side
}

proc drop {channel net x y {layer metal2}} {
    lappend ::drops [list $channel $net $x $y $layer]
}

# nets of a finger list: a b a b ...
proc alternate {a b count} {
    set nets {}
    for {set k 0} {$k < $count} {incr k} { lappend nets [expr {$k % 2 ? $b : $a}] }
    return $nets
}

proc repeat {net count} { lrepeat $count $net }

# Generated MOS device with its left edge at x_left and its diffusion's
# bottom at y0. columns holds the net of every source or drain column
# from the left and gates the gate net of every finger. A finger whose
# gate and both columns are one net is a dummy: its lower gate contact is
# tied to its columns. Columns and ring drop to the channel below, the
# joined gate to the channel above. Returns the device's box.
proc mos {name kind x_left y0 w l columns gates body below above} {
    set nf [llength $gates]
    set yc [expr {$y0 + $w / 2.0}]
    set box [device $name $kind 0 $yc N w $w l $l nf $nf viagl 100]
    set x [expr {$x_left - [lindex $box 0]}]
    select cell $name
    move e ${x}um
    select clear
    lassign $box x1 y1 x2 y2
    set box [list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2]

    set pad [expr {[string match *pfet* $kind] ? 0.32 : 0.275}]
    set y_via [expr {$w < 1.0 ? $yc : $y0 + 0.21}]
    for {set k 0} {$k <= $nf} {incr k} {
        drop $below [lindex $columns $k] [column_x $x $nf $l $k] $y_via
    }

    set first {}
    for {set j 0} {$j < $nf} {incr j} {
        set gate [lindex $gates $j]
        set left [lindex $columns $j]
        set right [lindex $columns [expr {$j + 1}]]
        set fx [finger_x $x $nf $l [expr {$j + 1}]]
        if {$gate eq $left && $gate eq $right} {
            # tied to the outer column, clear of the next finger's contact
            set k [expr {$j < $nf / 2.0 ? $j : $j + 1}]
            set cx [column_x $x $nf $l $k]
            rect metal1 [expr {min($cx - 0.115, $fx)}] [expr {$y0 - $pad - 0.115}] \
                [expr {max($cx + 0.115, $fx)}] [expr {$y0 + 0.1}]
            continue
        }
        # a short finger's unused lower contact needs metal1 area
        if {$l < 0.4} {
            rect metal1 [expr {$fx - 0.145}] [expr {$y0 - $pad - 0.4}] \
                [expr {$fx + 0.145}] [expr {$y0 - $pad + 0.115}]
        }
        if {$first eq ""} { set first $fx; set net $gate }
        set last $fx
    }
    if {$first ne ""} {
        set y_pad [expr {$y0 + $w + $pad}]
        rect metal1 [expr {$first - 0.145}] [expr {$y_pad - 0.115}] \
            [expr {$last + 0.145}] [expr {$y_pad + 0.115}]
        vwire metal1 $first $y_pad [expr {$y_pad + 0.55}] 0.23
        drop $above $net $first [expr {$y_pad + 0.55}]
    }

    drop $below $body [expr {[lindex $box 0] + 0.265}] $y_via
    tied $name
    return $box
}

# spine of each net, at x, with its width and via count at each track
proc spine {net x w {cuts 1}} {
    set ::spine_x($net) $x
    set ::spine_w($net) $w
    set ::spine_cuts($net) $cuts
    set ::spine_low($net) 1e9
    set ::spine_high($net) -1e9
}

proc spine_reach {net y} {
    set ::spine_low($net) [expr {min($::spine_low($net), $y)}]
    set ::spine_high($net) [expr {max($::spine_high($net), $y)}]
}

# track order of a channel, from the row outwards, where neighbours
# matter; a listed net that nothing drops to is drawn as a shield
set track_seeds {}
proc track_order {channel nets} { dict set ::track_seeds $channel $nets }

# tracks of every channel, the drops to them, and the spines
proc route {} {
    set order {}
    set reach {}
    set start {}
    dict for {channel nets} $::track_seeds {
        set k 0
        foreach net $nets { dict set order $channel $net $k; incr k }
    }
    foreach item $::drops {
        lassign $item channel net x y layer
        set x_start [expr {[dict exists $start $channel] ? min([dict get $start $channel], $x) : $x}]
        dict set start $channel $x_start
    }
    foreach item $::drops {
        lassign $item channel net x y layer
        if {![dict exists $order $channel $net]} {
            set count [expr {[dict exists $order $channel] ? [dict size [dict get $order $channel]] : 0}]
            dict set order $channel $net $count
        }
        if {![dict exists $reach $channel $net]} { dict set reach $channel $net $x }
        set k [dict get $order $channel $net]
        set y_track [expr {$::channel_y($channel) + $::channel_side($channel) * $::track_pitch * $k}]
        dict set reach $channel $net [expr {min([dict get $reach $channel $net], $x)}]
        if {$layer eq "metal2"} {
            via via1 $x $y
            vwire metal2 $x $y $y_track 0.2
            via via2 $x $y_track
        } else {
            vwire metal4 $x $y $y_track 0.6
            via via3 $x $y_track
        }
    }
    dict for {channel nets} $order {
        dict for {net k} $nets {
            set y_track [expr {$::channel_y($channel) + $::channel_side($channel) * $::track_pitch * $k}]
            set x_spine $::spine_x($net)
            if {![dict exists $reach $channel $net]} {
                dict set reach $channel $net [dict get $start $channel]
            }
            hwire metal3 [expr {[dict get $reach $channel $net] - 0.25}] \
                [expr {$x_spine + 0.4 * ($::spine_cuts($net) - 1)}] $y_track 0.5
            for {set c 0} {$c < $::spine_cuts($net)} {incr c} {
                via via3 [expr {$x_spine + ($c - ($::spine_cuts($net) - 1) / 2.0) * 0.8}] $y_track
            }
            spine_reach $net $y_track
        }
    }
    foreach net [array names ::spine_x] {
        if {$::spine_low($net) > $::spine_high($net)} { continue }
        vwire metal4 $::spine_x($net) [expr {$::spine_low($net) - 0.5}] \
            [expr {$::spine_high($net) + 0.5}] $::spine_w($net)
    }
}

# A row of MOS devices from x_left, packed with gap between boxes, above
# a channel of its columns' nets and below one of its gates. Each spec is
# {name kind w l columns gates body}. Returns the y where the next row's
# channel may start; the row's right edge is left in row_right.
proc row {name x_left y_start gap specs} {
    set low {}
    set high {}
    set w_max 0
    foreach spec $specs {
        lassign $spec device kind w l columns gates body
        foreach net [concat $columns [list $body]] {
            if {$net ni $low} { lappend low $net }
        }
        foreach net $gates { if {$net ni $high} { lappend high $net } }
        set w_max [expr {max($w_max, $w)}]
    }
    set y_low [expr {$y_start + $::track_pitch * ([llength $low] - 1)}]
    channel ${name}_low $y_low -1
    set y0 [expr {$y_low + 2.0}]
    set y_high [expr {$y0 + $w_max + 0.32 + 0.55 + 1.2}]
    channel ${name}_high $y_high 1

    set x $x_left
    foreach spec $specs {
        lassign $spec device kind w l columns gates body
        set box [mos $device $kind $x $y0 $w $l $columns $gates $body ${name}_low ${name}_high]
        set x [expr {[lindex $box 2] + $gap}]
    }
    set ::row_right($name) [expr {$x - $gap}]
    return [expr {$y_high + $::track_pitch * ([llength $high] - 1) + 1.2}]
}

# A row of square MIM capacitors from x_left, plates dropping on metal4 to
# a channel below (side -1) or above (side 1). Each spec is {name size
# top bottom}. Returns the y beyond the row and its channel.
proc mim_row {name x_left y_start side specs} {
    set nets {}
    set size_max 0
    foreach spec $specs {
        lassign $spec device size top bottom
        foreach net [list $top $bottom] { if {$net ni $nets} { lappend nets $net } }
        set size_max [expr {max($size_max, $size)}]
    }
    set span [expr {$::track_pitch * ([llength $nets] - 1)}]
    if {$side < 0} {
        channel $name [expr {$y_start + $span}] -1
        set y_edge [expr {$y_start + $span + 1.5}]
    } else {
        set y_edge [expr {$y_start + $size_max + 0.4}]
        channel $name [expr {$y_edge + 1.5}] 1
    }

    set x $x_left
    foreach spec $specs {
        lassign $spec device size top bottom
        set half [expr {$size / 2.0}]
        set cx [expr {$x + $half + 0.93}]
        set cy [expr {$y_edge - $side * ($half + 0.2)}]
        device $device sky130_fd_pr__cap_mim_m3_1 $cx $cy N w $size l $size \
            wmax 50 lmax 50
        drop $name $top [mim_top_x $cx N] [expr {$cy + $side * ($half - 0.195)}] metal4
        drop $name $bottom [expr {$cx + $half + 0.67}] [expr {$cy + $side * ($half + 0.06)}] metal4
        set x [expr {$cx + $half + 0.93 + 2.0}]
    }
    set ::row_right($name) [expr {$x - 2.0}]
    if {$side < 0} {
        return [expr {$y_edge + $size_max + 0.4 + 1.5}]
    }
    return [expr {$y_edge + 1.5 + $span + 1.2}]
}
