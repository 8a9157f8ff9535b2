# Coordinates are in um, on the kit's 5 nm grid.

set grid 200

proc i {x} {
    global grid
    return [expr {round($x * $grid)}]
}

proc snapped {x} {
    global grid
    return [expr {round($x * $grid) / double($grid)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc cut {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { cut via1 $x $y 0.26 }
proc via2 {x y} { cut via2 $x $y 0.32 }
proc via3 {x y} { cut via3 $x $y 0.40 }

# UNIT CELLS

set unit_cells [dict create]

proc make_cell {name draw parameters} {
    global unit_cells
    if {[dict exists $unit_cells $name]} {
        return $name
    }
    set parent [cellname list self]
    load $name
    box values 0 0 0 0
    $draw $parameters
    load $parent
    dict set unit_cells $name 1
    return $name
}

# One finger of a kit transistor, gate contact on top, no guard ring
proc unit {device w l} {
    set p [sky130::sky130_fd_pr__${device}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    return [make_cell [string map {. p} "u_${device}_w${w}_l${l}"] sky130::sky130_fd_pr__${device}_draw $p]
}

proc resistor_cell {w l} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nx 1
    dict set p snake 0
    dict set p guard 0
    return [make_cell [string map {. p} "r_high_po_w${w}_l${l}"] sky130::sky130_fd_pr__res_high_po_0p35_draw $p]
}

proc capacitor_cell {w n} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    dict set p nx $n
    dict set p ny $n
    return [make_cell [string map {. p} "c_mim_w${w}_n${n}"] sky130::sky130_fd_pr__cap_mim_m3_1_draw $p]
}

proc place {cell x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0
}

# The generator centres the gate on the origin and shifts the diffusion down by 0.155 um
# (NMOS) or 0.18 um (PMOS).
proc unit_shift {device} {
    if {[string match p* $device]} { return 0.18 }
    return 0.155
}

proc unit_gate_pad_y {device w} {
    if {[string match p* $device]} { return [expr {$w / 2.0 + 0.14}] }
    return [expr {$w / 2.0 + 0.12}]
}

# NETS, TRACKS AND SPINES

set tracks {}
set spines [dict create]
set net_width [dict create]
set extra_metal3 {}

set side ""

# A spine with a side serves only the tracks drawn while side had that value
proc spine {net x {width 0.4} {tag ""}} {
    global spines
    dict lappend spines $net [list $x $width $tag]
}

proc wide {net width} {
    global net_width
    dict set net_width $net $width
}

proc width_of {net} {
    global net_width
    if {[dict exists $net_width $net]} { return [dict get $net_width $net] }
    return 0.32
}

proc track {net y x1 x2} {
    global tracks side
    lappend tracks [list $net $y $x1 $x2 $side]
}

# Metal3 drawn outside the spines, for the overlap check
proc note_metal3 {net x1 y1 x2 y2} {
    global extra_metal3
    lappend extra_metal3 [list $net $x1 $y1 $x2 $y2]
}

proc nearest_spine {net x1 x2 tag} {
    global spines
    set best ""
    set distance 1e9
    set k -1
    foreach s [dict get $spines $net] {
        incr k
        lassign $s xs ws stag
        if {$stag ne "" && $stag ne $tag} continue
        set d [expr {$xs < $x1 ? $x1 - $xs : ($xs > $x2 ? $xs - $x2 : 0)}]
        if {$d < $distance} {
            set distance $d
            set best $k
        }
    }
    if {$best eq ""} { error "no spine of $net serves side $tag" }
    return $best
}

proc draw_tracks {} {
    global tracks spines spine_reach
    set spine_reach [dict create]
    set drawn {}
    foreach t $tracks {
        lassign $t net y x1 x2 tag
        set width [width_of $net]
        if {[dict exists $spines $net]} {
            set k [nearest_spine $net $x1 $x2 $tag]
            lassign [lindex [dict get $spines $net] $k] xs ws
            set reach [expr {max(0.3, $ws / 2.0 + 0.1)}]
            set x1 [expr {min($x1, $xs - $reach)}]
            set x2 [expr {max($x2, $xs + $reach)}]
            set n [expr {max(1, int(($width - 0.1) / 0.5))}]
            set m [expr {max(1, int(($ws - 0.1) / 0.5))}]
            for {set a 0} {$a < $n} {incr a} {
                for {set b 0} {$b < $m} {incr b} {
                    via2 [expr {$xs + ($b - ($m - 1) / 2.0) * 0.5}] [expr {$y + ($a - ($n - 1) / 2.0) * 0.5}]
                }
            }
            set key "$net $k"
            if {[dict exists $spine_reach $key]} {
                lassign [dict get $spine_reach $key] lo hi
                dict set spine_reach $key [list [expr {min($lo, $y - $width / 2.0)}] [expr {max($hi, $y + $width / 2.0)}]]
            } else {
                dict set spine_reach $key [list [expr {$y - $width / 2.0}] [expr {$y + $width / 2.0}]]
            }
        }
        set h [expr {$width / 2.0}]
        rect metal2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        lappend drawn [list $net $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]]
    }
    check_overlap metal2 $drawn 0.14

    set drawn {}
    dict for {key span} $spine_reach {
        lassign $key net k
        lassign $span lo hi
        lassign [lindex [dict get $spines $net] $k] xs ws
        set h [expr {$ws / 2.0}]
        set lo [expr {$lo - 0.3}]
        set hi [expr {$hi + 0.3}]
        if {$hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
        rect metal3 [expr {$xs - $h}] $lo [expr {$xs + $h}] $hi
        dict set spine_reach $key [list $lo $hi]
        lappend drawn [list $net [expr {$xs - $h}] $lo [expr {$xs + $h}] $hi]
    }
    global extra_metal3
    check_overlap metal3 [concat $drawn $extra_metal3] 0.3
}

# Stop on two shapes of different nets closer than the spacing, so a wiring slip in this
# script shows as an error here and not only as a short in LVS
proc check_overlap {layer shapes space} {
    set n [llength $shapes]
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $shapes $a] na ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            lassign [lindex $shapes $b] nb bx1 by1 bx2 by2
            if {$na eq $nb} continue
            if {$ax1 - $space < $bx2 && $bx1 - $space < $ax2 && $ay1 - $space < $by2 && $by1 - $space < $ay2} {
                error "$layer of $na at $ax1 $ay1 $ax2 $ay2 is too close to $nb at $bx1 $by1 $bx2 $by2"
            }
        }
    }
}

