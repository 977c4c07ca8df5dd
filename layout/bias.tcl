# Hogpass bias

set rail_h 0.3
set rail_pitch 0.9
set gap 0.3

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] tiles.tcl]

# Resistor segments (um). R1 is split in two, each shortened so that the two heads and
# bodies sum to the schematic's single R1 (res_high_po has one head a device); R1B in n
# diffusion has no head term and splits evenly.
set r1_segment 4.09
set r1b_segment 4.425

# Devices, as in the schematic
set core_unit [unit n {w 32 l 2 nf 8} 4 ""]
set core_dummy [unit n {w 32 l 2 nf 8} 1 ""]
set mirror [unit p {w 60 l 2 nf 12} 2]
set mirror_d [unit p {w 60 l 2 nf 12} 1]
set cascode [unit p {w 120 l 1 nf 24} 4]
set cascode_d [unit p {w 120 l 1 nf 24} 1]
set m2c [unit n {w 64 l 2 nf 16} 4]
set m2c_d [unit n {w 64 l 2 nf 16} 1]
set m6 [unit n {w 4 l 2 nf 2} 2 ""]
set m11 [unit n {w 2 l 2 nf 1} 1 ""]
set m8 [unit n {w 0.5 l 0.5 nf 1} 1 ""]
set m12 [unit n {w 0.42 l 0.5 nf 1} 1 ""]
set clamp [unit n {w 1 l 0.5 nf 1} 1 ""]
set m7 [unit p {w 1 l 0.5 nf 1} 1 ""]
set m9 [unit p {w 0.42 l 0.5 nf 1} 1 ""]
set m10 [unit p {w 0.42 l 8 nf 1} 1 ""]

# Resistor arrays with a dummy at each end: nx 1 gives the segment's own width, and so
# the pitch of the heads
proc resistor_array {device w l count} {
    set single [generate $device w $w l $l nx 1 guard 0]
    load $single
    select top cell
    lassign [box values] sx0 sy0 sx1 sy1
    set cell [generate $device w $w l $l nx $count guard 0]
    load $cell
    select top cell
    set bb [box values]
    lassign $bb bx0 by0 bx1 by1
    set pitch [expr {$count > 1 ? (($bx1 - $bx0) - ($sx1 - $sx0)) / ($count - 1) : 0}]
    return [dict create cell $cell bbox $bb pitch $pitch count $count]
}
set rnp [resistor_array sky130_fd_pr__res_high_po_0p69 0.69 30.7 4]
set r1 [resistor_array sky130_fd_pr__res_high_po_1p41 1.41 $r1_segment 4]
set r1b [resistor_array sky130_fd_pr__res_generic_nd 1 $r1b_segment 5]

cellname create bias
load bias
snap internal
units microns
select clear

# Metal 3 columns left of the devices
set names {vdd vss en nbias pbias pcas core ncas m2d m3d m5d degen degen_nd en_n kick arm}
set columns [dict create]
set x -1.0
foreach name $names {
    dict set columns $name $x
    set x [expr {$x - 1.2}]
}

# Core and mirrors: the 1 : 4 pair common-centroid, and M3, M4 and M5 interdigitated
set dn [list $core_dummy tap vss vss]
set a [list $core_unit core core vss]
set b [list $core_unit core m2d degen]
set core_row [list $dn $b $b $a $b $b $b $b $a $b $b $dn]
set dp [list $mirror_d tap vdd vdd]
set m3 [list $mirror pbias m3d vdd]
set m4 [list $mirror pbias pbias vdd]
set m5 [list $mirror pbias m5d vdd]
set mirror_row [list $dp]
foreach i {1 2 3} { lappend mirror_row $m3 $m4 $m5 $m5 $m4 $m3 }
lappend mirror_row $dp
set top [block_tile 0 0 [list $core_row] [list [list vdd $mirror_row]] \
    {{core vss} {m2d core degen vss} {m3d pbias m5d vdd} {pbias vdd}} $columns]

# Cascodes interdigitated, nbias device and start-up beside them
set dc [list $m2c_d tap vss vss]
set c [list $m2c ncas pcas m2d]
set cascode_n [list $dc $c $c $c $c $dc]
set small_n [list [list $m6 nbias nbias vss] [list $m11 core kick vss] [list $m8 en en_n vss] \
    [list $m12 en_n kick vss] [list $clamp kick pbias vss] [list $clamp en_n core vss] [list $clamp en_n nbias vss]]
