# Hogpass tap tree

# Row pitches of the gates and of the logic, track pitch, and the places of the logic nfet
# and of the first track in a column (um)
set gate_pitch 4.0
set logic_pitch 2.2
set track_pitch 0.75
set x_n 1.6
set x_track 2.4
set out build/layout/tap_tree.gds

source [file join [file dirname [info script]] draw.tcl]

# Make a device and read its channel centre, its top gate pad and its contacts' offset
proc device {model w l} {
    set cell [generate sky130_fd_pr__$model w $w l $l nf 1 guard 0 botc 0]
    load $cell
    select top cell
    lassign [layer_bbox [expr {[string match nfet* $model] ? "ndiff" : "pdiff"}]] x0 y0 x1 y1
    select area metal1
    set top [lindex [select bbox] 3]
    select clear
    return [dict create cell $cell cx [expr {($x0 + $x1) / 2}] cy [expr {($y0 + $y1) / 2}] \
        gate [expr {$top - 0.115 - ($y0 + $y1) / 2}] pad [expr {$l / 2 + 0.145}]]
}

# Place a device with its channel centred on x, y, and return its gate via's y
proc place {d x y} {
    load tap_tree
    set ox [expr {$x - [dict get $d cx]}]
    set oy [expr {$y - [dict get $d cy]}]
    box values [g $ox] [g $oy] [g $ox] [g $oy]
    getcell [dict get $d cell] child 0 0
    set gy [expr {$y + [dict get $d gate] + 0.045}]
    via m2contact $x $gy
    return $gy
}

# Column layout: the logic nfets left of the tracks, then the gates' substrate tap and
# nfets, and the pfets of both kinds on one well tap, so that a gate's output stays short
proc column {x0 names} {
    global x_n x_track track_pitch
    set tracks {}
    set i 0
    foreach name $names {
        dict set tracks $name [expr {$x0 + $x_track + $i * $track_pitch}]
        incr i
    }
    set ptap [expr {$x0 + $x_track + ($i - 1) * $track_pitch + 0.7}]
    set xp [expr {$ptap + 3.6}]
    return [dict create x0 $x0 xn [expr {$x0 + $x_n}] ptap $ptap gate_xn [expr {$ptap + $x_n}] \
        xp $xp well [expr {$xp - 1.1}] ntap [expr {$xp + 0.9}] jog [expr {$xp + 2.3}] tracks $tracks]
}

# Join a pad at x, y to a track on metal 3 by a metal 2 stub. A track is drawn later
# over the span of its joins, so each join is recorded under the net's name.
proc join_track {col net x y} {
    global spans
    set tx [dict get $col tracks [lindex [split $net :] 0]]
    rect metal2 [expr {min($x, $tx) - 0.18}] [expr {$y - 0.13}] [expr {max($x, $tx) + 0.18}] [expr {$y + 0.13}]
    via m3contact $tx $y 0.32
    dict lappend spans $net [list $tx $y]
}

# Logic row: an nfet and a pfet on one gate net. The nfet's left pad is vss or a net, its
# right pad a net; the pfet's left pad is a net and its right pad vdd.
proc logic_row {col y gate n_left n_right p_left} {
    global logic_n logic_p
    set xn [dict get $col xn]
    set xp [dict get $col xp]
    set gn [place $logic_n $xn $y]
    set gp [place $logic_p $xp $y]
    set pad [dict get $logic_n pad]
    rect metal2 [expr {$xn - 0.18}] [expr {min($gn, $gp) - 0.13}] [expr {$xp + 0.18}] [expr {max($gn, $gp) + 0.13}]
    join_track $col $gate [expr {($xn + $xp) / 2}] [expr {($gn + $gp) / 2}]

    set yi [expr {$y - 0.25}]
    set yo [expr {$y + 0.25}]
    if {$n_left eq "vss"} {
        rect metal1 [expr {[dict get $col x0] + 0.4}] [expr {$y - 0.12}] [expr {$xn - 0.2}] [expr {$y + 0.12}]
    } else {
        via m2contact [expr {$xn - $pad}] $yi
        join_track $col $n_left [expr {$xn - $pad}] $yi
    }
    via m2contact [expr {$xn + $pad}] $yo
    join_track $col $n_right [expr {$xn + $pad}] $yo
    via m2contact [expr {$xp - $pad}] $yi
    join_track $col $p_left [expr {$xp - $pad}] $yi
    rect metal1 [expr {$xp + 0.2}] [expr {$y - 0.12}] [expr {[dict get $col ntap] + 0.1}] [expr {$y + 0.12}]
}

