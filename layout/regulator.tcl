# Hogpass regulator

source [file join [file dirname [info script]] draw.tcl]

set out build/layout/regulator.gds
set gap 0.35
set rail_pitch 0.6
set rail_h 0.3

# Bus lines on metal 3, left to right between the devices and the capacitor array. The nets
# that the array needs come last, so that their taps from the array cross no device rail.
set bus {en enb nbias nbl ref fb ad atail tail dio pg n1 vdd out vss pgc outz}
set wide {vdd 1.2 vss 1.2 out 1.2}
set bus_space 0.4

# Capacitor array: a thin-oxide capacitor under every MIM unit, the MIM inside its channel
set mos_w 31.2
set mos_l 20
set mim_w 19.5
set mim_l 30.6
set col_pitch 21.6
set row_pitch 33.9

# Make a device once and read its channel, bounding box and gate pads
proc device {name args} {
    global made
    set key [list $name {*}$args]
    if {[info exists made($key)]} { return $made($key) }
    set cell [generate $name {*}$args guard 0]
    load $cell
    select top cell
    set bb [box values]
    select clear
    box values -100 -100 100 100
    set channel {}
    foreach layer {nfet pfet nfetlvt pfetlvt xhrpoly} {
        select clear
        select area $layer
        set b [select bbox]
        if {[lindex $b 2] - [lindex $b 0] > 0.01} { set channel $b }
    }
    select clear
    select area metal1
    set metal [select bbox]
    select clear
    set made($key) [dict create cell $cell bb $bb channel $channel metal $metal args $args]
    return $made($key)
}

proc arg {unit name} { return [dict get [dict get $unit args] $name] }

# Rails on metal 2, below the devices for sources and drains and above them for gates
proc rails {row nets first dir} {
    global rail_pitch tracks landed
    set y $first
    foreach net $nets {
        dict set tracks($row) $net $y
        set landed($row,$net) {}
        set y [expr {$y + $dir * $rail_pitch}]
    }
}

proc land {row net x} {
    global tracks landed
    if {![dict exists $tracks($row) $net]} { error "no rail $net in $row" }
    lappend landed($row,$net) $x
    return [dict get $tracks($row) $net]
}

