# Cutoff supply

vf, the supply of every transconductor inverter, sets the filter's cutoff. It is made by the bias cell, the threshold replica (`cells/reference.sch`), the cutoff string (`cells/vf_string.sch`), its tap tree (`cells/tap_tree.sch`) and the cutoff regulator. The code pins fc[4:0] choose how far vf stands above the threshold replica, in steps of constant ratio. No device that sets this distance has vdd across it, so a chip trimmed at one supply keeps its cutoff over 1.71 to 1.89 V.

## Design

The threshold replica is a diode-connected pfet_01v8_lvt over a diode-connected nfet_01v8_lvt at the unit inverter's lengths. Its node vt sits near Vtn + |Vtp|, at 0.91 V at tt, 1.09 V at ss_cold and 0.67 V at ff_hot. The string cell feeds the replica with a cascoded copy of the bias current I_b (MF under MFC) through R_lift, so the regulator's reference vf_ref stands I_b R_lift above vt.

The string hangs from vf. Its top tap t0 is vf itself, 31 resistors lead down to t31, and a sink MS (a copy of the nbias diode) draws I_b from t31 to vss. The tap tree passes tap t_fc to the regulator's fb input (vf_sense), and the regulator drives vf until that tap equals vf_ref. The result is

vf = vt + I_b (R_lift + R_fc)

where R_fc is the string's resistance from t0 down to t_fc. Because I_b follows 1/R1 of the bias cell and every resistor is res_high_po, the overdrive I_b R depends on neither the resistor corner nor the thresholds, and the cutoff follows 1/(R C).

Each step of the string is 3.5 % of the resistance above it (R_lift included), so every code raises the overdrive by the same ratio. A step moves the cutoff by 3.2 to 4.3 %, the most at ss_cold, where the inverters' gm rises faster than their overdrive, and the least at ff_hot.

Three things keep vf away from vdd:

- The sink's drain is t31, which the loop sets at vf_ref - I_b (R_31 - R_fc), whatever vdd. It is lowest at code 0 and ff_hot, about 0.48 V by calculation.
- The bias mirrors and the replica feed are cascoded (see the bias note), so I_b and the replica current move by less than 0.45 % over the supply range.
- The regulator's second stage holds its first stage's output one Vsg below vdd, as the mirror holds its own diode node, so the regulator's input error does not follow vdd (see the regulator note).

No DC current flows in the tap tree, because vf_sense drives only the regulator's input gate.

### Ports of the string cell

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| nbias | input | gate of the sink, from the bias cell |
| pbias, pcas | input | gates of the replica feed and its cascode, from the bias cell |
| vt | inout | threshold replica node, fed with I_b through R_lift |
| ref | output | vf_ref, the regulator's reference, I_b R_lift above vt |
| t0 | inout | top of the string, tied to vf at the top level |
| t1 to t31 | output | taps to the tap tree, t31 also the sink's drain |

### Sizes

| Device | Size | Reason |
|---|---|---|
| MF | pfet_01v8_lvt W=60 L=2 nf=12 | copy of M4 of the bias cell |
| MFC | pfet_01v8_lvt W=60 L=0.5 nf=12 | cascode on pcas. At ss_cold and 1.71 V, MF stays 0.13 V and MFC 0.18 V inside saturation. |
| R_lift (RL) | res_high_po W=1.41 L=71.53 | 16.8 kohm, the overdrive at code 0 and the regulator's input level at ff_hot (0.88 V) |
| MS | nfet_01v8 W=4 L=2 nf=2 | copy of the nbias diode M6 |
| RS0 to RS30 | res_high_po W=2.85, L from 3.87 to 13.17 | 0.59 to 1.65 kohm, 3.5 % of the resistance above each one |

The estimated wire loads, until the macro is drawn, are 2 fF on each tap (in the string cell, as in the Q string), and 5 fF on vt, vf_ref, vf_sense, pbias and pcas, 10 fF on nbias and 50 fF on vf (at the top level).

## Supply testbench

The supply testbench (`hogpass/benches/supply.py`) trims the macro at the corner's own supply with the trim search of the other testbenches. It then holds both codes and, in the same ngspice session, moves the supply, the enable pin and the code pins to 1.71, 1.80 and 1.89 V. At each supply it prints the cutoff as cutoff_mhz, which the supply_cutoff row holds to 237.5 to 262.5 MHz, together with vf, vt and the regulator's input error (vf_sense less vf_ref). drift_pct is the largest move of the cutoff from its trimmed value. regulation_mv is the input error at 1.71 V with the fc code set to the highest that any corner trims to (22, at ss_cold) plus three. A value within a few millivolts shows that this code still regulates, and a pass device out of headroom would read tens of millivolts or more.

