Bias start-up, slow supply ramp against an enable edge

.param tramp=100u tedge=150u

* Slow ramp, en tied to the ramping supply
vramp ramp 0 pwl(0 0 {tramp} {vdd})
vcell1 ramp vdd1 0
xramp vdd1 0 vdd1 nbias1 pbias1 pcas1 bias

* Mirror loads of the ramp instance, copies of M6 and cascoded copies of M4
xnload1a drain1a nbias1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnload1b drain1b nbias1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnload1c drain1c nbias1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnload1d drain1d nbias1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vnsense1a ramp drain1a 0
vnsense1b ramp drain1b 0
vnsense1c ramp drain1c 0
vnsense1d ramp drain1d 0
xpload1a cas1a pbias1 ramp ramp sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
xpcas1a source1a pcas1 cas1a ramp sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
xpload1b cas1b pbias1 ramp ramp sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
xpcas1b source1b pcas1 cas1b ramp sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
xpload1c cas1c pbias1 ramp ramp sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
xpcas1c source1c pcas1 cas1c ramp sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
xpload1d cas1d pbias1 ramp ramp sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
xpcas1d source1d pcas1 cas1d ramp sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
vpsense1a source1a 0 0
vpsense1b source1b 0 0
vpsense1c source1c 0 0
vpsense1d source1d 0 0

* Estimated routing to the consumers
cwiren1 nbias1 0 100f
cwirep1 pbias1 ramp 100f
cwirec1 pcas1 ramp 100f

* Supply up from the start, en edge later
vsupply supply 0 {vdd}
vcell2 supply vdd2 0
venable enable 0 pwl(0 0 {tedge} 0 {tedge+2n} {vdd})
renable enable en2 100
xedge vdd2 0 en2 nbias2 pbias2 pcas2 bias

* Mirror loads of the edge instance, copies of M6 and cascoded copies of M4
xnload2a drain2a nbias2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnload2b drain2b nbias2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnload2c drain2c nbias2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnload2d drain2d nbias2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vnsense2a supply drain2a 0
vnsense2b supply drain2b 0
vnsense2c supply drain2c 0
vnsense2d supply drain2d 0
xpload2a cas2a pbias2 supply supply sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
xpcas2a source2a pcas2 cas2a supply sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
xpload2b cas2b pbias2 supply supply sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
xpcas2b source2b pcas2 cas2b supply sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
xpload2c cas2c pbias2 supply supply sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
xpcas2c source2c pcas2 cas2c supply sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
xpload2d cas2d pbias2 supply supply sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
xpcas2d source2d pcas2 cas2d supply sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
vpsense2a source2a 0 0
vpsense2b source2b 0 0
vpsense2c source2c 0 0
vpsense2d source2d 0 0

* Estimated routing to the consumers
cwiren2 nbias2 0 100f
cwirep2 pbias2 supply 100f
cwirec2 pcas2 supply 100f

.control
set num_threads=1
save v(ramp) v(enable) i(vcell1) i(vcell2) v(nbias2) v(pbias2) v(xedge.core) v(xedge.degen) v(xedge.kick)
+ i(vnsense1a) i(vnsense1b) i(vnsense1c) i(vnsense1d) i(vpsense1a) i(vpsense1b) i(vpsense1c) i(vpsense1d)
+ i(vnsense2a) i(vnsense2b) i(vnsense2c) i(vnsense2d) i(vpsense2a) i(vpsense2b) i(vpsense2c) i(vpsense2d)

* Run both instances together
tran 10n 250u 0 100n

* Sum what each instance delivers to its loads
let nsum1 = i(vnsense1a) + i(vnsense1b) + i(vnsense1c) + i(vnsense1d)
let psum1 = i(vpsense1a) + i(vpsense1b) + i(vpsense1c) + i(vpsense1d)
let nsum2 = i(vnsense2a) + i(vnsense2b) + i(vnsense2c) + i(vnsense2d)
let psum2 = i(vpsense2a) + i(vpsense2b) + i(vpsense2c) + i(vpsense2d)
let total1 = nsum1 + psum1
let total2 = nsum2 + psum2

* Average over the end of the run
meas tran ramp_total avg total1 from=240u to=250u
meas tran edge_total avg total2 from=240u to=250u
meas tran edge_nsum avg nsum2 from=240u to=250u
meas tran edge_psum avg psum2 from=240u to=250u
meas tran edge_cell avg i(vcell2) from=240u to=250u
meas tran edge_kick avg v(xedge.kick) from=240u to=250u
meas tran nbias_v avg v(nbias2) from=240u to=250u
meas tran pbias_v avg v(pbias2) from=240u to=250u
meas tran core_v avg v(xedge.core) from=240u to=250u
meas tran edge_degen avg v(xedge.degen) from=240u to=250u

* Take the power-down current before the enable edge
meas tran edge_off avg i(vcell2) from=110u to=145u

* Find the supply at which the ramp instance reaches half its current
let ramp_half = ramp_total / 2
meas tran ramp_half_v find v(ramp) when total1=ramp_half rise=1

* Find when the edge instance enters a 1 % band for good
meas tran enable_high max v(enable)
let enable_half = enable_high / 2
meas tran edge_time when v(enable)=enable_half rise=1
let band = abs(total2 - edge_total) / edge_total - 0.01
meas tran edge_settled when band=0 fall=last

* Convert to per-copy currents
let ibias_ratio = ramp_total / edge_total
let ramp_ua = 1e6 * ramp_total / 8
let ibias_ua = 1e6 * edge_total / 8
let inbias_ua = 1e6 * edge_nsum / 4
let ipbias_ua = 1e6 * edge_psum / 4
let icell_ua = 1e6 * edge_cell
let ioff_na = 1e9 * edge_off
let kick_mv = 1e3 * edge_kick
let degen_mv = 1e3 * edge_degen
let bias_wake_ns = 1e9 * (edge_settled - edge_time)

* Void the run when an instance never started, because a ratio of two leakages can pass
if ramp_ua < 1 or ibias_ua < 1
  echo "Error: an instance delivers under 1 uA a copy, so it never started"
end

* Report
echo "ibias_ratio = $&ibias_ratio"
echo "ramp_ua = $&ramp_ua"
echo "ibias_ua = $&ibias_ua"
echo "inbias_ua = $&inbias_ua"
echo "ipbias_ua = $&ipbias_ua"
echo "icell_ua = $&icell_ua"
echo "ioff_na = $&ioff_na"
echo "kick_mv = $&kick_mv"
echo "degen_mv = $&degen_mv"
echo "ramp_half_v = $&ramp_half_v"
echo "bias_wake_ns = $&bias_wake_ns"
.endc

.end
