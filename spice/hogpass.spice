* Hogpass top level
* The core brings out each regulator's output (vf_drive, vq_drive) apart from the supply
* net that it feeds and senses (vf, vq). The macro joins them, and only the loop-gain
* testbench opens them, so that every return path of each loop passes its break.
.subckt hogpass_core vdd vss en inp inn outp outn vcm fc0 fc1 fc2 fc3 fc4 q0 q1 q2 q3 q4
+ vf_drive vf vq_drive vq

* bias and threshold replica
xbias vdd vss en nbias pbias pcas bias
xreference vt vss reference

* cutoff supply
* The cutoff string hangs from vf, so its top tap is vf itself. The regulator holds the
* selected tap at vf_ref, which sits on the threshold replica.
xfstring vdd vss nbias pbias pcas vt vf_ref vf ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12
+ ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 ft31
+ vf_string
xftree vdd vss fc0 fc1 fc2 fc3 fc4 vf ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14
+ ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 ft31 vf_sense
+ tap_tree
xfregulator vdd vss en nbias vf_ref vf_sense vf_drive regulator

* estimated wiring of the bias and cutoff nets between the cells, until the macro is
* assembled; each drawn cell's extraction carries the wiring inside it
cwnbias nbias vss 10f
cwpbias pbias vss 5f
cwpcas pcas vss 5f
cwvt vt vss 5f
cwvfref vf_ref vss 5f
cwvfsense vf_sense vss 5f
cwvf vf vss 50f

* Q supply
xqstring vf vt vss qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13
+ qt14 qt15 qt16 qt17 qt18 qt19 qt20 qt21 qt22 qt23 qt24 qt25 qt26 qt27 qt28 qt29 qt30 qt31 vq_string
xqtree vdd vss q0 q1 q2 q3 q4 qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13
+ qt14 qt15 qt16 qt17 qt18 qt19 qt20 qt21 qt22 qt23 qt24 qt25 qt26 qt27 qt28 qt29 qt30 qt31 vq_ref tap_tree
xqregulator vdd vss en nbias vq_ref vq vq_drive regulator

* estimated wiring of vq between the regulator and the ladder, until the macro is assembled
cwvq vq vss 50f

* filter and buffer
xladder inp inn n1p n1n n2p n2n n3p n3n vf vq vss ladder
xbuffer n3p n3n outp outn vf vq vss buffer

* buffer input replica on node 1, so node 1 sees the load that node 3 sees
xdummy n1p n1n dummyp dummyn vf vq vss buffer

* common-mode reference
xcm vcm vf vq vss cm_reference
.ends hogpass_core

.subckt hogpass vdd vss en inp inn outp outn vcm fc0 fc1 fc2 fc3 fc4 q0 q1 q2 q3 q4
xcore vdd vss en inp inn outp outn vcm fc0 fc1 fc2 fc3 fc4 q0 q1 q2 q3 q4 vf vf vq vq hogpass_core
.ends hogpass