# One row of devices on a common channel edge. Items are {unit gate drain source} for a
# transistor and {unit top bottom} for a resistor. Returns the row's top.
proc row {name type x0 y0 sd gates items} {
    global gap rail_pitch rail_h tracks landed row_ends
    set edge [expr {$y0 + 1.3 + [llength $sd] * $rail_pitch}]
    rails $name:sd $sd [expr {$edge - 0.5}] -1
    set tap_y [expr {$edge - 0.5 - ([llength $sd] - 1) * $rail_pitch - 1.0}]

    # place and strap each item
    set x $x0
    set top $edge
    set pads {}
    foreach item $items {
        set u [lindex $item 0]
        lassign [dict get $u bb] bx0 by0 bx1 by1
        lassign [dict get $u channel] gx0 gy0 gx1 gy1
        if {[llength $item] == 3} { set x [expr {$x + 0.6}] }
        set cx [expr {$x - $bx0}]
        if {[llength $item] == 3} {
            lassign $item u upper lower
            set cy [expr {$edge - $by0}]
            box values [g $cx] [g $cy] [g $cx] [g $cy]
            getcell [dict get $u cell] child 0 0
            lassign [dict get $u metal] mx0 my0 mx1 my1
            set ry [land $name:sd $lower $cx]
            rect metal1 [expr {$cx - 0.13}] [expr {$ry - 0.16}] [expr {$cx + 0.13}] [expr {$cy + $my0 + 0.3}]
            via m2contact $cx $ry
            lappend pads [list $cx [expr {$cy + $my1 - 0.3}] $upper]
            set top [expr {max($top, $cy + $my1)}]
        } else {
            lassign $item u gate drain source
            set cy [expr {$edge - $gy0}]
            box values [g $cx] [g $cy] [g $cx] [g $cy]
            getcell [dict get $u cell] child 0 0
            set nf [arg $u nf]
            set pitch [expr {[arg $u l] + 0.29}]
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
                set net [expr {$i % 2 == 0 ? $source : $drain}]
                set ry [land $name:sd $net $sx]
                rect metal1 [expr {$sx - 0.115}] [expr {$ry - 0.16}] [expr {$sx + 0.115}] [expr {$edge + 0.05}]
                via m2contact $sx $ry
            }
            set pad_hi [expr {$cy + [lindex [dict get $u metal] 3]}]
            set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
            set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
            rect metal1 [expr {$first - 0.145}] [expr {$pad_hi - 0.23}] [expr {$last + 0.145}] $pad_hi
            lappend pads [list $cx [expr {$pad_hi - 0.2}] $gate]
            set top [expr {max($top, $pad_hi)}]
        }
        set x [expr {$x + $bx1 - $bx0 + $gap}]
    }
    set x1 [expr {$x - $gap}]
    puts "row $name: x $x0 to $x1, y $y0 to [expr {$top + 0.5 + [llength $gates] * $rail_pitch}]"

    # gate rails above the tallest item, and the stubs up to them
    rails $name:gate $gates [expr {$top + 0.5}] 1
    foreach pad $pads {
        lassign $pad px py net
        set ry [land $name:gate $net $px]
        rect metal1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$ry + 0.16}]
        via m2contact $px $ry
    }

    # body tap strip, strapped to the supply rail at both ends
    set supply [expr {$type eq "n" ? "vss" : "vdd"}]
    tap [expr {$type eq "n" ? "p" : "n"}] [expr {$x0 - 0.8}] [expr {$x1 + 0.8}] $tap_y
    foreach sx [list [expr {$x0 - 0.5}] [expr {$x1 + 0.5}]] {
        set ry [land $name:sd $supply $sx]
        rect metal1 [expr {$sx - 0.13}] [expr {$tap_y + 0.2}] [expr {$sx + 0.13}] [expr {$ry + 0.16}]
        via m2contact $sx $ry
    }
    if {$type eq "p"} {
        rect nwell [expr {$x0 - 1.1}] [expr {$tap_y - 0.2}] [expr {$x1 + 1.1}] [expr {$top + 0.1}]
    }
    lappend row_ends $name:sd $name:gate
    return [expr {$top + 0.5 + [llength $gates] * $rail_pitch}]
}

proc line_half {net} {
    global wide
    return [expr {[dict exists $wide $net] ? [dict get $wide $net] / 2.0 : 0.25}]
}

proc line_x {net} {
    global bus bus_x0 bus_space
    if {$net ni $bus} { error "no bus line $net" }
    set x [expr {$bus_x0 - $bus_space}]
    foreach name $bus {
        set x [expr {$x + $bus_space + [line_half $name]}]
        if {$name eq $net} { return $x }
        set x [expr {$x + [line_half $name]}]
    }
}

# Run every rail out to its bus line
proc draw_rails {} {
    global row_ends tracks landed rail_h span
    foreach row $row_ends {
        dict for {net y} $tracks($row) {
            if {[llength $landed($row,$net)] == 0} { error "rail $net of $row has no contact" }
            set line [line_x $net]
            set x0 [expr {[tcl::mathfunc::min {*}$landed($row,$net)] - 0.2}]
            rect metal2 $x0 [expr {$y - $rail_h / 2}] [expr {$line + 0.2}] [expr {$y + $rail_h / 2}]
            via m3contact $line $y 0.4
            dict lappend span $net $y
        }
    }
}

