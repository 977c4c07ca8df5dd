v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit Nauta transconductor} 0 -400 0 0 0.4 0.4 {}
T {PMOS 12 um at the lvt minimum of 0.35 um. The NMOS is 9 um at 0.45 um rather than 3 um
at 0.15 um, because its threshold mismatch set most of the DC gain spread: nine times the
gate area cut the unit's gm mismatch from 3.8 % to about 2.5 % at 0.3 V of overdrive, and
the longer channel raises gm/gds. Each unit's gm is about 0.8 mS at the 250 MHz code.} 0 -360 0 0 0.25 0.25 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -170 0 0 {name=p2 lab=inn}
C {opin.sym} 0 -140 0 0 {name=p3 lab=outp}
C {opin.sym} 0 -110 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=vf}
C {iopin.sym} 0 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MPP W=12 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=vf}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MNP W=9 L=0.45 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MPN W=12 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l9 lab=vf}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 -70 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MNN W=9 L=0.45 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vss}
