Hogpass supply current with enable low
.include ../spice/hogpass.spice

* supply, enable held low, codes at their highest
vsupply vdd 0 dc {vdd}
ven en_source 0 dc 0
ren en_source en 100
.include codes_highest.spice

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
