Hogpass regulator loop gain alone
* The regulator is tied as the Q regulator ties it, fb on its own output, with the loop
* broken between out and the net that it feeds and senses (fb). Both sides of the break
* are low impedances, so the loop gain comes from a voltage and a current injection.

* supply and enable
vsupply vdd 0 dc {vdd}
ven en_source 0 dc {vdd}
ren en_source en 100

* bias diode as the bias block presents it, 15 uA
ibias vdd nbias dc 15u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* reference through a string tap and its transmission-gate tree, about 10 kohm
.param vref=0.9
vref ref_source 0 dc {vref}
xrref ref_source ref 0 sky130_fd_pr__res_high_po W=1.41 L=40 mult=1 m=1
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

* regulator with its loop broken at the output
xdut vdd 0 en nbias ref vq vq_drive regulator
vinject vq vq_drive dc 0 ac 0
iinject 0 vq dc 0 ac 0

* 5 mA load, a 1 : 40 mirror of the kit's devices
iload vdd load_diode dc 0
xloadd load_diode load_diode 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
vsense vq load dc 0
xload load load_diode 0 0 sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* two reference levels, each at floor load and at 5 mA
foreach level 0.9 1.4
  foreach load 0 125u
    alter vref dc=$level
    alter iload dc=$load
    op
    let load_ma = i(vsense)*1e3
    let vout = v(vq)
    echo "ref $level V: out $&vout V with $&load_ma mA of load"
    alter vinject acmag=1
    alter iinject acmag=0
    ac dec 50 1e3 1e10
    let tv = -v(vq_drive)/v(vq)
    let tv_re = real(tv)
    let tv_im = imag(tv)
    wrdata reg_tv_{$level}_{$load}.txt tv_re tv_im
    alter vinject acmag=0
    alter iinject acmag=1
    ac dec 50 1e3 1e10
    let ti = i(vinject)/(1 - i(vinject))
    let ti_re = real(ti)
    let ti_im = imag(ti)
    wrdata reg_ti_{$level}_{$load}.txt ti_re ti_im
    alter iinject acmag=0
  end
end
.endc
.end
