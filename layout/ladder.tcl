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
# one transconductor and each load tile the two node_load units that share a node.
set tiles {
    1 gm   {inn inp n1p n1n}
    1 gm   {inn inp n1p n1n}
    1 gm   {n1p n1n n1p n1n}
    1 gm   {n2p n2n n1p n1n}
    1 load {n1p n1n}
    1 load {n1p n1n}
    2 gm   {n1n n1p n2p n2n}
    2 gm   {n3p n3n n2p n2n}
    2 load {n2p n2n}
    3 gm   {n2n n2p n3p n3n}
    3 gm   {n3p n3n n3p n3n}
    3 load {n3p n3n}
}

# Bus lines (met3, left to right); vss is last so the MIM bottom plates join it, and
# node lines come first to keep node rails short
set bus {inp inn n1p n1n n2p n2n n3p n3n vf vq vss}
set bus_x0 31.0
set bus_pitch 1.6
set line_w 0.5

set rail_h 0.3
set rail_pitch 0.9
set gap 0.3
set out build/layout/ladder.gds

snap internal
units microns

# The kit's generators need Magic's default units
proc generate {device args} {
    units default
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    units microns
    return $cell
}

proc g {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}

proc via {layer x y {s 0.26}} {
    rect $layer [expr {$x - $s / 2}] [expr {$y - $s / 2}] [expr {$x + $s / 2}] [expr {$y + $s / 2}]
    set h [expr {$s / 2}]
    switch $layer {
        m2contact {
            rect metal1 [expr {$x - $h}] [expr {$y - $h - 0.03}] [expr {$x + $h}] [expr {$y + $h + 0.03}]
        }
        m3contact {
            rect metal2 [expr {$x - $h - 0.05}] [expr {$y - $h}] [expr {$x + $h + 0.05}] [expr {$y + $h}]
            rect metal3 [expr {$x - $h - 0.05}] [expr {$y - $h - 0.05}] [expr {$x + $h + 0.05}] [expr {$y + $h + 0.05}]
        }
        via3 {
            rect metal3 [expr {$x - $h - 0.05}] [expr {$y - $h - 0.05}] [expr {$x + $h + 0.05}] [expr {$y + $h + 0.05}]
            rect metal4 [expr {$x - $h - 0.05}] [expr {$y - $h - 0.05}] [expr {$x + $h + 0.05}] [expr {$y + $h + 0.05}]
        }
    }
}

# Leftmost connection of each rail, where the rail starts
proc reach_rail {y x} {
    global rail_left
    set key [g $y]
    if {![info exists rail_left($key)] || $x < $rail_left($key)} { set rail_left($key) $x }
}

# Make one unit device and read its gate and pad positions
proc unit {type size fingers} {
    global units_made
    set w [expr {[dict get $size w] / [dict get $size nf]}]
    set l [dict get $size l]
    set key $type/$w/$l/$fingers
    if {[info exists units_made($key)]} { return $units_made($key) }
    if {$type eq "p"} {
        set cell [generate sky130_fd_pr__pfet_01v8_lvt w $w l $l nf $fingers guard 0 botc 0]
        set channel pfetlvt
    } else {
        set cell [generate sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $fingers guard 0 topc 0]
        set channel nfetlvt
    }
    load $cell
    select top cell
    select clear
    box values -100 -100 100 100
    select area $channel
    set gate [select bbox]
    select clear
    select area metal1
    set metal [select bbox]
    select clear
    if {$type eq "p"} {
        set pad [expr {[lindex $metal 3] - [lindex $gate 3]}]
    } else {
        set pad [expr {[lindex $gate 1] - [lindex $metal 1]}]
    }
    set units_made($key) [dict create cell $cell w $w l $l nf $fingers gate $gate pad $pad \
        width [expr {[lindex $gate 2] - [lindex $gate 0] + 0.58}]]
    return $units_made($key)
}