# Devices (w is the width of one finger)
set pair [device sky130_fd_pr__nfet_01v8_lvt w 4 l 0.5 nf 2 botc 0]
set boost2 [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.5 nf 4 botc 0]
set boost1 [device sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 botc 0]
set copy2 [device sky130_fd_pr__nfet_01v8 w 2 l 2 nf 2 botc 0]
set copy8 [device sky130_fd_pr__nfet_01v8 w 2 l 2 nf 8 botc 0]
set copy4 [device sky130_fd_pr__nfet_01v8 w 2 l 2 nf 4 botc 0]
set copy7 [device sky130_fd_pr__nfet_01v8 w 2 l 2 nf 7 botc 0]
set switch_n1 [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 botc 0]
set switch_n05 [device sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 botc 0]
set switch_n2 [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 botc 0]
set switch_p1 [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 botc 0]
set mirror [device sky130_fd_pr__pfet_01v8_lvt w 10 l 1 nf 1 botc 0]
set boost_diode [device sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 1 botc 0]
set boost_mirror [device sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 4 botc 0]
set second [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.5 nf 12 botc 0]
set pass [device sky130_fd_pr__pfet_01v8 w 10 l 0.2 nf 20]
set rc [device sky130_fd_pr__res_high_po_1p41 w 1.41 l 5.3]
set rz [device sky130_fd_pr__res_high_po_1p41 w 1.41 l 8.5]
set mos [device sky130_fd_pr__nfet_01v8_lvt w $mos_w l $mos_l nf 1]
set mim [generate sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l bconnect 0]
load $mim
select top cell
set plate [layer_bbox mimcap]

cellname create regulator
load regulator
snap internal
units microns
select clear

# Rows from the bottom. The input pair is common-centroid (A B B A A B B A), the mirror
# interdigitated (A B A B B A B A).
set x0 0.0
set y 0.0
set m1 [list $pair ref dio tail]
set m2 [list $pair fb n1 tail]
set y [row pair n $x0 $y {tail dio n1 vdd atail ad vss} {ref fb} [list \
    $m1 $m2 $m2 $m1 $m1 $m2 $m2 $m1 [list $boost2 fb vdd atail] [list $boost1 ref ad atail]]]
set y [row copies n $x0 [expr {$y + 0.4}] {tail atail pg vss} {nbl} [list \
    [list $copy2 nbl tail vss] [list $copy2 nbl atail vss] [list $copy8 nbl pg vss]]]
set y [row floor n $x0 [expr {$y + 0.4}] {pg out vss} {nbl} [list \
    [list $copy4 nbl pg vss] [list $copy7 nbl out vss]]]
set y [row switches n $x0 [expr {$y + 0.4}] {enb nbl nbias n1 out vss pgc outz} {nbl en enb pg out} [list \
    [list $copy7 nbl out vss] \
    [list $switch_n05 en enb vss] [list $switch_n1 en nbl nbias] [list $switch_n05 enb nbl vss] \
    [list $switch_n1 enb n1 vss] [list $switch_n2 enb out vss] [list $rc pg pgc] [list $rz out outz]]]
set ma [list $mirror dio dio vdd]
set mb [list $mirror dio n1 vdd]
set y [row mirror p $x0 [expr {$y + 0.6}] {dio n1 ad enb pg vdd} {dio ad en} [list \
    $ma $mb $ma $mb $mb $ma $mb $ma [list $boost_diode ad ad vdd] [list $boost_mirror ad n1 vdd] \
    [list $switch_p1 en enb vdd] [list $switch_p1 en pg vdd] [list $switch_p1 en dio vdd] [list $switch_p1 en ad vdd]]]
set y [row second p $x0 [expr {$y + 0.6}] {pg vdd} {n1} [list \
    [list $second n1 pg vdd] [list $second n1 pg vdd]]]

