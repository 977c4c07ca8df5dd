Hogpass tap tree decoding and settling on the cutoff string's lowest range

vsupply vdd 0 dc {vdd}

* Taps from a copy of the cutoff string at code 0, its lowest range at every corner and the
* one where the pfets pass least. ref stands I_b R_lift above a copy of the threshold replica,
* and the regulator holds vf at ref through its output resistance. The feed, the sink and the
* regulator's tail are copies of the bias current, which follows the corner.
ibias pbias 0 dc {ibias_design}
xm4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1 m=1
xmf ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1 m=1
xrl vt ref 0 sky130_fd_pr__res_high_po W=1.41 L=71.53 mult=1 m=1
xmrp vt mid mid vt sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xmrn mid mid 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 mult=1 m=1
evf vf_source 0 ref 0 1
rvf vf_source t0 10
xrs0 t1 t0 0 sky130_fd_pr__res_high_po W=2.85 L=3.87 mult=1 m=1
xrs1 t2 t1 0 sky130_fd_pr__res_high_po W=2.85 L=4.05 mult=1 m=1
xrs2 t3 t2 0 sky130_fd_pr__res_high_po W=2.85 L=4.24 mult=1 m=1
xrs3 t4 t3 0 sky130_fd_pr__res_high_po W=2.85 L=4.43 mult=1 m=1
xrs4 t5 t4 0 sky130_fd_pr__res_high_po W=2.85 L=4.64 mult=1 m=1
xrs5 t6 t5 0 sky130_fd_pr__res_high_po W=2.85 L=4.84 mult=1 m=1
xrs6 t7 t6 0 sky130_fd_pr__res_high_po W=2.85 L=5.05 mult=1 m=1
xrs7 t8 t7 0 sky130_fd_pr__res_high_po W=2.85 L=5.28 mult=1 m=1
xrs8 t9 t8 0 sky130_fd_pr__res_high_po W=2.85 L=5.51 mult=1 m=1
xrs9 t10 t9 0 sky130_fd_pr__res_high_po W=2.85 L=5.74 mult=1 m=1
xrs10 t11 t10 0 sky130_fd_pr__res_high_po W=2.85 L=5.99 mult=1 m=1
xrs11 t12 t11 0 sky130_fd_pr__res_high_po W=2.85 L=6.24 mult=1 m=1
xrs12 t13 t12 0 sky130_fd_pr__res_high_po W=2.85 L=6.51 mult=1 m=1
xrs13 t14 t13 0 sky130_fd_pr__res_high_po W=2.85 L=6.77 mult=1 m=1
xrs14 t15 t14 0 sky130_fd_pr__res_high_po W=2.85 L=7.06 mult=1 m=1
xrs15 t16 t15 0 sky130_fd_pr__res_high_po W=2.85 L=7.35 mult=1 m=1
xrs16 t17 t16 0 sky130_fd_pr__res_high_po W=2.85 L=7.65 mult=1 m=1
xrs17 t18 t17 0 sky130_fd_pr__res_high_po W=2.85 L=7.96 mult=1 m=1
xrs18 t19 t18 0 sky130_fd_pr__res_high_po W=2.85 L=8.29 mult=1 m=1
xrs19 t20 t19 0 sky130_fd_pr__res_high_po W=2.85 L=8.62 mult=1 m=1
xrs20 t21 t20 0 sky130_fd_pr__res_high_po W=2.85 L=8.97 mult=1 m=1
xrs21 t22 t21 0 sky130_fd_pr__res_high_po W=2.85 L=9.33 mult=1 m=1
xrs22 t23 t22 0 sky130_fd_pr__res_high_po W=2.85 L=9.7 mult=1 m=1
xrs23 t24 t23 0 sky130_fd_pr__res_high_po W=2.85 L=10.09 mult=1 m=1
xrs24 t25 t24 0 sky130_fd_pr__res_high_po W=2.85 L=10.48 mult=1 m=1
xrs25 t26 t25 0 sky130_fd_pr__res_high_po W=2.85 L=10.89 mult=1 m=1
xrs26 t27 t26 0 sky130_fd_pr__res_high_po W=2.85 L=11.31 mult=1 m=1
xrs27 t28 t27 0 sky130_fd_pr__res_high_po W=2.85 L=11.76 mult=1 m=1
xrs28 t29 t28 0 sky130_fd_pr__res_high_po W=2.85 L=12.22 mult=1 m=1
xrs29 t30 t29 0 sky130_fd_pr__res_high_po W=2.85 L=12.69 mult=1 m=1
xrs30 t31 t30 0 sky130_fd_pr__res_high_po W=2.85 L=13.17 mult=1 m=1
inbias vdd nbias dc {ibias_design}
xm6 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xms t31 nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Load: the regulator's input pair, the tree on the fb device and ref on the other
xm1 vdd ref tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 mult=1 m=1
xm2 vdd out tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 mult=1 m=1
xmt tail nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Code walk, 100 ns a code with 1 ns edges through 100 ohm: 0 31 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 15 16 0
vb0 b0_source 0 pwl(0n 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0
+ 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd} 800n {vdd} 801n 0 900n 0 901n {vdd} 1000n {vdd}
+ 1001n 0 1100n 0 1101n {vdd} 1200n {vdd} 1201n 0 1300n 0 1301n {vdd} 1400n {vdd} 1401n 0 1500n 0 1501n {vdd}
+ 1600n {vdd} 1601n 0 1700n 0 1701n {vdd} 1800n {vdd} 1801n 0 1900n 0 1901n {vdd} 2000n {vdd} 2001n 0 2100n 0
+ 2101n {vdd} 2200n {vdd} 2201n 0 2300n 0 2301n {vdd} 2400n {vdd} 2401n 0 2500n 0 2501n {vdd} 2600n {vdd}
+ 2601n 0 2700n 0 2701n {vdd} 2800n {vdd} 2801n 0 2900n 0 2901n {vdd} 3000n {vdd} 3001n 0 3100n 0
+ 3101n {vdd} 3200n {vdd} 3201n 0 3300n 0 3301n {vdd} 3500n {vdd} 3501n 0)
rb0 b0_source b0 100
vb1 b1_source 0 pwl(0n 0 100n 0 101n {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd} 600n {vdd} 601n 0 800n 0
+ 801n {vdd} 1000n {vdd} 1001n 0 1200n 0 1201n {vdd} 1400n {vdd} 1401n 0 1600n 0 1601n {vdd} 1800n {vdd}
+ 1801n 0 2000n 0 2001n {vdd} 2200n {vdd} 2201n 0 2400n 0 2401n {vdd} 2600n {vdd} 2601n 0 2800n 0
+ 2801n {vdd} 3000n {vdd} 3001n 0 3200n 0 3201n {vdd} 3500n {vdd} 3501n 0)
rb1 b1_source b1 100
vb2 b2_source 0 pwl(0n 0 100n 0 101n {vdd} 200n {vdd} 201n 0 600n 0 601n {vdd} 1000n {vdd} 1001n 0 1400n 0
+ 1401n {vdd} 1800n {vdd} 1801n 0 2200n 0 2201n {vdd} 2600n {vdd} 2601n 0 3000n 0 3001n {vdd} 3500n {vdd}
+ 3501n 0)
rb2 b2_source b2 100
vb3 b3_source 0 pwl(0n 0 100n 0 101n {vdd} 200n {vdd} 201n 0 1000n 0 1001n {vdd} 1800n {vdd} 1801n 0 2600n 0
+ 2601n {vdd} 3500n {vdd} 3501n 0)
rb3 b3_source b3 100
vb4 b4_source 0 pwl(0n 0 100n 0 101n {vdd} 200n {vdd} 201n 0 1800n 0 1801n {vdd} 3400n {vdd} 3401n 0
+ 3500n 0 3501n {vdd} 3600n {vdd} 3601n 0)
rb4 b4_source b4 100

