# Bias

The bias cell (`cells/bias.sch`) is a beta multiplier that sets one current, I_b, for both regulators, the threshold replica and the cutoff string. M1 and M2 are long nfet_01v8 devices with a width ratio K = 4, and R1 (res_high_po) degenerates M2. The PMOS mirror M3 and M4 closes the loop, and M4 is itself the pbias diode, so every PMOS consumer copies the device that carries the core current. M5 copies M4 into M6, the nbias diode. While it runs, the cell draws 3 I_b from vdd.

Every device whose drain would otherwise follow vdd is cascoded, so that I_b does not. M3C and M5C cascode the PMOS copies, and M2C cascodes M2, whose drain would sit one Vsg below vdd. The cascodes are biased from the loop's own current. RP drops about 0.2 V from pbias to pcas, the gate of the PMOS cascodes, and RN lifts ncas, the gate of M2C, about 0.2 V above the core gate. M4 has no cascode, because as a diode its drain does not move with vdd. The PMOS devices are pfet_01v8_lvt at W/L 30, so that vdd - pbias is only about 0.68 V at ss_cold and 1.71 V, which leaves each cascoded copy at least 0.13 V inside saturation there.

To bias a consumer, copy M6 (nfet_01v8, W=4 L=2 nf=2, source at vss) on nbias, or copy M4 with its cascode on pbias and pcas (pfet_01v8_lvt W=60 L=2 nf=12 under W=60 L=0.5 nf=12). Never scale the copy with m.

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
| M2C | nfet_01v8_lvt W=32 L=1 nf=8 | holds M2's drain about 0.19 V above its source at ss_cold, whatever vdd |
| R1 | res_high_po W=1.41 L=16.2 | about 4 kohm, sets I_b and drops 51 mV at tt |
| M3, M4, M5 | pfet_01v8_lvt W=60 L=2 nf=12 | M4 is the pbias device, M3 and M5 are its copies |
| M3C, M5C | pfet_01v8_lvt W=60 L=0.5 nf=12 | short and wide for a low Vsg, so the copy below keeps its drain voltage |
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

The figures below are on the schematic, from `signoff sim signoff/hogpass.toml loops startup wake powerdown --corner tt,ss_cold,ff_hot --samples 0 -j 2`, and each is named as the bench prints it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_b, mean of all copies (ibias_ua) | 12.57 uA | 9.71 uA | 18.09 uA |
| nbias copy (inbias_ua) | 12.82 uA | 9.91 uA | 18.42 uA |
| pbias copy (ipbias_ua) | 12.31 uA | 9.50 uA | 17.76 uA |
| slow ramp over enable edge (ibias_ratio) | 1.000 | 1.000 | 1.000 |
| supply at which the ramp instance reaches half its current (ramp_half_v) | 0.94 V | 0.98 V | 0.76 V |
| enable edge to within 1 % for good (bias_wake_ns) | 371 ns | 410 ns | 358 ns |
| cell supply current while running (icell_ua) | 37.2 uA | 28.9 uA | 53.3 uA |
| start-up pull-up current while running (istartup_na) | 33 nA | 5 nA | 133 nA |
| injector current while running (iinjector_pa) | 0.12 pA | 0.007 pA | 6.2 pA |
| power-down supply current, 110 to 145 us (ioff_na) | 0.16 nA | 0.014 nA | 40 nA |
| voltage across R1 (degen_mv) | 50.8 mV | 44.7 mV | 63.4 mV |

The lvt PMOS devices leak more with en low than the standard ones of the first cell, 40 nA at ff_hot, which the powerdown bench includes. The bias now settles in 0.36 to 0.41 us, slower than the 137 to 171 ns of the uncascoded cell, because the cascode resistors charge the large lvt gates. The wake testbench includes this time.

## Supply dependence

I_b moves by 0.36 % at tt, 0.44 % at ss_cold and 0.27 % at ff_hot from 1.71 to 1.89 V (operating-point sweep of the macro at its trimmed codes, scratch deck, not kept in the project). The uncascoded cell moved by 2.7 % at ss_cold in the same sweep, and the string feed copy by 3.8 %, which made the cutoff follow vdd (see the cutoff supply note).

## Nominal current and tracking

I_b is about 12.6 uA at tt. A core that gives 15 uA at tt cannot stay under 20 uA at ff_hot. R1 is 15 % low there and 85 C adds about 15 %, so ff_hot reads at least 1.36 times tt even in weak inversion, while ss_cold reads about 0.77 times tt.

The moderate-inversion core also changes how I_b follows R1. The drop across R1 moves from 0.88 (ss_cold) to 1.25 (ff_hot) of its tt value, close to the ratio of the thermal voltages. A strong-inversion core would have held I_b R1 near 1/(mu R1) instead. The cutoff code window absorbs the difference.

## Design issues found and fixed

| Failure | Cause | Fix |
|---|---|---|
| With M1 as the W/L 2 nbias device and 15 uA at tt, I_b read 22.6 uA at ff_hot and 11.4 uA at ss_cold (operating-point sweep of the bare core, scratch) | In strong inversion I_b goes as 1/(mu R1^2), so the res corner counts twice and the mobility adds its temperature dependence | M1 and M2 widened to W/L 16 and separated from the nbias device, nominal lowered to about 14 uA |
| After the en edge, the first start-up left I_b near zero for 1.7 us at tt and 9 us at ss_cold (scratch transient) | A diode-connected nfet from pbias to the core gate can pull pbias only to one threshold above the core gate, where M4 stays in subthreshold | Sensed injector M13, which pulls pbias towards vss until the core is up |
| With the detector on nbias, I_b took about 0.3 us at tt and 0.65 us at ss_cold to settle (scratch transient) | nbias rises within nanoseconds of the kick, long before the large core gate has charged, so the injector let go too early | Detector moved to the core gate (M11) |
| With M13 removed, ibias_ratio read 1.78 at tt, 1.33 at ss_cold and 24000 at ff_hot, where the ramp instance started by leakage alone (scratch copies of the deck) | A ratio of two leakage currents can land inside 0.9 to 1.1 by chance | The bench voids its run with an error when either instance delivers under 1 uA a copy |
| I_b rose 2.7 % from 1.71 to 1.89 V at ss_cold (macro operating-point sweep, scratch) | M2 and the PMOS copies had vdd across them, with no cascode | Cascodes M2C, M3C and M5C, biased through RN and RP, and lvt PMOS devices for headroom |
| A cascode on the M4 diode itself left it 0.1 V across at ff_hot, below its saturation voltage (scratch operating point) | With lvt devices at 85 C, Vsg of M4 is only 0.44 V, too little for two stacked devices | M4 stands alone as the diode, and RP sets pcas for the copies only |
