Output buffer gain and pole with 100 fF a side

* vf and vq at the trimmed codes, each from its regulator and strap
vsupply vdd 0 {vdd}
vvf vf_source 0 {vf_trim}
rvf vf_source vf 2
cvf vf 0 20p
vvq vq_source 0 {vq_trim}
rvq vq_source vq 5
cvq vq 0 20p

* Node 3 at rest sets the input level: on each side the a inverters of its two
* transconductors, two b inverters and two c inverters crossed to the other side
.subckt side node other vf vq
xap1 node node vf vf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
xan1 node node 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 mult=1 m=1
xap2 node node vf vf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
xan2 node node 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 mult=1 m=1
xbp1 node node vf vf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbn1 node node 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xbp2 node node vf vf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbn2 node node 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xcp1 node other vq vq sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 mult=1 m=1
xcn1 node other 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 mult=1 m=1
xcp2 node other vq vq sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 mult=1 m=1
xcn2 node other 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.45 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 mult=1 m=1
.ends side
xnodep n3p n3n vf vq side
xnoden n3n n3p vf vq side

* Differential input on top of the node level
vinp inp n3p dc 0 ac 0.5
vinn inn n3n dc 0 ac -0.5
xdut inp inn outp outn vf vq 0 buffer
coutp outp 0 100f
coutn outn 0 100f

.control
set num_threads=1
op
let vin_v = v(inp)
let vout_v = v(outp)
echo "vin_v = $&vin_v"
echo "vout_v = $&vout_v"
ac dec 40 1meg 20g
let gain = mag(v(outp) - v(outn))
let gain_db = db(v(outp) - v(outn))
meas ac lf_db find gain_db at=1meg
let corner_db = lf_db - 3
meas ac pole_hz when gain_db=corner_db fall=1
let gain_error_db = abs(lf_db)
let pole_ghz = pole_hz / 1e9
echo "gain_db = $&lf_db"
echo "gain_error_db = $&gain_error_db"
echo "pole_ghz = $&pole_ghz"
.endc
.end
