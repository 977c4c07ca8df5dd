* Hogpass gyrator ladder

* The doubly terminated third-order Butterworth ladder (1, 2, 1) as three gm-C nodes.
* Every node carries one node_load unit for each transconductor output on it, so all
* nodes share the common-mode level of cm_reference. The drawn ladder's node totals are
* not 1 : 2 : 1. With wiring they read 1 : 1.73 : 0.89 a side at tt, and about
* 1 : 1.56 : 0.90 with the buffer inputs on nodes 1 and 3. MIM units sized for exactly
* 1 : 2 : 1 gave as flat a trimmed response but a DC gain about 1 dB high, because the
* trim then chose higher Q codes, so these MIM sides were kept (see the layout note and
* the design failures, node balance against DC gain). The wiring is only in the
* extraction, so this netlist alone has 15 to 30 % less on each node and the macro must
* simulate the layout. Every node is a port, so the drawn cell can be measured one
* integrator at a time and the buffer replica sits outside it.
.subckt ladder inp inn n1p n1n n2p n2n n3p n3n vf vq vss

* node 1: input pair, source termination, return from node 2
xgi1 inn inp n1p n1n vf vss transconductor
xgi2 inn inp n1p n1n vf vss transconductor
xt1 n1p n1n n1p n1n vf vss transconductor
xg21 n2p n2n n1p n1n vf vss transconductor
xl1a n1p n1n vf vq vss node_load
xl1b n1p n1n vf vq vss node_load
xl1c n1p n1n vf vq vss node_load
xl1d n1p n1n vf vq vss node_load
xc1pa n1p vss sky130_fd_pr__cap_mim_m3_1 W=6.06 L=6.06 MF=1
xc1pb n1p vss sky130_fd_pr__cap_mim_m3_1 W=6.06 L=6.06 MF=1
xc1na n1n vss sky130_fd_pr__cap_mim_m3_1 W=6.06 L=6.06 MF=1
xc1nb n1n vss sky130_fd_pr__cap_mim_m3_1 W=6.06 L=6.06 MF=1

* node 2: the gyrated inductor, from node 1 crossed and from node 3
xg12 n1n n1p n2p n2n vf vss transconductor
xg32 n3p n3n n2p n2n vf vss transconductor
xl2a n2p n2n vf vq vss node_load
xl2b n2p n2n vf vq vss node_load
xc2pa n2p vss sky130_fd_pr__cap_mim_m3_1 W=9.43 L=9.43 MF=1
xc2pb n2p vss sky130_fd_pr__cap_mim_m3_1 W=9.43 L=9.43 MF=1
xc2pc n2p vss sky130_fd_pr__cap_mim_m3_1 W=9.43 L=9.43 MF=1
xc2pd n2p vss sky130_fd_pr__cap_mim_m3_1 W=9.43 L=9.43 MF=1
xc2na n2n vss sky130_fd_pr__cap_mim_m3_1 W=9.43 L=9.43 MF=1
xc2nb n2n vss sky130_fd_pr__cap_mim_m3_1 W=9.43 L=9.43 MF=1
xc2nc n2n vss sky130_fd_pr__cap_mim_m3_1 W=9.43 L=9.43 MF=1
xc2nd n2n vss sky130_fd_pr__cap_mim_m3_1 W=9.43 L=9.43 MF=1

* node 3: from node 2 crossed, load termination
xg23 n2n n2p n3p n3n vf vss transconductor
xt3 n3p n3n n3p n3n vf vss transconductor
xl3a n3p n3n vf vq vss node_load
xl3b n3p n3n vf vq vss node_load
xc3pa n3p vss sky130_fd_pr__cap_mim_m3_1 W=7.71 L=7.71 MF=1
xc3pb n3p vss sky130_fd_pr__cap_mim_m3_1 W=7.71 L=7.71 MF=1
xc3na n3n vss sky130_fd_pr__cap_mim_m3_1 W=7.71 L=7.71 MF=1
xc3nb n3n vss sky130_fd_pr__cap_mim_m3_1 W=7.71 L=7.71 MF=1

.ends ladder