# Pass device: two finger arrays, drains and sources strapped on metal 2 across both
set pass_y [expr {$y + 1.4}]
lassign [dict get $pass bb] bx0 by0 bx1 by1
lassign [dict get $pass channel] gx0 gy0 gx1 gy1
set cy [expr {$pass_y + 1.2 - $by0}]
set px0 $x0
set columns {}
foreach index {0 1} {
    set cx [expr {$px0 + $index * ($bx1 - $bx0 + $gap) - $bx0}]
    box values [g $cx] [g $cy] [g $cx] [g $cy]
    getcell [dict get $pass cell] child 0 0
    for {set i 0} {$i <= 20} {incr i} { lappend columns [list [expr {$cx + ($i - 10) * 0.49}] [expr {$i % 2}]] }
    lappend pass_centres $cx
}
set px1 [expr {$cx + $bx1}]
set source_y [expr {$cy + $gy0 + 2.5}]
set drain_y [expr {$cy + $gy1 - 2.5}]
foreach column $columns {
    lassign $column sx is_drain
    via m2contact $sx [expr {$is_drain ? $drain_y : $source_y}]
}
set straps [dict create vdd $source_y out $drain_y]

# gate lines above and below, joined at both ends, and on to a pg rail above
set gate_top [expr {$cy + $gy1 + 0.32}]
set gate_bottom [expr {$cy + $gy0 - 0.32}]
foreach cx $pass_centres {
    rect metal1 [expr {$cx - 4.9}] [expr {$gate_top - 0.115}] [expr {$cx + 4.9}] [expr {$gate_top + 0.115}]
    rect metal1 [expr {$cx - 4.9}] [expr {$gate_bottom - 0.115}] [expr {$cx + 4.9}] [expr {$gate_bottom + 0.115}]
}
foreach ex [list [expr {$px0 - 0.45}] [expr {$px1 + 0.45}]] {
    rect metal1 [expr {$ex - 0.13}] [expr {$gate_bottom - 0.115}] [expr {$ex + 0.13}] [expr {$gate_top + 0.8}]
}
rect metal1 [expr {$px0 - 0.58}] [expr {$gate_top - 0.115}] [expr {$px1 + 0.58}] [expr {$gate_top + 0.115}]
rect metal1 [expr {$px0 - 0.58}] [expr {$gate_bottom - 0.115}] [expr {$px1 + 0.58}] [expr {$gate_bottom + 0.115}]
set pg_y [expr {$gate_top + 0.8}]
set tracks(pass:gate) [dict create pg $pg_y]
set landed(pass:gate,pg) {}
foreach ex [list [expr {$px0 - 0.45}] [expr {$px1 + 0.45}]] {
    via m2contact $ex $pg_y
    lappend landed(pass:gate,pg) $ex
}
lappend row_ends pass:gate

# ntap under the pass device, fed from the vdd strap
tap n [expr {$px0 - 0.8}] [expr {$px1 + 0.8}] $pass_y
foreach ex [list [expr {$px0 - 0.45}] [expr {$px1 + 0.45}]] {
    rect metal1 [expr {$ex - 0.13}] [expr {$pass_y + 0.2}] [expr {$ex + 0.13}] [expr {$gate_bottom - 0.4}]
}
set tracks(pass:tap) [dict create vdd [expr {$pass_y + 0.9}]]
set landed(pass:tap,vdd) {}
foreach ex [list [expr {$px0 - 0.45}] [expr {$px1 + 0.45}]] {
    via m2contact $ex [expr {$pass_y + 0.9}]
    lappend landed(pass:tap,vdd) $ex
}
lappend row_ends pass:tap
rect nwell [expr {$px0 - 1.1}] [expr {$pass_y - 0.2}] [expr {$px1 + 1.1}] [expr {$gate_top + 0.4}]
set device_top [expr {$pg_y + 0.5}]

