# Cutoff supply and drift

vf, the supply of every transconductor inverter, sets the filter's cutoff. It is made by the bias cell, the threshold replica (`cells/reference.sch`), the cutoff string (`cells/vf_string.sch`), its tap tree (`cells/tap_tree.sch`) and the cutoff regulator. The code pins fc[4:0] choose how far vf stands above the threshold replica, in steps of constant ratio. No device that sets this distance has vdd across it, so a chip trimmed at one supply keeps its cutoff over 1.71 to 1.89 V, and part of the bias resistor is n diffusion, so a chip trimmed at 27 C keeps its cutoff from 0 to 85 C.

## Design

The threshold replica is a diode-connected pfet_01v8_lvt over a diode-connected nfet_01v8_lvt at the unit inverter's lengths. Its node vt sits near Vtn + |Vtp|, at 0.91 V at tt, 1.09 V at ss_cold and 0.67 V at ff_hot. The string cell feeds the replica with a cascoded copy of the bias current I_b (MF under MFC) through R_lift, so the regulator's reference vf_ref stands I_b R_lift above vt.

The string hangs from vf. Its top tap t0 is vf itself, 31 resistors lead down to t31, and a sink MS (a copy of the nbias diode) draws I_b from t31 to vss. The tap tree passes tap t_fc to the regulator's fb input (vf_sense), and the regulator drives vf until that tap equals vf_ref. The result is

vf = vt + I_b (R_lift + R_fc)

where R_fc is the string's resistance from t0 down to t_fc. Because I_b follows 1/R_bias of the bias cell and the strings and 61 % of R_bias are res_high_po, the overdrive I_b R depends little on the resistor corner and not on the thresholds, and the cutoff follows 1/(R C). The other 39 % of R_bias is n diffusion, whose larger temperature coefficient keeps the overdrive at a code from rising as fast as the thermal voltage (see the bias note).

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
| MFC | pfet_01v8_lvt W=120 L=1 nf=24 | cascode on pcas, as the bias cell's. At ss, 0 C and 1.71 V, MF stays 0.10 V and MFC 0.26 V inside saturation at fc code 31. |
| R_lift (RL) | res_high_po W=1.41 L=71.53 | 16.8 kohm, the overdrive at code 0 and the regulator's input level at ff_hot (0.88 V) |
| MS | nfet_01v8 W=4 L=2 nf=2 | copy of the nbias diode M6 |
| RS0 to RS30 | res_high_po W=2.85, L from 3.87 to 13.17 | 0.59 to 1.65 kohm, 3.5 % of the resistance above each one |

The estimated wire loads, until the macro is drawn, are 2 fF on each tap (in the string cell, as in the Q string), and 5 fF on vt, vf_ref, vf_sense, pbias and pcas, 10 fF on nbias and 50 fF on vf (at the top level).

## Drift testbench

A chip is trimmed once at test, near 27 C, and then runs from 0 to 85 C over the whole supply range. The drift testbench (`hogpass/benches/drift.py`) sets the corner's process and passives, moves the circuit to 27 C in the ngspice session (`option temp=27`) and trims at the corner's own supply with the trim search of the other testbenches. It then holds both codes and, in the same session, moves the temperature to 0, 27 and 85 C and at each of them the supply, the enable pin and the code pins to 1.71, 1.80 and 1.89 V. It prints the cutoff at each of the nine points as cutoff_mhz, which the drift_cutoff row holds to 237.5 to 262.5 MHz, and drift_pct, the largest move from the cutoff at the trim, which the drift row holds to 2.5 %. With half a code step of trim error (about 1.8 %), 2.5 % of drift keeps a trimmed chip inside the 5 % window. Both rows are the project's own. vf, vt and the regulator's input error (vf_sense less vf_ref) are printed at each point.

regulation_mv is the input error at 1.71 V with the fc code set to the highest that any corner trims to (20, at ss_cold) plus three, worst over the three temperatures. A value within a few millivolts shows that this code still regulates, and a pass device out of headroom would read tens of millivolts or more.

Run it at the three corners with

    signoff sim signoff/hogpass.toml drift --corner tt,ss_cold,ff_hot --samples 0

## Results

Every figure below is from the schematic netlists of the supply chain with the extracted ladder, from that command at commit 1dab55e. The change of each point from the trim is in parentheses.

| Temperature, supply | tt (trim at 1.80 V) | ss_cold's process and passives (trim at 1.71 V) | ff_hot's process and passives (trim at 1.89 V) |
|---|---|---|---|
| fc and q codes | 17, 10 | 20, 12 | 15, 10 |
| 0 C, 1.71 V | 243.38 MHz (-1.23 %) | 245.68 MHz (-1.78 %) | 252.23 MHz (-0.32 %) |
| 0 C, 1.80 V | 243.99 MHz (-0.98 %) | 246.37 MHz (-1.50 %) | 252.78 MHz (-0.10 %) |
| 0 C, 1.89 V | 244.58 MHz (-0.74 %) | 247.02 MHz (-1.25 %) | 253.31 MHz (+0.11 %) |
| 27 C, 1.71 V | 245.88 MHz (-0.21 %) | 250.13 MHz (trim) | 252.13 MHz (-0.36 %) |
| 27 C, 1.80 V | 246.40 MHz (trim) | 250.73 MHz (+0.24 %) | 252.60 MHz (-0.18 %) |
| 27 C, 1.89 V | 246.90 MHz (+0.20 %) | 251.28 MHz (+0.46 %) | 253.04 MHz (trim) |
| 85 C, 1.71 V | 247.46 MHz (+0.43 %) | 254.97 MHz (+1.93 %) | 247.41 MHz (-2.23 %) |
| 85 C, 1.80 V | 247.83 MHz (+0.58 %) | 255.32 MHz (+2.08 %) | 247.79 MHz (-2.07 %) |
| 85 C, 1.89 V | 248.19 MHz (+0.72 %) | 255.66 MHz (+2.21 %) | 248.16 MHz (-1.93 %) |
| drift_pct | 1.23 | 2.21 | 2.23 |
| regulation_mv (fc code 23) | -1.30 | -1.19 | -1.43 |

From 1.71 to 1.89 V the cutoff moves by 0.4 to 0.5 % at each temperature, mostly through I_b (see the bias note). Over temperature the cutoff still rises from 0 to 27 C at tt and ss and falls above 27 C at ff, because the slope before the fix differed by corner and the curvature is the same sign everywhere. The n diffusion share balances ss and ff at 85 C.

Before the bias resistor had its n diffusion share, the same testbench read a drift of 2.82 % at tt, 4.70 % at ss (262.8 MHz at 85 C and 1.89 V, outside the window) and 1.58 % at ff (commit 9b2aa32). The supply alone, with the codes trimmed at the corner's own temperature, moved the cutoff by 0.30, 0.70 and 0.38 % at tt, ss_cold and ff_hot in the CI run at commit 48a80af.

## Limitations

The window was centred on the extracted ladder. R_lift moves every corner together, by about ln(R_new / R_old) / ln(1.035) codes, so a change of the ladder's gm per node capacitance is taken up by R_lift alone. At ss_cold the largest cutoff step leaves 0.2 % to the 4.5 % budget.

The drift testbench runs the nominal circuit at each corner. Mismatch samples are not held over temperature, and the crossings of process with the other temperature are not run by it.
