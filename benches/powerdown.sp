Hogpass supply current with enable low
.include ../spice/hogpass.spice

* supply, enable held low, codes at their highest
vsupply vdd 0 dc {vdd}
ven en_source 0 dc 0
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

* macro, with its input held by the driver at the level vcm shows
xdut vdd 0 en inp inn outp outn vcm fc0 fc1 fc2 fc3 fc4 q0 q1 q2 q3 q4 hogpass
ecm drive_cm 0 vcm 0 1
rinp drive_cm inp 50
rinn drive_cm inn 50
coutp outp 0 100f
coutn outn 0 100f

.control
set num_threads=1
tran 10n 3u 0 10n
meas tran ipd_a avg i(vsupply) from=2u to=3u
let ipd_ua = -ipd_a * 1e6
print ipd_ua
meas tran vf_off max v(xdut.vf) from=2u to=3u
meas tran vq_off max v(xdut.vq) from=2u to=3u
.endc
.end