# Bus lines start right of the widest row
set device_right 0
foreach row $row_ends {
    dict for {net y} $tracks($row) {
        set device_right [expr {max($device_right, [tcl::mathfunc::max {*}$landed($row,$net)])}]
    }
}
set device_right [expr {max($device_right, $px1 + 0.6)}]
set bus_x0 [expr {$device_right + 0.5}]
puts "devices end at $device_right, bus from $bus_x0"
set span {}
draw_rails
dict for {net sy} $straps {
    rect metal2 [expr {$px0 - 0.2}] [expr {$sy - 1.0}] [expr {[line_x $net] + 0.6}] [expr {$sy + 1.0}]
    via m3contact [line_x $net] [expr {$sy - 0.5}] 0.4
    via m3contact [line_x $net] [expr {$sy + 0.5}] 0.4
    dict lappend span $net [expr {$sy - 0.5}] [expr {$sy + 0.5}]
}

# Capacitor array: three columns, Miller units in the lower two rows, decoupling in the top row
lassign [dict get $mos bb] mbx0 mby0 mbx1 mby1
set array_x0 [expr {[line_x outz] + 1.3}]
set array_y0 0.0
set unit_x0 [expr {$array_x0 + 0.6 - $mbx0}]
set unit_y0 [expr {$array_y0 + 1.6 - $mby0}]
set half_l [expr {$mos_l / 2.0}]
set half_w [expr {$mos_w / 2.0}]
set mim_dx [expr {-([lindex $plate 0] + [lindex $plate 2]) / 2}]
set mim_dy [expr {-([lindex $plate 1] + [lindex $plate 3]) / 2}]
set cap_half_x [expr {$mim_w / 2}]
set cap_half_y [expr {$mim_l / 2}]
for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        set ux [expr {$unit_x0 + $c * $col_pitch}]
        set uy [expr {$unit_y0 + $r * $row_pitch}]
        box values [g $ux] [g $uy] [g $ux] [g $uy]
        getcell [dict get $mos cell] child 0 0
        box values [g [expr {$ux + $mim_dx}]] [g [expr {$uy + $mim_dy}]] [g [expr {$ux + $mim_dx}]] [g [expr {$uy + $mim_dy}]]
        getcell $mim child 0 0
    }
}
set col_x [list $unit_x0 [expr {$unit_x0 + $col_pitch}] [expr {$unit_x0 + 2 * $col_pitch}]]
puts "array columns at $col_x"
set row_y [list $unit_y0 [expr {$unit_y0 + $row_pitch}] [expr {$unit_y0 + 2 * $row_pitch}]]
puts "array rows at $row_y"
set left [expr {$unit_x0 - $half_l}]
set right [expr {[lindex $col_x 2] + $half_l}]
set bottom [expr {$unit_y0 - $half_w}]
set top [expr {[lindex $row_y 2] + $half_w}]

# vss: the diffusion columns between units, run on metal 1 from the bottom tap to the top tap
set strips [list [list [expr {$left - 1.0}] [expr {$left - 0.03}] [expr {$left - 1.0}] [expr {$left - 0.2}]]]
foreach c {0 1} {
    set a [expr {[lindex $col_x $c] + $half_l}]
    set b [expr {[lindex $col_x [expr {$c + 1}]] - $half_l}]
    lappend strips [list [expr {$a + 0.03}] [expr {$b - 0.03}] [expr {$a + 0.3}] [expr {$b - 0.3}]]
}
lappend strips [list [expr {$right + 0.03}] [expr {$right + 1.0}] [expr {$right + 0.2}] [expr {$right + 1.0}]]
set tap_ys [list [expr {$bottom - 1.4}]]
foreach r {0 1} { lappend tap_ys [expr {[lindex $row_y $r] + $half_w + 0.85}] }
lappend tap_ys [expr {$top + 0.9}]
foreach strip $strips {
    lassign $strip w0 w1 n0 n1
    rect metal1 $n0 [expr {$bottom - 1.3}] $n1 [expr {$top + 1.3}]
    foreach uy $row_y {
        rect metal1 $w0 [expr {$uy - $half_w}] $w1 [expr {$uy + $half_w}]
    }
}
foreach ty $tap_ys { tap p [expr {$left - 0.6}] [expr {$right + 0.6}] $ty }

