# Bias

The bias cell (`cells/bias.sch`) is a beta multiplier that sets one current, I_b, for both regulators, the threshold replica and the cutoff string. M1 and M2 are long nfet_01v8 devices with a width ratio K = 4, and R1 (res_high_po) in series with R1B (res_generic_nd) degenerates M2. The PMOS mirror M3 and M4 closes the loop, and M4 is itself the pbias diode, so every PMOS consumer copies the device that carries the core current. M5 copies M4 into M6, the nbias diode. While it runs, the cell draws 3 I_b from vdd.

Every device whose drain would otherwise follow vdd is cascoded, so that I_b does not. M3C and M5C cascode the PMOS copies, and M2C cascodes M2, whose drain would sit one Vsg below vdd. The cascodes are biased from the loop's own current. RP drops about 0.2 V from pbias to pcas, the gate of the PMOS cascodes, and RN lifts ncas, the gate of M2C, about 0.2 V above the core gate. M4 has no cascode, because as a diode its drain does not move with vdd. The PMOS devices are pfet_01v8_lvt at W/L 30, so that vdd - pbias is only about 0.68 V at ss_cold and 1.71 V, which leaves each cascoded copy at least 0.13 V inside saturation there.

To bias a consumer, copy M6 (nfet_01v8, W=4 L=2 nf=2, source at vss) on nbias, or copy M4 with its cascode on pbias and pcas (pfet_01v8_lvt W=60 L=2 nf=12 under W=120 L=1 nf=24). Never scale the copy with m.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground |
| en | input | enable, active high, CMOS levels |
| nbias | output | gate and drain of M6, held at vss while en is low |
| pbias | output | gate and drain of M4, held at vdd while en is low |
| pcas | output | gate of the PMOS cascodes, about 0.2 V below pbias, at vdd while en is low |

## Sizes

| Device | Size | Reason |
|---|---|---|
| M1 | nfet_01v8 W=32 L=2 nf=8 | W/L of 16 holds the core in moderate inversion, so the corner spread fits 10 to 20 uA |
| M2 | nfet_01v8 W=128 L=2 nf=32 | K = 4 against M1 |
| M2C | nfet_01v8_lvt W=64 L=2 nf=16 | holds M2's drain about 0.2 V above its source at ss_cold, whatever vdd |
| R1, R1S | res_high_po W=1.41 L=4.09 each, in series | about 2.45 kohm of the 4 kohm that sets I_b (50 mV at tt), as the drawn unit segments |
| R1B | res_generic_nd W=1 L=13.27 | about 1.57 kohm, 39 % of the bias resistor, for the cutoff's temperature coefficient |
| M3, M4, M5 | pfet_01v8_lvt W=60 L=2 nf=12 | M4 is the pbias device, M3 and M5 are its copies |
| M3C, M5C | pfet_01v8_lvt W=120 L=1 nf=24 | wide for a low Vsg, so the copy below keeps its drain voltage, and at L 1 so that vdd does not move their threshold |
| RN, RP | res_high_po W=0.69 L=30.7 | about 15 kohm each, 0.2 V at tt |
| M6 | nfet_01v8 W=4 L=2 nf=2 | the nbias device |
| M7, M8 | pfet W=1, nfet W=0.5, both L=0.5 | en inverter, with L 0.5 to keep leakage low while en is low |
| M9 | pfet_01v8 W=0.42 L=0.5 | cuts the start-up pull-up while en is low |
| M10 | pfet_01v8 W=0.42 L=8 | weak pull-up of the kick node, gated by nbias so that it sits near threshold while the bias runs |
| M11 | nfet_01v8 W=2 L=2 | 1/16 copy of M1, outruns M10 once the core gate is up |
| M12 | nfet_01v8 W=0.42 L=0.5 | holds the kick node low while en is low |
| M13 | nfet_01v8 W=1 L=0.5 | injector, pulls pbias down while the kick node is high |
| M14, M15, M16 | W=1 L=0.5 | power-down clamps of pbias, the core gate and nbias |

The copies run with about 0.26 V across them at ss_cold while M4 has 0.67 V, so each PMOS copy carries about 5 % less than M4 there. The difference is fixed at a corner and the trim absorbs it.

## Start-up and power-down

M10 and M11 form a detector on the core gate. While the core carries no current, M10 pulls the kick node high and M13 pulls pbias towards vss. pcas follows through RP, M3 and M3C charge the core gate through RN, M11 pulls the kick node down and M13 turns off. Once the bias runs, M10 has nbias on its gate and carries at most about 130 nA, and M13 carries picoamperes. The injector stays armed, so it acts again if the loop ever falls back to zero current.

With en low, the inverter turns on M14, M15 and M16. They pull pbias to vdd and nbias and the core gate to vss. pcas follows pbias through RP and ncas follows the core gate through RN. M12 holds the kick node low while M9 cuts the pull-up. No gate is left floating, and only leakage flows.

## Results

