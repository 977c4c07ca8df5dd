# Regulator

The regulator makes one inverter supply of the filter from vdd. Two instances are used: one makes Vf, the supply of every transconductor inverter, and one makes Vq, the supply of the c inverters. Both are the same cell, so it is sized for the union of their ranges (output 0.55 to 1.55 V, load from its own floor load up to 5 mA).

The error amplifier is a two-stage Miller amplifier. An nfet_01v8_lvt pair with an lvt PMOS mirror drives, through an lvt source follower, an NMOS common-source stage whose drain is the gate of a pfet_01v8 pass device. A Miller capacitor with a nulling resistor spans the second stage. The output carries a floor load of seven bias copies and a damped decoupling branch (a poly resistor in series with MIM capacitance). A small second input pair with a built-in offset boosts the slew rate during wake-up and is off near balance. Every bias current comes from copies of the shared bias diode (nfet_01v8 W=4 L=2 nf=2) on a local bias node that en disconnects and grounds.

The amplifier compares ref and fb directly. Divided copies were not used because ref may carry no DC load, and a follower that could buffer ref before a divider cannot pass 1.55 V from a 1.71 V supply. The cost is the low end of the input range (see Limitations).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground |
| en | input | enable, active high, CMOS levels |
| nbias | input | gate voltage of the shared bias diode, 10 to 20 uA per copy |
| ref | input | reference, a string tap of 20 to 60 kohm, gate load only |
| fb | input | inverting input of the error amplifier, wired to out at the top level |
| out | output | regulated supply, out = ref |

The nbias pin presents 0.75 pF of gate capacitance per instance at every corner (quiescent.sp). The regulator draws 326 uA from vdd at floor load and 15 uA of bias (quiescent.sp), of which 105 uA is the floor load.

## Sizes

| Device | Size (W/L in um) | Reason |
|---|---|---|
| M1, M2 (input pair) | nfet_01v8_lvt 32/0.5, nf=8 | weak inversion for the lowest Vgs at a low ref. A wider pair couples fb into n1 through Cgd near 300 MHz and costs gain margin. |
| M3, M4 (mirror) | pfet_01v8_lvt 40/1, nf=4 | L=1 for output resistance, wide enough that Vsg stays near 0.64 V at ss_cold so M1 stays saturated with ref at 1.55 V |
| MT, MAT, MSB | bias copy 4/2, nf=2 | 15 uA each for the tail, the boost pair and the follower |
| MSF (follower) | nfet_01v8_lvt 16/0.5, nf=4 | holds n1 at 1.24 to 1.43 V over the corners, near the mirror's diode voltage (1.07 to 1.57 V, op_v1.sp), while M6 keeps its source at vss and can pull pg to 0.02 V |
| M6 (second stage) | nfet_01v8 30/0.5, nf=6 | 90 uA, set by M7 |
| M8B, M8, M7 | six copies 24/2; pfet_01v8 24/1, nf=4 | 90 uA keeps the pg pole above the crossover with 10 uA of bias |
| MA1, MA2, MAD, MAM (slew boost) | nfet_01v8 2/0.5 against nfet_01v8_lvt 20/0.5; pfet_01v8 4/0.5 into 16/0.5 | about 0.2 V of built-in offset, so up to 60 uA flows into n1 while fb is far below ref and about 0.17 uA at balance (1 mV of input offset) |
| RC, CC1 to CC4 | res_high_po 1.41/5.3 (1.5 kohm); 4 x cap_mim_m3_1 30x30 (7.3 pF) | dominant pole and a zero above the crossover |
| MP (pass) | pfet_01v8 400/0.2, nf=80 | 5 mA at 0.16 V of dropout with pg at 0.3 V, ss_cold (6.6 mA capability). L=0.2 because at L=0.15 the off device leaks 2.6 uA per 100 um at ff_hot with out clamped to ground. |
| MF (floor load) | seven copies, 28/2, nf=14 | 105 uA at 15 uA of bias, always on while en is high |
| RZ, CD1 to CD30 | res_high_po 1.41/8.5 (2.24 kohm); 30 x cap_mim_m3_1 30x30 (55 pF) | above 1.3 MHz the output sees 2.24 kohm instead of the high impedance of the pass device and copies, so the output pole stays above the crossover at floor load |
| clamps | 1/0.15 and 2/0.15 | pg, dio, ad, pb to vdd; n1, n1s, out, nbl to vss |

While en is low the pass gate is held at vdd, the mirror and the second-stage bias are held off at vdd, n1 and n1s are held at vss so M6 is off, out is held at vss, and nbl is cut from nbias and grounded. No gate floats. n1 is released from ground rather than from vdd, so M6 stays off until the bias has arrived and the first stage drives n1 up. The slew-boost pair then charges the Miller capacitor quickly.

