Hogpass wake-up from enable at the highest codes
.include ../spice/hogpass.spice

* supply, enable edge at 100 ns, highest codes
vsupply vdd 0 dc {vdd}
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 100
.include codes_highest.spice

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