# Substrate taps beside every source and drain, so that no n diffusion lies farther than
# the latch-up distance from a tap
set tap_cols [list [list [expr {$left - 0.97}] [expr {$left - 0.56}]] [list [expr {$right + 0.56}] [expr {$right + 0.97}]]]
foreach c {0 1} {
    lappend tap_cols [list [expr {[lindex $col_x $c] + $half_l + 0.56}] [expr {[lindex $col_x [expr {$c + 1}]] - $half_l - 0.56}]]
}
foreach uy $row_y {
    set y0 [expr {$uy - $half_w}]
    set y1 [expr {$uy + $half_w}]
    foreach col $tap_cols {
        lassign $col t0 t1
        set tx [expr {($t0 + $t1) / 2}]
        rect psubstratepdiff $t0 $y0 $t1 $y1
        rect psubstratepcontact [expr {$tx - 0.085}] [expr {$y0 + 0.1}] [expr {$tx + 0.085}] [expr {$y1 - 0.1}]
        rect locali [expr {$tx - 0.17}] [expr {$y0 + 0.05}] [expr {$tx + 0.17}] [expr {$y1 - 0.05}]
        rect viali [expr {$tx - 0.085}] [expr {$y0 + 0.1}] [expr {$tx + 0.085}] [expr {$y1 - 0.1}]
    }
}

# outz: the gate rows on a metal 2 strap in each channel, out to the bus
foreach r {0 1} {
    set lower [expr {[lindex $row_y $r] + $half_w + 0.3}]
    set upper [expr {[lindex $row_y [expr {$r + 1}]] - $half_w - 0.3}]
    rect metal2 [expr {[line_x outz] - 0.2}] [expr {$lower - 0.2}] [expr {$right - 0.3}] [expr {$upper + 0.2}]
    foreach ux $col_x {
        foreach dx {-6 0 6} {
            via m2contact [expr {$ux + $dx}] $lower
            via m2contact [expr {$ux + $dx}] $upper
        }
    }
    via m3contact [line_x outz] [expr {($lower + $upper) / 2}] 0.4
    dict lappend span outz [expr {($lower + $upper) / 2}]
    set channel_mid($r) [expr {($lower + $upper) / 2}]
}

# Plates join the units' own metal 3 and 4 around each MIM, never over it
proc clear_units {layer rows} {
    global col_x row_y cap_half_x cap_half_y
    foreach r $rows {
        foreach ux $col_x {
            set uy [lindex $row_y $r]
            box values [g [expr {$ux - $cap_half_x}]] [g [expr {$uy - $cap_half_y}]] [g [expr {$ux + $cap_half_x}]] [g [expr {$uy + $cap_half_y}]]
            erase $layer
        }
    }
}

# Miller bottom plates (pgc) and top plates (n1)
set plate_x0 [expr {[lindex $col_x 0] - $cap_half_x - 0.45}]
set plate_x1 [expr {[lindex $col_x 2] + $cap_half_x + 2.0}]
set miller_y0 [expr {[lindex $row_y 0] - $cap_half_y - 0.2}]
set miller_y1 [expr {[lindex $row_y 1] + $cap_half_y + 0.2}]
rect metal3 $plate_x0 $miller_y0 $plate_x1 $miller_y1
clear_units metal3 {0 1}
set pgc_y [expr {[lindex $row_y 0] + 4.0}]
rect metal3 [expr {$plate_x0 - 1.0}] [expr {$pgc_y - 0.6}] $plate_x0 [expr {$pgc_y + 0.6}]
via m3contact [expr {$plate_x0 - 0.5}] $pgc_y 0.4
rect metal2 [expr {[line_x pgc] - 0.2}] [expr {$pgc_y - 0.2}] [expr {$plate_x0 - 0.3}] [expr {$pgc_y + 0.2}]
via m3contact [line_x pgc] $pgc_y 0.4
dict lappend span pgc $pgc_y

