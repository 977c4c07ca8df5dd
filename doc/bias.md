# Bias

The bias cell (`cells/bias.sch`) is a beta multiplier that sets one current, I_b, for both regulators and both resistor strings. M1 and M2 are long nfet_01v8 devices with a width ratio K = 4, and R1 (res_high_po) degenerates M2. The PMOS mirror M3 and M4 closes the loop. M4 is itself the pbias diode, so every PMOS consumer copies the device that carries the core current. M5 copies M4 into M6, the nbias diode. While it runs, the cell draws 3 I_b from vdd.

To bias a consumer, copy M6 (nfet_01v8, W=4 L=2 nf=2, source at vss) on nbias or M4 (pfet_01v8, W=8 L=2 nf=4, source at vdd) on pbias, or repeat that device. Never scale the copy with m.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground |
| en | input | enable, active high, CMOS levels |
| nbias | output | gate and drain of M6, held at vss while en is low |
| pbias | output | gate and drain of M4, held at vdd while en is low |

## Sizes

| Device | Size | Reason |
|---|---|---|
| M1 | nfet_01v8 W=32 L=2 nf=8 | W/L of 16 holds the core in moderate inversion, so the corner spread fits 10 to 20 uA |
| M2 | nfet_01v8 W=128 L=2 nf=32 | K = 4 against M1 |
| R1 | res_high_po W=1.41 L=16.2 | about 4 kohm, sets I_b and drops 54 mV at tt |
| M3, M4, M5 | pfet_01v8 W=8 L=2 nf=4 | M4 is the pbias device, M3 and M5 are its copies |
| M6 | nfet_01v8 W=4 L=2 nf=2 | the nbias device |
| M7, M8 | pfet W=1, nfet W=0.5, both L=0.5 | en inverter, with L 0.5 to keep leakage low while en is low |
| M9 | pfet_01v8 W=0.42 L=0.5 | cuts the start-up pull-up while en is low |
| M10 | pfet_01v8 W=0.42 L=8 | weak pull-up of the kick node, gated by nbias so that it sits near threshold while the bias runs |
| M11 | nfet_01v8 W=2 L=2 | 1/16 copy of M1, outruns M10 once the core gate is up |
| M12 | nfet_01v8 W=0.42 L=0.5 | holds the kick node low while en is low |
| M13 | nfet_01v8 W=1 L=0.5 | injector, pulls pbias down while the kick node is high |
| M14, M15, M16 | W=1 L=0.5 | power-down clamps of pbias, the core gate and nbias |

## Start-up and power-down

M10 and M11 form a detector on the core gate. While the core carries no current, M10 pulls the kick node high and M13 pulls pbias towards vss. M3 then charges the core gate, M11 pulls the kick node down and M13 turns off. Once the bias runs, M10 has nbias on its gate and carries at most about 130 nA, and M13 carries picoamperes. The injector stays armed, so it acts again if the loop ever falls back to zero current.

With en low, the inverter turns on M14, M15 and M16. They pull pbias to vdd and nbias and the core gate to vss. M12 holds the kick node low while M9 cuts the pull-up. No gate is left floating, and only leakage flows.

## Results

The startup bench (`benches/startup.sp`) holds two instances. The first sees its supply ramp from 0 V to vdd in 100 us, with en tied to that supply. The second is powered from the start and sees an en edge (2 ns, through 100 ohm) at 150 us. Each instance drives four copies of M6 and four of M4, whose drains sit at the opposite rail through 0 V sensing sources, and 100 fF of estimated routing on each output. The bench voids its run when either instance delivers under 1 uA a copy.

The figures below are on the schematic, from `signoff sim signoff/hogpass.toml startup --corner tt,ss_cold,ff_hot --out build/signoff/bias -j 2`. The log of each corner is `build/signoff/bias/spec/startup/CORNER/run.log`, and each figure is named as the bench prints it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_b, mean of all copies (ibias_ua) | 13.81 uA | 11.06 uA | 18.91 uA |
| nbias copy (inbias_ua) | 14.06 uA | 11.27 uA | 19.22 uA |
| pbias copy (ipbias_ua) | 13.55 uA | 10.85 uA | 18.60 uA |
| slow ramp over enable edge (ibias_ratio) | 1.000 | 1.000 | 1.000 |
| supply at which the ramp instance reaches half its current (ramp_half_v) | 1.26 V | 1.28 V | 1.23 V |
| enable edge to within 1 % for good (bias_wake_ns) | 160 ns | 171 ns | 137 ns |
| cell supply current while running (icell_ua) | 40.5 uA | 32.4 uA | 55.6 uA |
| start-up pull-up current while running (istartup_na) | 28 nA | 5 nA | 127 nA |
| injector current while running (iinjector_pa) | 0.10 pA | 0.006 pA | 5.3 pA |
| power-down supply current, 110 to 145 us (ioff_na) | 0.027 nA | 0.015 nA | 0.46 nA |
| voltage across R1 (degen_mv) | 54.1 mV | 48.4 mV | 65.9 mV |
| pbias, nbias, core gate (pbias_v, nbias_v, core_v) | 0.49, 0.80, 0.63 V | 0.39, 0.80, 0.65 V | 0.60, 0.81, 0.60 V |

