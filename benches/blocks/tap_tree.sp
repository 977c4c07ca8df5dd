Hogpass tap tree decoding and settling on the cutoff string's low range

vsupply vdd 0 dc {vdd}

* Taps from a copy of the cutoff string at its lowest level (code 0 at ff_hot), where the
* pfets pass least: vf from the regulator at the top, a copy of the sink at the foot
vvf vf_source 0 dc 0.88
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
inbias vdd nbias dc 12u
xm6 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xms t31 nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Load: the regulator's input pair, the tree on the fb device, ref held near the taps
vref ref 0 dc 0.7
xm1 vdd ref tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 mult=1 m=1
xm2 vdd out tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 mult=1 m=1
xmt tail nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Code walk, 40 ns a code with 1 ns edges through 100 ohm: 0 31 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 15 16 0
vb0 b0_source 0 pwl(0n 0 40n 0 41n {vdd} 80n {vdd} 81n 0 120n 0 121n {vdd} 160n {vdd} 161n 0 200n 0
+ 201n {vdd} 240n {vdd} 241n 0 280n 0 281n {vdd} 320n {vdd} 321n 0 360n 0 361n {vdd} 400n {vdd}
+ 401n 0 440n 0 441n {vdd} 480n {vdd} 481n 0 520n 0 521n {vdd} 560n {vdd} 561n 0 600n 0 601n {vdd}
+ 640n {vdd} 641n 0 680n 0 681n {vdd} 720n {vdd} 721n 0 760n 0 761n {vdd} 800n {vdd} 801n 0 840n 0
+ 841n {vdd} 880n {vdd} 881n 0 920n 0 921n {vdd} 960n {vdd} 961n 0 1000n 0 1001n {vdd} 1040n {vdd}
+ 1041n 0 1080n 0 1081n {vdd} 1120n {vdd} 1121n 0 1160n 0 1161n {vdd} 1200n {vdd} 1201n 0 1240n 0
+ 1241n {vdd} 1280n {vdd} 1281n 0 1320n 0 1321n {vdd} 1400n {vdd} 1401n 0)
rb0 b0_source b0 100
vb1 b1_source 0 pwl(0n 0 40n 0 41n {vdd} 80n {vdd} 81n 0 160n 0 161n {vdd} 240n {vdd} 241n 0 320n 0
+ 321n {vdd} 400n {vdd} 401n 0 480n 0 481n {vdd} 560n {vdd} 561n 0 640n 0 641n {vdd} 720n {vdd}
+ 721n 0 800n 0 801n {vdd} 880n {vdd} 881n 0 960n 0 961n {vdd} 1040n {vdd} 1041n 0 1120n 0
+ 1121n {vdd} 1200n {vdd} 1201n 0 1280n 0 1281n {vdd} 1400n {vdd} 1401n 0)
rb1 b1_source b1 100
vb2 b2_source 0 pwl(0n 0 40n 0 41n {vdd} 80n {vdd} 81n 0 240n 0 241n {vdd} 400n {vdd} 401n 0 560n 0
+ 561n {vdd} 720n {vdd} 721n 0 880n 0 881n {vdd} 1040n {vdd} 1041n 0 1200n 0 1201n {vdd} 1400n {vdd}
+ 1401n 0)
rb2 b2_source b2 100
vb3 b3_source 0 pwl(0n 0 40n 0 41n {vdd} 80n {vdd} 81n 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1040n 0
+ 1041n {vdd} 1400n {vdd} 1401n 0)
rb3 b3_source b3 100
vb4 b4_source 0 pwl(0n 0 40n 0 41n {vdd} 80n {vdd} 81n 0 720n 0 721n {vdd} 1360n {vdd} 1361n 0
+ 1400n 0 1401n {vdd} 1440n {vdd} 1441n 0)
rb4 b4_source b4 100

xdut vdd 0 b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 out tap_tree

.control
set num_threads=1
save v(out) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25)
+ v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
tran 0.05n 1480n 0 0.05n

* Each hold: the output against its own tap at the end, and the last time it was 1 mV away
compose walk values 0 31 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 15 16 0
let hold = 40n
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
  if error_end > 1m
    let wrong[code] = 1
    let settle_ns = 1e9 * hold
  else
    meas tran error_max max error from=$&start to=$&stop
    if error_max > 1m
      meas tran settled when error=1m cross=last from=$&start to=$&stop
      let settle_hold = 1e9 * (settled - start)
      if settle_hold > settle_ns
        let settle_ns = settle_hold
      end
    end
  end
  echo "code $&code: error at the end $&error_end V, slowest settling so far $&settle_ns ns"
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