# The top plates are reached from the channel beside each row, clear of the units'
# bottom plate strips on metal 4
proc top_plate_stubs {r side} {
    global col_x row_y
    set uy [lindex $row_y $r]
    foreach ux $col_x {
        if {$side > 0} {
            rect metal4 [expr {$ux - 6}] [expr {$uy + 14.5}] [expr {$ux + 6}] [expr {$uy + 15.9}]
        } else {
            rect metal4 [expr {$ux - 6}] [expr {$uy - 15.9}] [expr {$ux + 6}] [expr {$uy - 14.5}]
        }
    }
}
set n1_y [expr {([lindex $row_y 0] + [lindex $row_y 1]) / 2}]
rect metal4 [expr {[line_x n1] - 0.3}] [expr {[lindex $row_y 0] + 15.8}] $plate_x1 [expr {[lindex $row_y 1] - 15.8}]
top_plate_stubs 0 1
top_plate_stubs 1 -1
via via3 [line_x n1] $n1_y 0.4
dict lappend span n1 $n1_y

# Decoupling bottom plates (outz) down to the upper channel strap, top plates (vss) up to the top tap
set dec_y0 [expr {[lindex $row_y 2] - $cap_half_y - 1.5}]
set dec_y1 [expr {[lindex $row_y 2] + $cap_half_y + 0.2}]
rect metal3 $plate_x0 $dec_y0 $plate_x1 $dec_y1
clear_units metal3 {2}
foreach ux $col_x {
    foreach dx {-6 0 6} { via m3contact [expr {$ux + $dx}] [expr {$dec_y0 + 0.4}] 0.4 }
}
set stack_y [expr {$top + 2.0}]
rect metal4 $plate_x0 [expr {[lindex $row_y 2] + 15.8}] $plate_x1 [expr {$stack_y + 0.5}]
top_plate_stubs 2 1
foreach ux $col_x {
    foreach dx {-6 0 6} {
        set sx [expr {$ux + $dx}]
        rect metal1 [expr {$sx - 0.15}] [expr {$top + 1.0}] [expr {$sx + 0.15}] [expr {$stack_y + 0.2}]
        via m2contact $sx $stack_y
        rect metal2 [expr {$sx - 0.25}] [expr {$stack_y - 0.25}] [expr {$sx + 0.25}] [expr {$stack_y + 0.25}]
        via m3contact $sx $stack_y 0.4
        via via3 $sx $stack_y 0.4
    }
}

# vss from the array's left strip to the bus, below the lowest Miller row's tab
set vss_y [dict get $tracks(pair:sd) vss]
rect metal1 [expr {$left - 0.6}] [expr {$vss_y - 0.2}] [expr {$left - 0.2}] [expr {$vss_y + 0.2}]
via m2contact [expr {$left - 0.35}] $vss_y
rect metal2 [expr {[line_x vss] - 0.2}] [expr {$vss_y - 0.2}] [expr {$left - 0.2}] [expr {$vss_y + 0.2}]
via m3contact [line_x vss] $vss_y 0.4
dict lappend span vss $vss_y

# Bus lines, each over the span of its taps, with the ports labelled on them
set ports {vdd vss en nbias ref fb out}
set cell_top [expr {max($device_top, $stack_y + 0.6)}]
foreach net $bus {
    set x [line_x $net]
    set half [line_half $net]
    set ys [dict get $span $net]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    if {$net in $ports} { set hi [expr {max($hi, $cell_top - 0.4)}] }
    rect metal3 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
    if {$net in $ports} {
        box values [g [expr {$x - $half}]] [g [expr {$hi - 0.8}]] [g [expr {$x + $half}]] [g $hi]
        label $net c metal3
    }
}

select top cell
puts "regulator bounding box: [box values]"
finish $out
quit -noprompt
