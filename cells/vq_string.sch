v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q string} 0 -600 0 0 0.4 0.4 {}
T {Hangs between vf and vt, so tap k sits at vt + (0.06 + 0.0294 k)(vf - vt) and the c inverters
keep a fixed share of the ladder's overdrive at every cutoff code. 153 k in all keeps its
current near 2 uA, under a quarter of the cutoff string's. W = 0.69 um is a width that the
kit draws and models.} 0 -560 0 0 0.25 0.25 {}
C {iopin.sym} 0 -480 0 0 {name=p1 lab=vf}
C {iopin.sym} 0 -450 0 0 {name=p2 lab=vt}
C {iopin.sym} 0 -420 0 0 {name=p3 lab=vss}
C {opin.sym} 200 -480 0 0 {name=p6 lab=t0}
C {opin.sym} 200 -460 0 0 {name=p7 lab=t1}
C {opin.sym} 200 -440 0 0 {name=p8 lab=t2}
C {opin.sym} 200 -420 0 0 {name=p9 lab=t3}
C {opin.sym} 200 -400 0 0 {name=p10 lab=t4}
C {opin.sym} 200 -380 0 0 {name=p11 lab=t5}
C {opin.sym} 200 -360 0 0 {name=p12 lab=t6}
C {opin.sym} 200 -340 0 0 {name=p13 lab=t7}
C {opin.sym} 200 -320 0 0 {name=p14 lab=t8}
C {opin.sym} 200 -300 0 0 {name=p15 lab=t9}
C {opin.sym} 200 -280 0 0 {name=p16 lab=t10}
C {opin.sym} 200 -260 0 0 {name=p17 lab=t11}
C {opin.sym} 200 -240 0 0 {name=p18 lab=t12}
C {opin.sym} 200 -220 0 0 {name=p19 lab=t13}
C {opin.sym} 200 -200 0 0 {name=p20 lab=t14}
C {opin.sym} 200 -180 0 0 {name=p21 lab=t15}
C {opin.sym} 400 -480 0 0 {name=p22 lab=t16}
C {opin.sym} 400 -460 0 0 {name=p23 lab=t17}
C {opin.sym} 400 -440 0 0 {name=p24 lab=t18}
C {opin.sym} 400 -420 0 0 {name=p25 lab=t19}
C {opin.sym} 400 -400 0 0 {name=p26 lab=t20}
C {opin.sym} 400 -380 0 0 {name=p27 lab=t21}
C {opin.sym} 400 -360 0 0 {name=p28 lab=t22}
C {opin.sym} 400 -340 0 0 {name=p29 lab=t23}
C {opin.sym} 400 -320 0 0 {name=p30 lab=t24}
C {opin.sym} 400 -300 0 0 {name=p31 lab=t25}
C {opin.sym} 400 -280 0 0 {name=p32 lab=t26}
C {opin.sym} 400 -260 0 0 {name=p33 lab=t27}
C {opin.sym} 400 -240 0 0 {name=p34 lab=t28}
C {opin.sym} 400 -220 0 0 {name=p35 lab=t29}
C {opin.sym} 400 -200 0 0 {name=p36 lab=t30}
C {opin.sym} 400 -180 0 0 {name=p37 lab=t31}
T {bottom, 2 x 4.6 k} 700 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RB[1:0] W=0.69 L=8.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l17 lab=t0,b1}
C {lab_pin.sym} 700 30 0 1 {name=l18 lab=b1,vt}
C {lab_pin.sym} 680 0 0 0 {name=l19 lab=vss}
T {steps, 4.48 k} 900 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RS[31:0] W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l20 lab=vf,t31,t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1}
C {lab_pin.sym} 900 30 0 1 {name=l21 lab=t31,t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=vss}