# Place a row of units with their diffusion edge at edge, straps out to the rails.
# Each item is {unit gate drain source}; a dummy has gate "tap" and all else on its supply.
proc row {type x0 edge items strip_rails gate_rails tap_y} {
    global gap
    set x $x0
    set count [llength $items]
    set index 0
    foreach item $items {
        lassign $item u gate drain source
        set gy0 [lindex [dict get $u gate] 1]
        set gy1 [lindex [dict get $u gate] 3]
        set w [dict get $u w]
        set nf [dict get $u nf]
        set pitch [expr {[dict get $u l] + 0.29}]
        set cx [expr {$x + [dict get $u width] / 2}]
        if {$type eq "p"} {
            set cy [expr {$edge - $gy0}]
            set far [expr {$edge + $w}]
            set pad_lo [expr {$far + [dict get $u pad] - 0.23}]
            set pad_hi [expr {$far + [dict get $u pad]}]
            set dir -1
        } else {
            set cy [expr {$edge - $gy1}]
            set far [expr {$edge - $w}]
            set pad_lo [expr {$far - [dict get $u pad]}]
            set pad_hi [expr {$pad_lo + 0.23}]
            set dir 1
        }
        box values [g $cx] [g $cy] [g $cx] [g $cy]
        getcell [dict get $u cell] child 0 0

        # sources and drains, mirrored about the row centre
        set left [expr {2 * $index < $count - 1}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            set is_source [expr {$left ? $i % 2 == 0 : ($nf - $i) % 2 == 0}]
            set net [expr {$is_source ? $source : $drain}]
            set ry [dict get $strip_rails $net]
            set end [expr {$ry + $dir * 0.16}]
            rect metal1 [expr {$sx - 0.115}] [expr {min($edge, $end)}] [expr {$sx + 0.115}] [expr {max($edge, $end)}]
            via m2contact $sx $ry
            reach_rail $ry $sx
        }

        # gate pads joined, then out to the gate rail or the tap
        set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
        set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
        rect metal1 [expr {$first - 0.145}] $pad_lo [expr {$last + 0.145}] $pad_hi
        if {$gate eq "tap"} {
            set end [expr {$tap_y + $dir * -0.1}]
        } else {
            set ry [dict get $gate_rails $gate]
            set end [expr {$ry - $dir * 0.16}]
            via m2contact $cx $ry
            reach_rail $ry $cx
        }
        rect metal1 [expr {$cx - 0.13}] [expr {min($pad_lo, $end)}] [expr {$cx + 0.13}] [expr {max($pad_hi, $end)}]
        set x [expr {$x + [dict get $u width] + $gap}]
        incr index
    }
    return [expr {$x - $gap}]
}

proc tap {type x0 x1 y} {
    if {$type eq "p"} {
        rect psubstratepdiff $x0 $y $x1 [expr {$y + 0.5}]
        rect psubstratepcontact [expr {$x0 + 0.1}] [expr {$y + 0.165}] [expr {$x1 - 0.1}] [expr {$y + 0.335}]
    } else {
        rect nsubstratendiff $x0 $y $x1 [expr {$y + 0.5}]
        rect nsubstratencontact [expr {$x0 + 0.1}] [expr {$y + 0.165}] [expr {$x1 - 0.1}] [expr {$y + 0.335}]
    }
    rect locali [expr {$x0 + 0.05}] [expr {$y + 0.08}] [expr {$x1 - 0.05}] [expr {$y + 0.42}]
    rect viali [expr {$x0 + 0.1}] [expr {$y + 0.165}] [expr {$x1 - 0.1}] [expr {$y + 0.335}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$y + 0.08}] [expr {$x1 - 0.05}] [expr {$y + 0.42}]
}

# Lay out rails in order from a start, one pitch apart
proc rails {nets start dir} {
    global rail_pitch rail_h
    set result {}
    set y [expr {$start + $dir * $rail_h / 2}]
    foreach net $nets {
        dict set result $net $y
        set y [expr {$y + $dir * $rail_pitch}]
    }
    return $result
}

proc width_of {items} {
    global gap
    set total [expr {-$gap}]
    foreach item $items { set total [expr {$total + [dict get [lindex $item 0] width] + $gap}] }
    return $total
}

proc pad_reach {items} {
    set reach 0
    foreach item $items {
        set u [lindex $item 0]
        set reach [expr {max($reach, [dict get $u w] + [dict get $u pad])}]
    }
    return $reach
}

