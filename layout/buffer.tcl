# Hogpass output buffer

set rail_h 0.3
set rail_pitch 0.9
set gap 0.3

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] tiles.tcl]

# Devices, as in the schematic: each input and load inverter has two nfet fingers and two
# pfet halves, each cross device two halves of its pfet
set un [unit n {w 12 l 0.45 nf 2} 1]
set up [unit p {w 16 l 0.35 nf 8} 4]
set upd [unit p {w 16 l 0.35 nf 8} 1]
set xn [unit n {w 3.8 l 0.45 nf 1} 1]
set xp [unit p {w 6.8 l 0.35 nf 4} 2]
set xpd [unit p {w 6.8 l 0.35 nf 4} 1]

cellname create buffer
load buffer
snap internal
units microns
select clear

# Input pair (a: inp to outn, b: inn to outp) and self-loads common-centroid with end dummies;
# the cross pair beside them
set dn [list $un tap vss vss]
set nrow [list $dn [list $un inp outn vss] [list $un inn outp vss] [list $un outp outp vss] \
    [list $un outn outn vss] [list $un outn outn vss] [list $un outp outp vss] \
    [list $un inn outp vss] [list $un inp outn vss] $dn \
    [list $xn outn outp vss] [list $xn outp outn vss] [list $xn tap vss vss]]
set dp [list $upd tap vf vf]
set vf_row [list $dp [list $up inp outn vf] [list $up inn outp vf] [list $up outp outp vf] \
    [list $up outn outn vf] [list $up outn outn vf] [list $up outp outp vf] \
    [list $up inn outp vf] [list $up inp outn vf] $dp]
set dq [list $xpd tap vq vq]
set vq_row [list $dq [list $xp outn outp vq] [list $xp outp outn vq] [list $xp outp outn vq] \
    [list $xp outn outp vq] $dq]

# Metal 3 columns, the n side's left of the devices and the p side's mirrored on the right
set parts [list [list vf $vf_row] [list vq $vq_row]]
set right [expr {1.8 + [tcl::mathfunc::max {*}[block_widths [list $nrow] $parts]]}]
set columns [dict create inn -1.0 outn -2.2 vf -3.4 vq -4.6 inp [expr {$right + 1.0}] \
    outp [expr {$right + 2.2}] vss [expr {$right + 3.4}]]

# Rails with the p and n lines mirrored about the supplies
set nets {{inp outp vss outn inn} {outp vss outn} {outp vf vq outn} {inp outp vf outn inn}}
block_tile 0 0 [list $nrow] $parts $nets $columns

draw_columns $columns {inp inn outp outn vf vq vss}
finish build/layout/buffer.gds
quit -noprompt
