v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cutoff string} 0 -600 0 0 0.4 0.4 {}
T {Hangs from vf and carries a copy of the bias current down to the sink. The regulator
holds the selected tap at ref, so vf = vt + I_b (R_lift + R(t0 to tap)). Each step is 3.5 % of
the resistance above it, so every code moves the cutoff by the same ratio. No device of
the string sees vdd, so vf follows neither vdd nor the drop of a feed device.} 0 -560 0 0 0.25 0.25 {}
C {iopin.sym} 0 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=nbias}
C {ipin.sym} 0 -390 0 0 {name=p4 lab=pbias}
C {ipin.sym} 0 -360 0 0 {name=p5 lab=pcas}
C {iopin.sym} 0 -330 0 0 {name=p6 lab=vt}
C {opin.sym} 0 -300 0 0 {name=p7 lab=ref}
C {iopin.sym} 200 -480 0 0 {name=p8 lab=t0}
C {opin.sym} 200 -460 0 0 {name=p9 lab=t1}
C {opin.sym} 200 -440 0 0 {name=p10 lab=t2}
C {opin.sym} 200 -420 0 0 {name=p11 lab=t3}
C {opin.sym} 200 -400 0 0 {name=p12 lab=t4}
C {opin.sym} 200 -380 0 0 {name=p13 lab=t5}
C {opin.sym} 200 -360 0 0 {name=p14 lab=t6}
C {opin.sym} 200 -340 0 0 {name=p15 lab=t7}
C {opin.sym} 200 -320 0 0 {name=p16 lab=t8}
C {opin.sym} 200 -300 0 0 {name=p17 lab=t9}
C {opin.sym} 200 -280 0 0 {name=p18 lab=t10}
C {opin.sym} 200 -260 0 0 {name=p19 lab=t11}
C {opin.sym} 200 -240 0 0 {name=p20 lab=t12}
C {opin.sym} 200 -220 0 0 {name=p21 lab=t13}
C {opin.sym} 200 -200 0 0 {name=p22 lab=t14}
C {opin.sym} 200 -180 0 0 {name=p23 lab=t15}
C {opin.sym} 400 -480 0 0 {name=p24 lab=t16}
C {opin.sym} 400 -460 0 0 {name=p25 lab=t17}
C {opin.sym} 400 -440 0 0 {name=p26 lab=t18}
C {opin.sym} 400 -420 0 0 {name=p27 lab=t19}
C {opin.sym} 400 -400 0 0 {name=p28 lab=t20}
C {opin.sym} 400 -380 0 0 {name=p29 lab=t21}
C {opin.sym} 400 -360 0 0 {name=p30 lab=t22}
C {opin.sym} 400 -340 0 0 {name=p31 lab=t23}
C {opin.sym} 400 -320 0 0 {name=p32 lab=t24}
C {opin.sym} 400 -300 0 0 {name=p33 lab=t25}
C {opin.sym} 400 -280 0 0 {name=p34 lab=t26}
C {opin.sym} 400 -260 0 0 {name=p35 lab=t27}
C {opin.sym} 400 -240 0 0 {name=p36 lab=t28}
C {opin.sym} 400 -220 0 0 {name=p37 lab=t29}
C {opin.sym} 400 -200 0 0 {name=p38 lab=t30}
C {opin.sym} 400 -180 0 0 {name=p39 lab=t31}

T {replica feed, a cascoded copy of M4 of the bias} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MF W=60 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=fd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MFC W=120 L=1 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l5 lab=fd}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=ref}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=vdd}
T {MF 0.10 V and MFC 0.26 V inside
saturation at ss, 0 C and 1.71 V.
MFC at L 1 as the bias cell's cascodes} 140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 100 0 0 {name=RL W=1.41 L=71.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 1 {name=l9 lab=ref}
C {lab_pin.sym} 320 130 0 1 {name=l10 lab=vt}
C {lab_pin.sym} 300 100 0 0 {name=l11 lab=vss}
T {16.8 k, lowest overdrive and the
regulator's input level at ff_hot} 340 90 0 0 0.2 0.2 {}

T {sink, a copy of M6 of the bias} 500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l12 lab=t31}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 520 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l15 lab=vss}
T {drain set by the loop, not by vdd,
lowest 0.45 V (code 0, ff_hot)} 540 -10 0 0 0.2 0.2 {}

