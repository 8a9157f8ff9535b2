source [file join [file dirname [info script]] lib.tcl]
drc off
snap internal
load preamp

wide vdd 0.8
wide vss 0.8
wide in 0.6
wide ref 0.6
wide outp 0.5
wide outn 0.5

# FLOORPLAN
# The data half is drawn left of the centre column and the reference half right of it, each
# row mirrored about x = 0, so the halves see the same gradients. The centre column holds the
# common-gate bias replicas between the two input rows, the bias mirrors and the servo. The
# input devices sit in the lowest rows, on the pad side, with the in and ref ports.

set xc 25.0
set x_data [expr {-$xc}]
set x_ref $xc
set pitch_cg 1.05
set pitch_cgp 1.25

# A row of one half, starting next to the centre column
proc half_row {half device w l pitch ybase below above units} {
    global x_data x_ref side
    set side $half
    if {$half eq "left"} {
        set r [row $device $w $l $x_data -1 $ybase $pitch $below $above $units]
    } else {
        set r [row $device $w $l $x_ref 1 $ybase $pitch $below $above $units]
    }
    set side ""
    return $r
}

proc mirror_row {device w l pitch ybase below above units} {
    set data [half_row left $device $w $l $pitch $ybase [lindex $below 0] [lindex $above 0] [lindex $units 0]]
    set ref [half_row right $device $w $l $pitch $ybase [lindex $below 1] [lindex $above 1] [lindex $units 1]]
    return [list $data $ref]
}

# A row centred on x = 0
proc centre_row {device w l pitch ybase below above units} {
    global side
    set side center
    set x0 [expr {-($pitch * ([llength $units] - 1)) / 2.0}]
    set r [row $device $w $l $x0 1 $ybase $pitch $below $above $units]
    set side ""
    return $r
}

proc top_of {rows} {
    set y -1e9
    foreach r $rows { set y [expr {max($y, [lindex $r 3])}] }
    return $y
}

# Isolated p-well around a row, its deep n-well ring tied to vdd on the left or right side
proc isolated_well {r ring_side} {
    global side
    lassign $r xl xr ylo yhi dbot dtop
    set x1 [expr {$xl - 1.2}]
    set x2 [expr {$xr + 1.2}]
    set y1 [expr {$dbot - 1.6}]
    set y2 [expr {$dtop + 1.6}]
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::deep_nwell_draw
    set xe [expr {$ring_side eq "left" ? $x1 - 0.03 : $x2 + 0.03}]
    set ym [snapped [expr {($dbot + $dtop) / 2.0}]]
    rect mcon [expr {$xe - 0.085}] [expr {$ym - 0.6}] [expr {$xe + 0.085}] [expr {$ym + 0.6}]
    rect metal1 [expr {$xe - 0.2}] [expr {$ym - 0.7}] [expr {$xe + 0.2}] [expr {$ym + 0.7}]
    via1 $xe $ym
    track vdd $ym [expr {$xe - 0.3}] [expr {$xe + 0.3}]
    return [list [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y1 - 0.4}] [expr {$y2 + 0.4}]]
}

# COMMON-GATE INPUT, NMOS IN ISOLATED P-WELLS
# Every unit is a finger of the schematic's device, spread evenly along its row with a dummy
# at each end and body taps every 12 fingers.
set ybase 0.0
set data_cg [with_taps [interleave {48 vgn fd in} in] in]
set ref_cg [with_taps [interleave {48 vgn fr ref} ref] ref]
lassign [mirror_row nfet_01v8_lvt 5 0.15 $pitch_cg $ybase {{in fd} {ref fr}} {vgn vgn} [list $data_cg $ref_cg]] r1d r1r
set rep [with_taps [interleave {8 vgn vgn x} x] x]
set r1c [centre_row nfet_01v8_lvt 5 0.15 $pitch_cg $ybase {x vgn} {vgn} $rep]
set side left
set w1d [isolated_well $r1d left]
set side center
set w1c [isolated_well $r1c right]
set side right
set w1r [isolated_well $r1r right]
set side ""

