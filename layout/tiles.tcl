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