T {steps, W = 2.85 um, from 0.59 k growing 3.5 % a step} 700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RS0 W=2.85 L=3.87 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l16 lab=t0}
C {lab_pin.sym} 720 30 0 1 {name=l17 lab=t1}
C {lab_pin.sym} 700 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RS1 W=2.85 L=4.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 1 {name=l19 lab=t1}
C {lab_pin.sym} 840 30 0 1 {name=l20 lab=t2}
C {lab_pin.sym} 820 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RS2 W=2.85 L=4.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 1 {name=l22 lab=t2}
C {lab_pin.sym} 960 30 0 1 {name=l23 lab=t3}
C {lab_pin.sym} 940 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=RS3 W=2.85 L=4.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l25 lab=t3}
C {lab_pin.sym} 1080 30 0 1 {name=l26 lab=t4}
C {lab_pin.sym} 1060 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RS4 W=2.85 L=4.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l28 lab=t4}
C {lab_pin.sym} 1200 30 0 1 {name=l29 lab=t5}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=RS5 W=2.85 L=4.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l31 lab=t5}
C {lab_pin.sym} 1320 30 0 1 {name=l32 lab=t6}
C {lab_pin.sym} 1300 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=RS6 W=2.85 L=5.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l34 lab=t6}
C {lab_pin.sym} 1440 30 0 1 {name=l35 lab=t7}
C {lab_pin.sym} 1420 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RS7 W=2.85 L=5.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l37 lab=t7}
C {lab_pin.sym} 1560 30 0 1 {name=l38 lab=t8}
C {lab_pin.sym} 1540 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 100 0 0 {name=RS8 W=2.85 L=5.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 70 0 1 {name=l40 lab=t8}
C {lab_pin.sym} 720 130 0 1 {name=l41 lab=t9}
C {lab_pin.sym} 700 100 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 100 0 0 {name=RS9 W=2.85 L=5.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 70 0 1 {name=l43 lab=t9}
C {lab_pin.sym} 840 130 0 1 {name=l44 lab=t10}
C {lab_pin.sym} 820 100 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 100 0 0 {name=RS10 W=2.85 L=5.99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 70 0 1 {name=l46 lab=t10}
C {lab_pin.sym} 960 130 0 1 {name=l47 lab=t11}
C {lab_pin.sym} 940 100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 100 0 0 {name=RS11 W=2.85 L=6.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 70 0 1 {name=l49 lab=t11}
C {lab_pin.sym} 1080 130 0 1 {name=l50 lab=t12}
C {lab_pin.sym} 1060 100 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=RS12 W=2.85 L=6.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 70 0 1 {name=l52 lab=t12}
C {lab_pin.sym} 1200 130 0 1 {name=l53 lab=t13}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 100 0 0 {name=RS13 W=2.85 L=6.77 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 70 0 1 {name=l55 lab=t13}
C {lab_pin.sym} 1320 130 0 1 {name=l56 lab=t14}
C {lab_pin.sym} 1300 100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 100 0 0 {name=RS14 W=2.85 L=7.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 70 0 1 {name=l58 lab=t14}
C {lab_pin.sym} 1440 130 0 1 {name=l59 lab=t15}
C {lab_pin.sym} 1420 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 100 0 0 {name=RS15 W=2.85 L=7.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 70 0 1 {name=l61 lab=t15}
C {lab_pin.sym} 1560 130 0 1 {name=l62 lab=t16}
C {lab_pin.sym} 1540 100 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RS16 W=2.85 L=7.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 1 {name=l64 lab=t16}
C {lab_pin.sym} 720 230 0 1 {name=l65 lab=t17}
C {lab_pin.sym} 700 200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 200 0 0 {name=RS17 W=2.85 L=7.96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 170 0 1 {name=l67 lab=t17}
C {lab_pin.sym} 840 230 0 1 {name=l68 lab=t18}
C {lab_pin.sym} 820 200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=RS18 W=2.85 L=8.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 170 0 1 {name=l70 lab=t18}
C {lab_pin.sym} 960 230 0 1 {name=l71 lab=t19}
C {lab_pin.sym} 940 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 200 0 0 {name=RS19 W=2.85 L=8.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 170 0 1 {name=l73 lab=t19}
C {lab_pin.sym} 1080 230 0 1 {name=l74 lab=t20}
C {lab_pin.sym} 1060 200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RS20 W=2.85 L=8.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l76 lab=t20}
C {lab_pin.sym} 1200 230 0 1 {name=l77 lab=t21}
C {lab_pin.sym} 1180 200 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 200 0 0 {name=RS21 W=2.85 L=9.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 170 0 1 {name=l79 lab=t21}
C {lab_pin.sym} 1320 230 0 1 {name=l80 lab=t22}
C {lab_pin.sym} 1300 200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 200 0 0 {name=RS22 W=2.85 L=9.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 170 0 1 {name=l82 lab=t22}
C {lab_pin.sym} 1440 230 0 1 {name=l83 lab=t23}
C {lab_pin.sym} 1420 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 200 0 0 {name=RS23 W=2.85 L=10.09 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 170 0 1 {name=l85 lab=t23}
C {lab_pin.sym} 1560 230 0 1 {name=l86 lab=t24}
C {lab_pin.sym} 1540 200 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 300 0 0 {name=RS24 W=2.85 L=10.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 270 0 1 {name=l88 lab=t24}
C {lab_pin.sym} 720 330 0 1 {name=l89 lab=t25}
C {lab_pin.sym} 700 300 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 300 0 0 {name=RS25 W=2.85 L=10.89 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 270 0 1 {name=l91 lab=t25}
C {lab_pin.sym} 840 330 0 1 {name=l92 lab=t26}
C {lab_pin.sym} 820 300 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 300 0 0 {name=RS26 W=2.85 L=11.31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 270 0 1 {name=l94 lab=t26}
C {lab_pin.sym} 960 330 0 1 {name=l95 lab=t27}
C {lab_pin.sym} 940 300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 300 0 0 {name=RS27 W=2.85 L=11.76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 270 0 1 {name=l97 lab=t27}
C {lab_pin.sym} 1080 330 0 1 {name=l98 lab=t28}
C {lab_pin.sym} 1060 300 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RS28 W=2.85 L=12.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 1 {name=l100 lab=t28}
C {lab_pin.sym} 1200 330 0 1 {name=l101 lab=t29}
C {lab_pin.sym} 1180 300 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 300 0 0 {name=RS29 W=2.85 L=12.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 270 0 1 {name=l103 lab=t29}
C {lab_pin.sym} 1320 330 0 1 {name=l104 lab=t30}
C {lab_pin.sym} 1300 300 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 300 0 0 {name=RS30 W=2.85 L=13.17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 270 0 1 {name=l106 lab=t30}
C {lab_pin.sym} 1440 330 0 1 {name=l107 lab=t31}
C {lab_pin.sym} 1420 300 0 0 {name=l108 lab=vss}