## Loop gain

You break the loop between out and fb. The benches use a 1 GH inductor from out to fb and a 1 F capacitor from fb to the AC source, and take T = -v(out)/v(fb). ref comes from an ideal source through 40 kohm, and nbias from a diode-connected nfet_01v8 W=4 L=2 nf=2 fed by an ideal 10, 15 or 20 uA. The load is a resistor from out to vss of value Vout/I, with I = 0 (floor load alone), 0.3, 1.5 and 5 mA, in parallel with 2 pF. The phase margin is 180 deg plus the phase of T where |T| falls through 1. A margin above 90 deg means that the nulling zero brings the phase above -90 deg at the crossover.

The decks and drivers named in this note are scratch benches of the schematic netlist, run outside the project and not kept in it. The macro-level loop gain is the loops testbench, which breaks each loop at the regulator output instead. All figures below come from the schematic netlist (deck loop.sp, driver loop_matrix.py, results loop_matrix_2p.txt), 144 cases: three corners, three bias currents, output 0.55, 0.9, 1.2 and 1.55 V, four loads.

| Corner (15 uA) | 0.55 V floor | 0.55 V 1.5 mA | 0.9 V floor | 0.9 V 5 mA | 1.55 V floor | 1.55 V 1.5 mA | 1.55 V 5 mA |
|---|---|---|---|---|---|---|---|
| tt | 74 deg, 6.4 MHz | 93 deg, 9.3 MHz | 72 deg, 10.8 MHz | 93 deg, 15.7 MHz | 73 deg, 11.5 MHz | 88 deg, 24.2 MHz | 92 deg, 7.8 MHz |
| ss_cold | 84 deg, 5.3 MHz | 101 deg, 7.0 MHz | 82 deg, 12.4 MHz | 105 deg, 16.1 MHz | 83 deg, 12.8 MHz | 101 deg, 13.3 MHz | 92 deg, 2.5 MHz |
| ff_hot | 66 deg, 6.3 MHz | 83 deg, 10.3 MHz | 64 deg, 8.6 MHz | 80 deg, 14.3 MHz | 64 deg, 9.1 MHz | 71 deg, 21.5 MHz | 81 deg, 12.9 MHz |

Over the whole matrix the worst phase margin is 56.4 deg (ff_hot, 10 uA, 0.55 V, floor load alone, crossover 3.7 MHz) and the worst gain margin is 11.9 dB (ss_cold, 20 uA, 0.9 V, 5 mA). The DC loop gain is at least 64 dB (ss_cold, 1.55 V, 5 mA) and 93 to 99 dB at floor load.

The load capacitance matters. With 5 pF instead of 2 pF the worst phase margin falls to 47.3 deg (ff_hot, 10 uA, 1.55 V, 0.3 mA, loop_matrix_5p.txt). With 0.5 pF the worst gain margin falls to 8.6 dB (ss_cold, 20 uA, 0.9 V, 1.5 mA, loop_matrix_0p5.txt). A load of shorted unit inverters (nfet_01v8_lvt 1/0.15 with pfet_01v8_lvt 4/0.35) sized to draw 1.5 or 5 mA is gentler than the resistor, because its incremental conductance is about four times I/V. Its worst phase margin is 73.9 deg (ff_hot, 10 uA, 1.55 V, 1.5 mA, loop_inv_matrix.txt). The resistor is therefore the load to use for the macro's loop bench.

## Wake-up, dropout and power-down

The wake-up bench (wake.sp, driver wake_matrix.py) raises en at 2 us with a 1 ns edge, with ref settled, out loaded by Vout/I and 2 pF, and fb tied to out. The settling time runs from the en edge to the last exit from 5 mV around the final value (the mean over 5.5 to 6 us).