proc spine_span {net {k 0}} {
    global spine_reach
    return [dict get $spine_reach "$net $k"]
}

proc spine_x {net {k 0}} {
    global spines
    return [lindex [lindex [dict get $spines $net] $k] 0]
}

# ROWS
#
# row device w l x0 direction ybase pitch below above units
#   x0: centre of the first unit; direction 1 places the next unit to the right, -1 to the left
#   ybase: bottom of the row's lowest track
#   below, above: nets of the tracks under and over the row, nearest first
#   units: one entry a finger, {gate drain source ?w?}, or {dummy net}, or {tap net}
# A finger's source is the diffusion on the side of x0. A dummy has gate, source and drain on
# net, so the extraction sees a shorted device. A tap is a body contact to net.
# Returns {x_left x_right y_bottom y_top diffusion_bottom diffusion_top}, the row's extent.

set track_space 0.2

# Rows of one band share the height of their lower tracks, so the tracks of a net that
# several rows use line up
set band_below 0

proc stack {nets start direction} {
    global track_space
    set y $start
    set result [dict create]
    foreach net $nets {
        set h [expr {[width_of $net] / 2.0}]
        set y [expr {$y + $direction * $h}]
        dict set result $net [snapped $y]
        set y [expr {$y + $direction * ($h + $track_space)}]
    }
    return [list $result $y]
}

