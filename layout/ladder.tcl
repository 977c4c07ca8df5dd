# Hogpass ladder core

# Device sizes per inverter (um), as in the schematics
set gm_p {w 12  l 0.35 nf 6}
set gm_n {w 9   l 0.45 nf 3}
set b_p  {w 4   l 0.35 nf 2}
set b_n  {w 3   l 0.45 nf 1}
set c_p  {w 8   l 0.35 nf 4}
set c_n  {w 4.5 l 0.45 nf 1}

# MIM unit side (um) and units a side, per node. The sides are cut for the drawn wiring, so
# the extracted node totals equal those the schematic had with its wire estimates.
set mim_side  {1 6.06 2 9.43 3 7.71}
set mim_count {1 2 2 4 3 2}

# Tiles from the top: node, kind, nets (gm: inp inn outp outn; load: p n). Each gm tile is
# one transconductor and each load tile the two node_load units that share a node. The half
# listed first is drawn at the outer places of its rows and on the rails nearest them. The
# tiles that carry a node take turns in listing its p or its n side first, in the orders
# that give both sides of every node the same extracted wiring.
set tiles {
    1 gm   {inn inp n1p n1n}
    1 gm   {inp inn n1n n1p}
    1 gm   {n1n n1p n1n n1p}
    1 gm   {n2p n2n n1p n1n}
    1 load {n1n n1p}
    1 load {n1p n1n}
    2 gm   {n1p n1n n2n n2p}
    2 gm   {n3p n3n n2p n2n}
    2 load {n2n n2p}
    3 gm   {n2p n2n n3n n3p}
    3 gm   {n3p n3n n3p n3n}
    3 load {n3n n3p}
}

# Bus lines (met3, left to right). A vss shield stands on either side of each pair, so the
# p and n lines of a node see the same neighbours, and the last shield takes the MIM bottom
# plates. The supply rails stop short of the bus, since their straps feed them.
set bus {inp inn vss_1 n1p n1n vss_2 n2p n2n vss_3 n3p n3n vss_4}
set shields {vss_1 vss_2 vss_3 vss_4}
set bus_x0 31.0
set bus_pitch 1.6
set line_w 0.5

# Supply straps on metal 5 (x from and to, um), fed at the middle of the cell. vf and vss
# lie left of the tiles' rails and reach each tile on a bar, vq lies over the load tiles'
# vq rails.
set straps {vf {-11.2 -2.4} vss {-0.8 9.6} vq {11.2 16.6}}

set rail_h 0.3
set rail_pitch 0.9
set gap 0.3
set out build/layout/ladder.gds

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] tiles.tcl]

proc line_x {name} {
    global bus bus_x0 bus_pitch
    set index [lsearch -exact $bus $name]
    if {$index < 0} { error "no bus line $name" }
    return [expr {$bus_x0 + $index * $bus_pitch}]
}

# Draw a rail set. The supply rail runs between the signal rails up to the bus, but stops
# short of it, and both signal rails start at the first contact of either.
proc draw_set {name} {
    global sets landed rail_h bus_x0
    set nets [dict get $sets($name) nets]
    set lines [dict get $sets($name) lines]
    set signals [list [lindex $nets 0] [lindex $nets end]]
    set first [expr {[tcl::mathfunc::min {*}$landed($name,[lindex $signals 0]) {*}$landed($name,[lindex $signals 1])] - 0.3}]
    set ends {}
    foreach net $nets {
        if {[llength $landed($name,$net)] == 0} { error "rail $net of $name has no contact" }
        set y [track $name $net]
        if {$net in $signals} {
            set line [line_x [dict get $lines $net]]
            rect metal2 $first [expr {$y - $rail_h / 2}] [expr {$line + 0.3}] [expr {$y + $rail_h / 2}]
            via m3contact $line $y 0.4
            lappend ends [list [dict get $lines $net] $y]
        } else {
            rect metal2 [expr {[tcl::mathfunc::min {*}$landed($name,$net)] - 0.3}] [expr {$y - $rail_h / 2}] \
                [expr {$bus_x0 - 0.6}] [expr {$y + $rail_h / 2}]
        }
    }
    return $ends
}

