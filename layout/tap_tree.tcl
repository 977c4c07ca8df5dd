# Hogpass tap tree

# Column pitch, row pitch of the first column and the places in a column (um): substrate
# tap, nfet, bit line, inverted bit line, well edge, pfet, well tap, output jog
set column 7.0
set row 3.2
set x_ptap 0.0
set x_n 1.6
set x_b 2.1
set x_bn 2.9
set x_well 2.6
set x_p 3.5
set x_ntap 4.4
set x_jog 5.8
set foot -3.5
set out build/layout/tap_tree.gds

source [file join [file dirname [info script]] draw.tcl]

# Make a device and read its channel and its top gate pad
proc device {type w} {
    if {$type eq "p"} {
        set cell [generate sky130_fd_pr__pfet_01v8 w $w l 0.15 nf 1 guard 0 botc 0]
        set channel pfet
    } else {
        set cell [generate sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 guard 0 botc 0]
        set channel nfet
    }
    load $cell
    select top cell
    box values -100 -100 100 100
    select area $channel
    lassign [select bbox] x0 y0 x1 y1
    select clear
    select area metal1
    set top [lindex [select bbox] 3]
    select clear
    return [dict create cell $cell cx [expr {($x0 + $x1) / 2}] cy [expr {($y0 + $y1) / 2}] \
        gate [expr {$top - 0.115 - ($y0 + $y1) / 2}]]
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

# Gate via out to a bit line on metal 3
proc to_line {x y line} {
    rect metal2 [expr {min($x, $line) - 0.18}] [expr {$y - 0.13}] [expr {max($x, $line) + 0.18}] [expr {$y + 0.13}]
    via m3contact $line $y 0.32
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

set tgn [device n 1]
set tgp [device p 2]
set ivn [device n 0.5]
set ivp [device p 1]

cellname create tap_tree
load tap_tree
snap internal
units microns
select clear

# Rows of each column: the first column's at the row pitch, each later one midway between
# the two rows that feed it
set ys {}
for {set c 0} {$c < 32} {incr c} { lappend ys [expr {$c * $row}] }
set rail_vss [expr {$foot - 2.0}]
set rail_vdd [expr {$foot - 2.8}]
set bottom [expr {$foot - 3.4}]

for {set level 0} {$level < 5} {incr level} {
    set x0 [expr {$level * $column}]
    set xn [expr {$x0 + $x_n}]
    set xp [expr {$x0 + $x_p}]
    set b [expr {$x0 + $x_b}]
    set bn [expr {$x0 + $x_bn}]
    set jog [expr {$x0 + $x_jog}]
    set top [expr {[lindex $ys end] + 2.0}]

    # transmission gates: even rows pass when the bit is low, odd rows when it is high
    set c 0
    foreach y $ys {
        set odd [expr {$c % 2}]
        set gn [place $tgn $xn $y]
        set gp [place $tgp $xp $y]
        to_line $xn $gn [expr {$odd ? $b : $bn}]
        to_line $xp $gp [expr {$odd ? $bn : $b}]

        # input on the left pads, output on the right pads and out to the jog
        set yi [expr {$y - 0.25}]
        set yo [expr {$y + 0.25}]
        via m2contact [expr {$xn - 0.22}] $yi
        via m2contact [expr {$xp - 0.22}] $yi
        via m2contact [expr {$xn + 0.22}] $yo
        via m2contact [expr {$xp + 0.22}] $yo
        if {$level == 0} {
            port t$c [expr {$x0 - 1.0}] [expr {$yi - 0.13}] [expr {$xp - 0.04}] [expr {$yi + 0.13}] metal2
        } else {
            set from [expr {$x0 - $column + $x_jog}]
            rect metal2 [expr {$from - 0.18}] [expr {$yi - 0.13}] [expr {$xp - 0.04}] [expr {$yi + 0.13}]
            via m2contact $from $yi
        }
        rect metal2 [expr {$xn + 0.04}] [expr {$yo - 0.13}] [expr {$jog + 0.18}] [expr {$yo + 0.13}]
        via m2contact $jog $yo
        incr c
    }

    # jogs join each pair of outputs, and the next column's rows sit midway
    set next {}
    foreach {lo hi} $ys {
        rect metal1 [expr {$jog - 0.15}] [expr {$lo + 0.09}] [expr {$jog + 0.15}] [expr {$hi + 0.41}]
        lappend next [expr {($lo + $hi) / 2}]
    }
    if {$level == 4} {
        port out [expr {$jog - 0.15}] [expr {$lo + 0.09}] [expr {$jog + 0.15}] [expr {$hi + 0.41}] metal1
    }

    # bit inverter at the foot: source pads to the tap strips, drains joined to the inverted line
    set gn [place $ivn $xn $foot]
    set gp [place $ivp $xp $foot]
    rect metal2 [expr {$xn - 0.18}] [expr {$gn - 0.13}] [expr {$xp + 0.18}] [expr {$gp + 0.13}]
    via m3contact $b [expr {($gn + $gp) / 2}] 0.32
    rect metal1 [expr {$x0 + $x_ptap + 0.4}] [expr {$foot - 0.12}] [expr {$xn - 0.2}] [expr {$foot + 0.12}]
    rect metal1 [expr {$xp + 0.2}] [expr {$foot - 0.12}] [expr {$x0 + $x_ntap + 0.1}] [expr {$foot + 0.12}]
    rect metal1 [expr {$xn + 0.105}] [expr {$foot - 0.17}] [expr {$xp - 0.105}] [expr {$foot + 0.17}]
    via m2contact $bn $foot
    via m3contact $bn $foot 0.32

    # bit lines, the bit's port at the bottom edge
    rect metal3 [expr {$bn - 0.15}] [expr {$foot - 0.18}] [expr {$bn + 0.15}] $top
    rect metal3 [expr {$b - 0.15}] $bottom [expr {$b + 0.15}] $top
    port b$level [expr {$b - 0.15}] $bottom [expr {$b + 0.15}] [expr {$bottom + 0.6}] metal3

    # tap strips and well, joined to the supply rails under the foot
    strip p [expr {$x0 + $x_ptap}] [expr {$rail_vss - 0.3}] $top
    strip n [expr {$x0 + $x_ntap}] [expr {$rail_vdd - 0.3}] $top
    rect nwell [expr {$x0 + $x_well}] [expr {$rail_vdd - 0.5}] [expr {$x0 + $x_ntap + 0.7}] [expr {$top + 0.2}]
    via m2contact [expr {$x0 + $x_ptap + 0.25}] $rail_vss
    via m2contact [expr {$x0 + $x_ntap + 0.25}] $rail_vdd

    set ys $next
}

# Supply rails under the foot
set right [expr {4 * $column + $x_ntap + 0.5}]
port vss [expr {$x_ptap}] [expr {$rail_vss - 0.15}] $right [expr {$rail_vss + 0.15}] metal2
port vdd [expr {$x_ptap}] [expr {$rail_vdd - 0.15}] $right [expr {$rail_vdd + 0.15}] metal2

finish $out
quit -noprompt
