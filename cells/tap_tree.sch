v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap selection tree} 0 -600 0 0 0.4 0.4 {}
T {Two decoded levels: one of eight taps into each of four group nodes, then one of the groups
to out. A binary tree of five levels missed 20 ns at ss_cold by half again, because every inner
node of it hangs on the string and the path has five gates in series.} 0 -560 0 0 0.25 0.25 {}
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
T {bit inverters
Every logic device is at L 0.25, since L 0.15 leaks about 1 uA a tree at ff_hot.} 0 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MIP[4:0] W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=b4n,b3n,b2n,b1n,b0n}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=b4,b3,b2,b1,b0}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MIN[4:0] W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=b4n,b3n,b2n,b1n,b0n}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=b4,b3,b2,b1,b0}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=vss}
T {one of eight from b0 to b2: nand stacked b0, b1, b2 from vss, then its inverter} 400 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MDN0[7:0] W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=x1_7,x1_6,x1_5,x1_4,x1_3,x1_2,x1_1,x1_0}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=b0,b0n,b0,b0n,b0,b0n,b0,b0n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MDN1[7:0] W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=x2_7,x2_6,x2_5,x2_4,x2_3,x2_2,x2_1,x2_0}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=b1,b1,b1n,b1n,b1,b1,b1n,b1n}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=x1_7,x1_6,x1_5,x1_4,x1_3,x1_2,x1_1,x1_0}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDN2[7:0] W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l17 lab=selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=b2,b2,b2,b2,b2n,b2n,b2n,b2n}
C {lab_pin.sym} 420 430 0 1 {name=l19 lab=x2_7,x2_6,x2_5,x2_4,x2_3,x2_2,x2_1,x2_0}
C {lab_pin.sym} 420 400 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MDP0[7:0] W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=b0,b0n,b0,b0n,b0,b0n,b0,b0n}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MDP1[7:0] W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=b1,b1,b1n,b1n,b1,b1,b1n,b1n}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MDP2[7:0] W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l29 lab=selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=b2,b2,b2,b2,b2n,b2n,b2n,b2n}
C {lab_pin.sym} 820 430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MDIP[7:0] W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MDIN[7:0] W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {one of four from b3 and b4} 1600 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MEN0[3:0] W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 lab=y1_3,y1_2,y1_1,y1_0}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=b3,b3n,b3,b3n}
C {lab_pin.sym} 1620 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MEN1[3:0] W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l45 lab=groupb3,groupb2,groupb1,groupb0}
C {lab_pin.sym} 1580 200 0 0 {name=l46 lab=b4,b4,b4n,b4n}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=y1_3,y1_2,y1_1,y1_0}
C {lab_pin.sym} 1620 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MEP0[3:0] W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l49 lab=groupb3,groupb2,groupb1,groupb0}
C {lab_pin.sym} 1980 0 0 0 {name=l50 lab=b3,b3n,b3,b3n}
C {lab_pin.sym} 2020 30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MEP1[3:0] W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l53 lab=groupb3,groupb2,groupb1,groupb0}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=b4,b4,b4n,b4n}
C {lab_pin.sym} 2020 230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MEIP[3:0] W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l57 lab=group3,group2,group1,group0}
C {lab_pin.sym} 2380 0 0 0 {name=l58 lab=groupb3,groupb2,groupb1,groupb0}
C {lab_pin.sym} 2420 30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MEIN[3:0] W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l61 lab=group3,group2,group1,group0}
C {lab_pin.sym} 2380 200 0 0 {name=l62 lab=groupb3,groupb2,groupb1,groupb0}
C {lab_pin.sym} 2420 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l64 lab=vss}
T {tap gates, tap i into group i / 8 on line i % 8
lvt, so that both devices conduct at mid-rail taps at ss, 1.71 V and 0 C.
W 3 settled faster than 1 or 2 against the string's 36 k at ss_cold.
The pfet is at the lvt minimum length.} 400 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MNA[31:0] W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l65 lab=t31,t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 380 800 0 0 {name=l66 lab=sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {lab_pin.sym} 420 830 0 1 {name=l67 lab=g3,g3,g3,g3,g3,g3,g3,g3,g2,g2,g2,g2,g2,g2,g2,g2,g1,g1,g1,g1,g1,g1,g1,g1,g0,g0,g0,g0,g0,g0,g0,g0}
C {lab_pin.sym} 420 800 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPA[31:0] W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l69 lab=t31,t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 780 800 0 0 {name=l70 lab=selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {lab_pin.sym} 820 830 0 1 {name=l71 lab=g3,g3,g3,g3,g3,g3,g3,g3,g2,g2,g2,g2,g2,g2,g2,g2,g1,g1,g1,g1,g1,g1,g1,g1,g0,g0,g0,g0,g0,g0,g0,g0}
C {lab_pin.sym} 820 800 0 1 {name=l72 lab=vdd}
T {group gates, as the tap gates} 1600 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=MNB[3:0] W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l73 lab=g3,g2,g1,g0}
C {lab_pin.sym} 1580 800 0 0 {name=l74 lab=group3,group2,group1,group0}
C {lab_pin.sym} 1620 830 0 1 {name=l75 lab=out}
C {lab_pin.sym} 1620 800 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MPB[3:0] W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l77 lab=g3,g2,g1,g0}
C {lab_pin.sym} 1980 800 0 0 {name=l78 lab=groupb3,groupb2,groupb1,groupb0}
C {lab_pin.sym} 2020 830 0 1 {name=l79 lab=out}
C {lab_pin.sym} 2020 800 0 1 {name=l80 lab=vdd}