# Transmission gate row: input on the left pads from x_in, output on the right pads to
# the column's jog, both gates to their tracks on the left. The pfet sits 0.6 um higher,
# so that its gate's stub passes above the nfet's gate via.
proc gate_row {col y x_in n_gate p_gate} {
    global gate_n gate_p
    set xn [dict get $col gate_xn]
    set xp [dict get $col xp]
    set jog [dict get $col jog]
    set gn [place $gate_n $xn $y]
    set gp [place $gate_p $xp [expr {$y + 0.6}]]
    join_track $col $n_gate $xn $gn
    join_track $col $p_gate $xp $gp
    set yi [expr {$y - 0.25}]
    set yo [expr {$y + 0.25}]
    set pn [dict get $gate_n pad]
    set pp [dict get $gate_p pad]
    foreach x [list [expr {$xn - $pn}] [expr {$xp - $pp}]] { via m2contact $x $yi }
    foreach x [list [expr {$xn + $pn}] [expr {$xp + $pp}]] { via m2contact $x $yo }
    rect metal2 [expr {$x_in - 0.18}] [expr {$yi - 0.13}] [expr {$xp - 0.04}] [expr {$yi + 0.13}]
    rect metal2 [expr {$xn + 0.04}] [expr {$yo - 0.13}] [expr {$jog + 0.18}] [expr {$yo + 0.13}]
    via m2contact $jog $yo
    return $yo
}

proc port {name x0 y0 x1 y1 layer} {
    rect $layer $x0 $y0 $x1 $y1
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $name c $layer
}

# Vertical tap strip 0.5 um wide, with its li and metal 1
proc strip {type x y0 y1} {
    if {$type eq "p"} {
        rect psubstratepdiff $x $y0 [expr {$x + 0.5}] $y1
        rect psubstratepcontact [expr {$x + 0.165}] [expr {$y0 + 0.1}] [expr {$x + 0.335}] [expr {$y1 - 0.1}]
    } else {
        rect nsubstratendiff $x $y0 [expr {$x + 0.5}] $y1
        rect nsubstratencontact [expr {$x + 0.165}] [expr {$y0 + 0.1}] [expr {$x + 0.335}] [expr {$y1 - 0.1}]
    }
    rect locali [expr {$x + 0.08}] [expr {$y0 + 0.05}] [expr {$x + 0.42}] [expr {$y1 - 0.05}]
    rect viali [expr {$x + 0.165}] [expr {$y0 + 0.1}] [expr {$x + 0.335}] [expr {$y1 - 0.1}]
    rect metal1 [expr {$x + 0.08}] [expr {$y0 + 0.05}] [expr {$x + 0.42}] [expr {$y1 - 0.05}]
}

# Devices: lvt gates sized for the string and the load, and standard logic at L 0.25, which
# leaks about a thousandth of what L 0.15 does at ff_hot
set gate_n [device nfet_01v8_lvt 3 0.15]
set gate_p [device pfet_01v8_lvt 3 0.35]
set logic_n [device nfet_01v8 1 0.25]
set logic_p [device pfet_01v8 1 0.25]

cellname create tap_tree
load tap_tree
snap internal
units microns
select clear
set spans {}

# Columns: the tap gates and their decoder, then the group gates and theirs
set names_a {x1 x2 b0 b0n b1 b1n b2 b2n}
foreach j {0 1 2 3 4 5 6 7} { lappend names_a sel$j }
foreach j {0 1 2 3 4 5 6 7} { lappend names_a selb$j }
set col_a [column 0.0 $names_a]
set names_b {y1 b3 b3n b4 b4n}
foreach g {0 1 2 3} { lappend names_b group$g }
foreach g {0 1 2 3} { lappend names_b groupb$g }
set col_b [column [expr {[dict get $col_a jog] + 0.8}] $names_b]

# Bit inverters and the one-of-eight decoder of b0 to b2 below the tap gates: a nand of
# three rows, stacked from vss up, then its inverter
set y [expr {-$gate_pitch / 2 - $logic_pitch}]
foreach k {0 1 2} {
    logic_row $col_a $y b$k vss b${k}n b${k}n
    set y [expr {$y - $logic_pitch}]
}
foreach j {0 1 2 3 4 5 6 7} {
    set bits {}
    foreach k {0 1 2} { lappend bits [expr {($j >> $k) & 1 ? "b$k" : "b${k}n"}] }
    logic_row $col_a $y selb$j vss sel$j sel$j
    set y [expr {$y - $logic_pitch}]
    logic_row $col_a $y [lindex $bits 2] x2:$j selb$j selb$j
    set y [expr {$y - $logic_pitch}]
    logic_row $col_a $y [lindex $bits 1] x1:$j x2:$j selb$j
    set y [expr {$y - $logic_pitch}]
    logic_row $col_a $y [lindex $bits 0] vss x1:$j selb$j
    set y [expr {$y - $logic_pitch}]
}
set foot_a $y

