Hogpass unit transconductor against overdrive
.param overdrive=0.3

* threshold replica at its string current sets the overdrive reference
vsupply vdd 0 dc {vdd}
iref vdd vt dc 15u
xref vt 0 reference

* supply at vt plus the overdrive, through the vt node of the replica
evf vf 0 vol='v(vt) + overdrive'

* self-biased copy finds the trip point and the current
vsense vf vf_self 0
xself trip trip trip trip vf_self 0 transconductor

* driven copy: gate or drain driven at the trip point, the other held there
etripg gate_dc 0 trip 0 1
etripd drain_dc 0 trip 0 1
vgate gate gate_dc dc 0 ac 0
vdrain drain drain_dc dc 0 ac 0
xdriven gate gate_dc drain drain_dc vf 0 transconductor

.control
set num_threads=1
foreach level 0.2 0.3 0.4 0.5
  alterparam overdrive=$level
  reset
  op
  let i_ua = i(vsense) / 2 * 1e6
  let vt_v = v(vt)
  let trip_v = v(trip)
  echo "overdrive $level V"
  print vt_v trip_v i_ua
  alter vgate acmag=1
  alter vdrain acmag=0
  ac lin 1 100meg 100meg
  let gm_ms = real(-i(vdrain)) * 1e3
  let cg_ff = imag(-i(vgate)) / (2 * pi * 100e6) * 1e15
  print gm_ms cg_ff
  alter vgate acmag=0
  alter vdrain acmag=1
  ac lin 1 100meg 100meg
  let gds_us = real(-i(vdrain)) * 1e6
  let cd_ff = imag(-i(vdrain)) / (2 * pi * 100e6) * 1e15
  print gds_us cd_ff
end
.endc
.end