# Via stack from a supply rail up to its strap, the rail widened under it
proc supply_stack {x0 x1 y} {
    rect metal2 [expr {$x0 - 0.05}] [expr {$y - 0.45}] [expr {$x1 + 0.05}] [expr {$y + 0.45}]
    rect m3contact $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
    rect metal3 [expr {$x0 - 0.05}] [expr {$y - 0.65}] [expr {$x1 + 0.05}] [expr {$y + 0.65}]
    rect via3 $x0 [expr {$y - 0.6}] $x1 [expr {$y + 0.6}]
    rect metal4 [expr {$x0 - 0.05}] [expr {$y - 0.65}] [expr {$x1 + 0.05}] [expr {$y + 0.65}]
    rect via4 $x0 [expr {$y - 0.6}] $x1 [expr {$y + 0.6}]
}

# Feed a supply rail from its strap: a pad at the rail's left end, where no other rail
# runs, and a bar on metal 3 and 4 out to the strap
proc feed {net left y} {
    global straps stack_log
    lassign [dict get $straps $net] s0 s1
    set x0 [expr {$left - 2.0}]
    set x1 [expr {$left + 0.1}]
    rect metal2 $x0 [expr {$y - 1.5}] $x1 [expr {$y + 1.5}]
    rect m3contact [expr {$x0 + 0.05}] [expr {$y - 1.4}] [expr {$x1 - 0.05}] [expr {$y + 1.4}]
    rect via3 [expr {$x0 + 0.05}] [expr {$y - 1.4}] [expr {$x1 - 0.05}] [expr {$y + 1.4}]
    set b0 [expr {min($x0, $s0 + 0.3)}]
    foreach layer {metal3 metal4} { rect $layer $b0 [expr {$y - 1.5}] $x1 [expr {$y + 1.5}] }
    set v0 [expr {max($b0, $s0 + 0.3)}]
    set v1 [expr {min($x1, $s1 - 0.3)}]
    if {$v1 - $v0 < 1.6} { error "$net bar at $y does not reach under its strap" }
    rect via4 [expr {$v0 + 0.05}] [expr {$y - 1.4}] [expr {$v1 - 0.05}] [expr {$y + 1.4}]
    lappend stack_log [list $net bar [expr {$x1 - $b0}] $y]
}

# Stack on a supply rail under its strap
proc stack_on {name net} {
    global landed straps stack_log
    lassign [dict get $straps $net] s0 s1
    set y [track $name $net]
    set a [expr {max($s0 + 0.3, [tcl::mathfunc::min {*}$landed($name,$net)])}]
    set b [expr {$s1 - 0.3}]
    if {$b - $a < 1.6} { error "no room for a $net stack in $name" }
    supply_stack $a $b $y
    lappend stack_log [list $net stack [expr {$b - $a}] $y]
}

# One tile, from the bottom: ptap, nfet gate rails, nfet row, middle rails, pfet parts,
# pfet gate rails, ntaps. A supply rail runs between each p and n pair of rails.
proc tile {y0 nrow parts gates drains} {
    global gap rail_pitch bus_x0 sets landed
    lassign $gates ip in
    lassign $drains op on
    set supplies {}
    set p_width [expr {-3.2}]
    foreach part $parts {
        lappend supplies [lindex $part 0]
        set p_width [expr {$p_width + [width_of [lindex $part 1]] + 3.2}]
    }
    set n_width [width_of $nrow]
    set inner [expr {max($n_width, $p_width)}]
    set x0 [expr {$bus_x0 - 2.0 - $inner - 1.4}]
    set nx [expr {$x0 + 0.5 + ($inner - $n_width) / 2}]
    set px [expr {$x0 + 0.5 + ($inner - $p_width) / 2}]

    # rail sets and the bus line each net goes to
    set lines [dict create $ip $ip $in $in $op $op $on $on]
    set n_edge [expr {$y0 + 0.42 + $gap + 3 * $rail_pitch + [pad_reach $nrow]}]
    set p_nets [concat $op $supplies $on]
    set p_edge [expr {$n_edge + 2 * $gap + (3 + [llength $p_nets]) * $rail_pitch}]
    set reach 0
    foreach part $parts { set reach [expr {max($reach, [pad_reach [lindex $part 1]])}] }
    set ntap_y [expr {$p_edge + $reach + 3 * $rail_pitch}]
    rail_set n_gates [list $ip vss $in] [expr {$y0 + 0.42 + 3 * $rail_pitch}] -1 $lines
    rail_set n_rails [list $op vss $on] [expr {$n_edge + $gap}] 1 $lines
    rail_set p_rails $p_nets [expr {$p_edge - $gap}] -1 $lines
    rail_set p_gates [list $ip [lindex $supplies 0] $in] [expr {$p_edge + $reach + $gap}] 1 $lines

    # nfet row on its ptap, strapped to the vss rails at both ends
    tap p [expr {$nx - 0.9}] [expr {$nx + $n_width + 0.9}] $y0
    row n $nx $n_edge $nrow n_rails n_gates [expr {$y0 + 0.3}]
    foreach strap [list [expr {$nx - 0.45}] [expr {$nx + $n_width + 0.45}]] {
        set ry [land n_rails vss $strap]
        rect metal1 [expr {$strap - 0.13}] [expr {$y0 + 0.2}] [expr {$strap + 0.13}] [expr {$ry + 0.16}]
        via m2contact $strap $ry
        via m2contact $strap [land n_gates vss $strap]
    }

    # pfet parts
    pfet_parts $px $p_edge $ntap_y $parts [list [lindex $supplies 0]]

    # rails out to the bus, and feeds from the straps
    set ends {}
    foreach name {n_gates n_rails p_rails p_gates} { set ends [concat $ends [draw_set $name]] }
    feed vss [expr {[tcl::mathfunc::min {*}$landed(n_rails,vss)] - 0.3}] [track n_rails vss]
    foreach supply $supplies {
        if {$supply eq "vq"} {
            stack_on p_rails vq
        } else {
            feed $supply [expr {[tcl::mathfunc::min {*}$landed(p_rails,$supply)] - 0.3}] [track p_rails $supply]
        }
    }
    return [list [expr {$ntap_y + 1.3}] $ends]
}

