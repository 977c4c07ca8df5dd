# Regulator

The regulator makes one inverter supply of the filter from vdd. Two instances are used: one makes Vf, the supply of every transconductor inverter, and one makes Vq, the supply of the c inverters. Both are the same cell, so it is sized for the union of their ranges (output 0.55 to 1.55 V, load from its own floor load up to 5 mA).

The error amplifier is a two-stage Miller amplifier. An nfet_01v8_lvt pair with an lvt PMOS mirror drives an lvt PMOS common-source stage, whose drain is the gate of a pfet_01v8 pass device and is pulled down by a sink of six bias copies. A Miller capacitor with a nulling resistor spans the second stage. The output carries a floor load of seven bias copies and a damped decoupling branch (a poly resistor in series with MIM capacitance). A small second input pair with a built-in offset boosts the slew rate during wake-up and is off near balance. Every bias current comes from copies of the shared bias diode (nfet_01v8 W=4 L=2 nf=2) on a local bias node that en disconnects and grounds.

The second stage holds n1, the first stage's output, one lvt Vsg below vdd, just as the mirror holds its diode node dio. Both nodes therefore move with vdd together, and the systematic offset does not depend on the supply. The earlier NMOS second stage behind a level-shifting follower held n1 at a fixed level above vss while dio followed vdd, which moved the offset by about 5 mV over the supply range.

The amplifier compares ref and fb directly. Divided copies were not used because ref may carry no DC load, and a follower that could buffer ref before a divider cannot pass 1.55 V from a 1.71 V supply. For Vq, fb is the output itself and ref is a tap of the Q string. For Vf, fb is a tap of the cutoff string, which hangs from the output, and ref sits on the threshold replica (see the cutoff supply note).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground |
| en | input | enable, active high, CMOS levels |
| nbias | input | gate voltage of the shared bias diode, 10 to 20 uA per copy |
| ref | input | reference, gate load only |
| fb | input | inverting input of the error amplifier, gate load only |
| out | output | regulated supply, the loop holds fb at ref |

While enabled, the cell draws fifteen copies of the bias current besides the load: the tail, the boost tail, six in the second stage and seven in the floor load.

## Sizes

| Device | Size (W/L in um) | Reason |
|---|---|---|
| M1, M2 (input pair) | nfet_01v8_lvt 32/0.5, nf=8 | weak inversion for the lowest Vgs at a low ref. A wider pair couples fb into n1 through Cgd near 300 MHz and costs gain margin. |
| M3, M4 (mirror) | pfet_01v8_lvt 40/1, nf=4 | L=1 for output resistance, wide enough that Vsg stays near 0.64 V at ss_cold so M1 stays saturated with ref at 1.55 V |
| MT, MAT | bias copy 4/2, nf=2 | one copy each for the tail and the boost pair |
| M6 (second stage) | pfet_01v8_lvt 240/0.5, nf=24 | W/L 12 times the mirror's for six bias copies, so n1 sits near dio (73 mV apart at ss_cold, 91 mV at ff_hot) |
| M7 (second-stage sink) | six copies, 24/2, nf=12 | about 80 uA at tt keeps the pg pole above the crossover |
| MA1, MA2, MAD, MAM (slew boost) | nfet_01v8 2/0.5 against nfet_01v8_lvt 20/0.5; pfet_01v8 4/0.5 into 16/0.5 | about 0.2 V of built-in offset, so up to 60 uA flows into n1 while fb is far below ref and about 0.17 uA at balance (1 mV of input offset) |
| RC, CC1 to CC4 | res_high_po 1.41/5.3 (1.5 kohm); 4 x cap_mim_m3_1 30x30 (7.3 pF) | dominant pole and a zero above the crossover |
| MP (pass) | pfet_01v8 400/0.2, nf=80 | 5 mA at 0.16 V of dropout with pg at 0.3 V, ss_cold (6.6 mA capability). L=0.2 because at L=0.15 the off device leaks 2.6 uA per 100 um at ff_hot with out clamped to ground. |
| MF (floor load) | seven copies, 28/2, nf=14 | 105 uA at 15 uA of bias, always on while en is high |
| RZ, CD1 to CD30 | res_high_po 1.41/8.5 (2.24 kohm); 30 x cap_mim_m3_1 30x30 (55 pF) | above 1.3 MHz the output sees 2.24 kohm instead of the high impedance of the pass device and copies, so the output pole stays above the crossover at floor load |
| clamps | 1/0.15 and 2/0.15 | pg, dio, ad to vdd; n1, out, nbl to vss |

