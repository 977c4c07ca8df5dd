v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Linear regulator} -400 -1120 0 0 0.6 0.6 {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=ref}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=fb}
C {opin.sym} -400 -760 0 0 {name=p7 lab=out}

T {enable inverter} -60 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MEP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=enb}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}

T {local bias switch} 240 -720 0 0 0.3 0.3 {}
T {Every copy hangs on nbl, which is cut from nbias and grounded
while en is low, so the block draws no current in power-down
whatever state the bias block is in.} 240 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MBS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l9 lab=nbl}
C {lab_pin.sym} 280 -600 0 0 {name=l10 lab=en}
C {lab_pin.sym} 320 -570 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 320 -600 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MBD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l13 lab=nbl}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 620 -570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=vss}

T {first stage} -60 -330 0 0 0.3 0.3 {}
T {lvt mirror, L=1 for output resistance,
W=40 keeps Vsg low for ref near 1.55 V at 1.71 V} -60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=dio}
C {lab_pin.sym} -20 -200 0 0 {name=l19 lab=dio}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 280 -200 0 0 {name=l23 lab=dio}
C {lab_pin.sym} 320 -200 0 1 {name=l24 lab=vdd}
T {wide lvt pair in weak inversion,
lowest Vgs for a low ref; wider
couples more fb into n1 at 300 MHz} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 W=32 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=dio}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M2 W=32 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 280 100 0 0 {name=l30 lab=fb}
C {lab_pin.sym} 320 130 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 320 100 0 1 {name=l32 lab=vss}
T {tail, one bias copy (15 uA)} 200 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 400 0 0 {name=MT W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 130 400 0 0 {name=l34 lab=nbl}
C {lab_pin.sym} 170 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 170 400 0 1 {name=l36 lab=vss}

T {slew boost} 640 -330 0 0 0.3 0.3 {}
T {Standard device on ref against a 10x wider lvt device on fb
gives about 0.2 V of built-in offset. The pair adds up to
60 uA into n1 while fb is well below ref (wake-up) and only
about 0.2 uA at balance, about 1 mV of input offset.} 640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MAD W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 720 -170 0 1 {name=l38 lab=ad}
C {lab_pin.sym} 680 -200 0 0 {name=l39 lab=ad}
C {lab_pin.sym} 720 -200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MAM W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 -170 0 1 {name=l42 lab=n1}
C {lab_pin.sym} 980 -200 0 0 {name=l43 lab=ad}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MA1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l45 lab=ad}
C {lab_pin.sym} 680 100 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 720 130 0 1 {name=l47 lab=atail}
C {lab_pin.sym} 720 100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MA2 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l50 lab=fb}
C {lab_pin.sym} 1020 130 0 1 {name=l51 lab=atail}
C {lab_pin.sym} 1020 100 0 1 {name=l52 lab=vss}
T {one bias copy} 900 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 400 0 0 {name=MAT W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 370 0 1 {name=l53 lab=atail}
C {lab_pin.sym} 830 400 0 0 {name=l54 lab=nbl}
C {lab_pin.sym} 870 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 870 400 0 1 {name=l56 lab=vss}

T {second stage} 1540 -330 0 0 0.3 0.3 {}
T {PMOS common source with a sink of six bias copies. It holds n1 one lvt
Vsg below vdd, as the mirror holds dio, so the systematic offset does
not follow vdd. W/L is 12 times the mirror's for about 90 uA.} 1540 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 0 {name=M6 W=240 L=0.5 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1920 -170 0 1 {name=l66 lab=pg}
C {lab_pin.sym} 1880 -200 0 0 {name=l67 lab=n1}
C {lab_pin.sym} 1920 -200 0 1 {name=l68 lab=vdd}
T {six bias copies} 1950 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M7 W=24 L=2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l69 lab=pg}
C {lab_pin.sym} 1880 100 0 0 {name=l70 lab=nbl}
C {lab_pin.sym} 1920 130 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l72 lab=vss}

T {Miller compensation} 2140 -330 0 0 0.3 0.3 {}
T {1.5 kohm nulling resistor moves the zero above the crossover.
A larger value adds lead but lifts the loop gain above 30 MHz
and costs gain margin at ss_cold with 20 uA of bias.} 2140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -200 0 0 {name=RC W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -230 0 1 {name=l81 lab=pg}
C {lab_pin.sym} 2200 -170 0 1 {name=l82 lab=pgc}
C {lab_pin.sym} 2180 -200 0 0 {name=l83 lab=vss}

T {pass device} 2840 -330 0 0 0.3 0.3 {}
T {W=400 carries 5 mA at 0.16 V with pg at 0.3 V, ss_cold, in 10 um fingers.
L=0.2 because at L=0.15 the off device leaks 2.6 uA
per 100 um at ff_hot with the output clamped low.} 2840 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MP W=400 L=0.2 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 2920 -170 0 1 {name=l93 lab=out}
C {lab_pin.sym} 2880 -200 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 2920 -200 0 1 {name=l95 lab=vdd}
T {floor load, seven bias copies (105 uA)} 2950 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=MF W=28 L=2 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l96 lab=out}
C {lab_pin.sym} 2880 100 0 0 {name=l97 lab=nbl}
C {lab_pin.sym} 2920 130 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2920 100 0 1 {name=l99 lab=vss}

