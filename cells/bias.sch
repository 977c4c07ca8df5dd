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

T {Enable inverter} -120 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -420 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -450 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -420 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -120 -420 0 0 {name=l3 lab=en}
C {lab_pin.sym} -80 -390 0 1 {name=l4 lab=en_n}
C {sky130_fd_pr/nfet_01v8.sym} -100 -320 0 0 {name=M8 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -350 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} -120 -320 0 0 {name=l6 lab=en}
C {lab_pin.sym} -80 -320 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 -290 0 1 {name=l8 lab=vss}
T {L 0.5 keeps leakage low with en held low} -120 -260 0 0 0.2 0.2 {}

T {Beta multiplier} 180 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=M3 W=8 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -420 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 180 -420 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 220 -390 0 1 {name=l12 lab=core}
T {copy of M4} 240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1 W=32 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l13 lab=core}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=core}
C {lab_pin.sym} 220 -300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -270 0 1 {name=l16 lab=vss}
T {W/L 16 holds the core in moderate inversion,
so the corner spread of I_b stays inside 10 to 20 uA} 240 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=M4 W=8 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -420 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 580 -420 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 620 -390 0 1 {name=l20 lab=pbias}
T {pbias diode, copied by every consumer} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M2 W=128 L=2 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=core}
C {lab_pin.sym} 620 -300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -270 0 1 {name=l24 lab=degen}
T {K = 4 against M1} 640 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -180 0 0 {name=R1 W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -210 0 1 {name=l25 lab=degen}
C {lab_pin.sym} 620 -150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 600 -180 0 0 {name=l27 lab=vss}
T {about 4 kohm, sets I_b near 14 uA at tt} 640 -190 0 0 0.2 0.2 {}

T {nbias output} 980 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -420 0 0 {name=M5 W=8 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1020 -420 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 980 -420 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1020 -390 0 1 {name=l31 lab=nbias}
T {copy of M4} 1040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M6 W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l32 lab=nbias}
C {lab_pin.sym} 980 -300 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 1020 -300 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1020 -270 0 1 {name=l35 lab=vss}
T {nbias diode, copied by every consumer} 1040 -290 0 0 0.2 0.2 {}

T {Start-up} 180 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 20 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 220 20 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 180 20 0 0 {name=l38 lab=en_n}
C {lab_pin.sym} 220 50 0 1 {name=l39 lab=arm}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=M10 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l40 lab=arm}
C {lab_pin.sym} 220 140 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 180 140 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 220 170 0 1 {name=l43 lab=kick}
T {Gate on nbias leaves this pull-up near threshold
while the bias runs, and L 8 keeps its current
to about 0.1 uA at ff_hot} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M11 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l44 lab=kick}
C {lab_pin.sym} 180 260 0 0 {name=l45 lab=core}
C {lab_pin.sym} 220 260 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 220 290 0 1 {name=l47 lab=vss}
T {1/16 of M1 outruns M10 once core is up} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l48 lab=kick}
C {lab_pin.sym} 580 260 0 0 {name=l49 lab=en_n}
C {lab_pin.sym} 620 260 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 620 290 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l52 lab=pbias}
C {lab_pin.sym} 580 80 0 0 {name=l53 lab=kick}
C {lab_pin.sym} 620 80 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 620 110 0 1 {name=l55 lab=vss}
T {injector, pulls pbias down while core is low} 640 70 0 0 0.2 0.2 {}

T {Power-down clamps} 980 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 20 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1020 20 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 980 20 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1020 50 0 1 {name=l59 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l60 lab=core}
C {lab_pin.sym} 980 140 0 0 {name=l61 lab=en_n}
C {lab_pin.sym} 1020 140 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1020 170 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l64 lab=nbias}
C {lab_pin.sym} 980 260 0 0 {name=l65 lab=en_n}
C {lab_pin.sym} 1020 260 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1020 290 0 1 {name=l67 lab=vss}
