v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -400 0 0 0.4 0.4 {}
T {Self-loaded Nauta stage on vf. Input and load inverters are 4/3 of a unit, with the NMOS at
0.45 um as in the ladder so the buffer tracks the ladder's trip point and matches as well.
The output pole is near 1 GHz with 100 fF. The cross-coupled pair cancels most of the two
output conductances. It runs on vq, so the Q code that raises vq where gds is high also
raises the pair, and the buffer's gain moves 0.4 dB over the corners instead of 0.6 dB.} 0 -360 0 0 0.25 0.25 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -170 0 0 {name=p2 lab=inn}
C {opin.sym} 0 -140 0 0 {name=p3 lab=outp}
C {opin.sym} 0 -110 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=vf}
C {iopin.sym} 0 -65 0 0 {name=p7 lab=vq}
C {iopin.sym} 0 -50 0 0 {name=p6 lab=vss}
T {input, p side} 280 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MIPP W=16 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=vf}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MINP W=12 L=0.45 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vss}
T {input, n side} 580 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MIPN W=16 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l9 lab=vf}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 -70 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MINN W=12 L=0.45 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vss}
T {load, p side} 880 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MLPP W=16 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l17 lab=vf}
C {lab_pin.sym} 880 -100 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 920 -70 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 920 -100 0 1 {name=l20 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MLNP W=12 L=0.45 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 920 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l24 lab=vss}
T {load, n side} 1180 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MLPN W=16 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=vf}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=vf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MLNN W=12 L=0.45 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1220 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l32 lab=vss}
T {cross-coupled, n to p} 1480 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=MXPP W=6.8 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l33 lab=vq}
C {lab_pin.sym} 1480 -100 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 1520 -70 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 1520 -100 0 1 {name=l36 lab=vq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=MXNP W=3.8 L=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1480 100 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1520 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l40 lab=vss}
T {cross-coupled, p to n} 1780 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=MXPN W=6.8 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l41 lab=vq}
C {lab_pin.sym} 1780 -100 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 1820 -70 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 1820 -100 0 1 {name=l44 lab=vq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 100 0 0 {name=MXNN W=3.8 L=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1780 100 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 1820 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l48 lab=vss}
