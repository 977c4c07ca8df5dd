# Hogpass tile helpers

# Rail sets: the nets in order from the devices outwards, one track each, and the bus line
# of each signal net
proc rail_set {name nets start dir lines} {
    global rail_pitch rail_h sets landed
    set ys {}
    set y [expr {$start + $dir * $rail_h / 2}]
    foreach net $nets {
        lappend ys $y
        set y [expr {$y + $dir * $rail_pitch}]
    }
    set sets($name) [dict create nets $nets ys $ys lines $lines]
    foreach net $nets { set landed($name,$net) {} }
}

proc track {name net} {
    global sets
    set index [lsearch -exact [dict get $sets($name) nets] $net]
    if {$index < 0} { error "net $net is not in rail set $name" }
    return [lindex [dict get $sets($name) ys] $index]
}

# Record a contact onto a rail and return the rail's y
proc land {name net x} {
    global landed
    lappend landed($name,$net) $x
    return [track $name $net]
}

# Make one unit device and read its gate and pad positions. The flavour is lvt or "" for
# the standard devices.
proc unit {type size fingers {flavour lvt}} {
    global units_made
    set w [expr {[dict get $size w] / [dict get $size nf]}]
    set l [dict get $size l]
    set key $type/$w/$l/$fingers/$flavour
    if {[info exists units_made($key)]} { return $units_made($key) }
    set suffix [expr {$flavour eq "" ? "" : "_$flavour"}]
    if {$type eq "p"} {
        set cell [generate sky130_fd_pr__pfet_01v8$suffix w $w l $l nf $fingers guard 0 botc 0]
        set channel pfet$flavour
    } else {
        set cell [generate sky130_fd_pr__nfet_01v8$suffix w $w l $l nf $fingers guard 0 topc 0]
        set channel nfet$flavour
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
proc row {type x0 edge items strip_set gate_set tap_y} {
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
            set ry [land $strip_set $net $sx]
            set end [expr {$ry + $dir * 0.16}]
            rect metal1 [expr {$sx - 0.115}] [expr {min($edge, $end)}] [expr {$sx + 0.115}] [expr {max($edge, $end)}]
            via m2contact $sx $ry
        }

        # gate pads joined, then out to the gate rail or the tap
        set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
        set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
        rect metal1 [expr {$first - 0.145}] $pad_lo [expr {$last + 0.145}] $pad_hi
        if {$gate eq "tap"} {
            set end [expr {$tap_y + $dir * -0.1}]
        } else {
            set ry [land $gate_set $gate $cx]
            set end [expr {$ry - $dir * 0.16}]
            via m2contact $cx $ry
        }
        rect metal1 [expr {$cx - 0.13}] [expr {min($pad_lo, $end)}] [expr {$cx + 0.13}] [expr {max($pad_hi, $end)}]
        set x [expr {$x + [dict get $u width] + $gap}]
        incr index
    }
    return [expr {$x - $gap}]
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

# Draw every rail of a set on metal 2 from its first contact out to the metal 3 column of its
# net, and record where the column must reach
proc rails_to_columns {name columns} {
    global sets landed rail_h reach
    foreach net [dict get $sets($name) nets] {
        if {[llength $landed($name,$net)] == 0} { continue }
        set y [track $name $net]
        set x [dict get $columns $net]
        set xs [concat $landed($name,$net) $x]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $rail_h / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $rail_h / 2}]
        via m3contact $x $y 0.4
        lappend reach($net) $y
    }
}