# COMMON-GATE INPUT, PMOS IN THEIR OWN N-WELLS
# The deep n-well wants 4.5 um to an n-well of another net.
set ybase [expr {max([top_of [list $r1d $r1c $r1r]], [lindex $w1d 3]) + 4.6}]
set data_cgp [with_taps [interleave {36 vgp bd in} in] in]
set ref_cgp [with_taps [interleave {36 vgp br ref} ref] ref]
lassign [mirror_row pfet_01v8_lvt 6 0.35 $pitch_cgp $ybase {{in bd} {ref br}} {vgp vgp} [list $data_cgp $ref_cgp]] r2d r2r
set rep [with_taps [interleave {6 vgp vgp x} x] x]
set r2c [centre_row pfet_01v8_lvt 6 0.35 $pitch_cgp $ybase {x vgp} {vgp} $rep]

# LOWER MIRRORS AND FEEDBACK COPIES
# The mirror input, the feedback copy and the second-stage copy share one gate and are
# interleaved finger by finger.
set ybase [expr {[top_of [list $r2d $r2c $r2r]] + 1.0}]
set band_below 3.0
set data_n [with_taps [interleave {16 hd bd vss 24 hd in vss 12 hd ed vss} vss] vss]
set ref_n [with_taps [interleave {16 hr br vss 24 hr ref vss 6 hr er vss} vss] vss]
lassign [mirror_row nfet_01v8 5 0.25 1.15 $ybase {{vss bd in ed} {vss br ref er}} {hd hr} [list $data_n $ref_n]] r3d r3r
set side center
set units [with_taps {{dummy vss} {ibias vbp vss} {ibias ibias vss} {ibias ibias vss} {ibias vbp vss} {dummy vss}} vss]
set r3c [row nfet_01v8_lvt 5 0.5 -11.0 1 $ybase 1.4 {vss vbp ibias} {ibias} $units]
set units [with_taps {{dummy vss} {vsv vgp vss} {vsv vgp vss} {dummy vss}} vss]
set r3s [row nfet_01v8 5 0.5 3.0 1 $ybase 1.4 {vss vgp} {vsv} $units]
set side ""

# UPPER MIRRORS AND FEEDBACK COPIES
set band_below 0
set ybase [expr {[top_of [list $r3d $r3c $r3s $r3r]] + 1.0}]
set data_p [with_taps [interleave {10 gd fd vdd 15 gd in vdd 8 gd dd vdd} vdd] vdd]
set ref_p [with_taps [interleave {10 gr fr vdd 15 gr ref vdd 4 gr dr vdd} vdd] vdd]
lassign [mirror_row pfet_01v8 4 0.2 1.1 $ybase {{vdd fd in dd} {vdd fr ref dr}} {gd gr} [list $data_p $ref_p]] r4d r4r
# XPS is drawn as eight 8 um fingers, the width of XPB0's, so the two interleave
set units [with_taps [interleave {10 vbp vbp vdd 8 vbp vgn vdd} vdd] vdd]
set r4c [centre_row pfet_01v8_lvt 8 0.5 1.4 $ybase {vdd vbp vgn} {vbp} $units]

# SECOND STAGE, PMOS
# The reference half's output mirrors are four times as long, so its rows differ.
set ybase [expr {[top_of [list $r4d $r4c $r4r]] + 1.5}]
set units [with_taps [interleave {6 ed ed vdd 5 ed outp vdd} vdd] vdd]
set units [lmap u $units {expr {[lindex $u 1] eq "outp" ? [concat $u 4.2] : $u}}]
set r5d [half_row left pfet_01v8 4 0.25 1.15 $ybase {vdd ed outp} {ed} $units]
set units [with_taps [interleave {12 er er vdd 5 er outn vdd} vdd] vdd]
set r5r [half_row right pfet_01v8 4 1 1.9 $ybase {vdd er outn} {er} $units]
# servo pair, common centroid
set units [with_taps {{dummy vdd} {ref o1 tail} {vmid vsv tail} {vmid vsv tail} {ref o1 tail} {dummy vdd}} vdd 3]
set r5c [centre_row pfet_01v8_lvt 16 4 4.9 $ybase {vdd tail o1 vsv} {ref vmid} $units]