| Output, load (15 uA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.9 V, 5 mA | 406 ns | 622 ns | 334 ns |
| 1.2 V, 5 mA | 324 ns | 505 ns | 299 ns |
| 1.55 V, 5 mA | 340 ns | 476 ns | 325 ns |
| 0.9 V, 1.5 mA | 426 ns | 620 ns | 350 ns |
| 1.55 V, 1.5 mA | 402 ns | 547 ns | 353 ns |
| 0.55 V, 1.5 mA | 2051 ns | not settled by 4 us | 1083 ns |

For outputs of 0.9 V and above, the worst case over 10 to 20 uA is 712 ns (ss_cold, 10 uA, 0.9 V, wake_matrix.txt) and the largest overshoot is 39 mV (ff_hot, 10 uA, 1.55 V, 1.5 mA). When the bias current ramps from zero over 300 ns starting at the en edge, as it does when the bias block wakes with the regulators, the worst settling time is 854 ns and the overshoot stays below 40 mV (wake_matrix_ramp300n.txt). At 0.55 V the boost pair is off and the starved tail limits the slew rate (see Limitations).

At ss_cold and 5 mA the output holds within 5 mV of its regulated value down to 77 to 84 mV across the pass device, for bias currents of 10 to 20 uA (dropout.sp, dropout_ss_cold.txt). At 1.55 V and vdd = 1.71 V, pg sits at 0.41 V and the error is 1.4 to 2.0 mV larger than at 1.2 V.

With en low the supply current, averaged from 5 to 10 us of a transient, is 53 nA at ff_hot and 1.89 V, 50 nA at ff_hot and 1.71 V, 0.27 nA at tt and 0.04 nA at ss_cold (powerdown.sp, powerdown.txt). It does not change whether nbias is held up or not. Almost all of it is the subthreshold leakage of the pass device into the output clamp.

## Input range and offset

The mirror and both input devices stay at least 0.12 V inside saturation up to 1.55 V at every corner, the tightest being M1 at ss_cold (range.sp, range.txt). The tail copy stays 50 mV inside saturation only above 0.78 V at tt, 0.81 V at ss_cold and 0.74 V at ff_hot. Below that the tail current falls (to 8.7, 6.5 and 11.0 uA at 0.55 V), the loop still regulates with the phase margins above, and the wake-up slows.

The output sits below or above ref by a systematic offset that is constant over load and code within a corner. It is -2.2 to 2.2 mV at tt, -11.2 to -5.4 mV at ss_cold and 7.6 to 12.8 mV at ff_hot (loop_matrix_2p.txt). It comes from the difference between n1, set by the follower and M6, and the mirror's diode voltage, which follows vdd. The trim of the codes absorbs it. Load regulation from floor load to 5 mA is at most 0.2 mV.

## Problems found and fixed

| Problem | Cause | Fix |
|---|---|---|
| Phase margin of 2 to 7 deg at floor load (loop_v1.sp with reg_v1.spice, 1.8 pF behind 1.5 kohm) | the floor copies and the pass device leave the output at a high impedance, and the zero of the small decoupling branch (59 MHz) sat above the crossover | 55 pF behind 2.24 kohm puts that zero at 1.3 MHz |
| 7.7 uA in power-down at ff_hot (pd_dbg.sp with reg_v3.spice, pass 300/0.15) | the L=0.15 pass device leaks through DIBL with 1.89 V across it | L=0.2 and W=400, 53 nA |
| Output overshoot to 1.79 V on wake-up at ff_hot (wake_v1.sp with reg_v3.spice, n1 released from vdd) | n1 released high turned M6 fully on before the second-stage load had bias, so pg went to ground | n1 and n1s released from vss, so nothing moves until the first stage is biased |
| Wake-up of 1.2 to 1.3 us at ss_cold after that fix (wake_v1.sp with reg_v6.spice) | the first stage must recharge the Miller capacitor by 2.6 V with 15 uA | slew-boost pair adding 60 uA into n1 while fb is far below ref, 712 ns worst |
| Regulation lost at ss_cold with 1.5 mA and more (grid.py with reg_v5.spice, diode under M6) | a diode under M6 kept pg above 0.7 V, too high to drive the pass device | follower from n1 into M6, whose source stays at vss |
| Phase margin of 43 deg at ff_hot with 10 uA of bias (grid_v7.txt) | the crossover at floor load fell near the zero of the decoupling branch and the pg pole moved down | second stage from 60 to 90 uA, RZ from 1.5 to 2.24 kohm |
| Gain margin of 7 to 9 dB at ss_cold with 20 uA (matrix.py with reg_v7.spice) | fb couples into n1 through the Cgd of a wide pair and lifts the loop gain near 300 MHz | pair narrowed from 80 to 32 um, M6 from 40 to 30 um |
| Systematic offset of -20 to +15 mV (op_v1.sp with reg_v1.spice) | n1 far from the mirror's diode voltage with a first-stage gain near 20 | mirror L=1, follower and M6 sized to centre n1, now -11 to +13 mV |

## Limitations

The input range is short at the low end. The tail leaves saturation below 0.74 to 0.81 V, so the stated range of 0.55 to 1.55 V with the tail saturated is met only from about 0.81 V up. At 0.55 V the loop keeps its phase margin and DC accuracy, but wake-up takes 1.08 us at ff_hot, 2.05 us at tt and 4.4 us at ss_cold (ss_cold, 10 uA, 1.5 mA, 20 us run of wake.sp). Vq reaches 0.55 V only at ff_hot, where thresholds are low. A direct NMOS pair cannot do better from an nbias-copy tail. Covering 0.55 V with a saturated tail would need a complementary input stage.

The systematic offset of up to 12.8 mV is listed above. Mismatch, supply rejection, noise, load steps and estimated wire loads were not simulated for this block. All figures are from the schematic with the kit's junction areas.
