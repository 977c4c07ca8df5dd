# Hogpass datasheet

Hogpass is a 250 MHz third-order Butterworth low-pass filter for SKY130, delivered as a hard macro. It is meant as the receive anti-alias filter of an optical-link chip, between the transimpedance stage and the ADC. The signal path is fully differential and DC coupled. A 5-bit code sets the cutoff and another sets the Q, so each chip is trimmed once at test, near 27 C, and keeps its cutoff over the supply range and from 0 to 85 C. An enable pin powers the macro down to below a microampere, and it wakes up within 2 us.

The filter is a doubly terminated LC ladder (1, 2, 1) realised with gyrators of Nauta inverter transconductors. The inverters' supply vf sets their gm and with it the cutoff, and the supply vq of the negative-resistance inverters on every node sets the node losses and with them the Q. Each supply has its own regulator, referenced to a tap of a resistor string that the code pins select. A self-loaded inverter stage buffers node 3 to the output pins. The design is described in the README and the design notes in this folder.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| inp, inn | input | differential input, DC coupled, common mode at vcm |
| outp, outn | output | buffered differential output, for up to 100 fF a side |
| vcm | output | quiescent level of a ladder node, for the driver's common-mode servo; it sources no DC current and falls to 0 V in power-down |
| en | input | enable, active high, CMOS levels |
| fc[4:0] | input | cutoff code, CMOS levels |
| q[4:0] | input | Q code, CMOS levels |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.80 | 1.89 | V |
| temperature | 0 | 27 | 85 | C |
| driver source resistance, differential | | 100 | | ohm |
| input common mode, from vcm | -50 | 0 | +50 | mV |
| input swing, differential, for the HD3 figure | | 150 | | mVpp |
| load capacitance a side | | 100 | 100 | fF |
| driver common-mode servo time constant | | | 0.3 | us |

The driver's common mode must follow vcm. With en low vcm is at 0 V, so the servo starts from there on every wake-up.

## Electrical characteristics

Minimum, typical and maximum are over the three sign-off corners: tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). Typical is tt. Each figure is marked by its source:

- E: the macro with its drawn and extracted ladder, the rest on its schematic netlists with estimated wire loads, in the CI run of `.ci/run` on a fresh clone at commit 4c06400 (2026-12-22, `signoff run signoff/hogpass.toml`, whose values equal those of the same command at commit 492bbc7). This is the build in which only the ladder was drawn, and the [README](../README.md) gives the figures with every leaf cell drawn.
- M: the Verilog-A model, characterised and compared with the transistors in one session at each corner by the model testbench of the same run.
- E (100 samples): the same netlists in 100 mismatch samples at tt, from `make mismatch` started at commit 5e842e1 (see [the mismatch record](mismatch.md)).
- R: the long records, `make records` at commit ae41519 at tt (see [the records](records.md)). These are model curves with transistor points from the same run.

