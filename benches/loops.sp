Hogpass regulator loop gains at the lowest and highest codes
.include ../spice/hogpass.spice

* codes from parameters, one bit a pin
.param code=0
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

* supply, enable and codes
vsupply vdd 0 dc {vdd}
ven en_source 0 dc {vdd}
ren en_source en 100
vfc0 fc0_source 0 dc {vdd*bit0}
vfc1 fc1_source 0 dc {vdd*bit1}
vfc2 fc2_source 0 dc {vdd*bit2}
vfc3 fc3_source 0 dc {vdd*bit3}
vfc4 fc4_source 0 dc {vdd*bit4}
vq0 q0_source 0 dc {vdd*bit0}
vq1 q1_source 0 dc {vdd*bit1}
vq2 q2_source 0 dc {vdd*bit2}
vq3 q3_source 0 dc {vdd*bit3}
vq4 q4_source 0 dc {vdd*bit4}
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

* The core with each regulator's sense line opened by a voltage injection, which is
* exact here because the sense input is a gate and the output a low impedance.
xdut vdd 0 en inp inn outp outn vcm fc0 fc1 fc2 fc3 fc4 q0 q1 q2 q3 q4 vf vf_sense vq vq_sense hogpass_core
vinjectf vf_sense vf dc 0 ac 0
vinjectq vq_sense vq dc 0 ac 0

* driver and load
ecm drive_cm 0 vcm 0 1
rinp drive_cm inp 50
rinn drive_cm inn 50
coutp outp 0 100f
coutn outn 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0 31
  alterparam code=$level
  reset
  alter vinjectf acmag=1
  alter vinjectq acmag=0
  ac dec 20 1e3 1e10
  let loop_re = real(-v(vf)/v(vf_sense))
  let loop_im = imag(-v(vf)/v(vf_sense))
  wrdata vf_loop_$level.txt loop_re loop_im
  alter vinjectf acmag=0
  alter vinjectq acmag=1
  ac dec 20 1e3 1e10
  let loop_re = real(-v(vq)/v(vq_sense))
  let loop_im = imag(-v(vq)/v(vq_sense))
  wrdata vq_loop_$level.txt loop_re loop_im
end
.endc
.end
