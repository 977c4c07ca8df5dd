# Hogpass drawing helpers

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
    box values [g [expr {min($x0, $x1)}]] [g [expr {min($y0, $y1)}]] [g [expr {max($x0, $x1)}]] [g [expr {max($y0, $y1)}]]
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

# Substrate (p) or well (n) tap strip 0.5 um high, with its li and metal 1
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

# Bounding box of one layer in the cell being edited
proc layer_bbox {layer} {
    box values -100 -100 100 100
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# Report Magic's own DRC count, then write the top cell's GDS
proc finish {out} {
    select top cell
    drc catchup
    drc check
    drc catchup
    puts "Magic DRC errors: [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "  [llength $boxes] $why [lrange $boxes 0 1]" }
    file mkdir [file dirname $out]
    gds write $out
    puts "wrote $out"
}
