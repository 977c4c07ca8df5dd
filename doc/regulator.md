# Regulator

The regulator makes one inverter supply of the filter from vdd. Two instances are used: one makes Vf, the supply of every transconductor inverter, and one makes Vq, the supply of the c inverters. Both are the same cell, so it is sized for the union of their ranges (output 0.55 to 1.55 V, load from its own floor load up to 5 mA).

The error amplifier is a two-stage Miller amplifier. An nfet_01v8_lvt pair with an lvt PMOS mirror drives an lvt PMOS common-source stage, whose drain is the gate of a pfet_01v8 pass device and is pulled down by a sink of six bias copies. A Miller capacitor with a nulling resistor spans the second stage. The output carries a floor load of seven bias copies and a damped decoupling branch (a poly resistor in series with thin-oxide and MIM capacitance). A small second input pair with a built-in offset boosts the slew rate during wake-up and is off near balance. Every bias current comes from copies of the shared bias diode (nfet_01v8 W=4 L=2 nf=2) on a local bias node that en disconnects and grounds.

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
| RC, CC1 to CC6 | res_high_po 1.41/5.3 (1.5 kohm); 6 x cap_mim_m3_1 19.5x30.6 (7.27 pF) | dominant pole and a zero above the crossover |
| MP (pass) | pfet_01v8 400/0.2, nf=40 | 5 mA at 0.16 V of dropout with pg at 0.3 V, ss_cold (6.6 mA capability). L=0.2 because at L=0.15 the off device leaks 2.6 uA per 100 um at ff_hot with out clamped to ground. |
| MF (floor load) | seven copies, 28/2, nf=14 | 105 uA at 15 uA of bias, always on while en is high |
| RZ | res_high_po 1.41/8.5 (2.24 kohm) | above about 1.7 MHz the output sees 2.24 kohm instead of the high impedance of the pass device and copies, so the output pole stays above the crossover at floor load |
| CM1 to CM9, CD1 to CD3 | 9 x nfet_01v8_lvt 31.2/20 (gate on outz, the rest on vss); 3 x cap_mim_m3_1 19.5x30.6 (3.6 pF, top plate on vss) | the decoupling behind RZ, 40 to 47 pF over the output range and corners (see below) |
| clamps | 1/0.15 and 2/0.15 | pg, dio, ad to vdd; n1, out, nbl to vss |

While en is low the pass gate is held at vdd, the mirror is held off at vdd, n1 is held at vss, out is held at vss, and nbl is cut from nbias and grounded. No gate floats. A low n1 turns M6 fully on, which holds pg at vdd and the pass device off, so n1 is released from ground. Nothing moves until the first stage has its bias and drives n1 up, and the slew-boost pair then charges the Miller capacitor quickly.

## Decoupling capacitance

The decoupling branch holds thin-oxide capacitance under MIM. Each of the nine MIM units of the cell (19.5 by 30.6 um) sits inside the channel of one nfet_01v8_lvt 31.2/20, whose gate is outz and whose source, drain and body are vss. The KLayout deck refuses any edge of diffusion, tap, poly, li or metal 1 under a MIM plate (capm.10), so each plate must lie wholly inside one gate, and the kit's models stop at L = 20.2 um, which sets the unit's width. The six lower units are the Miller capacitor and the three upper units add 3.6 pF of MIM to the decoupling.