proc row {device w l x0 direction ybase pitch below above units} {
    set minimum [expr {$l + 0.58 + 0.27}]
    if {$pitch < $minimum} { error "pitch $pitch under $minimum for $device l=$l" }
    set shift [unit_shift $device]
    set sd [expr {$direction * ($l / 2.0 + 0.145)}]

    # tracks below, then the unit origin
    global band_below
    set own 0
    foreach net $below { set own [expr {$own + [width_of $net] + 0.2}] }
    set height [expr {max($band_below, $own)}]
    set wmax $w
    foreach u $units {
        if {[llength $u] == 4} { set wmax [expr {max($wmax, [lindex $u 3])}] }
    }
    set diff_bottom [snapped [expr {$ybase + $height + 0.5}]]
    lassign [stack $below [expr {$diff_bottom - 0.5}] -1] below_y ylow
    set gate_top [expr {$diff_bottom + $wmax + 0.12 + 0.3}]
    lassign [stack $above [expr {$gate_top + 0.4}] 1] above_y yhigh

    set span [dict create]
    set x $x0
    foreach u $units {
        set kind [lindex $u 0]
        if {$kind eq "tap"} {
            set net [lindex $u 1]
            tap $device $x $diff_bottom [expr {$diff_bottom + $w}]
            set ty [dict get $below_y $net]
            rect metal1 [expr {$x - 0.15}] [expr {$ty - 0.16}] [expr {$x + 0.15}] [expr {$diff_bottom + $w - 0.03}]
            via1 $x $ty
            span_add span $net $x
        } else {
            set uw $w
            if {$kind eq "dummy"} {
                set net [lindex $u 1]
                set g $net
                set d $net
                set s $net
            } else {
                lassign $u g d s uw
                if {$uw eq ""} { set uw $w }
            }
            set y0 [expr {$diff_bottom + $uw / 2.0 + $shift}]
            set gate_y [expr {$y0 + [unit_gate_pad_y $device $uw]}]
            place [unit $device $uw $l] $x $y0
            foreach {net xt} [list $s [expr {$x - $sd}] $d [expr {$x + $sd}]] {
                set ty [dict get $below_y $net]
                rect metal1 [expr {$xt - 0.13}] [expr {$ty - 0.16}] [expr {$xt + 0.13}] [expr {$diff_bottom + 0.3}]
                via1 $xt $ty
                span_add span $net $xt
            }
            if {$kind eq "dummy"} {
                # gate pad joined to the source strip
                set xs [expr {$x - $sd}]
                rect metal1 [expr {min($xs - 0.115, $x - 0.145)}] [expr {$gate_y - 0.115}] [expr {max($xs + 0.115, $x + 0.145)}] [expr {$gate_y + 0.115}]
                rect metal1 [expr {$xs - 0.115}] [expr {$diff_bottom + 0.3}] [expr {$xs + 0.115}] $gate_y
            } else {
                set ty [dict get $above_y $g]
                rect metal1 [expr {$x - 0.13}] [expr {$gate_y - 0.1}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
                via1 $x $ty
                span_add span $g $x
            }
        }
        set x [expr {$x + $direction * $pitch}]
    }
    set x_last [expr {$x - $direction * $pitch}]

    dict for {net ty} $below_y {
        lassign [dict get $span $net] lo hi
        track $net $ty [expr {$lo - 0.2}] [expr {$hi + 0.2}]
    }
    dict for {net ty} $above_y {
        lassign [dict get $span $net] lo hi
        track $net $ty [expr {$lo - 0.2}] [expr {$hi + 0.2}]
    }

    set x_first $x0
    set xl [expr {min($x_first, $x_last) - $l / 2.0 - 0.6}]
    set xr [expr {max($x_first, $x_last) + $l / 2.0 + 0.6}]
    if {[string match p* $device]} {
        rect nwell $xl [expr {$diff_bottom - 0.35}] $xr [expr {$diff_bottom + $wmax + 0.55}]
    }
    return [list $xl $xr [expr {$ylow - 0.1}] [expr {$yhigh + 0.1}] $diff_bottom [expr {$diff_bottom + $wmax}]]
}

proc span_add {var net x} {
    upvar $var span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] lo hi
        dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# Body contact the height of the diffusion: p tap in p-well or substrate, n tap in n-well
proc tap {device x y1 y2} {
    if {[string match p* $device]} {
        set diff nsd
        set contact nsc
    } else {
        set diff psd
        set contact psc
    }
    rect $diff [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.03}] [expr {$x + 0.085}] [expr {$y2 - 0.03}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
}

# Units of a row from counts: spreads the fingers of each device evenly along the row, so
# every device has about the same centroid, and puts a dummy at each end.
#   devices: {count gate drain source ...}, dummy: net of the end dummies
proc interleave {devices dummy} {
    set slots {}
    foreach {count g d s} $devices {
        for {set k 0} {$k < $count} {incr k} {
            lappend slots [list [expr {($k + 0.5) / $count}] [list $g $d $s]]
        }
    }
    set units [list [list dummy $dummy]]
    foreach slot [lsort -real -index 0 $slots] {
        lappend units [lindex $slot 1]
    }
    lappend units [list dummy $dummy]
    return $units
}

# Taps at both ends and every few fingers
proc with_taps {units net {every 12}} {
    set result [list [list tap $net]]
    set k 0
    foreach u $units {
        lappend result $u
        incr k
        if {$k % $every == 0 && $k < [llength $units] - 2} {
            lappend result [list tap $net]
        }
    }
    lappend result [list tap $net]
    return $result
}

# RESISTORS
#
# resistors x0 ybase below above entries
#   below, above: nets of the tracks under and over the bank, nearest first
#   entries: {w l segments net_a net_b}; each resistor is drawn as segments in series, side by
#   side, joined head to head on metal1. net_a is the bottom head of its first segment.
# The bottom heads of every segment are level; tracks under them carry the bottom terminals,
# tracks over the tallest carry the top terminals.
# Returns {x_right y_top y_bottom}.

proc resistors {x0 ybase below above entries} {
    set height 0
    foreach net $below { set height [expr {$height + [width_of $net] + 0.2}] }
    set body_bottom [snapped [expr {$ybase + $height + 0.6 + 2.16}]]
    lassign [stack $below [expr {$body_bottom - 2.16 - 0.4}] -1] below_y ylow
    set top 0
    foreach e $entries {
        lassign $e w l n
        set top [expr {max($top, $l / $n)}]
    }
    lassign [stack $above [expr {$body_bottom + $top + 2.16 + 0.5}] 1] above_y yhigh

    set span [dict create]
    set x $x0
    foreach e $entries {
        lassign $e w l n net_a net_b
        set segment [snapped [expr {double($l) / $n}]]
        set cell [resistor_cell $w $segment]
        set pitch [expr {$w + 1.3}]
        set x [expr {$x + $w / 2.0}]
        set yc [expr {$body_bottom + ($segment - 0.16) / 2.0}]
        set pad_bottom [expr {$body_bottom - 1.0}]
        set pad_top [expr {$body_bottom + $segment - 0.16 + 1.0}]
        set pw [expr {max(0.13, $w / 2.0 - 0.05)}]
        for {set k 0} {$k < $n} {incr k} {
            set xk [expr {$x + $k * $pitch}]
            place $cell $xk $yc
            if {$k > 0} {
                set yj [expr {$k % 2 ? $pad_top : $pad_bottom}]
                rect metal1 [expr {$xk - $pitch}] [expr {$yj - 0.4}] $xk [expr {$yj + 0.4}]
            }
        }
        set x_b [expr {$x + ($n - 1) * $pitch}]
        foreach {net xt at_top} [list $net_a $x 0 $net_b $x_b [expr {$n % 2}]] {
            if {$at_top} {
                set ty [dict get $above_y $net]
                rect metal1 [expr {$xt - $pw}] $pad_top [expr {$xt + $pw}] [expr {$ty + 0.16}]
            } else {
                set ty [dict get $below_y $net]
                rect metal1 [expr {$xt - $pw}] [expr {$ty - 0.16}] [expr {$xt + $pw}] $pad_bottom
            }
            via1 $xt $ty
            span_add span $net $xt
        }
        set x [expr {$x_b + $w / 2.0 + 1.3}]
    }
    foreach {nets ys} [list $below $below_y $above $above_y] {
        dict for {net ty} $ys {
            lassign [dict get $span $net] lo hi
            track $net $ty [expr {$lo - 0.2}] [expr {$hi + 0.2}]
        }
    }
    return [list [expr {$x - 1.3}] [expr {$yhigh + 0.1}] [expr {$ylow - 0.1}]]
}

# CAPACITORS
#
# capacitor w x y top_net bottom_net y_top y_bottom toward slot
#   A w x w um unit at the right end of a slot that starts at x. Each plate reaches a metal2
#   track in a channel under the capacitor (toward down, y is the lower edge) or over it
#   (toward up, y is the upper edge): the top plate through a metal4 strap and via3, the bottom
#   plate through metal3. A stub that falls left of a small unit turns into it halfway up.
# Returns the x of the right edge.

proc capacitor {w x y top_net bottom_net y_top y_bottom {toward down} {slot 0}} {
    set cell [capacitor_cell $w 1]
    set use [place $cell 0 0]
    select cell $use
    lassign [box values] bx1 by1 bx2 by2
    delete
    select clear
    set cw [expr {($bx2 - $bx1) / 200.0}]
    set height [expr {($by2 - $by1) / 200.0}]
    set slot [expr {max($slot, $cw)}]
    if {$toward eq "up"} { set y [expr {$y - $height}] }
    set cx [expr {$x + $slot - $cw}]
    place $cell [expr {$cx - $bx1 / 200.0}] [expr {$y - $by1 / 200.0}]
    set x2 [expr {$x + $slot}]
    set y2 [expr {$y + $height}]
    set y_mid [snapped [expr {$y + $height / 2.0}]]

    # top plate strap at a quarter of the slot and bottom plate at three quarters; toward up
    # at a half and a tenth, so that two capacitors on either side of a channel keep apart
    lassign [expr {$toward eq "up" ? {0.5 0.1} : {0.25 0.75}}] ft fb
    set xt [clear_of_spines $top_net [expr {$x + $ft * $slot}] [expr {$x + 1.5}] [expr {$x2 - 2.5}]]
    set xb [clear_of_spines $bottom_net [expr {$x + $fb * $slot}] [expr {$x + 1.5}] [expr {$x2 - 2.5}]]
    if {$toward eq "up"} {
        set inner_t [expr {$y2 - 2.0}]
        set inner_b [expr {$y2 - 1.5}]
    } else {
        set inner_t [expr {$y + 2.0}]
        set inner_b [expr {$y + 1.5}]
    }
    set inside_t [expr {$xt >= $cx + 1.5}]
    set inside_b [expr {$xb >= $cx + 1.5}]
    # a bottom plate stub outside the unit keeps the kit's 1.34 um from its MIM layer, which starts
    # 0.2 um inside the plate
    if {!$inside_t} { set inner_t $y_mid }
    if {!$inside_b} {
        set inner_b $y_mid
        set xb [clear_of_spines $bottom_net [expr {min($xb, $cx - 2.1)}] [expr {$x + 1.5}] [expr {$cx - 2.1}]]
    }

    rect metal4 [expr {$xt - 0.5}] [expr {min($y_top - 0.3, $inner_t)}] [expr {$xt + 0.5}] [expr {max($y_top + 0.3, $inner_t)}]
    if {!$inside_t} {
        rect metal4 [expr {$xt - 0.5}] [expr {$y_mid - 0.5}] [expr {$cx + $w / 2.0 + 0.5}] [expr {$y_mid + 0.5}]
    }
    via3 $xt $y_top
    rect metal3 [expr {$xt - 0.3}] [expr {$y_top - 0.3}] [expr {$xt + 0.3}] [expr {$y_top + 0.3}]
    via2 $xt $y_top
    track $top_net $y_top [expr {$xt - 0.3}] [expr {$xt + 0.3}]
    note_metal3 $top_net [expr {$xt - 0.3}] [expr {$y_top - 0.3}] [expr {$xt + 0.3}] [expr {$y_top + 0.3}]

    set lo [expr {min($y_bottom - 0.3, $inner_b)}]
    set hi [expr {max($y_bottom + 0.3, $inner_b)}]
    rect metal3 [expr {$xb - 0.5}] $lo [expr {$xb + 0.5}] $hi
    note_metal3 $bottom_net [expr {$xb - 0.5}] $lo [expr {$xb + 0.5}] $hi
    if {!$inside_b} {
        rect metal3 [expr {$xb - 0.5}] [expr {$y_mid - 0.5}] [expr {$cx + 1.0}] [expr {$y_mid + 0.5}]
        note_metal3 $bottom_net [expr {$xb - 0.5}] [expr {$y_mid - 0.5}] [expr {$cx + 1.0}] [expr {$y_mid + 0.5}]
    }
    via2 $xb $y_bottom
    track $bottom_net $y_bottom [expr {$xb - 0.3}] [expr {$xb + 0.3}]
    return $x2
}

# Tracks of a channel, stacked up from y; returns {net y ...} and the top
proc channel {nets y} {
    set result [dict create]
    foreach net $nets {
        set h [expr {[width_of $net] / 2.0}]
        set y [expr {$y + $h}]
        dict set result $net [snapped $y]
        set y [expr {$y + $h + 0.3}]
    }
    return [list $result $y]
}

# The x nearest to target, between lo and hi, where a metal3 stub of net clears every spine
# of the other nets
proc clear_of_spines {net target lo hi} {
    global spines
    for {set k 0} {$k < 400} {incr k} {
        foreach sign {1 -1} {
            set x [snapped [expr {$target + $sign * $k * 0.25}]]
            if {$x < $lo || $x > $hi} continue
            set clear 1
            dict for {other list} $spines {
                if {$other eq $net} continue
                foreach s $list {
                    lassign $s xs ws
                    if {abs($x - $xs) < $ws / 2.0 + 0.5 + 0.35} { set clear 0 }
                }
            }
            if {$clear} { return $x }
        }
    }
    error "no place for a stub of $net between $lo and $hi"
}

# PORTS

proc port_label {net {k 0} {where 0.5}} {
    lassign [spine_span $net $k] lo hi
    set x [spine_x $net $k]
    set y [snapped [expr {$lo + $where * ($hi - $lo)}]]
    box values [i $x] [i $y] [i $x] [i $y]
    label $net c metal3
    port make
}