While en is low the pass gate is held at vdd, the mirror is held off at vdd, n1 is held at vss, out is held at vss, and nbl is cut from nbias and grounded. No gate floats. A low n1 turns M6 fully on, which holds pg at vdd and the pass device off, so n1 is released from ground. Nothing moves until the first stage has its bias and drives n1 up, and the slew-boost pair then charges the Miller capacitor quickly.

## Results

The loops testbench breaks each loop at the regulator output of the whole macro, with a voltage and a current injection, at the four pairs of lowest and highest codes. The phase margins below are from the schematic netlists with the extracted ladder, from `signoff sim signoff/hogpass.toml loops startup wake powerdown --corner tt,ss_cold,ff_hot --samples 0 -j 2`, with the crossover frequency after each.

| Loop, codes (fc, q) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vf, 0 and 0 | 83.4 deg, 5.1 MHz | 86.5 deg, 3.8 MHz | 86.7 deg, 7.1 MHz |
| vf, 31 and 31 | 69.8 deg, 4.5 MHz | 81.2 deg, 1.7 MHz | 69.2 deg, 6.5 MHz |
| vf, 31 and 0 | 72.6 deg, 4.4 MHz | 83.1 deg, 1.6 MHz | 72.0 deg, 6.3 MHz |
| vf, 0 and 31 | 81.0 deg, 5.1 MHz | 84.3 deg, 3.8 MHz | 84.4 deg, 7.1 MHz |
| vq, 0 and 0 | 79.8 deg, 5.1 MHz | 80.5 deg, 4.1 MHz | 82.8 deg, 6.5 MHz |
| vq, 31 and 31 | 88.0 deg, 5.7 MHz | 89.4 deg, 3.7 MHz | 87.7 deg, 8.3 MHz |
| vq, 31 and 0 | 79.4 deg, 5.6 MHz | 80.4 deg, 4.4 MHz | 81.8 deg, 7.1 MHz |
| vq, 0 and 31 | 84.6 deg, 4.9 MHz | 85.2 deg, 3.6 MHz | 86.2 deg, 6.9 MHz |

The same run reads a wake-up time (wake_us, the worst of the lowest, highest and trimmed codes) of 0.87 us at tt, 1.26 us at ss_cold and 0.79 us at ff_hot, and a supply current with en low (ipd_ua) of 0.004, 0.0006 and 0.60 uA.

The input error of the cutoff regulator (fb less ref) is -0.98, -1.25 and -0.71 mV at tt, ss_cold and ff_hot at the trimmed codes and 1.71 V, and it moves by at most 0.11 mV from 1.71 to 1.89 V (supply testbench, which has since grown into the drift testbench, see the cutoff supply note; the drift testbench read -1.18 to -1.42 mV at fc code 23 and 1.71 V over 0 to 85 C in the CI run at commit 4c06400). At fc code 25, three above the highest code in use, and 1.71 V at ss_cold, vf is 1.46 V and the error is -1.27 mV, so the pass device still regulates there.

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
| Offset moved by 4.8 mV from 1.71 to 1.89 V at ss_cold, about 1.5 % of cutoff (macro operating-point sweep, scratch) | n1 was held at a fixed level above vss by the follower and the NMOS second stage, while dio followed vdd | PMOS second stage with a sink, so n1 follows vdd as dio does. The follower and the PMOS load mirror of the second stage are gone. |

## Limitations

The input range is short at the low end. The tail leaves saturation below about 0.74 to 0.81 V, so the stated range of 0.55 to 1.55 V with the tail saturated is met only from about 0.81 V up. Vq reaches the low end only at ff_hot, where thresholds are low, and the loop keeps its phase margin and DC accuracy there while its wake-up slows. A direct NMOS pair cannot do better from an nbias-copy tail. Covering 0.55 V with a saturated tail would need a complementary input stage. The cutoff regulator's ref sits at least 0.88 V at ff_hot, where its tail keeps 0.13 V of saturation margin.

Mismatch, noise and load steps were not simulated for this block alone. All figures are from the schematic with the kit's junction areas.
