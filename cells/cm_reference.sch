v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode reference} 0 -400 0 0 0.4 0.4 {}
T {One node slice shorted on itself: a unit a inverter and one b and one c inverter,
the same ratio that every ladder node carries, with the same device sizes, so vcm follows
the nodes over vq.} 0 -360 0 0 0.25 0.25 {}
C {opin.sym} 0 -200 0 0 {name=p1 lab=vcm}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=vf}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=vq}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=vss}
T {a slice} 280 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MAP W=12 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=vf}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=vcm}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=vcm}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MAN W=9 L=0.45 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vss}
T {b slice} 580 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MBP W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l9 lab=vf}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 620 -70 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MBN W=3 L=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=vcm}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vss}
T {c slice} 880 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MCP W=8 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l17 lab=vq}
C {lab_pin.sym} 880 -100 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 920 -70 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 920 -100 0 1 {name=l20 lab=vq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MCN W=4.5 L=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 920 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l24 lab=vss}