# Devices
set tc_n [unit n $gm_n 1]
set tc_p [unit p $gm_p [expr {[dict get $gm_p nf] / 2}]]
set tc_pd [unit p $gm_p 1]
set bn [unit n $b_n 1]
set cn [unit n $c_n 1]
set bp [unit p $b_p [dict get $b_p nf]]
set cp [unit p $c_p [dict get $c_p nf]]
set bpd [unit p $b_p 1]
set cpd [unit p $c_p 1]

cellname create ladder
load ladder
snap internal
units microns
select clear

# Tiles, stacked upwards from node 3; each node's band is at least as tall as its MIM array
set ends {}
set stack_log {}
set y 0.0
set bands {}
set node_tiles {}
foreach {node kind nets} $tiles { dict lappend node_tiles $node [list $kind $nets] }
foreach node {3 2 1} {
    set band_y0 $y
    foreach t [lreverse [dict get $node_tiles $node]] {
        lassign $t kind nets
        if {$kind eq "gm"} {
            lassign $nets ip in op on
            set dn [list $tc_n tap vss vss]
            set an [list $tc_n $ip $op vss]
            set bnn [list $tc_n $in $on vss]
            set nrow [list $dn $an $bnn $bnn $dn $an $an $bnn $dn]
            set dp [list $tc_pd tap vf vf]
            set ap [list $tc_p $ip $op vf]
            set bpp [list $tc_p $in $on vf]
            set parts [list [list vf [list $dp $ap $bpp $bpp $ap $dp]]]
            lassign [tile $y $nrow $parts [list $ip $in] [list $op $on]] y tile_ends
        } else {
            lassign $nets p n
            set dn [list $bn tap vss vss]
            set nrow [list $dn [list $bn $p $p vss] [list $bn $n $n vss] [list $bn $n $n vss] [list $bn $p $p vss] \
                $dn [list $cn $n $p vss] [list $cn $p $n vss] [list $cn $p $n vss] [list $cn $n $p vss] $dn]
            set db [list $bpd tap vf vf]
            set dc [list $cpd tap vq vq]
            set bpart [list $db [list $bp $p $p vf] [list $bp $n $n vf] [list $bp $n $n vf] [list $bp $p $p vf] $db]
            set cpart [list $dc [list $cp $n $p vq] [list $cp $p $n vq] [list $cp $p $n vq] [list $cp $n $p vq] $dc]
            lassign [tile $y $nrow [list [list vf $bpart] [list vq $cpart]] [list $p $n] [list $p $n]] y tile_ends
        }
        set ends [concat $ends $tile_ends]
        set y [expr {$y + 0.6}]
    }

    set mim_rows [dict get $mim_count $node]
    set side [dict get $mim_side $node]
    set y [expr {max($y, $band_y0 + $mim_rows * ($side + 0.4 + 2.4) + 1.0)}]
    dict set bands $node [list $band_y0 $y]
    puts "node $node: band from $band_y0 to $y um"
}
set top [expr {$y - 0.6}]

# Bus line spans from the rails
set span {}
foreach end $ends {
    lassign $end name y
    dict lappend span $name $y
}