The startup bench (`benches/startup.sp`) holds two instances. The first sees its supply ramp from 0 V to vdd in 100 us, with en tied to that supply. The second is powered from the start and sees an en edge (2 ns, through 100 ohm) at 150 us. Each instance drives four copies of M6 and four cascoded copies of M4, whose drains sit at the opposite rail through 0 V sensing sources, and 100 fF of estimated routing on each output. The bench voids its run when either instance delivers under 1 uA a copy.

The figures below are on the schematic, from `signoff sim signoff/hogpass.toml wake startup noise hd3 function cmgain --corner tt,ss_cold,ff_hot --samples 0 -j 3` at commit 24fd068, and each is named as the bench prints it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_b, mean of all copies (ibias_ua) | 12.14 uA | 9.82 uA | 16.30 uA |
| nbias copy (inbias_ua) | 12.40 uA | 10.03 uA | 16.62 uA |
| pbias copy (ipbias_ua) | 11.88 uA | 9.62 uA | 15.98 uA |
| slow ramp over enable edge (ibias_ratio) | 1.000 | 1.000 | 1.000 |
| supply at which the ramp instance reaches half its current (ramp_half_v) | 1.01 V | 1.06 V | 0.75 V |
| enable edge to within 1 % for good (bias_wake_ns) | 583 ns | 664 ns | 564 ns |
| cell supply current while running (icell_ua) | 36.2 uA | 29.4 uA | 48.3 uA |
| start-up pull-up current while running (istartup_na) | 34 nA | 5 nA | 147 nA |
| injector current while running (iinjector_pa) | 0.12 pA | 0.007 pA | 6.5 pA |
| power-down supply current, 110 to 145 us (ioff_na) | 0.15 nA | 0.014 nA | 36 nA |
| voltage across R1 and R1B (degen_mv) | 50.0 mV | 44.4 mV | 61.6 mV |

The lvt PMOS devices leak more with en low than the standard ones of the first cell, 36 nA at ff_hot, which the powerdown bench includes. The bias settles in 0.56 to 0.66 us, slower than the 137 to 171 ns of the uncascoded cell, because the cascode resistors charge the large lvt gates, and the cascodes at L 1 added about 0.2 us. The wake testbench includes this time.

## Supply dependence

With the cascodes at L 0.5 (M3C, M5C) and L 1 (M2C), I_b moved by 0.36 % at tt, 0.44 % at ss_cold and 0.27 % at ff_hot from 1.71 to 1.89 V (operating-point sweep of the macro at its trimmed codes, scratch deck, not kept in the project). The short lvt cascodes let their drain voltage move their threshold, so M2's drain rose by 2.5 mV and the copy ratio M3 / M4 by 0.17 % over the supply range. At L 1 and L 2 the cutoff moves by 0.40 % at ss over the supply range at 27 C, against 0.64 % before (drift testbench). The uncascoded cell moved by 2.7 % at ss_cold, and the string feed copy by 3.8 %, which made the cutoff follow vdd (see the cutoff supply note).

## Nominal current and tracking

I_b is about 12.1 uA at tt. A core that gives 15 uA at tt cannot stay under 20 uA at ff_hot. With R_bias all in res_high_po, R was 15 % low there and 85 C added about 15 %, so ff_hot read at least 1.36 times tt even in weak inversion. Since R1B raises R_bias's coefficient, ff_hot reads 1.34 times tt and ss_cold 0.81 times.

The moderate-inversion core also changes how I_b follows R1. The drop across R1 and R1B moves from 0.89 (ss_cold) to 1.23 (ff_hot) of its tt value, close to the ratio of the thermal voltages. A strong-inversion core would have held I_b R1 near 1/(mu R1) instead. The cutoff code window absorbs the difference.

## Temperature

A code sets the inverters' overdrive I_b R_fc, and the beta multiplier holds I_b R_bias near a fixed multiple of the thermal voltage. With R_bias and the strings all in res_high_po, the overdrive at a code rose by about a fifth from 27 to 85 C, faster than the inverters' mobility falls. After a trim at 27 C the cutoff at tt then moved by -2.2 % at 0 C and +2.6 % at 85 C, and at ss with R and C high by -2.7 % and +4.5 % (drift testbench at commit 9b2aa32, 1.80 V).

R1B moves part of R_bias into n diffusion, whose temperature coefficient in the kit (+1.42e-3/C) exceeds that of res_high_po (+0.51e-3/C) by 0.91e-3/C. The strings stay res_high_po, so a share x of n diffusion lowers the overdrive's rise by about x times 0.91e-3 per kelvin. At fixed codes, d ln fc / d ln R_bias reads -1.72 at tt, -1.77 at ss and -1.65 at ff (R1's body scaled by 4 % in one ngspice session at 27 C). A share of 39 % therefore takes about 0.06 %/C out of the cutoff's slope.

The slope before the change differed by corner (about 0.06 %/C at tt, 0.09 %/C at ss and 0.02 %/C at ff over 0 to 85 C), and it is steeper below 27 C than above at every corner. No single share cancels all three. The share is set where ss at 85 C and ff at 85 C sit equally far from the trim, and the cascodes were lengthened to take 0.1 to 0.25 % of supply dependence out of the cutoff, which both extremes needed. The attempts are recorded in the design failures note.

