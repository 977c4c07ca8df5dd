Hogpass wake-up from enable at the highest codes
.include ../spice/hogpass.spice

* supply, enable edge at 100 ns, highest codes
vsupply vdd 0 dc {vdd}
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 100
vfc0 fc0_source 0 dc {vdd}
vfc1 fc1_source 0 dc {vdd}
vfc2 fc2_source 0 dc {vdd}
vfc3 fc3_source 0 dc {vdd}
vfc4 fc4_source 0 dc {vdd}
vq0 q0_source 0 dc {vdd}
vq1 q1_source 0 dc {vdd}
vq2 q2_source 0 dc {vdd}
vq3 q3_source 0 dc {vdd}
vq4 q4_source 0 dc {vdd}
rfc0 fc0_source fc0 100
rfc1 fc1_source fc1 100
rfc2 fc2_source fc2 100
rfc3 fc3_source fc3 100
rfc4 fc4_source fc4 100
rq0 q0_source q0 100
rq1 q1_source q1 100
rq2 q2_source q2 100
rq3 q3_source q3 100
rq4 q4_source q4 100

* macro
xdut vdd 0 en inp inn outp outn vcm fc0 fc1 fc2 fc3 fc4 q0 q1 q2 q3 q4 hogpass

* The driver's common-mode servo follows vcm with a 0.3 us lag, from the 0 V that vcm
* holds in power-down, so the input common mode is still settling during wake-up.
ecm servo 0 vcm 0 1
rservo servo drive_cm 1k
cservo drive_cm 0 300p
rinp drive_cm inp 50
rinn drive_cm inn 50

* load
coutp outp 0 100f
coutn outn 0 100f

.control
set num_threads=1
tran 2n 5u 0 2n
let outcm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(xdut.vf) v(xdut.vq) outcm
.endc
.end
