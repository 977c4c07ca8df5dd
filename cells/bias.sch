v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias current reference} -420 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 -300 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 -260 0 0 {name=p6 lab=pcas}

T {Enable inverter} -120 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -420 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -450 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -420 0 0 {name=l2 lab=en}
C {lab_pin.sym} -80 -390 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} -80 -420 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -320 0 0 {name=M8 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -350 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} -120 -320 0 0 {name=l6 lab=en}
C {lab_pin.sym} -80 -290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 -320 0 1 {name=l8 lab=vss}
T {L 0.5 keeps leakage low with en held low} -120 -260 0 0 0.2 0.2 {}

T {Beta multiplier} 180 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=M3 W=60 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -420 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 220 -390 0 1 {name=l11 lab=m3d}
C {lab_pin.sym} 220 -420 0 1 {name=l12 lab=vdd}
T {copy of M4} 240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -320 0 0 {name=M3C W=120 L=1 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l13 lab=m3d}
C {lab_pin.sym} 180 -320 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 220 -290 0 1 {name=l15 lab=ncas}
C {lab_pin.sym} 220 -320 0 1 {name=l16 lab=vdd}
T {cascode, so the copy does not see vdd. L 1, because at L 0.5
its drain moved its threshold and with it I_b with vdd} 240 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 -220 0 0 {name=RN W=0.69 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 -250 0 1 {name=l17 lab=ncas}
C {lab_pin.sym} 220 -190 0 1 {name=l18 lab=core}
C {lab_pin.sym} 200 -220 0 0 {name=l19 lab=vss}
T {15 k, lifts ncas about 0.2 V above core
for the gate of M2C} 240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 W=32 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l20 lab=core}
C {lab_pin.sym} 180 -100 0 0 {name=l21 lab=core}
C {lab_pin.sym} 220 -70 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l23 lab=vss}
T {W/L 16 holds the core in moderate inversion,
so the corner spread of I_b stays inside 10 to 20 uA} 240 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -420 0 0 {name=M4 W=60 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 580 -420 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 620 -390 0 1 {name=l26 lab=pbias}
C {lab_pin.sym} 620 -420 0 1 {name=l27 lab=vdd}
T {pbias diode, copied by every PMOS consumer.
lvt and W/L 30 keep vdd - pbias near 0.7 V at ss_cold,
which leaves room for the cascodes} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -320 0 0 {name=RP W=0.69 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -350 0 1 {name=l28 lab=pbias}
C {lab_pin.sym} 620 -290 0 1 {name=l29 lab=pcas}
C {lab_pin.sym} 600 -320 0 0 {name=l30 lab=vss}
T {15 k, pcas sits about 0.2 V below pbias,
so each cascoded copy keeps 0.15 V
across its lower device} 640 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -220 0 0 {name=M2C W=64 L=2 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -250 0 1 {name=l31 lab=pcas}
C {lab_pin.sym} 580 -220 0 0 {name=l32 lab=ncas}
C {lab_pin.sym} 620 -190 0 1 {name=l33 lab=m2d}
C {lab_pin.sym} 620 -220 0 1 {name=l34 lab=vss}
T {cascode, so M2 does not see vdd. L 2 against the same drain effect} 640 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M2 W=128 L=2 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l35 lab=m2d}
C {lab_pin.sym} 580 -100 0 0 {name=l36 lab=core}
C {lab_pin.sym} 620 -70 0 1 {name=l37 lab=degen}
C {lab_pin.sym} 620 -100 0 1 {name=l38 lab=vss}
T {K = 4 against M1} 640 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 20 0 0 {name=R1 W=1.41 L=4.09 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -10 0 1 {name=l39 lab=degen}
C {lab_pin.sym} 620 50 0 1 {name=l40 lab=r1_mid}
C {lab_pin.sym} 600 20 0 0 {name=l41 lab=vss}
T {R1 and R1B make about 4 kohm and set I_b near 13 uA at tt} 640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 20 0 0 {name=R1S W=1.41 L=4.09 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -10 0 1 {name=l89 lab=r1_mid}
C {lab_pin.sym} 900 50 0 1 {name=l90 lab=degen_nd}
C {lab_pin.sym} 880 20 0 0 {name=l91 lab=vss}
T {R1 drawn as two segments, each shortened by the second head's resistance, so that both sum to one 9.41 um device} 920 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 620 140 0 0 {name=R1B W=1 L=13.27 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 620 110 0 1 {name=l86 lab=degen_nd}
C {lab_pin.sym} 620 170 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 600 140 0 0 {name=l88 lab=vss}
T {n diffusion, about 1.6 kohm. Its temperature coefficient exceeds
the strings' poly by 9e-4/C, which takes the rise with temperature
out of the overdrive that a code sets} 640 130 0 0 0.2 0.2 {}

T {nbias output} 980 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -420 0 0 {name=M5 W=60 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 980 -420 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 1020 -390 0 1 {name=l44 lab=m5d}
C {lab_pin.sym} 1020 -420 0 1 {name=l45 lab=vdd}
T {copy of M4} 1040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -320 0 0 {name=M5C W=120 L=1 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 1 {name=l46 lab=m5d}
C {lab_pin.sym} 980 -320 0 0 {name=l47 lab=pcas}
C {lab_pin.sym} 1020 -290 0 1 {name=l48 lab=nbias}
C {lab_pin.sym} 1020 -320 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M6 W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l50 lab=nbias}
C {lab_pin.sym} 980 -200 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1020 -170 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l53 lab=vss}
T {nbias diode, copied by every NMOS consumer} 1040 -190 0 0 0.2 0.2 {}

T {Start-up} 180 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 180 220 0 0 {name=l55 lab=en_n}
C {lab_pin.sym} 220 250 0 1 {name=l56 lab=arm}
C {lab_pin.sym} 220 220 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=M10 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l58 lab=arm}
C {lab_pin.sym} 180 340 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 220 370 0 1 {name=l60 lab=kick}
C {lab_pin.sym} 220 340 0 1 {name=l61 lab=vdd}
T {Gate on nbias leaves this pull-up near threshold
while the bias runs, and L 8 keeps its current
to about 0.1 uA at ff_hot} 240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M11 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l62 lab=kick}
C {lab_pin.sym} 180 460 0 0 {name=l63 lab=core}
C {lab_pin.sym} 220 490 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l65 lab=vss}
T {1/16 of M1 outruns M10 once core is up} 240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l66 lab=kick}
C {lab_pin.sym} 580 460 0 0 {name=l67 lab=en_n}
C {lab_pin.sym} 620 490 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 620 460 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l70 lab=pbias}
C {lab_pin.sym} 580 280 0 0 {name=l71 lab=kick}
C {lab_pin.sym} 620 310 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 620 280 0 1 {name=l73 lab=vss}
T {injector, pulls pbias down while core is low} 640 270 0 0 0.2 0.2 {}

T {Power-down clamps} 980 140 0 0 0.3 0.3 {}
T {pcas follows pbias through RP, and ncas follows core through RN} 980 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 980 220 0 0 {name=l75 lab=en}
C {lab_pin.sym} 1020 250 0 1 {name=l76 lab=pbias}
C {lab_pin.sym} 1020 220 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 340 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 310 0 1 {name=l78 lab=core}
C {lab_pin.sym} 980 340 0 0 {name=l79 lab=en_n}
C {lab_pin.sym} 1020 370 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1020 340 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l82 lab=nbias}
C {lab_pin.sym} 980 460 0 0 {name=l83 lab=en_n}
C {lab_pin.sym} 1020 490 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1020 460 0 1 {name=l85 lab=vss}