Run it at the three corners with

    signoff sim signoff/hogpass.toml supply --corner tt,ss_cold,ff_hot --samples 0

and at the crossings with `corners/crossings.toml` in place of the configuration.

## Results

Every figure below is from the schematic netlists of the supply chain with the extracted ladder (the ladder's layout key in the configuration).

The supply testbench at the three corners, from `signoff sim signoff/hogpass.toml supply tune --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/supply/r35`:

| Corner (trim supply) | fc, q codes | cutoff at 1.71 V | at 1.80 V | at 1.89 V | drift_pct | vf at fc code 25, 1.71 V | regulation_mv |
|---|---|---|---|---|---|---|---|
| tt (1.80 V) | 16, 12 | 251.82 MHz | 252.57 MHz | 253.22 MHz | 0.30 | 1.333 V | -1.06 |
| ss_cold (1.71 V) | 22, 13 | 251.60 MHz | 252.70 MHz | 253.61 MHz | 0.80 | 1.457 V | -1.27 |
| ff_hot (1.89 V) | 9, 21 | 251.84 MHz | 252.34 MHz | 252.78 MHz | 0.37 | 1.213 V | -0.94 |

The regulator's input error stays between -1.25 and -0.65 mV and moves by at most 0.11 mV over the supply range. From 1.71 to 1.89 V, vf rises by 1.8 mV at tt, 2.4 mV at ss_cold and 1.3 mV at ff_hot. An operating-point sweep of the macro at the trimmed codes (scratch deck, not kept in the project) puts most of that on I_b, which rises by 0.27 to 0.44 %, and on vt, which rises by 0.3 to 0.6 mV. Before this design, with the string fed from vdd at its top tap, the same testbench read 233.5, 244.9 and 254.9 MHz at tt (trimmed at fc code 7), 250.3, 273.0 and 287.5 MHz at ss_cold and 230.4, 239.3 and 247.1 MHz at ff_hot, on the ladder of that time.

The code window, from the same run and from the tune testbench at the crossings (`signoff sim corners/crossings.toml tune supply --corner ss_cold_1v89,ff_hot_1v71,ss_cold_rc_low,ff_hot_rc_high --samples 0 -j 2`) and under ten mismatch samples (`signoff sim signoff/hogpass.toml tune --corner tt,ss_cold,ff_hot --samples 10 -j 2`):

| Case | fc code | codes to the nearer end | cutoff | drift_pct |
|---|---|---|---|---|
| tt | 16 | 15 | 252.6 MHz | 0.30 |
| ss_cold | 22 | 9 | 251.6 MHz | 0.80 |
| ff_hot | 9 | 9 | 252.8 MHz | 0.37 |
| ss, 0 C, 1.89 V | 22 | 9 | 253.6 MHz | 0.79 |
| ff, 85 C, 1.71 V | 9 | 9 | 251.8 MHz | 0.37 |
| ss, 0 C, 1.71 V, R and C low | 13 | 13 | 246.2 MHz | 0.94 |
| ff, 85 C, 1.89 V, R and C high | 17 | 14 | 245.3 MHz | 0.39 |
| tt, ten mismatch samples | 14 to 18 | 13 | 245.9 to 254.3 MHz | |
| ss_cold, ten mismatch samples | 20 to 25 | 6 | 247.3 to 254.1 MHz | |
| ff_hot, ten mismatch samples | 7 to 11 | 7 | 246.8 to 253.4 MHz | |

The largest step of the cutoff between neighbouring codes is 3.9 % at tt, 4.3 % at ss_cold and 3.5 % at ff_hot, over every pair of codes that the trim measured. 250 MHz at ss_cold needs vf of 1.42 V at 1.71 V. The top code reaches 425 MHz at tt, so the 400 MHz stretch is kept.

These figures are from the ladder with NMOS at 0.15 um. The ladder's NMOS were then lengthened to 0.45 um for matching, which lowered the gm per node capacitance, and every resistor of the cutoff string was scaled by 1.147 (four codes) to re-centre the window. The sign-off run then read a drift of 0.30, 0.70 and 0.38 % at tt, ss_cold and ff_hot, fc codes 16, 21 and 10, vf of 1.35 V for 250 MHz at ss_cold, and a regulation error of about 1 mV at fc code 24 and 1.71 V (`signoff run signoff/hogpass.toml`, see the corners note for the crossings).

## Limitations

The window was centred on the extracted ladder. R_lift moves every corner together, by about ln(R_new / R_old) / ln(1.035) codes, so a change of the ladder's gm per node capacitance is taken up by R_lift alone. At ss_cold the largest cutoff step leaves 0.2 % to the 4.5 % budget.