set dq [list $cascode_d tap vdd vdd]
set m3c [list $cascode pcas ncas m3d]
set m5c [list $cascode pcas nbias m5d]
set cascode_p [list $dq]
foreach i {1 2 3} { lappend cascode_p $m3c $m5c $m5c $m3c }
lappend cascode_p $dq
set small_p [list [list $m7 en en_n vdd] [list $m9 en_n arm vdd] [list $m10 nbias kick arm] [list $m7 en pbias vdd]]
set top [block_tile 0 [expr {$top + 0.6}] [list $cascode_n $small_n] [list [list vdd $cascode_p] [list vdd $small_p]] \
    {{ncas nbias core en en_n kick vss} {pcas m2d nbias en_n kick pbias core vss}
     {ncas m3d m5d nbias en_n arm kick pbias vdd} {pcas en en_n nbias vdd}} $columns]

# Resistors above, between rails for their lower and upper heads
set low_nets {degen_nd degen pcas core vss}
set y_res [expr {$top + 0.6 + [llength $low_nets] * $rail_pitch + 0.6}]
set height 0
foreach array [list $rnp $r1 $r1b] {
    lassign [dict get $array bbox] bx0 by0 bx1 by1
    set height [expr {max($height, $by1 - $by0)}]
}
rail_set r_low $low_nets [expr {$y_res - 0.6}] -1 {}
rail_set r_high {ncas pbias vss} [expr {$y_res + $height + 0.6}] 1 {}

set x 1.0
foreach name {rnp r1 r1b} {
    set array [set $name]
    lassign [dict get $array bbox] bx0 by0 bx1 by1
    set ox [expr {$x - $bx0}]
    set oy [expr {$y_res - $by0}]
    box values [g $ox] [g $oy] [g $ox] [g $oy]
    getcell [dict get $array cell] child 0 0
    set heads($name) {}
    set count [dict get $array count]
    for {set i 0} {$i < $count} {incr i} {
        lappend heads($name) [expr {$ox + ($i - ($count - 1) / 2.0) * [dict get $array pitch]}]
    }
    set ends($name) [list [expr {$oy + $by0 + 0.03}] [expr {$oy + $by1 - 0.03}]]
    set x [expr {$x + $bx1 - $bx0 + 2.0}]
}

# Join a head to its rail on metal 1
proc head {name i end net} {
    global heads ends
    set hx [lindex $heads($name) $i]
    lassign $ends($name) lo hi
    if {$end eq "low"} {
        set ry [land r_low $net $hx]
        rect metal1 [expr {$hx - 0.115}] [expr {$ry - 0.16}] [expr {$hx + 0.115}] [expr {$lo + 0.3}]
    } else {
        set ry [land r_high $net $hx]
        rect metal1 [expr {$hx - 0.115}] [expr {$hi - 0.3}] [expr {$hx + 0.115}] [expr {$ry + 0.16}]
    }
    via m2contact $hx $ry
}

# Join two neighbouring heads in series
proc link {name i j end} {
    global heads ends
    lassign $ends($name) lo hi
    set y [expr {$end eq "low" ? $lo : $hi - 0.3}]
    rect metal1 [expr {[lindex $heads($name) $i] - 0.115}] $y [expr {[lindex $heads($name) $j] + 0.115}] [expr {$y + 0.3}]
}

# Dummies on vss at both heads
foreach {name last} {rnp 3 r1 3 r1b 4} {
    foreach i [list 0 $last] {
        head $name $i low vss
        head $name $i high vss
    }
}

# RN and RP side by side, R1 and R1B as series segments from degen down to vss
head rnp 1 low core
head rnp 1 high ncas
head rnp 2 low pcas
head rnp 2 high pbias
head r1 1 low degen
link r1 1 2 high
head r1 2 low degen_nd
head r1b 1 low degen_nd
link r1b 1 2 high
link r1b 2 3 low
head r1b 3 high vss
# Substrate tap beside the n diffusion segments, within the latch-up distance of them, and
# down to the vss rail on metal 1
set tx [expr {$x - 1.0}]
lassign $ends(r1b) lo hi
rect psubstratepdiff $tx $lo [expr {$tx + 0.5}] $hi
rect psubstratepcontact [expr {$tx + 0.165}] [expr {$lo + 0.1}] [expr {$tx + 0.335}] [expr {$hi - 0.1}]
rect locali [expr {$tx + 0.08}] [expr {$lo + 0.05}] [expr {$tx + 0.42}] [expr {$hi - 0.05}]
rect viali [expr {$tx + 0.165}] [expr {$lo + 0.1}] [expr {$tx + 0.335}] [expr {$hi - 0.1}]
set ry [land r_low vss [expr {$tx + 0.25}]]
rect metal1 [expr {$tx + 0.08}] [expr {$ry - 0.16}] [expr {$tx + 0.42}] [expr {$hi - 0.05}]
via m2contact [expr {$tx + 0.25}] $ry

rails_to_columns r_low $columns
rails_to_columns r_high $columns

draw_columns $columns {vdd vss en nbias pbias pcas}
finish build/layout/bias.gds
quit -noprompt