xdut vdd 0 b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 out tap_tree

.control
set num_threads=1
save v(out) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25)
+ v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
tran 0.05n 3700n 0 0.05n

* Each hold: the output against its own tap at the end, and the last time it was 1 mV away
compose walk values 0 31 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 15 16 0
let hold = 100n
let wrong = vector(32) * 0
let settle_ns = 0
let index = 0
while index < length(walk)
  let code = walk[index]
  let start = index * hold
  let stop = start + hold
  let near_end = stop - 0.5n
  let error = abs(v(out) - v(t{$&code}))
  meas tran error_end find error at=$&near_end
  let settle_hold = 1e9 * hold
  if error_end > 1m
    let wrong[code] = 1
  else
    let settle_hold = 0
    meas tran error_max max error from=$&start to=$&stop
    if error_max > 1m
      meas tran settled when error=1m cross=last from=$&start to=$&stop
      let settle_hold = 1e9 * (settled - start)
    end
  end
  if settle_hold > settle_ns
    let settle_ns = settle_hold
  end
  echo "code $&code: error at the end $&error_end V, settled in $&settle_hold ns"
  let index = index + 1
end
let wrong_codes = length(wrong) * mean(wrong)
let tap_top_v = v(t0)[0]
let tap_bottom_v = v(t31)[0]

* Report
echo "tap_top_v = $&tap_top_v"
echo "tap_bottom_v = $&tap_bottom_v"
echo "wrong_codes = $&wrong_codes"
echo "settle_ns = $&settle_ns"
.endc

.end