# One tile, from the bottom: ptap, nfet gate rails, nfet row, middle rails, pfet parts,
# pfet gate rails, ntaps. A supply rail runs between each p and n pair of rails.
proc tile {y0 nrow parts gates drains} {
    global gap rail_pitch bus_x0 wires rail_left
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

    set n_gates [rails [list $ip vss $in] [expr {$y0 + 0.42 + 3 * $rail_pitch}] -1]
    set n_edge [expr {$y0 + 0.42 + $gap + 3 * $rail_pitch + [pad_reach $nrow]}]
    set n_rails [rails [list $op vss $on] [expr {$n_edge + $gap}] 1]
    set p_nets [concat $op $supplies $on]
    set p_edge [expr {$n_edge + 2 * $gap + (3 + [llength $p_nets]) * $rail_pitch}]
    set p_rails [rails $p_nets [expr {$p_edge - $gap}] -1]
    set reach 0
    foreach part $parts { set reach [expr {max($reach, [pad_reach [lindex $part 1]])}] }
    set p_gates [rails [list $ip [lindex $supplies 0] $in] [expr {$p_edge + $reach + $gap}] 1]
    set ntap_y [expr {$p_edge + $reach + 3 * $rail_pitch}]

    # nfet row on its ptap, strapped to the vss rails
    tap p [expr {$nx - 0.9}] [expr {$nx + $n_width + 0.5}] $y0
    row n $nx $n_edge $nrow $n_rails $n_gates [expr {$y0 + 0.3}]
    set strap [expr {$nx - 0.45}]
    set ry [dict get $n_rails vss]
    rect metal1 [expr {$strap - 0.13}] [expr {$y0 + 0.2}] [expr {$strap + 0.13}] [expr {$ry + 0.16}]
    via m2contact $strap $ry
    via m2contact $strap [dict get $n_gates vss]
    reach_rail $ry $strap
    reach_rail [dict get $n_gates vss] $strap

    # pfet parts, each in its own nwell with its ntap strapped to its supply rail
    set x $px
    foreach part $parts {
        lassign $part supply items
        set px1 [row p $x $p_edge $items $p_rails $p_gates [expr {$ntap_y + 0.2}]]
        tap n [expr {$x - 0.7}] [expr {$px1 + 0.7}] $ntap_y
        rect nwell [expr {$x - 0.9}] [expr {$p_edge - 0.4}] [expr {$px1 + 0.9}] [expr {$ntap_y + 0.7}]
        set strap [expr {$x == $px ? $x - 0.45 : $px1 + 0.45}]
        set ry [dict get $p_rails $supply]
        rect metal1 [expr {$strap - 0.13}] [expr {$ry - 0.16}] [expr {$strap + 0.13}] [expr {$ntap_y + 0.3}]
        via m2contact $strap $ry
        reach_rail $ry $strap
        if {[dict exists $p_gates $supply]} {
            via m2contact $strap [dict get $p_gates $supply]
            reach_rail [dict get $p_gates $supply] $strap
        }
        set x [expr {$px1 + 3.2}]
    }

    # every rail runs to its bus line
    foreach rail_set [list $n_gates $n_rails $p_rails $p_gates] {
        dict for {net y} $rail_set { lappend wires [list $net [expr {$rail_left([g $y]) - 0.3}] $y] }
    }
    return [expr {$ntap_y + 1.3}]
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
set wires {}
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
            set y [tile $y $nrow $parts [list $ip $in] [list $op $on]]
        } else {
            lassign $nets p n
            set dn [list $bn tap vss vss]
            set nrow [list $dn [list $bn $p $p vss] [list $bn $n $n vss] [list $bn $n $n vss] [list $bn $p $p vss] \
                $dn [list $cn $n $p vss] [list $cn $p $n vss] [list $cn $p $n vss] [list $cn $n $p vss] $dn]
            set db [list $bpd tap vf vf]
            set dc [list $cpd tap vq vq]
            set bpart [list $db [list $bp $p $p vf] [list $bp $n $n vf] [list $bp $n $n vf] [list $bp $p $p vf] $db]
            set cpart [list $dc [list $cp $n $p vq] [list $cp $p $n vq] [list $cp $p $n vq] [list $cp $n $p vq] $dc]
            set y [tile $y $nrow [list [list vf $bpart] [list vq $cpart]] [list $p $n] [list $p $n]]
        }
        set y [expr {$y + 0.6}]
    }

    set mim_rows [dict get $mim_count $node]
    set side [dict get $mim_side $node]
    set y [expr {max($y, $band_y0 + $mim_rows * ($side + 0.4 + 2.4) + 1.0)}]
    dict set bands $node [list $band_y0 $y]
    puts "node $node: band from $band_y0 to $y um"
}

# Rails to the bus
set span {}
foreach wire $wires {
    lassign $wire net x y
    set line [expr {$bus_x0 + [lsearch $bus $net] * $bus_pitch}]
    rect metal2 $x [expr {$y - $rail_h / 2}] [expr {$line + 0.3}] [expr {$y + $rail_h / 2}]
    via m3contact $line $y 0.4
    dict lappend span $net $y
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
    box values -100 -100 100 100
    select area mimcap
    set plate [select bbox]
    select clear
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
            set line [expr {$bus_x0 + [lsearch $bus $net] * $bus_pitch}]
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

    # bottom plates join the vss line
    set vss_line [expr {$bus_x0 + [lsearch $bus vss] * $bus_pitch}]
    rect metal3 [expr {$vss_line - $line_w / 2}] $band_y0 [expr {$mim_right + 0.5}] [expr {$oy + $by1 + 0.5}]
    dict lappend span vss $band_y0 [expr {$oy + $by1}]
}

# Bus lines, labelled at their top ends
dict for {net ys} $span {
    set line [expr {$bus_x0 + [lsearch $bus $net] * $bus_pitch}]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect metal3 [expr {$line - $line_w / 2}] $lo [expr {$line + $line_w / 2}] $hi
    box values [g [expr {$line - $line_w / 2}]] [g [expr {$hi - 0.6}]] [g [expr {$line + $line_w / 2}]] [g $hi]
    label $net c metal3
}

# Write the GDS and report Magic's own DRC count
select top cell
drc catchup
drc check
drc catchup
puts "Magic DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  [llength $boxes] $why [lrange $boxes 0 1]" }
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
