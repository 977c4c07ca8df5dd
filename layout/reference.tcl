# Hogpass threshold replica

set rail_h 0.3
set rail_pitch 0.9
set gap 0.3

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] tiles.tcl]

# Devices, as in the schematic
set mn [unit n {w 30 l 0.45 nf 5} 1]
set mp [unit p {w 40 l 0.35 nf 10} 2]
set mpd [unit p {w 40 l 0.35 nf 10} 1]

cellname create reference
load reference
snap internal
units microns
select clear

# Metal 3 columns left of the devices
set columns {vss -1.0 vt -2.2 mid -3.4}

# Replica pair, the nfet diode under the pfet diode, each with end dummies
set dn [list $mn tap vss vss]
set nrow [list $dn [list $mn mid mid vss] [list $mn mid mid vss] [list $mn mid mid vss] \
    [list $mn mid mid vss] [list $mn mid mid vss] $dn]
set dp [list $mpd tap vt vt]
set prow [list $dp [list $mp mid mid vt] [list $mp mid mid vt] [list $mp mid mid vt] \
    [list $mp mid mid vt] [list $mp mid mid vt] $dp]
block_tile 0 0 [list $nrow] [list [list vt $prow]] {{mid vss} {mid vss} {mid vt} {mid vt}} $columns

draw_columns $columns {vt vss}
finish build/layout/reference.gds
quit -noprompt