# Bit inverters and the one-of-four decoder of b3 and b4 below the group gates
set y [expr {-$gate_pitch / 2 - $logic_pitch}]
foreach k {3 4} {
    logic_row $col_b $y b$k vss b${k}n b${k}n
    set y [expr {$y - $logic_pitch}]
}
foreach g {0 1 2 3} {
    set bits {}
    foreach k {3 4} { lappend bits [expr {($g >> ($k - 3)) & 1 ? "b$k" : "b${k}n"}] }
    logic_row $col_b $y groupb$g vss group$g group$g
    set y [expr {$y - $logic_pitch}]
    logic_row $col_b $y [lindex $bits 1] y1:$g groupb$g groupb$g
    set y [expr {$y - $logic_pitch}]
    logic_row $col_b $y [lindex $bits 0] vss y1:$g groupb$g
    set y [expr {$y - $logic_pitch}]
}
set foot [expr {min($foot_a, $y)}]

# Tap gates, eight to a group, each group's outputs joined by a jog on metal 1
set ys {}
for {set i 0} {$i < 32} {incr i} {
    set y [expr {$i * $gate_pitch}]
    set j [expr {$i % 8}]
    set yo [gate_row $col_a $y [expr {-1.0}] sel$j selb$j]
    port t$i -1.0 [expr {$y - 0.38}] -0.4 [expr {$y - 0.12}] metal2
    lappend ys $yo
}
set jog_a [dict get $col_a jog]
foreach g {0 1 2 3} {
    set lo [lindex $ys [expr {8 * $g}]]
    set hi [lindex $ys [expr {8 * $g + 7}]]
    rect metal1 [expr {$jog_a - 0.15}] [expr {$lo - 0.16}] [expr {$jog_a + 0.15}] [expr {$hi + 0.16}]
}

# Group gates at the middle of their groups, their outputs joined by the output jog
set ys {}
foreach g {0 1 2 3} {
    set y [expr {(8 * $g + 3.5) * $gate_pitch}]
    via m2contact $jog_a [expr {$y - 0.25}]
    lappend ys [gate_row $col_b $y $jog_a group$g groupb$g]
}
set jog_b [dict get $col_b jog]
port out [expr {$jog_b - 0.15}] [expr {[lindex $ys 0] - 0.16}] [expr {$jog_b + 0.15}] [expr {[lindex $ys end] + 0.16}] metal1

# Tracks over the span of their joins, the bits down to their ports at the bottom edge
set rail_vss [expr {$foot - 1.0}]
set rail_vdd [expr {$foot - 1.8}]
set bottom [expr {$foot - 2.4}]
set top [expr {31 * $gate_pitch + 3.0}]
dict for {net points} $spans {
    set x [lindex $points 0 0]
    set lo [lindex $points 0 1]
    set hi $lo
    foreach point $points {
        set lo [expr {min($lo, [lindex $point 1])}]
        set hi [expr {max($hi, [lindex $point 1])}]
    }
    if {[regexp {^b[0-4]$} $net]} {
        set lo [expr {$bottom + 0.21}]
        port $net [expr {$x - 0.21}] $bottom [expr {$x + 0.21}] [expr {$bottom + 0.6}] metal3
    }
    rect metal3 [expr {$x - 0.21}] [expr {$lo - 0.21}] [expr {$x + 0.21}] [expr {$hi + 0.21}]
}

# Tap strips and wells of both columns, joined to the supply rails under the foot
foreach col [list $col_a $col_b] {
    set x0 [dict get $col x0]
    set ntap [dict get $col ntap]
    strip p $x0 [expr {$rail_vss - 0.3}] $top
    strip p [dict get $col ptap] [expr {$rail_vss - 0.3}] $top
    via m2contact [expr {[dict get $col ptap] + 0.25}] $rail_vss
    strip n $ntap [expr {$rail_vdd - 0.3}] $top
    rect nwell [dict get $col well] [expr {$rail_vdd - 0.5}] [expr {$ntap + 0.7}] [expr {$top + 0.2}]
    via m2contact [expr {$x0 + 0.25}] $rail_vss
    via m2contact [expr {$ntap + 0.25}] $rail_vdd
}
set right [expr {[dict get $col_b ntap] + 0.5}]
port vss 0.0 [expr {$rail_vss - 0.15}] $right [expr {$rail_vss + 0.15}] metal2
port vdd 0.0 [expr {$rail_vdd - 0.15}] $right [expr {$rail_vdd + 0.15}] metal2

finish $out
quit -noprompt