# SECOND STAGE, NMOS, AND OUTPUTS
set ybase [expr {[top_of [list $r5d $r5c $r5r]] + 1.0}]
set units [with_taps [interleave {6 dd dd vss 5 dd outp vss} vss] vss]
set units [lmap u $units {expr {[lindex $u 1] eq "outp" ? [concat $u 5.25] : $u}}]
set r6d [half_row left nfet_01v8 5 0.25 1.15 $ybase {vss dd outp} {dd} $units]
set units [with_taps [interleave {12 dr dr vss 5 dr outn vss} vss] vss]
set r6r [half_row right nfet_01v8 5 1 1.9 $ybase {vss dr outn} {dr} $units]
set units [with_taps {{dummy vss} {o1 o1 vss} {o1 vsv vss} {dummy vss}} vss]
set r6c [centre_row nfet_01v8 2 4 4.9 $ybase {vss o1 vsv} {o1} $units]

# LEVEL-SHIFT SINKS
# The two level-shift sinks and their bias diode sit side by side, so they match between halves.
set ybase [expr {[top_of [list $r6d $r6c $r6r]] + 1.0}]
set units [with_taps {{dummy vss} {nbs gd vss} {nbs nbs vss} {nbs gr vss} {dummy vss}} vss]
set r7c [centre_row nfet_01v8 4 2 2.9 $ybase {vss gd nbs gr} {nbs} $units]

# SPINES
# Signal spines sit inside the x range of the rows that they serve, so no track crosses a
# row of another group at its own height.
set k 0
foreach net {in fd bd hd ed gd dd outp} {
    spine $net [expr {-($xc + 1.5 + 2.5 * $k)}]
    spine [dict get {in ref fd fr bd br hd hr ed er gd gr dd dr outp outn} $net] [expr {$xc + 1.5 + 2.5 * $k}]
    incr k
}
foreach {net x} {vgn -12.5 x -10.0 vbp -7.5 ibias -5.0 vmid -2.5 rm1 0.0 vgp 2.5 vsv 5.0 nbs 7.5 tail 10.0 o1 12.5} {
    spine $net $x
}
spine vss -16.0 2.0 center
spine vdd 16.0 2.0 center
set x_left -100.0
set x_right 100.0
spine vss $x_left 2.0 left
spine vdd [expr {$x_left - 3.0}] 2.0 left
spine vss $x_right 2.0 right
spine vdd [expr {$x_right + 3.0}] 2.0 right
# RESISTORS
# Long resistors are drawn as segments of at most about 25 um in series. The divider that
# sets the reference input level is drawn common-centroid, half of XRM1 on each side of XRM2.
set ybase [expr {[top_of [list $r7c $r6d $r6r]] + 2.0}]
set side left
set b1 [resistors [expr {$x_data - 40.0}] $ybase {fd gd bd vdd outp} {hd outp vss} {
    {0.5 50 2 fd gd}
    {0.5 27.5 1 bd hd}
    {0.5 71.9 3 vdd hd}
    {2 12 1 vdd outp}
    {2 16.4 1 outp vss}
}]
set side center
set b2 [resistors -12.0 $ybase {vdd} {nbs tail} {
    {0.5 81 3 vdd nbs}
    {0.35 70 3 vdd tail}
}]
set side right
set b3 [resistors [expr {$x_ref + 22.0}] $ybase {fr gr br vdd outn} {hr vss} {
    {0.5 50 2 fr gr}
    {0.5 27.5 1 br hr}
    {0.5 71.9 3 vdd hr}
    {2 48 2 vdd outn}
    {2 61.6 3 outn vss}
}]
# LEVEL-SHIFT BYPASS CAPACITORS
# Beside the resistors of their half, on a channel of their own between the two resistor
# bands, so the signal nets do not climb to the bias capacitors.
set y [expr {max([lindex $b1 1], [lindex $b2 1], [lindex $b3 1]) + 1.5}]
lassign [channel {fd gd hd bd} $y] left_y top_left
lassign [channel {fr gr hr br} $y] right_y top_right
set y_channel_low [expr {$y - 1.5}]
set y_channel_high [expr {max($top_left, $top_right) + 1.5}]
proc side_cap {w x top bottom tag toward channel_y y} {
    global side
    set side $tag
    set x2 [capacitor $w $x $y $top $bottom [dict get $channel_y $top] [dict get $channel_y $bottom] $toward 24.0]
    set side ""
    return $x2
}
side_cap 22 -97.0 hd bd left up $left_y $y_channel_low
side_cap 22 -97.0 fd gd left down $left_y $y_channel_high
side_cap 22 70.0 hr br right up $right_y $y_channel_low
side_cap 22 70.0 fr gr right down $right_y $y_channel_high