The wake time fits inside the 0.4 us that the wake-up budget gives the bias and the strings. The power-down current is an average over a transient, taken before the first enable edge. A scratch copy of the same deck that enables at 150 us and disables at 200 us reads the same current after the disable (0.027, 0.016 and 0.46 nA).

The bench was also run at crossings of the corners, each in its own `--out` folder under `build/signoff/`.

| Run | ibias_ua | ibias_ratio | bias_wake_ns | ioff_na |
|---|---|---|---|---|
| ff_hot at 1.71 V (`bias_ff_hot_1v71`) | 18.46 | 1.000 | 147 | 0.44 |
| ss_cold at 1.89 V (`bias_ss_cold_1v89`) | 11.40 | 1.000 | 158 | 0.022 |
| ff_hot at 0 C (`bias_ff_hot_0c`) | 15.48 | 1.000 | 137 | 0.023 |
| ss_cold at 85 C (`bias_ss_cold_85c`) | 13.61 | 1.000 | 180 | 0.24 |

Scratch copies of the signoff deck, with the model header swapped, covered the passive corners against the transistors (ff with res high and ss with res low, at both supplies and both temperatures). Other copies used ramps of 10 us and 1 ms. Every case started with a ratio of 1.000. The mean current ranged from 10.87 uA (ff, res high, 0 C, 1.71 V) to 19.29 uA (ss, res low, 85 C, 1.89 V), and the nbias copy from 11.09 to 19.57 uA.

With mismatch (tt, eight seeds, scratch copies of the deck), I_b of one instance ranged from 12.9 to 14.4 uA. The two instances then differed by up to 7.3 % (ibias_ratio from 0.927 to 1.018). A mismatch run of the startup row would therefore measure matching as well as start-up.

## Nominal current and tracking

I_b is 13.8 uA at tt, below the 15 uA that was planned. A core that gives 15 uA at tt cannot stay under 20 uA at ff_hot. R1 is 15 % low there and 85 C adds about 15 %, so ff_hot reads at least 1.36 times tt even in weak inversion, while ss_cold reads about 0.80 times tt. The nominal was set so that both corners keep some margin.

The moderate-inversion core also changes how I_b follows R1. The drop across R1 moves from 0.89 (ss_cold) to 1.22 (ff_hot) of its tt value, close to the ratio of the thermal voltages. A strong-inversion core would have held I_b R1 near 1/(mu R1) instead. The cutoff code window must absorb the difference.

## Design issues found and fixed

| Failure | Cause | Fix |
|---|---|---|
| With M1 as the W/L 2 nbias device and 15 uA at tt, I_b read 22.6 uA at ff_hot and 11.4 uA at ss_cold (operating-point sweep of the bare core, scratch) | In strong inversion I_b goes as 1/(mu R1^2), so the res corner counts twice and the mobility adds its temperature dependence | M1 and M2 widened to W/L 16 and separated from the nbias device, nominal lowered to about 14 uA |
| After the en edge, the first start-up left I_b near zero for 1.7 us at tt and 9 us at ss_cold (scratch transient) | A diode-connected nfet from pbias to the core gate can pull pbias only to one threshold above the core gate, where M4 stays in subthreshold | Sensed injector M13, which pulls pbias towards vss until the core is up |
| With the detector on nbias, I_b took about 0.3 us at tt and 0.65 us at ss_cold to settle (scratch transient) | nbias rises within nanoseconds of the kick, long before the large core gate has charged, so the injector let go too early | Detector moved to the core gate (M11), which settles I_b in 130 to 180 ns |
| With M13 removed, ibias_ratio read 1.78 at tt, 1.33 at ss_cold and 24000 at ff_hot, where the ramp instance started by leakage alone (scratch copies of the deck) | A ratio of two leakage currents can land inside 0.9 to 1.1 by chance | The bench voids its run with an error when either instance delivers under 1 uA a copy |