T {damped decoupling} 3140 -330 0 0 0.3 0.3 {}
T {At floor load the pass device and the copies leave out at a high
impedance. 2.2 kohm in series with about 45 pF sets the load seen
above 1.6 MHz, so the output pole stays above the crossover. The
capacitance is nine thin-oxide capacitors, one under each MIM unit
of the cell, and the three MIM units of the top row.} 3140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 -200 0 0 {name=RZ W=1.41 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -230 0 1 {name=l100 lab=out}
C {lab_pin.sym} 3200 -170 0 1 {name=l101 lab=outz}
C {lab_pin.sym} 3180 -200 0 0 {name=l102 lab=vss}

T {power-down clamps} -60 680 0 0 0.3 0.3 {}
T {Release n1 from ground, not from vdd. A low n1 holds M6 on and the
pass device off until the first stage has its bias and drives n1 up.} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MCPG W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l164 lab=pg}
C {lab_pin.sym} -20 800 0 0 {name=l165 lab=en}
C {lab_pin.sym} 20 800 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MCDIO W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 320 830 0 1 {name=l168 lab=dio}
C {lab_pin.sym} 280 800 0 0 {name=l169 lab=en}
C {lab_pin.sym} 320 800 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MCAD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l172 lab=ad}
C {lab_pin.sym} 580 800 0 0 {name=l173 lab=en}
C {lab_pin.sym} 620 800 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MCN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l179 lab=n1}
C {lab_pin.sym} 1180 800 0 0 {name=l180 lab=enb}
C {lab_pin.sym} 1220 830 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MCOUT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l187 lab=out}
C {lab_pin.sym} 1780 800 0 0 {name=l188 lab=enb}
C {lab_pin.sym} 1820 830 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l190 lab=vss}
T {6 x 1.21 pF, bottom plate on pgc} 2160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 100 0 0 {name=CC1 model=cap_mim_m3_1 W=19.5 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l300 lab=n1}
C {lab_pin.sym} 2200 130 0 1 {name=l301 lab=pgc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 100 0 0 {name=CC2 model=cap_mim_m3_1 W=19.5 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l302 lab=n1}
C {lab_pin.sym} 2320 130 0 1 {name=l303 lab=pgc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 100 0 0 {name=CC3 model=cap_mim_m3_1 W=19.5 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2440 70 0 1 {name=l304 lab=n1}
C {lab_pin.sym} 2440 130 0 1 {name=l305 lab=pgc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 100 0 0 {name=CC4 model=cap_mim_m3_1 W=19.5 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 70 0 1 {name=l306 lab=n1}
C {lab_pin.sym} 2560 130 0 1 {name=l307 lab=pgc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 100 0 0 {name=CC5 model=cap_mim_m3_1 W=19.5 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2680 70 0 1 {name=l308 lab=n1}
C {lab_pin.sym} 2680 130 0 1 {name=l309 lab=pgc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 100 0 0 {name=CC6 model=cap_mim_m3_1 W=19.5 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 70 0 1 {name=l310 lab=n1}
C {lab_pin.sym} 2800 130 0 1 {name=l311 lab=pgc}
T {3 x 1.21 pF, top plate on vss} 3400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 100 0 0 {name=CD1 model=cap_mim_m3_1 W=19.5 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 70 0 1 {name=l312 lab=vss}
C {lab_pin.sym} 3400 130 0 1 {name=l313 lab=outz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 100 0 0 {name=CD2 model=cap_mim_m3_1 W=19.5 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3520 70 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 3520 130 0 1 {name=l315 lab=outz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 100 0 0 {name=CD3 model=cap_mim_m3_1 W=19.5 L=30.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3640 70 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 3640 130 0 1 {name=l317 lab=outz}
T {9 thin-oxide capacitors, 20 x 31.2 each, gate on outz} 3400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 400 0 0 {name=CM1 W=31.2 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 3380 400 0 0 {name=l319 lab=outz}
C {lab_pin.sym} 3420 430 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 3420 400 0 1 {name=l321 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 400 0 0 {name=CM2 W=31.2 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 370 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 3680 400 0 0 {name=l323 lab=outz}
C {lab_pin.sym} 3720 430 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 3720 400 0 1 {name=l325 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 400 0 0 {name=CM3 W=31.2 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 3980 400 0 0 {name=l327 lab=outz}
C {lab_pin.sym} 4020 430 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 4020 400 0 1 {name=l329 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 400 0 0 {name=CM4 W=31.2 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 370 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 4280 400 0 0 {name=l331 lab=outz}
C {lab_pin.sym} 4320 430 0 1 {name=l332 lab=vss}
C {lab_pin.sym} 4320 400 0 1 {name=l333 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 400 0 0 {name=CM5 W=31.2 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 370 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 4580 400 0 0 {name=l335 lab=outz}
C {lab_pin.sym} 4620 430 0 1 {name=l336 lab=vss}
C {lab_pin.sym} 4620 400 0 1 {name=l337 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 700 0 0 {name=CM6 W=31.2 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 670 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 3380 700 0 0 {name=l339 lab=outz}
C {lab_pin.sym} 3420 730 0 1 {name=l340 lab=vss}
C {lab_pin.sym} 3420 700 0 1 {name=l341 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 700 0 0 {name=CM7 W=31.2 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 670 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 3680 700 0 0 {name=l343 lab=outz}
C {lab_pin.sym} 3720 730 0 1 {name=l344 lab=vss}
C {lab_pin.sym} 3720 700 0 1 {name=l345 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 700 0 0 {name=CM8 W=31.2 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 670 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 3980 700 0 0 {name=l347 lab=outz}
C {lab_pin.sym} 4020 730 0 1 {name=l348 lab=vss}
C {lab_pin.sym} 4020 700 0 1 {name=l349 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 700 0 0 {name=CM9 W=31.2 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 670 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 4280 700 0 0 {name=l351 lab=outz}
C {lab_pin.sym} 4320 730 0 1 {name=l352 lab=vss}
C {lab_pin.sym} 4320 700 0 1 {name=l353 lab=vss}