n diffusion has a corner spread of its own (10 % against about 14 % for res_high_po), so R_bias no longer tracks the strings exactly. The trimmed fc code moves by up to one code at the corners.

## Layout

The cell is drawn by `layout/bias.tcl` (`make layout-bias`) from the kit's device generators, in two tiles of device rows and a resistor block above them. Every net runs on a metal 2 rail beside its devices and joins a metal 3 column at the left edge, where the ports are labelled.

| Group | Placement |
|---|---|
| M1, M2 | one row of 4-finger devices, M1's two among M2's eight in the order B B A B B B B A B B, so both share one centroid, with a dummy at each end |
| M3, M4, M5 | 2-finger devices interdigitated as (M3 M4 M5 M5 M4 M3) three times, dummies at the ends |
| M3C, M5C | 4-finger devices interdigitated as (M3C M5C M5C M3C) three times, dummies at the ends |
| M2C | four 4-finger devices between dummies, beside M6 and the start-up and clamp devices |
| RN, RP | side by side in one res_high_po array with a dummy at each side |
| R1, R1S | two res_high_po unit segments in series, with a dummy at each side |
| R1B | three res_generic_nd unit segments of 4.425 um in series, with a dummy at each side and a substrate tap beside them |

Dummy devices have their gates on the well or substrate tap and all else on the supply, and dummy resistors have both heads on vss, so that LVS drops them. The PMOS mirrors and cascodes sit in one nwell, and the standard pfet devices of the start-up circuit in a second one, apart from the lvt implant.

R1 is drawn as two segments so that its matching follows R1B's. Each res_high_po device carries one head of about 220 ohm at W=1.41, so two segments of 4.705 um would read about 280 ohm, or 7 % of the bias resistor, high. Each segment is therefore 4.09 um long, which sums to the single 9.41 um device within the model's nonlinear terms, and the schematic has the same two segments, R1 and R1S, so that LVS matches.

## Block row

The block's own testbench (`benches/blocks/bias.sp`) is the startup bench on one cell, run on the extraction with `signoff sim signoff/hogpass_blocks.toml bias --corner tt,ss_cold,ff_hot`. It compares the mean copy current after the enable edge with the design value of each corner (the `ibias_design` parameter of that corner, the schematic's value in the results above).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| I_b against its design value (ibias_error_pct) | 0.10 % | 0.90 % | 0.69 % | at most 10 % |
| slow ramp over enable edge (ibias_ratio) | 1.000 | 1.000 | 1.000 | 0.9 to 1.1 |
| I_b, mean of all copies (ibias_ua) | 12.13 uA | 9.91 uA | 16.19 uA | |
| enable edge to within 1 % for good (bias_wake_ns) | 709 ns | 789 ns | 654 ns | |

The extracted cell settles about 0.1 us later after the enable edge than the schematic, because the wiring adds to the large gates that the cascode resistors charge.

## Design issues found and fixed

| Failure | Cause | Fix |
|---|---|---|
| With M1 as the W/L 2 nbias device and 15 uA at tt, I_b read 22.6 uA at ff_hot and 11.4 uA at ss_cold (operating-point sweep of the bare core, scratch) | In strong inversion I_b goes as 1/(mu R1^2), so the res corner counts twice and the mobility adds its temperature dependence | M1 and M2 widened to W/L 16 and separated from the nbias device, nominal lowered to about 14 uA |
| After the en edge, the first start-up left I_b near zero for 1.7 us at tt and 9 us at ss_cold (scratch transient) | A diode-connected nfet from pbias to the core gate can pull pbias only to one threshold above the core gate, where M4 stays in subthreshold | Sensed injector M13, which pulls pbias towards vss until the core is up |
| With the detector on nbias, I_b took about 0.3 us at tt and 0.65 us at ss_cold to settle (scratch transient) | nbias rises within nanoseconds of the kick, long before the large core gate has charged, so the injector let go too early | Detector moved to the core gate (M11) |
| With M13 removed, ibias_ratio read 1.78 at tt, 1.33 at ss_cold and 24000 at ff_hot, where the ramp instance started by leakage alone (scratch copies of the deck) | A ratio of two leakage currents can land inside 0.9 to 1.1 by chance | The bench voids its run with an error when either instance delivers under 1 uA a copy |
| I_b rose 2.7 % from 1.71 to 1.89 V at ss_cold (macro operating-point sweep, scratch) | M2 and the PMOS copies had vdd across them, with no cascode | Cascodes M2C, M3C and M5C, biased through RN and RP, and lvt PMOS devices for headroom |
| The first drawing of R1B failed Magic's latch-up rule LU.2, with n diffusion more than 15 um from a substrate tap (`signoff run signoff/hogpass_blocks.toml --only drc`) | The resistor block stands above the device rows, whose substrate taps are at their feet | A substrate tap strip beside the R1B segments, tied to the vss rail |
| A cascode on the M4 diode itself left it 0.1 V across at ff_hot, below its saturation voltage (scratch operating point) | With lvt devices at 85 C, Vsg of M4 is only 0.44 V, too little for two stacked devices | M4 stands alone as the diode, and RP sets pcas for the copies only |