# MIM units: matched p/n pairs, node 2 a common-centroid array
set mim_x0 [expr {$bus_x0 + [llength $bus] * $bus_pitch + 1.0}]
set mim_right $mim_x0
set patterns {1 {{p n} {n p}} 2 {{p n} {n p} {n p} {p n}} 3 {{p n} {n p}}}
foreach node {1 2 3} {
    set side [dict get $mim_side $node]
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    load $cell
    select top cell
    set bb [box values]
    set plate [layer_bbox mimcap]
    load ladder
    lassign $bb bx0 by0 bx1 by1
    set cell_w [expr {$bx1 - $bx0}]
    set cell_h [expr {$by1 - $by0}]
    set band_y0 [lindex [dict get $bands $node] 0]
    set r 0
    foreach pattern [dict get $patterns $node] {
        set c 0
        foreach half $pattern {
            set net n$node$half
            set line [line_x $net]
            set ox [expr {$mim_x0 + $c * ($cell_w + 1.0) - $bx0}]
            set oy [expr {$band_y0 + 2.4 + $r * ($cell_h + 2.4) - $by0}]
            box values [g $ox] [g $oy] [g $ox] [g $oy]
            getcell $cell child 0 0
            set px [expr {$ox + ([lindex $plate 0] + [lindex $plate 2]) / 2}]
            set py [expr {$oy + ([lindex $plate 1] + [lindex $plate 3]) / 2}]
            if {$c == 0} {
                rect metal4 [expr {$line - 0.3}] [expr {$py - 0.25}] $px [expr {$py + 0.25}]
                via via3 $line $py 0.4
                dict lappend span $net $py
            } else {
                set ch [expr {$oy + $by0 - 1.2}]
                rect metal4 [expr {$px - 0.25}] [expr {$ch - 0.25}] [expr {$px + 0.25}] $py
                rect metal4 [expr {$line - 0.3}] [expr {$ch - 0.25}] [expr {$px + 0.25}] [expr {$ch + 0.25}]
                via via3 $line $ch 0.4
                dict lappend span $net $ch
            }
            set mim_right [expr {max($mim_right, $ox + $bx1)}]
            incr c
        }
        incr r
    }

    # bottom plates join the last vss line
    set vss_line [line_x vss_4]
    rect metal3 [expr {$vss_line - $line_w / 2}] $band_y0 [expr {$mim_right + 0.5}] [expr {$oy + $by1 + 0.5}]
}

# Bus lines, each pair over the span of both its lines; signals are labelled at their top ends
foreach {first second} {inp inn n1p n1n n2p n2n n3p n3n} {
    set ys [concat [dict get $span $first] [dict get $span $second]]
    dict set span $first $ys
    dict set span $second $ys
}
foreach name $shields { dict set span $name [list 0.5 [expr {$top - 0.5}]] }
foreach name $bus {
    set line [line_x $name]
    set ys [dict get $span $name]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect metal3 [expr {$line - $line_w / 2}] $lo [expr {$line + $line_w / 2}] $hi
    if {$name ni $shields} {
        box values [g [expr {$line - $line_w / 2}]] [g [expr {$hi - 0.6}]] [g [expr {$line + $line_w / 2}]] [g $hi]
        label $name c metal3
    }
}

# Shields joined to the vss strap on metal 4 above the tiles
set bar [expr {$top + 1.2}]
lassign [dict get $straps vss] x0 x1
rect metal4 [expr {$x0 + 0.1}] [expr {$bar - 0.7}] [expr {[line_x vss_4] + 0.3}] [expr {$bar + 0.7}]
rect via4 [expr {$x0 + 0.3}] [expr {$bar - 0.6}] [expr {$x1 - 0.3}] [expr {$bar + 0.6}]
foreach name $shields {
    set line [line_x $name]
    rect metal3 [expr {$line - $line_w / 2}] [expr {$top - 1.0}] [expr {$line + $line_w / 2}] [expr {$bar + 0.3}]
    via via3 $line $bar 0.4
}

# Supply straps, with their ports at the middle of the cell
set middle [expr {$top / 2}]
dict for {name span} $straps {
    lassign $span x0 x1
    rect metal5 $x0 0 $x1 [expr {$name eq "vss" ? $bar + 0.8 : $top}]
    box values [g $x0] [g [expr {$middle - 0.8}]] [g $x1] [g [expr {$middle + 0.8}]]
    label $name c metal5
}
foreach entry $stack_log {
    lassign $entry name kind length y
    puts [format "%-5s %-3s %5.2f um long at y %6.2f, %6.2f um from the port" $kind $name $length $y [expr {abs($y - $middle)}]]
}

finish $out
quit -noprompt