All filter figures are at the codes that the trim chose at that corner, which were fc 17, 20, 15 and q 10, 12, 14 at tt, ss_cold and ff_hot.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| cutoff (-3 dB from the DC gain) | trimmed codes | 245.7 | 246.4 | 253.7 | MHz | E |
| cutoff over temperature and supply | codes trimmed at 27 C and 1.80, 1.71 or 1.89 V, then 0 to 85 C and vdd 1.71 to 1.89 V | 243.4 | | 255.7 | MHz | E |
| cutoff drift from the 27 C trim | as above | | 1.23 | 2.23 | % | E |
| cutoff range by fc code | trimmed q code, fc 0 to 31, tt | 136.8 | | 408.8 | MHz | R (transistors) |
| cutoff step per fc code | trimmed q code, tt | 3.20 | 3.56 | 3.82 | % | R (model) |
| DC gain | codes trimmed at that corner, input CM at vcm | -0.55 | -0.01 | +0.22 | dB | E |
| passband peaking above DC gain | up to 0.8 fc | | 0.00 | 0.00 | dB | E |
| output noise, differential | 100 kHz to 500 MHz | 330 | 360 | 403 | uVrms | E |
| HD3 | 150 mVpp at 50 MHz, worst of input CM at vcm and vcm +- 50 mV | -41.3 | -40.4 | -38.2 | dBc | E |
| HD3 | as above, input CM at vcm | | -43.0 | | dBc |R (transistors) |
| HD3 | 300 mVpp at 50 MHz, input CM at vcm | | -31.4 | | dBc |R (transistors) |
| HD3 | 150 mVpp at 100 MHz, input CM at vcm | | -43.7 | | dBc |R (transistors) |
| rejection of a 1 GHz tone against a 50 MHz tone | equal input levels, from enable | 39.3 | 40.1 | 40.1 | dB | E |
| supply power | trimmed codes, tt | | 4.17 | | mW | E |
| power-down current | en low | 0.0006 | 0.0044 | 0.60 | uA | E |
| wake-up time | en rising to vf and vq within 5 mV and output CM within 20 mV, worst of lowest, highest and trimmed codes | 0.90 | 0.90 | 1.24 | us | E |
| vf regulator phase margin | four code pairings | 65.5 | 65.5 | 79.3 | deg | E |
| vq regulator phase margin | four code pairings | 74.4 | 77.2 | 77.3 | deg | E |
| integrator common-mode gain | worst over q codes | 0.63 | 0.68 | 0.71 | | E |
| model cutoff against transistors | trimmed codes | -1.58 | -0.87 | +0.46 | % | M |
| model DC gain against transistors | trimmed codes | | 0.05 | 0.12 | dB | M |
| model output noise against transistors | tt | | -0.2 | | % | R |

The wake-up row gives the smallest, the tt and the largest of the three corners' worst cases. The DC gain falls below -1 dB with the input common mode 50 mV below vcm at tt and at ff_hot, and at ff_hot after a single trim at 27 C.

### Under mismatch

Every sign-off run trims ten fixed-seed mismatch samples at each corner, and 100 samples at tt were run outside CI (`make mismatch`, see [the mismatch record](mismatch.md)). Every sample met every row. The 100 samples were run before the bias resistor took its n diffusion share and before the ladder's straps, so they describe the earlier design. The ten samples of the sign-off run above, on the present design, read a cutoff of 244.8 to 252.7 MHz and a DC gain of -0.24 to +0.37 dB at tt. The spread at tt over the 100 samples, at each sample's own trimmed codes, is:

| Parameter | Mean | Standard deviation | Min | Max | Unit | Source |
|---|---|---|---|---|---|---|
| cutoff | 250.0 | 2.9 | 245.3 | 254.8 | MHz | E (100 samples) |
| DC gain | +0.086 | 0.288 | -0.605 | +0.972 | dB | E (100 samples) |
| peaking | 0.000 | 0.000 | 0.000 | 0.001 | dB | E (100 samples) |
| fc code | 15.9 | 1.1 | 13 | 19 | | E (100 samples) |
| q code | 10.3 | 1.0 | 8 | 13 | | E (100 samples) |
| highest cutoff, fc code 31 | 429.7 | 13.9 | 398.3 | 467.4 | MHz | E (100 samples) |
| power | 4.22 | 0.07 | 4.06 | 4.40 | mW | E (100 samples) |

The DC gain is the figure closest to its limit under mismatch, because no code trims it. One sample in 100 read +0.97 dB against the +1 dB bound. The 400 MHz reach holds at the typical corner (429.6 MHz) but not in every sample, since one sample reached only 398.3 MHz. The ten-sample spreads at ss_cold and ff_hot are in [the corners note](corners.md).

## Typical curves

![Trimmed response at the three corners against the LC prototype](response.png)

The response at the three corners, at their trimmed codes, against the ideal LC prototype at 250 MHz (E, `make plots`).

