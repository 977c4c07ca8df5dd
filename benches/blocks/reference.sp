Threshold replica against the unit inverter's thresholds

* String currents into the replica: the cutoff string's feed of I_b and the Q string's
* share, about a quarter of it
.param istring={1.25 * ibias_design}

vsupply vdd 0 {vdd}
ifeed vdd vt dc {istring}
cwire vt 0 5f
xdut vt 0 reference

* Unit inverter's devices as diodes at the replica's current density, since the unit's
* widths are 0.3 of the replica's. Their gate voltages are the constant-current thresholds.
ifeedunit vdd top dc {0.3 * istring}
xunitp mid mid top top sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
xunitn mid mid 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let vt_v = v(vt)
let vtn_v = v(mid)
let vtp_v = v(top) - v(mid)
let vt_error_mv = 1e3 * abs(vt_v - vtn_v - vtp_v)
echo "vt_v = $&vt_v"
echo "vtn_v = $&vtn_v"
echo "vtp_v = $&vtp_v"
echo "vt_error_mv = $&vt_error_mv"
.endc
.end
