Hogpass cutoff string steps against overdrive

vsupply vdd 0 dc {vdd}

* Bias gates from copies of the bias cell's diodes at its tt current: pbias on a copy of M4,
* pcas through a copy of RP below it, nbias on a copy of M6
ipbias pcas 0 dc 12u
xm4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1 m=1
xrp pcas pbias 0 sky130_fd_pr__res_high_po W=0.69 L=30.7 mult=1 m=1
inbias vdd nbias dc 12u
xm6 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* vt on a copy of the threshold replica, which also takes the Q string's current from vf
xmrp vt mid mid vt sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xmrn mid mid 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 mult=1 m=1
xrq vf vt 0 sky130_fd_pr__res_high_po W=0.69 L=285.6 mult=1 m=1

* vf from the regulator, swept; each code's vf is where its tap meets ref
vvf vf_source 0 dc 1.2
rvf vf_source vf 10

xdut vdd 0 nbias pbias pcas vt ref vf t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vf_string

.control
set num_threads=1
dc vvf 0.6 1.9 1m

* Regulated vf and overdrive at each code
let vfs = vector(32)
let ods = vector(32)
let code = 0
while code < 32
  if code = 0
    let error = v(vf) - v(ref)
  else
    let error = v(t{$&code}) - v(ref)
  end
  meas dc vf_at find v(vf) when error=0
  meas dc vt_at find v(vt) when error=0
  let vfs[code] = vf_at
  let ods[code] = vf_at - vt_at
  let code = code + 1
end

* Each step as a share of the overdrive at the lower code
let steps = 100 * (vfs[1,31] - vfs[0,30]) / ods[0,30]
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let vf_lowest = vfs[0]
let vf_highest = vfs[31]
let overdrive_lowest_mv = 1e3 * ods[0]
let overdrive_highest_mv = 1e3 * ods[31]

* Report
echo "vf_lowest = $&vf_lowest"
echo "vf_highest = $&vf_highest"
echo "overdrive_lowest_mv = $&overdrive_lowest_mv"
echo "overdrive_highest_mv = $&overdrive_highest_mv"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
.endc

.end