# DIVIDER
set ybase [expr {$y_channel_high}]
set side center
set b4 [resistors -66.0 $ybase {vdd vss rm1 vmid} {} {
    {4 300 6 vdd rm1}
    {4 600 12 vmid vss}
    {4 300 6 rm1 vmid}
}]
set side ""

# BIAS CAPACITORS
# One row over everything else, with a channel under it. XCON, the reference output's
# capacitor, hangs from the same channel on the right.
set y_bias [expr {[lindex $b4 1] + 1.0}]
lassign [channel {vgn vss vgp vsv vdd outn} $y_bias] bias_y y
set ycap [expr {$y + 1.5}]
proc cap {w x top bottom tag} {
    global bias_y ycap side
    set side $tag
    set x2 [capacitor $w $x $ycap $top $bottom [dict get $bias_y $top] [dict get $bias_y $bottom]]
    set side ""
    return [expr {$x2 + 2.0}]
}
set x -105.0
foreach unit {1 2} { set x [cap 26.8 $x vgn vss center] }
foreach unit {1 2} { set x [cap 26.8 $x vgp vss center] }
foreach unit {1 2} { set x [cap 23.3 $x vsv vss center] }
set x [cap 30 $x vdd vsv center]
set side right
capacitor 22 70.0 [expr {$y_bias - 1.5}] outn vss [dict get $bias_y outn] [dict get $bias_y vss] up
set side ""

draw_tracks

# SUPPLY RAILS
# Metal4 rails under the rows join the supply spines.
set rail_vss -3.0
set rail_vdd -6.5
set x1 [expr {$x_left - 5.0}]
set x2 [expr {$x_right + 5.0}]
rect metal4 $x1 [expr {$rail_vss - 1.0}] $x2 [expr {$rail_vss + 1.0}]
rect metal4 $x1 [expr {$rail_vdd - 1.0}] $x2 [expr {$rail_vdd + 1.0}]
foreach {net rail} [list vss $rail_vss vdd $rail_vdd] {
    set k 0
    foreach s [dict get $spines $net] {
        lassign $s xs ws
        lassign [spine_span $net $k] lo hi
        rect metal3 [expr {$xs - $ws / 2.0}] [expr {$rail - 1.0}] [expr {$xs + $ws / 2.0}] $lo
        foreach dx {-0.5 0 0.5} {
            foreach dy {-0.5 0 0.5} {
                via3 [expr {$xs + $dx}] [expr {$rail + $dy}]
            }
        }
        incr k
    }
}

# PORTS
# inputs at the foot of their spines, on the pad side
port_label in 0 0.0
port_label ref 0 0.0
foreach net {outp outn ibias} { port_label $net }
foreach {net rail} [list vdd $rail_vdd vss $rail_vss] {
    box values [i 0] [i $rail] [i 0] [i $rail]
    label $net c metal4
    port make
}

select top cell
puts "preamp bbox [box values]"
set out build/layout
file mkdir $out
gds write $out/preamp.gds
quit -noprompt