![Cutoff against fc code](tuning.png)

The tuning curve at tt and the trimmed q code (R). Crosses are the transistor points that the trim visited, plus both ends of the window.

![Q tuning](q_tuning.png)

The response at every fourth q code at the trimmed fc code, and the largest deviation from the prototype up to the cutoff against q code (R).

![Output noise density](noise.png)

Differential output noise density at the trimmed codes at tt, referred to the driver (R). The model and transistor curves lie on each other.

![HD3 against amplitude and tone](hd3.png)

Third harmonic at the output against input amplitude at 50 MHz and against tone frequency at 150 mVpp (R). The model's curves have the transistors' slope, 12 dB for each doubling of amplitude and nearly flat with frequency, but read 6.7 to 7.5 dB lower at the three transistor points, so use the transistor points. [The model note](model.md) gives the reasons.

![Wake-up](wake.png)

vf, vq and the output common mode after en rises at tt (E, `make doc/wake.png`).

![The drawn ladder](ladder_layout.png)

The drawn ladder, 86.5 by 249.3 um, with its metal 5 straps (`make doc/ladder_layout.png`).

## Trimming

The cutoff is trimmed once per chip, near 27 C and at any supply within the range. The cutoff string and every bias mirror make the cutoff nearly independent of vdd, and the n diffusion share of the bias resistor holds it within 2.3 % from 0 to 85 C (see Supply and temperature below). The procedure that the testbenches use, and that a production test can copy, is:

1. With q at code 16, find the fc code whose cutoff is nearest 250 MHz by bisection, then check its neighbours.
2. At that fc code, measure the deviation from the Butterworth prototype up to the cutoff at every fourth q code and walk down from each dip to the code of least deviation.
3. Repeat both searches at the other's choice until neither moves. Where they hand the codes back and forth, keep the pair whose cutoff is nearest 250 MHz.

Each step of the cutoff string is 3.5 % of the resistance above it, so each fc code moves the cutoff by 3.20 to 3.82 % at tt (R) and by up to 4.3 % at ss_cold ([the cutoff supply note](supply.md)), and the nearest code is within about 2 % of 250 MHz. The trimmed codes sat at least 8 codes from either end of the fc window and 9 from either end of the q window in every mismatch sample of the sign-off run.

### Cutoff code table

Cutoff at every fourth fc code and at the codes that the trim simulated, at the trimmed q code 10 at tt (R). The model reads 0.4 to 1.4 % below the transistors over the whole window. [The records](records.md) give every code. At the other corners the window moves with the process, and the trim chose fc codes 20 (ss_cold) and 15 (ff_hot).

| fc code | vf (V) | model (MHz) | transistors (MHz) |
|---|---|---|---|
| 0 | 1.014 | 136.2 | 136.8 |
| 4 | 1.045 | 154.8 | |
| 8 | 1.080 | 177.3 | |
| 12 | 1.120 | 204.0 | |
| 15 | 1.155 | 227.3 | 229.0 |
| 16 | 1.167 | 235.7 | 237.8 |
| 17 | 1.180 | 244.3 | 246.4 |
| 18 | 1.193 | 253.5 | 255.7 |
| 19 | 1.206 | 262.8 | 265.4 |
| 23 | 1.266 | 303.8 | 307.1 |
| 27 | 1.335 | 350.4 | |
| 31 | 1.415 | 403.0 | 408.8 |

### Q code

A higher q code raises vq, strengthens the negative-resistance inverters and lowers the node losses. The DC gain rises with it and the response departs from the Butterworth shape, while a lower code rounds the knee. At tt, at fc code 17, the largest deviation from the prototype up to the cutoff is 0.26 dB at q code 0, 0.03 dB at the trimmed code 10, 0.94 dB at code 20 and 4.99 dB at code 31 on transistors (R). The model follows within 0.07 dB at every simulated code. The trim chose q codes 10, 12 and 14 at tt, ss_cold and ff_hot.