An nfet with its gate on the output stays inverted while the output is above its threshold, so its capacitance falls only near the low end of the output range. One capacitor of the cell (ngspice, the kit's models, AC at 1 MHz) reads:

| Output | tt, 27 C | ss, 0 C | ff, 85 C |
|---|---|---|---|
| 0.55 V | 4.21 pF | 4.03 pF | 4.38 pF |
| 0.8 V | 4.60 pF | 4.45 pF | 4.75 pF |
| 1.0 V | 4.72 pF | 4.56 pF | 4.87 pF |
| 1.55 V | 4.85 pF | 4.69 pF | 5.02 pF |

The decoupling is therefore 40 pF (ss, 0.55 V) to 49 pF (ff, 1.55 V) instead of 55 pF, and the zero of the branch moves from 1.3 MHz to 1.5 to 1.8 MHz. Every simulation below uses the models themselves, so the phase margins include this voltage dependence.

The compensation was tried in the macro's loops testbench with the regulator's schematic before it was drawn (scratch copies of `signoff/hogpass.toml`, other cells on their schematics then). Each figure is the worst of the four code pairings.

| Decoupling | vf loop (tt, ss_cold, ff_hot) | vq loop (tt, ss_cold, ff_hot) | Outcome |
|---|---|---|---|
| 55 pF of MIM, 7.3 pF Miller as 4 MIM units of 30 by 30 um (former design) | 69.8, 81.2, 69.2 deg | 79.4, 80.4, 81.8 deg | about 33,000 um2 of MIM |
| 6 nfet_01v8_lvt 31/31 (45 pF) under 4 Miller and 2 decoupling MIM units of 30 by 30 um | not simulated | not simulated | no model beyond L = 20.2 um |
| 6 nfet_01v8_lvt 31.2/20 under the 6 Miller units (28 pF) | 66.3, 79.8, 67.4 deg | 70.0, 65.7, 70.8 deg | met, with less margin on vq |
| 9 nfet_01v8_lvt 31.2/20 and 3 MIM units (40 to 49 pF) | 66.6, 79.8, 67.7 deg | 75.6, 71.8, 76.3 deg | drawn |

The damping resistor sets the load above the branch's zero, so the capacitance matters mainly through that zero, and halving it costs only a few degrees.

## Layout

The cell is drawn by `layout/regulator.tcl` from the kit's device generators. It is 115.67 by 103.27 um (11,945 um2, the area_um2 figure of `signoff run signoff/hogpass_blocks.toml --only lvs`, against 12,000 um2). The devices stand in rows at the left, the capacitor array of three columns and three rows at the right, and a column of metal 3 lines between them carries every net from the rows' metal 2 rails to the array and to the ports, which are labelled on those lines.

| Row, from the bottom | Devices | Placement |
|---|---|---|
| input pair | M1, M2 as four units of 8/0.5 each; MA2, MA1 | the pair common-centroid (A B B A A B B A) |
| copies | MT, MAT, M7 (8 of its 12 fingers) | |
| floor | M7 (4 fingers), MF (7 fingers) | |
| switches | MF (7 fingers), the enable and clamp switches, RC, RZ | |
| mirror | M3, M4 as four units of 10/1 each; MAD, MAM, the pfet clamps | the mirror interdigitated (A B A B B A B A) |
| second stage | M6 as two units of nf=12 | |
| pass device | MP as two finger arrays of 20 fingers of 10 um | sources and drains strapped on metal 2 over the fingers, gates from both ends |

In the array, the gates of each row of capacitors are strapped on metal 2 in the channel between rows, the sources and drains on metal 1 between the columns, and substrate taps run beside every source and drain and across every channel. The Miller bottom plate (pgc) is one metal 3 frame around the six lower units and their top plates (n1) meet on metal 4 in the channel between them. The decoupling units' bottom plates (outz) drop to the upper gate strap, and their top plates rise to vss at the top of the cell.

## Results

The loops testbench breaks each loop at the regulator output of the whole macro, with a voltage and a current injection, at the four pairs of lowest and highest codes. The phase margins below are from the extracted regulator (capacitance only) in the macro, from `signoff sim build/work/regulator/macro.toml loops powerdown --corner tt,ss_cold,ff_hot -j 2` at commit 2bf5401, where `macro.toml` is `signoff/hogpass.toml` with the regulator's layout added, with the crossover frequency after each.

| Loop, codes (fc, q) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vf, 0 and 0 | 75.8 deg, 4.9 MHz | 81.7 deg, 3.8 MHz | 83.8 deg, 6.4 MHz |
| vf, 31 and 31 | 57.9 deg, 4.2 MHz | 74.8 deg, 1.9 MHz | 60.0 deg, 5.7 MHz |
| vf, 31 and 0 | 62.0 deg, 4.1 MHz | 78.2 deg, 1.6 MHz | 64.1 deg, 5.6 MHz |
| vf, 0 and 31 | 72.3 deg, 4.7 MHz | 78.2 deg, 3.7 MHz | 80.5 deg, 6.2 MHz |
| vq, 0 and 0 | 77.9 deg, 5.0 MHz | 69.7 deg, 3.7 MHz | 78.4 deg, 5.2 MHz |
| vq, 31 and 31 | 84.6 deg, 5.1 MHz | 87.9 deg, 3.5 MHz | 83.7 deg, 6.8 MHz |
| vq, 31 and 0 | 72.4 deg, 6.3 MHz | 67.7 deg, 4.8 MHz | 74.5 deg, 6.8 MHz |
| vq, 0 and 31 | 80.9 deg, 4.3 MHz | 82.7 deg, 3.3 MHz | 83.2 deg, 5.7 MHz |

With the regulator on its schematic in the same configuration (`signoff sim signoff/hogpass.toml loops --corner tt`), the worst margins at tt are 57.9 and 72.3 deg, so the regulator's own wiring moves them by less than 0.1 deg. They fell from the scratch runs in the decoupling section because the strings, tap trees and other cells are now simulated from their extractions.

The same run reads a supply current with en low (ipd_ua) of 0.0047, 0.00087 and 0.595 uA at tt, ss_cold and ff_hot.

The wake testbench on the same configuration (`signoff sim build/work/regulator/macro.toml wake --corner tt,ss_cold,ff_hot -j 2`, same commit) reads a wake-up time (wake_us, the worst of the lowest, highest and trimmed codes) of 0.89 us at tt, 1.25 us at ss_cold and 1.03 us at ff_hot. The former design, with the other cells on their schematics, read 0.87, 1.26 and 0.79 us.

The block testbench (`benches/blocks/regulator.sp`) holds the regulator alone, tied as the Q regulator (fb on out), with ref through 10 kohm of the kit's poly and 15 uA of bias into a copy of the bias diode. The loop is broken at the output as in the loops testbench and measured at ref 0.9 and 1.4 V, each at floor load (nothing added) and at 5 mA drawn by a 1 : 40 mirror of nfet_01v8. From `signoff sim signoff/hogpass_blocks.toml regulator --corner tt,ss_cold,ff_hot -j 2` on the extraction at commit 2bf5401:

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| ref 0.9 V, floor load | 88.2 deg, 11.6 MHz | 100.4 deg, 15.0 MHz | 75.8 deg, 8.4 MHz |
| ref 0.9 V, 5 mA | 58.4 deg, 74.5 MHz | 51.6 deg, 99.6 MHz | 60.8 deg, 45.1 MHz |
| ref 1.4 V, floor load | 89.5 deg, 12.5 MHz | 101.9 deg, 16.4 MHz | 77.1 deg, 8.9 MHz |
| ref 1.4 V, 5 mA | 78.1 deg, 55.5 MHz | 96.3 deg, 49.2 MHz | 69.8 deg, 37.4 MHz |

Without the ladder's capacitance on the output, the crossover at 5 mA lies far higher than in the macro, and the block testbench's worst case (phase_margin_deg, 51.6 deg at ss_cold) is set there.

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
| No capacitor extracted from the drawn MIM units, and LVS reading n1 shorted to pgc (signoff extract, first drawing) | metal 3 drawn over a MIM plate replaces the plate, and metal 4 drawn across a unit joins its top plate to the bottom plate's own metal 4 strip at its side | the plates joined by metal 3 frames around the units and by metal 4 reaching the top plates from the channels |
| LU.2 in Magic's full rules: n diffusion of the capacitors up to 16 um from a substrate tap (signoff run --only drc) | the 31.2 um wide capacitors had taps only in the channels above and below | substrate taps beside every source and drain, columns 0.2 um farther apart |
| Offset moved by 4.8 mV from 1.71 to 1.89 V at ss_cold, about 1.5 % of cutoff (macro operating-point sweep, scratch) | n1 was held at a fixed level above vss by the follower and the NMOS second stage, while dio followed vdd | PMOS second stage with a sink, so n1 follows vdd as dio does. The follower and the PMOS load mirror of the second stage are gone. |

## Limitations

The input range is short at the low end. The tail leaves saturation below about 0.74 to 0.81 V, so the stated range of 0.55 to 1.55 V with the tail saturated is met only from about 0.81 V up. Vq reaches the low end only at ff_hot, where thresholds are low, and the loop keeps its phase margin and DC accuracy there while its wake-up slows. A direct NMOS pair cannot do better from an nbias-copy tail. Covering 0.55 V with a saturated tail would need a complementary input stage. The cutoff regulator's ref sits at least 0.88 V at ff_hot, where its tail keeps 0.13 V of saturation margin.

Mismatch, noise and load steps were not simulated for this block alone. The figures in the results are from the extracted cell, those of the input error and of the problems above from the schematic with the kit's junction areas.
