* Hogpass gyrator ladder

* The doubly terminated third-order Butterworth ladder (1, 2, 1) as three integrators.
* Each integrator holds its node and the transconductors that drive it. Every node
* carries one node_load unit for each transconductor output on it, so all nodes share
* the common-mode level of cm_reference. MIM sizes bring the node totals, parasitics
* included, to 1 : 2 : 1 (about 0.68, 1.36 and 0.68 pF a side).

* node 1: input pair, source termination, return from node 2
.subckt integrator1 inp inn fbp fbn n1p n1n vf vq vss
xgi1 inn inp n1p n1n vf vss transconductor
xgi2 inn inp n1p n1n vf vss transconductor
xt1 n1p n1n n1p n1n vf vss transconductor
xg21 fbp fbn n1p n1n vf vss transconductor
xl1a n1p n1n vf vq vss node_load
xl1b n1p n1n vf vq vss node_load
xl1c n1p n1n vf vq vss node_load
xl1d n1p n1n vf vq vss node_load
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xc1n n1n vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1

* buffer input replica, so node 1 sees the load that node 3 sees
xdummy n1p n1n dummyp dummyn vf vss buffer

* estimated wire load until the core is extracted
cw1p n1p vss 10f
cw1n n1n vss 10f
.ends integrator1

* node 2: the gyrated inductor, from node 1 crossed and from node 3
.subckt integrator2 ap an bp bn n2p n2n vf vq vss
xg12 an ap n2p n2n vf vss transconductor
xg32 bp bn n2p n2n vf vss transconductor
xl2a n2p n2n vf vq vss node_load
xl2b n2p n2n vf vq vss node_load
xc2pa n2p vss sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2 MF=1
xc2pb n2p vss sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2 MF=1
xc2pc n2p vss sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2 MF=1
xc2na n2n vss sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2 MF=1
xc2nb n2n vss sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2 MF=1
xc2nc n2n vss sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2 MF=1
cw2p n2p vss 10f
cw2n n2n vss 10f
.ends integrator2

* node 3: from node 2 crossed, load termination
.subckt integrator3 ap an n3p n3n vf vq vss
xg23 an ap n3p n3n vf vss transconductor
xt3 n3p n3n n3p n3n vf vss transconductor
xl3a n3p n3n vf vq vss node_load
xl3b n3p n3n vf vq vss node_load
xc3p n3p vss sky130_fd_pr__cap_mim_m3_1 W=16.3 L=16.3 MF=1
xc3n n3n vss sky130_fd_pr__cap_mim_m3_1 W=16.3 L=16.3 MF=1
cw3p n3p vss 10f
cw3n n3n vss 10f
.ends integrator3

.subckt ladder inp inn n3p n3n vf vq vss
xi1 inp inn n2p n2n n1p n1n vf vq vss integrator1
xi2 n1p n1n n3p n3n n2p n2n vf vq vss integrator2
xi3 n2p n2n n3p n3n vf vq vss integrator3
.ends ladder
