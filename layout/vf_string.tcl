# Hogpass cutoff string

# Segment lengths (um), RS0 from t0 down to RS30 above t31
set lengths {3.87 4.05 4.24 4.43 4.64 4.84 5.05 5.28 5.51 5.74 5.99 6.24 6.51 6.77 7.06 7.35
    7.65 7.96 8.29 8.62 8.97 9.33 9.7 10.09 10.48 10.89 11.31 11.76 12.22 12.69 13.17}
set width 2.85
set pitch 3.45
set lift {w 1.41 l 71.53}
set feed {w 5 l 2 nf 12}
set cascode {w 5 l 1 nf 24}
set sink {w 2 l 2 nf 2}
set out build/layout/vf_string.gds

source [file join [file dirname [info script]] draw.tcl]

proc port {name x0 y0 x1 y1 layer} {
    rect $layer $x0 $y0 $x1 $y1
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $name c $layer
}

# Place a bar centred on x and return its head extents {bottom top}, each {y0 y1}
proc bar {x length} {
    global width
    set cell [generate sky130_fd_pr__res_high_po_2p85 w $width l $length guard 0]
    load $cell
    select top cell
    set top [lindex [box values] 3]
    load vf_string
    box values [g $x] 0 [g $x] 0
    getcell $cell child 0 0
    set inner [expr {$top - 2.16}]
    return [list [list [expr {-$top}] [expr {-$inner}]] [list $inner $top]]
}

# Place a transistor with its channel's left edge at x and its diffusion's far edge from the
# gate pads at edge. Sources and drains take turns from the left; each strip runs on metal 1
# to the y its net asks for, through a via when the net is a rail. Returns the gate bar.
proc mos {type size x edge ends} {
    set w [expr {[dict get $size w]}]
    set l [dict get $size l]
    set nf [dict get $size nf]
    if {$type eq "p"} {
        set cell [generate sky130_fd_pr__pfet_01v8_lvt w $w l $l nf $nf guard 0 botc 0]
        set channel pfetlvt
    } else {
        set cell [generate sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0 topc 0]
        set channel nfet
    }
    load $cell
    select top cell
    lassign [layer_bbox $channel] gx0 gy0 gx1 gy1
    select area metal1
    lassign [select bbox] mx0 my0 mx1 my1
    select clear
    load vf_string
    set pitch [expr {$l + 0.29}]
    set ox [expr {$x - $gx0}]
    if {$type eq "p"} {
        set oy [expr {$edge - $gy0}]
        set pad_hi [expr {$oy + $my1}]
        set pad_lo [expr {$pad_hi - 0.23}]
        set near [expr {$oy + $gy0}]
    } else {
        set oy [expr {$edge - $gy1}]
        set pad_lo [expr {$oy + $my0}]
        set pad_hi [expr {$pad_lo + 0.23}]
        set near [expr {$oy + $gy1}]
    }
    box values [g $ox] [g $oy] [g $ox] [g $oy]
    getcell $cell child 0 0
    set cx [expr {$ox + ($gx0 + $gx1) / 2}]

    # source and drain strips
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        lassign [lindex $ends [expr {$i % 2}]] kind y
        rect metal1 [expr {$sx - 0.115}] [expr {min($near, $y)}] [expr {$sx + 0.115}] [expr {max($near, $y)}]
        if {$kind eq "rail"} { via m2contact $sx $y }
    }

    # gate pads joined
    set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch - 0.145}]
    set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch + 0.145}]
    rect metal1 $first $pad_lo $last $pad_hi
    return [list $first $pad_lo $last $pad_hi [expr {$cx - $nf / 2.0 * $pitch}] [expr {$cx + $nf / 2.0 * $pitch}]]
}

proc rail {x0 x1 y} { rect metal2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}] }

cellname create vf_string
load vf_string
snap internal
units microns
select clear

# Segments in a serpentine, RS0 at the left, with a dummy of the end length at each end
set count [llength $lengths]
set heads {}
for {set i 0} {$i <= $count + 1} {incr i} {
    set length [lindex $lengths [expr {min(max($i - 1, 0), $count - 1)}]]
    lappend heads [bar [expr {$i * $pitch}] $length]
}
set half [expr {$width / 2 - 0.05}]

# Joints: bar i and bar i + 1 meet at tap i, at the top when i is odd
for {set i 1} {$i < $count} {incr i} {
    set side [expr {$i % 2}]
    set a [lindex $heads $i $side]
    set b [lindex $heads [expr {$i + 1}] $side]
    set y0 [expr {min([lindex $a 0], [lindex $b 0]) + 0.02}]
    set y1 [expr {max([lindex $a 1], [lindex $b 1]) - 0.02}]
    port t$i [expr {$i * $pitch - $half}] $y0 [expr {($i + 1) * $pitch + $half}] $y1 metal1
}

# Ends: t0 (vf) under the first segment, t31 over the last
set head [lindex $heads 1 0]
port t0 [expr {$pitch - $half}] [expr {[lindex $head 0] + 0.02}] [expr {$pitch + $half}] [expr {[lindex $head 1] - 0.02}] metal1
set top_head [lindex $heads $count 1]
set t31_x $count
set t31_y [expr {([lindex $top_head 0] + [lindex $top_head 1]) / 2}]
port t31 [expr {$count * $pitch - $half}] [expr {[lindex $top_head 0] + 0.02}] [expr {$count * $pitch + $half}] [expr {[lindex $top_head 1] - 0.02}] metal1