# Draw the metal 3 columns over the span of their rails, and label the ports on them
proc draw_columns {columns ports {width 0.5}} {
    global reach
    dict for {net x} $columns {
        if {![info exists reach($net)]} { error "column $net has no rail" }
        set lo [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
        set hi [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
        rect metal3 [expr {$x - $width / 2}] $lo [expr {$x + $width / 2}] $hi
        if {$net in $ports} {
            box values [g [expr {$x - $width / 2}]] [g [expr {$hi - 0.6}]] [g [expr {$x + $width / 2}]] [g $hi]
            label $net c metal3
        }
    }
}

# Pfet parts from px, each in its own nwell with its ntap strapped to its supply rail at both
# ends; the supplies in gated also reach the pfet gate rail
proc pfet_parts {px p_edge ntap_y parts gated} {
    set x $px
    foreach part $parts {
        lassign $part supply items
        set px1 [row p $x $p_edge $items p_rails p_gates [expr {$ntap_y + 0.2}]]
        tap n [expr {$x - 0.7}] [expr {$px1 + 0.7}] $ntap_y
        rect nwell [expr {$x - 0.9}] [expr {$p_edge - 0.4}] [expr {$px1 + 0.9}] [expr {$ntap_y + 0.7}]
        foreach strap [list [expr {$x - 0.45}] [expr {$px1 + 0.45}]] {
            set ry [land p_rails $supply $strap]
            rect metal1 [expr {$strap - 0.13}] [expr {$ry - 0.16}] [expr {$strap + 0.13}] [expr {$ntap_y + 0.3}]
            via m2contact $strap $ry
            if {$supply in $gated} { via m2contact $strap [land p_gates $supply $strap] }
        }
        set x [expr {$px1 + 3.2}]
    }
}

# Widths of a block tile's nfet groups and pfet parts, 3.2 um apart
proc block_widths {groups parts} {
    set n_width -3.2
    foreach items $groups { set n_width [expr {$n_width + [width_of $items] + 3.2}] }
    set p_width -3.2
    foreach part $parts { set p_width [expr {$p_width + [width_of [lindex $part 1]] + 3.2}] }
    return [list $n_width $p_width]
}

# One block tile from the bottom: ptap, nfet gate rails, nfet groups, middle rails, pfet
# parts, pfet gate rails, ntaps. Each nfet group is a row on vss, and each pfet part a row
# in its own nwell on its supply; groups and parts stand 3.2 um apart. The four rail sets
# list their nets from the devices outwards, and every rail runs out to its net's column.
# Returns the tile's top.
proc block_tile {x0 y0 groups parts nets columns} {
    global gap rail_pitch
    lassign $nets ng nr pr pg
    lassign [block_widths $groups $parts] n_width p_width
    set n_reach 0
    foreach items $groups { set n_reach [expr {max($n_reach, [pad_reach $items])}] }
    set p_reach 0
    foreach part $parts { set p_reach [expr {max($p_reach, [pad_reach [lindex $part 1]])}] }
    set inner [expr {max($n_width, $p_width)}]
    set nx [expr {$x0 + 0.9 + ($inner - $n_width) / 2}]
    set px [expr {$x0 + 0.9 + ($inner - $p_width) / 2}]

    # rail sets
    set n_edge [expr {$y0 + 0.42 + $gap + [llength $ng] * $rail_pitch + $n_reach}]
    set p_edge [expr {$n_edge + 2 * $gap + ([llength $nr] + [llength $pr]) * $rail_pitch}]
    set ntap_y [expr {$p_edge + $p_reach + [llength $pg] * $rail_pitch}]
    rail_set n_gates $ng [expr {$y0 + 0.42 + [llength $ng] * $rail_pitch}] -1 {}
    rail_set n_rails $nr [expr {$n_edge + $gap}] 1 {}
    rail_set p_rails $pr [expr {$p_edge - $gap}] -1 {}
    rail_set p_gates $pg [expr {$p_edge + $p_reach + $gap}] 1 {}

    # nfet groups on one ptap, each strapped to the vss rails at both ends
    set x $nx
    foreach items $groups {
        set x1 [row n $x $n_edge $items n_rails n_gates [expr {$y0 + 0.3}]]
        foreach strap [list [expr {$x - 0.45}] [expr {$x1 + 0.45}]] {
            set ry [land n_rails vss $strap]
            rect metal1 [expr {$strap - 0.13}] [expr {$y0 + 0.2}] [expr {$strap + 0.13}] [expr {$ry + 0.16}]
            via m2contact $strap $ry
            if {"vss" in $ng} { via m2contact $strap [land n_gates vss $strap] }
        }
        set x [expr {$x1 + 3.2}]
    }
    if {[llength $groups]} { tap p [expr {$nx - 0.9}] [expr {$x - 3.2 + 0.9}] $y0 }

    # pfet parts
    pfet_parts $px $p_edge $ntap_y $parts $pg

    foreach name {n_gates n_rails p_rails p_gates} { rails_to_columns $name $columns }
    return [expr {$ntap_y + 1.3}]
}
