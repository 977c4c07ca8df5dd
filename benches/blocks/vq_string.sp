Hogpass Q string taps between vf and the threshold replica

* vf from the Q regulator's neighbour, the cutoff regulator, near the trimmed level
vsupply vdd 0 dc {vdd}
vvf vf_source 0 dc 1.3
rvf vf_source vf 10

* vt on a copy of the threshold replica, fed by a copy of the bias current as the cutoff
* string feeds it
ibias pbias 0 dc 12u
xmbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1 m=1
xmfeed vt pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1 m=1
xmrp vt mid mid vt sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xmrn mid mid 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 mult=1 m=1

xdut vf vt 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 vq_string

.control
set num_threads=1
op

* Steps between neighbouring taps, in mV
let taps = vector(32)
let k = 0
while k < 32
  let taps[k] = v(t{$&k})
  let k = k + 1
end
let steps = 1e3 * (taps[1,31] - taps[0,30])
let mean_step = mean(steps)
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let step_spread_pct = 100 * vecmax(abs(steps - mean_step)) / mean_step
let vt_v = v(vt)
let vf_v = v(vf)
let string_ua = -1e6 * i(vvf)

* Report
echo "vt_v = $&vt_v"
echo "vf_v = $&vf_v"
echo "string_ua = $&string_ua"
echo "mean_step_mv = $&mean_step"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_spread_pct = $&step_spread_pct"
.endc

.end