## Power-down and wake-up

With en low, the bias cell and both regulators are off, so the ladder and the buffer have no supply, and vcm falls to 0 V. The supply current is then 0.6 uA at most (ff_hot, leakage of the lvt devices) and a few nA at tt. On en rising, the bias cell starts through its start-up circuit, the regulators slew vf and vq to the coded levels, and the output common mode follows. vf and vq are within 5 mV and the output common mode within 20 mV of their final values after at most 1.24 us (ss_cold), including the driver's common-mode servo.

## Supply and temperature

The cutoff string hangs from vf, the string's sink and every bias mirror are cascoded, and the regulator's second stage references its first stage to vdd, so no device that sets vf's overdrive has vdd across it. From 1.71 to 1.89 V the cutoff moves by 0.4 to 0.5 % at fixed codes.

A chip is trimmed once, near 27 C. The overdrive that a code sets follows the bias current, which the beta multiplier ties to the thermal voltage, and 39 % of the bias resistor is n diffusion, whose temperature coefficient takes most of that rise out. With the codes trimmed at 27 C and the corner's supply, then held at 0, 27 and 85 C and 1.71, 1.80 and 1.89 V, the cutoff reads (E, drift testbench):

| Process and passives (trim supply) | 0 C | 27 C | 85 C | largest drift from the trim |
|---|---|---|---|---|
| tt (1.80 V) | 243.4 to 244.6 MHz | 245.9 to 246.9 MHz | 247.5 to 248.2 MHz | 1.23 % |
| ss, R and C high (1.71 V) | 245.7 to 247.0 MHz | 250.1 to 251.3 MHz | 255.0 to 255.7 MHz | 2.21 % |
| ff, R and C low (1.89 V) | 252.2 to 253.3 MHz | 252.1 to 253.0 MHz | 247.4 to 248.2 MHz | 2.23 % |

Each range spans the three supplies. With half a code step of trim error (about 1.8 %) added, a chip trimmed at 27 C stays inside 250 MHz +- 5 %. See [the cutoff supply note](supply.md) for the testbench and [the bias note](bias.md) for the design.

## Behavioural model

A Verilog-A model of gain, cutoff, noise and HD3, compiled with OpenVAF, is described in [the model note](model.md). Its cutoff agrees with the transistors within 1.6 % at every corner and within 1.4 % over the whole fc window at tt, its DC gain within 0.12 dB, its deviation from the prototype within 0.07 dB over the q window, and its output noise within 0.2 % at tt. Its HD3 reads about 7 dB low and is not a design figure.

## Not characterised

- Every leaf cell is drawn and extracted, but the top level is not drawn, so the wiring between the cells carries estimated loads and the assembled macro's area is not known.
- Temperature is covered at the corners' ends (0 C at ss, 85 C at ff, 27 C at tt), at the four crossings, and for the cutoff alone at 0, 27 and 85 C after a 27 C trim. Other figures are not swept over temperature, and the drift is simulated on the nominal circuit without mismatch.
- HD3 is simulated at 150 mVpp and 50 MHz on transistors at each corner, and at two more points at tt. The amplitude and frequency curves come from the model, whose HD3 reads low.
- Input common mode is checked at vcm and 50 mV either side for HD3, and 50 mV below vcm for the DC gain.
- Noise is from `.noise` on transistors and includes no supply or substrate noise from outside the macro. Noise on vf and vq reaches the differential output only through mismatch, and `.noise` runs on the nominal circuit.
- Mismatch is ten samples per corner in CI and 100 at tt outside CI. No sample missed a row, and the spread at ss_cold and ff_hot rests on ten samples only.
- Power-supply rejection, input impedance, output impedance, settling from large steps and the response to a code change while enabled are not characterised.
- Ageing, ESD and latch-up are outside this macro, which has no pads.
