v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap selection tree} 0 -600 0 0 0.4 0.4 {}
T {Five levels of transmission gates, bit 0 nearest the string. The regulator input draws no
DC current, so the gates only need to settle the tree's few hundred fF well inside 100 ns.
Standard-threshold devices keep the off leakage far below the string current at ff_hot.} 0 -560 0 0 0.25 0.25 {}
C {iopin.sym} 0 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=b0}
C {ipin.sym} 0 -390 0 0 {name=p4 lab=b1}
C {ipin.sym} 0 -360 0 0 {name=p5 lab=b2}
C {ipin.sym} 0 -330 0 0 {name=p6 lab=b3}
C {ipin.sym} 0 -300 0 0 {name=p7 lab=b4}
C {ipin.sym} 200 -480 0 0 {name=p8 lab=t0}
C {ipin.sym} 200 -460 0 0 {name=p9 lab=t1}
C {ipin.sym} 200 -440 0 0 {name=p10 lab=t2}
C {ipin.sym} 200 -420 0 0 {name=p11 lab=t3}
C {ipin.sym} 200 -400 0 0 {name=p12 lab=t4}
C {ipin.sym} 200 -380 0 0 {name=p13 lab=t5}
C {ipin.sym} 200 -360 0 0 {name=p14 lab=t6}
C {ipin.sym} 200 -340 0 0 {name=p15 lab=t7}
C {ipin.sym} 200 -320 0 0 {name=p16 lab=t8}
C {ipin.sym} 200 -300 0 0 {name=p17 lab=t9}
C {ipin.sym} 200 -280 0 0 {name=p18 lab=t10}
C {ipin.sym} 200 -260 0 0 {name=p19 lab=t11}
C {ipin.sym} 200 -240 0 0 {name=p20 lab=t12}
C {ipin.sym} 200 -220 0 0 {name=p21 lab=t13}
C {ipin.sym} 200 -200 0 0 {name=p22 lab=t14}
C {ipin.sym} 200 -180 0 0 {name=p23 lab=t15}
C {ipin.sym} 400 -480 0 0 {name=p24 lab=t16}
C {ipin.sym} 400 -460 0 0 {name=p25 lab=t17}
C {ipin.sym} 400 -440 0 0 {name=p26 lab=t18}
C {ipin.sym} 400 -420 0 0 {name=p27 lab=t19}
C {ipin.sym} 400 -400 0 0 {name=p28 lab=t20}
C {ipin.sym} 400 -380 0 0 {name=p29 lab=t21}
C {ipin.sym} 400 -360 0 0 {name=p30 lab=t22}
C {ipin.sym} 400 -340 0 0 {name=p31 lab=t23}
C {ipin.sym} 400 -320 0 0 {name=p32 lab=t24}
C {ipin.sym} 400 -300 0 0 {name=p33 lab=t25}
C {ipin.sym} 400 -280 0 0 {name=p34 lab=t26}
C {ipin.sym} 400 -260 0 0 {name=p35 lab=t27}
C {ipin.sym} 400 -240 0 0 {name=p36 lab=t28}
C {ipin.sym} 400 -220 0 0 {name=p37 lab=t29}
C {ipin.sym} 400 -200 0 0 {name=p38 lab=t30}
C {ipin.sym} 400 -180 0 0 {name=p39 lab=t31}
C {opin.sym} 600 -480 0 0 {name=p40 lab=out}
T {bit inverters} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MIP[4:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=b4,b3,b2,b1,b0}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=b4n,b3n,b2n,b1n,b0n}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MIN[4:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=b4n,b3n,b2n,b1n,b0n}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=b4,b3,b2,b1,b0}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=vss}
T {level 0, odd taps on b0 high} 400 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN0O[15:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=t31,t29,t27,t25,t23,t21,t19,t17,t15,t13,t11,t9,t7,t5,t3,t1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=b0}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=s0_15,s0_14,s0_13,s0_12,s0_11,s0_10,s0_9,s0_8,s0_7,s0_6,s0_5,s0_4,s0_3,s0_2,s0_1,s0_0}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP0O[15:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=t31,t29,t27,t25,t23,t21,t19,t17,t15,t13,t11,t9,t7,t5,t3,t1}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=b0n}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=s0_15,s0_14,s0_13,s0_12,s0_11,s0_10,s0_9,s0_8,s0_7,s0_6,s0_5,s0_4,s0_3,s0_2,s0_1,s0_0}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vdd}
T {level 0, even taps on b0 low} 700 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN0E[15:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=t30,t28,t26,t24,t22,t20,t18,t16,t14,t12,t10,t8,t6,t4,t2,t0}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=b0n}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=s0_15,s0_14,s0_13,s0_12,s0_11,s0_10,s0_9,s0_8,s0_7,s0_6,s0_5,s0_4,s0_3,s0_2,s0_1,s0_0}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MP0E[15:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l21 lab=t30,t28,t26,t24,t22,t20,t18,t16,t14,t12,t10,t8,t6,t4,t2,t0}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=b0}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=s0_15,s0_14,s0_13,s0_12,s0_11,s0_10,s0_9,s0_8,s0_7,s0_6,s0_5,s0_4,s0_3,s0_2,s0_1,s0_0}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vdd}
T {level 1 on b1} 1000 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1O[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=s0_15,s0_13,s0_11,s0_9,s0_7,s0_5,s0_3,s0_1}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=s1_7,s1_6,s1_5,s1_4,s1_3,s1_2,s1_1,s1_0}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP1O[7:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l29 lab=s0_15,s0_13,s0_11,s0_9,s0_7,s0_5,s0_3,s0_1}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=b1n}
C {lab_pin.sym} 1020 230 0 1 {name=l31 lab=s1_7,s1_6,s1_5,s1_4,s1_3,s1_2,s1_1,s1_0}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN1E[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l33 lab=s0_14,s0_12,s0_10,s0_8,s0_6,s0_4,s0_2,s0_0}
C {lab_pin.sym} 1280 0 0 0 {name=l34 lab=b1n}
C {lab_pin.sym} 1320 30 0 1 {name=l35 lab=s1_7,s1_6,s1_5,s1_4,s1_3,s1_2,s1_1,s1_0}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MP1E[7:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l37 lab=s0_14,s0_12,s0_10,s0_8,s0_6,s0_4,s0_2,s0_0}
C {lab_pin.sym} 1280 200 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 1320 230 0 1 {name=l39 lab=s1_7,s1_6,s1_5,s1_4,s1_3,s1_2,s1_1,s1_0}
C {lab_pin.sym} 1320 200 0 1 {name=l40 lab=vdd}
T {level 2 on b2} 1600 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2O[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 lab=s1_7,s1_5,s1_3,s1_1}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 1620 30 0 1 {name=l43 lab=s2_3,s2_2,s2_1,s2_0}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MP2O[3:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l45 lab=s1_7,s1_5,s1_3,s1_1}
C {lab_pin.sym} 1580 200 0 0 {name=l46 lab=b2n}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=s2_3,s2_2,s2_1,s2_0}
C {lab_pin.sym} 1620 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MN2E[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l49 lab=s1_6,s1_4,s1_2,s1_0}
C {lab_pin.sym} 1880 0 0 0 {name=l50 lab=b2n}
C {lab_pin.sym} 1920 30 0 1 {name=l51 lab=s2_3,s2_2,s2_1,s2_0}
C {lab_pin.sym} 1920 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MP2E[3:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l53 lab=s1_6,s1_4,s1_2,s1_0}
C {lab_pin.sym} 1880 200 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 1920 230 0 1 {name=l55 lab=s2_3,s2_2,s2_1,s2_0}
C {lab_pin.sym} 1920 200 0 1 {name=l56 lab=vdd}
T {level 3 on b3} 2200 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MN3O[1:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l57 lab=s2_3,s2_1}
C {lab_pin.sym} 2180 0 0 0 {name=l58 lab=b3}
C {lab_pin.sym} 2220 30 0 1 {name=l59 lab=s3_1,s3_0}
C {lab_pin.sym} 2220 0 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MP3O[1:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l61 lab=s2_3,s2_1}
C {lab_pin.sym} 2180 200 0 0 {name=l62 lab=b3n}
C {lab_pin.sym} 2220 230 0 1 {name=l63 lab=s3_1,s3_0}
C {lab_pin.sym} 2220 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN3E[1:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l65 lab=s2_2,s2_0}
C {lab_pin.sym} 2480 0 0 0 {name=l66 lab=b3n}
C {lab_pin.sym} 2520 30 0 1 {name=l67 lab=s3_1,s3_0}
C {lab_pin.sym} 2520 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MP3E[1:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l69 lab=s2_2,s2_0}
C {lab_pin.sym} 2480 200 0 0 {name=l70 lab=b3}
C {lab_pin.sym} 2520 230 0 1 {name=l71 lab=s3_1,s3_0}
C {lab_pin.sym} 2520 200 0 1 {name=l72 lab=vdd}
T {level 4 on b4} 2800 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MN4O W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l73 lab=s3_1}
C {lab_pin.sym} 2780 0 0 0 {name=l74 lab=b4}
C {lab_pin.sym} 2820 30 0 1 {name=l75 lab=out}
C {lab_pin.sym} 2820 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MP4O W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l77 lab=s3_1}
C {lab_pin.sym} 2780 200 0 0 {name=l78 lab=b4n}
C {lab_pin.sym} 2820 230 0 1 {name=l79 lab=out}
C {lab_pin.sym} 2820 200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=MN4E W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l81 lab=s3_0}
C {lab_pin.sym} 3080 0 0 0 {name=l82 lab=b4n}
C {lab_pin.sym} 3120 30 0 1 {name=l83 lab=out}
C {lab_pin.sym} 3120 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 200 0 0 {name=MP4E W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l85 lab=s3_0}
C {lab_pin.sym} 3080 200 0 0 {name=l86 lab=b4}
C {lab_pin.sym} 3120 230 0 1 {name=l87 lab=out}
C {lab_pin.sym} 3120 200 0 1 {name=l88 lab=vdd}
