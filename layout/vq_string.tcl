# Hogpass Q string

# Bars from the left, each {name length low high}: the segment from its net low to its net
# high. Each junction alternates between the top and the bottom heads.
set bars {{RB0 8.6 vt b1} {RB1 8.6 b1 t0}}
for {set k 0} {$k < 32} {incr k} {
    lappend bars [list RS$k 8.4 t$k [expr {$k < 31 ? "t[expr {$k + 1}]" : "vf"}]]
}
set width 0.69
set pitch 1.4
set out build/layout/vq_string.gds

source [file join [file dirname [info script]] draw.tcl]

# One cell a segment length, with its head pads
proc segment {length} {
    global width segments
    if {[info exists segments($length)]} { return $segments($length) }
    set cell [generate sky130_fd_pr__res_high_po_0p69 w $width l $length guard 0]
    load $cell
    select top cell
    set ends [layer_bbox xpolycontact]
    set segments($length) [dict create cell $cell top [lindex $ends 3] head 2.16]
    return $segments($length)
}

# Place a bar centred on x and return its head pad extents {bottom top}, each {y0 y1}
proc bar {x length} {
    global width
    set s [segment $length]
    load vq_string
    box values [g $x] 0 [g $x] 0
    getcell [dict get $s cell] child 0 0
    set top [dict get $s top]
    set inner [expr {$top - [dict get $s head]}]
    return [list [list [expr {-$top}] [expr {-$inner}]] [list $inner $top]]
}

# Join two bars' heads on metal 1 and return the joint's box
proc join_heads {x0 head0 x1 head1} {
    global width
    set y0 [expr {min([lindex $head0 0], [lindex $head1 0]) + 0.02}]
    set y1 [expr {max([lindex $head0 1], [lindex $head1 1]) - 0.02}]
    set half [expr {$width / 2 - 0.05}]
    rect metal1 [expr {$x0 - $half}] $y0 [expr {$x1 + $half}] $y1
    return [list [expr {$x0 - $half}] $y0 [expr {$x1 + $half}] $y1]
}

proc port {name box layer} {
    lassign $box x0 y0 x1 y1
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $name c $layer
}

cellname create vq_string
load vq_string
snap internal
units microns
select clear

# Segments, with a dummy of the same length at each end
set count [llength $bars]
set heads {}
for {set i 0} {$i <= $count + 1} {incr i} {
    set length [expr {$i == 0 || $i > $count ? 8.4 : [lindex $bars [expr {$i - 1}] 1]}]
    lappend heads [bar [expr {$i * $pitch}] $length]
}

# Junctions: bar i and bar i + 1 meet at the top when i is odd
for {set i 1} {$i < $count} {incr i} {
    set side [expr {$i % 2}]
    set net [lindex $bars [expr {$i - 1}] 3]
    set joint [join_heads [expr {$i * $pitch}] [lindex $heads $i $side] [expr {($i + 1) * $pitch}] [lindex $heads [expr {$i + 1}] $side]]
    if {$net ne "b1"} { port $net $joint metal1 }
}

# Ends of the string on their own heads
set half [expr {$width / 2 - 0.05}]
foreach {i net} [list 1 vt $count vf] {
    set head [lindex $heads $i 0]
    set pad [list [expr {$i * $pitch - $half}] [expr {[lindex $head 0] + 0.02}] [expr {$i * $pitch + $half}] [expr {[lindex $head 1] - 0.02}]]
    rect metal1 {*}$pad
    port $net $pad metal1
}

# Substrate taps above and below, joined through the dummies' heads
set x0 [expr {-$pitch}]
set x1 [expr {($count + 2) * $pitch}]
set reach [lindex $heads 0 1 1]
tap p $x0 $x1 [expr {$reach + 0.6}]
tap p $x0 $x1 [expr {-$reach - 1.1}]
foreach i [list 0 [expr {$count + 1}]] {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x - $half}] [expr {-$reach - 0.7}] [expr {$x + $half}] [expr {$reach + 0.7}]
}
port vss [list $x0 [expr {$reach + 0.68}] $x1 [expr {$reach + 1.02}]] metal1

finish $out
quit -noprompt
