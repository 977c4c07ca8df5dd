# Hogpass common-mode reference

set rail_h 0.3
set rail_pitch 0.9
set gap 0.3

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] tiles.tcl]

# Devices at the ladder's unit sizes: a and b nfets share a 3 um finger, every pfet a 2 um one
set an [unit n {w 9 l 0.45 nf 3} 1]
set cn [unit n {w 4.5 l 0.45 nf 1} 1]
set pu [unit p {w 12 l 0.35 nf 6} 2]
set pd [unit p {w 12 l 0.35 nf 6} 1]

cellname create cm_reference
load cm_reference
snap internal
units microns
select clear

set columns {vss -1.0 vf -2.2 vq -3.4 vcm -4.6}

# One slice of a loaded node shorted on itself: a and b pfets on vf, the c pfet on vq
set dn [list $an tap vss vss]
set n [list $an vcm vcm vss]
set c [list $cn vcm vcm vss]
set nrow [list $dn $n $n $n $n $dn $c $dn]
set dp [list $pd tap vf vf]
set p [list $pu vcm vcm vf]
set dq [list $pd tap vq vq]
set q [list $pu vcm vcm vq]
set parts [list [list vf [list $dp $p $p $p $p $dp]] [list vq [list $dq $q $q $dq]]]
block_tile 0 0 [list $nrow] $parts {{vcm vss} {vcm vss} {vcm vf vq} {vcm vf}} $columns

draw_columns $columns {vcm vf vq vss}
finish build/layout/cm_reference.gds
quit -noprompt
