Hogpass regulator loop gains at the four corners of the code ranges
.include ../spice/hogpass.spice

* codes from parameters, one bit a pin
.param fcode=0 qcode=0
.param fcbit0={floor(fcode/1)-2*floor(fcode/2)} fcbit1={floor(fcode/2)-2*floor(fcode/4)}
.param fcbit2={floor(fcode/4)-2*floor(fcode/8)} fcbit3={floor(fcode/8)-2*floor(fcode/16)} fcbit4={floor(fcode/16)-2*floor(fcode/32)}
.param qbit0={floor(qcode/1)-2*floor(qcode/2)} qbit1={floor(qcode/2)-2*floor(qcode/4)}
.param qbit2={floor(qcode/4)-2*floor(qcode/8)} qbit3={floor(qcode/8)-2*floor(qcode/16)} qbit4={floor(qcode/16)-2*floor(qcode/32)}

* supply, enable and codes
vsupply vdd 0 dc {vdd}
ven en_source 0 dc {vdd}
ren en_source en 100
vfc0 fc0_source 0 dc {vdd*fcbit0}
vfc1 fc1_source 0 dc {vdd*fcbit1}
vfc2 fc2_source 0 dc {vdd*fcbit2}
vfc3 fc3_source 0 dc {vdd*fcbit3}
vfc4 fc4_source 0 dc {vdd*fcbit4}
vq0 q0_source 0 dc {vdd*qbit0}
vq1 q1_source 0 dc {vdd*qbit1}
vq2 q2_source 0 dc {vdd*qbit2}
vq3 q3_source 0 dc {vdd*qbit3}
vq4 q4_source 0 dc {vdd*qbit4}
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

* Each loop is broken between the regulator's output and the supply net it feeds and
* senses. Both sides of the break are low impedances, so the loop gain comes from a
* voltage and a current injection together (Middlebrook's general method).
xdut vdd 0 en inp inn outp outn vcm fc0 fc1 fc2 fc3 fc4 q0 q1 q2 q3 q4 vf_drive vf vq_drive vq hogpass_core
vinjectf vf vf_drive dc 0 ac 0
iinjectf 0 vf dc 0 ac 0
vinjectq vq vq_drive dc 0 ac 0
iinjectq 0 vq dc 0 ac 0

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

* every pairing of the lowest and highest codes, 50 points a decade
foreach fccode 0 31
  foreach qcode 0 31
    alterparam fcode=$fccode
    alterparam qcode=$qcode
    reset

    * vf loop, voltage then current injection
    alter vinjectq acmag=0
    alter iinjectq acmag=0
    alter vinjectf acmag=1
    alter iinjectf acmag=0
    ac dec 50 1e3 1e10
    let tv = -v(vf_drive)/v(vf)
    let tv_re = real(tv)
    let tv_im = imag(tv)
    wrdata vf_tv_{$fccode}_{$qcode}.txt tv_re tv_im
    alter vinjectf acmag=0
    alter iinjectf acmag=1
    ac dec 50 1e3 1e10
    let ti = i(vinjectf)/(1 - i(vinjectf))
    let ti_re = real(ti)
    let ti_im = imag(ti)
    wrdata vf_ti_{$fccode}_{$qcode}.txt ti_re ti_im

    * vq loop, voltage then current injection
    alter iinjectf acmag=0
    alter vinjectq acmag=1
    alter iinjectq acmag=0
    ac dec 50 1e3 1e10
    let tv = -v(vq_drive)/v(vq)
    let tv_re = real(tv)
    let tv_im = imag(tv)
    wrdata vq_tv_{$fccode}_{$qcode}.txt tv_re tv_im
    alter vinjectq acmag=0
    alter iinjectq acmag=1
    ac dec 50 1e3 1e10
    let ti = i(vinjectq)/(1 - i(vinjectq))
    let ti_re = real(ti)
    let ti_im = imag(ti)
    wrdata vq_ti_{$fccode}_{$qcode}.txt ti_re ti_im
    alter iinjectq acmag=0
  end
end
.endc
.end
