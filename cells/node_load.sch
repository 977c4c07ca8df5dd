v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Node load: b and c inverter pairs} 0 -400 0 0 0.4 0.4 {}
T {One unit is placed for each transconductor output on a node, so every node
keeps the same ratio of a, b and c devices and settles at the level of vcm.
b pair (on vf) is a third of a unit inverter and carries the common-mode feedback.
c pair (cross-coupled, on vq) has two thirds of a unit's PMOS and half its NMOS. It cancels
the node's output conductance at 0.3 to 0.8 of the ladder's overdrive, and b + c keep the
integrator CM gain near 0.65. The NMOS are at 0.45 um like the unit's, for matching.} 0 -360 0 0 0.25 0.25 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=p}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=n}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=vf}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=vq}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=vss}
T {b, p side} 280 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MBPP W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=vf}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=p}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=p}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MBNP W=3 L=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=p}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=p}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vss}
T {b, n side} 580 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MBPN W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l9 lab=vf}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=n}
C {lab_pin.sym} 620 -70 0 1 {name=l11 lab=n}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MBNN W=3 L=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=n}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=n}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vss}
T {c, n to p} 880 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MCPP W=8 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l17 lab=vq}
C {lab_pin.sym} 880 -100 0 0 {name=l18 lab=n}
C {lab_pin.sym} 920 -70 0 1 {name=l19 lab=p}
C {lab_pin.sym} 920 -100 0 1 {name=l20 lab=vq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MCNP W=4.5 L=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l21 lab=p}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=n}
C {lab_pin.sym} 920 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l24 lab=vss}
T {c, p to n} 1180 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MCPN W=8 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=vq}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=p}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 lab=n}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=vq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MCNN W=4.5 L=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l29 lab=n}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=p}
C {lab_pin.sym} 1220 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l32 lab=vss}
