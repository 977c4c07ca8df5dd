v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold replica} 0 -400 0 0 0.4 0.4 {}
T {Diode pfet over diode nfet at the unit inverter's lengths (0.35 and 0.45 um). It carries a cascoded copy of
the bias current from the cutoff string cell and the Q string's current, about 15 uA at tt.
There the devices sit near the onset of inversion, so vt is close to the vf at which the
ladder's inverters start to conduct: 0.91 V at tt, 1.09 V at ss_cold, 0.67 V at ff_hot.} 0 -360 0 0 0.25 0.25 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vt}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MP W=40 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=vt}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=mid}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN W=30 L=0.45 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vss}