# Substrate taps above and below, joined through the dummies
set reach [lindex $heads end 1 1]
set right [expr {($count + 1) * $pitch + 2.0}]
set dev_x [expr {$right + 2.5}]
set top_tap [expr {$reach + 0.6}]
set bottom_tap [expr {-$reach - 1.1}]
tap p [expr {-$pitch}] [expr {$dev_x + 10.0}] $top_tap
tap p [expr {-$pitch}] $right $bottom_tap
foreach i [list 0 [expr {$count + 1}]] {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x - $half}] [expr {$bottom_tap + 0.2}] [expr {$x + $half}] [expr {$top_tap + 0.3}]
}
port vss [expr {-$pitch + 0.05}] [expr {$top_tap + 0.08}] [expr {$pitch}] [expr {$top_tap + 0.42}] metal1

# Sink under the top tap: sources up into the tap, the drain to t31 on metal 2
set sink_edge [expr {$t31_y - 0.9}]
set gate [mos n $sink [expr {$dev_x + 2.0}] $sink_edge [list [list tap [expr {$top_tap + 0.3}]] [list rail $t31_y]]]
lassign $gate gx0 gy0 gx1 gy1 sx0 sx1
rect metal2 [expr {$count * $pitch - 0.5}] [expr {$t31_y - 0.15}] [expr {$sx0 + 2.5}] [expr {$t31_y + 0.15}]
via m2contact [expr {$count * $pitch}] $t31_y
port nbias $gx0 [expr {$gy0 - 0.6}] $gx1 $gy1 metal1

# Lift resistor under the serpentine, its right head at the feed
set cell [generate sky130_fd_pr__res_high_po_1p41 w [dict get $lift w] l [dict get $lift l] guard 0]
load $cell
select top cell
set lift_half [lindex [box values] 3]
load vf_string
set lift_y [expr {$bottom_tap - 0.6 - 0.705}]
set lift_x [expr {$right - 2.0 - $lift_half}]
box values [g $lift_x] [g $lift_y] [g $lift_x] [g $lift_y]
getcell $cell 90 child 0 0
set inner [expr {$lift_half - 2.16}]
port vt [expr {$lift_x - $lift_half + 0.02}] [expr {$lift_y - 0.6}] [expr {$lift_x - $inner - 0.02}] [expr {$lift_y + 0.6}] metal1
set ref_x0 [expr {$lift_x + $inner + 0.02}]
port ref $ref_x0 [expr {$lift_y - 0.6}] [expr {$lift_x + $lift_half - 0.02}] [expr {$lift_y + 0.6}] metal1
via m2contact [expr {$lift_x + $inner + 1.0}] $lift_y

# Cascode over the lift level: fd and ref rails below it
set fd_y [expr {$lift_y + 0.9}]
set cascode_edge [expr {$fd_y + 0.9}]
set gate [mos p $cascode $dev_x $cascode_edge [list [list rail $fd_y] [list rail $lift_y]]]
lassign $gate gx0 gy0 gx1 gy1 cx0 cx1
rail [expr {$lift_x + $inner + 1.0}] $cx1 $lift_y
port pcas $gx0 $gy0 $gx1 [expr {$gy1 + 0.4}] metal1
set nwell_top [expr {$gy1 + 1.5}]

# Feed under the lift level: sources down into the well tap, drains to its own fd rail
set feed_fd [expr {$lift_y - 8.0}]
set well_tap [expr {$feed_fd - 1.6}]
set feed_edge [expr {$lift_y - 1.6}]
set feed_w [dict get $feed w]
set gate [mos p $feed [expr {$dev_x + 1.0}] [expr {$feed_edge - $feed_w - 0.9}] [list [list tap [expr {$well_tap + 0.3}]] [list rail $feed_fd]]]
lassign $gate gx0 gy0 gx1 gy1 fx0 fx1
port pbias $gx0 $gy0 $gx1 $gy1 metal1

# fd joined at the right of both devices
set jog [expr {max($cx1, $fx1) + 1.5}]
rail $cx0 $jog $fd_y
rail $fx0 $jog $feed_fd
rect metal2 [expr {$jog - 0.15}] [expr {$feed_fd - 0.15}] [expr {$jog + 0.15}] [expr {$fd_y + 0.15}]

# Well with a tap under the feed and over the cascode, both to vdd on the right
set wx0 [expr {$dev_x - 1.2}]
set wx1 [expr {$jog + 1.2}]
set top_well_tap [expr {$nwell_top - 0.7}]
set nwell_top [expr {$nwell_top + 0.5}]
tap n [expr {$wx0 + 0.4}] [expr {$wx1 - 0.4}] $well_tap
tap n [expr {$wx0 + 0.4}] [expr {$wx1 - 0.4}] $top_well_tap
rect metal1 [expr {$wx1 - 0.85}] [expr {$well_tap + 0.08}] [expr {$wx1 - 0.45}] [expr {$top_well_tap + 0.42}]
rect nwell $wx0 [expr {$well_tap - 0.4}] $wx1 $nwell_top
port vdd [expr {$wx0 + 0.45}] [expr {$well_tap + 0.08}] [expr {$wx1 - 0.45}] [expr {$well_tap + 0.42}] metal1

finish $out
quit -noprompt
