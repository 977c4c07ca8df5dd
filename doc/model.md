# Behavioural model

`model/hogpass.va` is a Verilog-A model of the whole filter, from the input pins to the buffered outputs. It is written in differential quantities, one internal node for each ladder node, and every capacitance and conductance is the value of one side. `make model` compiles it with OpenVAF into `build/model/hogpass.osdi`, which ngspice loads with `pre_osdi` (or an `osdi` line in `.spiceinit`). The model is continuous time only, because OpenVAF gives wrong results for `cross`, `timer`, `transition`, `idtmod` and `absdelay`.

Use it in a testbench as an OSDI instance on the macro's signal pins and ground:

```
.model hogpass_fit hogpass_model gm=0.0009310827 g3=0.00014667081 ...
ndut inp inn outp outn 0 hogpass_fit
```

The parameter card for a corner is written by the `model` testbench into `model_parameters.txt` in its run folder (`signoff sim signoff/hogpass.toml model --corner tt`). The model has no supply, enable or code pins. A card holds for one pair of codes at one corner, so you must characterise again for other codes.

## Equations

A unit is one transconductor with one node load, as drawn. With v the differential input of a unit and u the differential voltage of the node that it drives, a unit delivers

    i_unit(v) = -(gm v + g3 v^3)        i_load(u) = go u + go3 u^3

and node i of the ladder obeys

    (c1 + cbi) dv1/dt + c1in dvin/dt + c12 dv2/dt = -2 i_unit(vin) + i_unit(v1) + i_unit(v2) - 4 i_load(v1)
    c2 dv2/dt + c21 dv1/dt + c23 dv3/dt           = -i_unit(v1) + i_unit(v3) - 2 i_load(v2)
    (c3 + cbi) dv3/dt + c32 dv2/dt                = -i_unit(v2) + i_unit(v3) - 2 i_load(v3)

Node 1 carries the input pair (crossed inputs), its termination and the return from node 2. Node 2 is the gyrated inductor, and node 3 carries the load termination. The buffer input capacitance cbi appears on node 3 and, through the replica, on node 1. Each node gets the white and flicker output current noise of its units (4, 2 and 2 units), `sw + kf/f` each. The buffer is a voltage `a1 v3 + a3 v3^3` behind an output conductance gob and capacitance cbo a side, around the output common mode vocm, with output current noise `sbw + kbf/f`. The input pins carry cin a side and draw cin1 as node 1 moves.

The coupling terms cij are the charge that node i draws as node j moves. Gate-drain overlap of the crossed and uncrossed gyrator transconductors would cancel in pairs, but the transconductors' own delay leaves 11 to 15 fF that does not, and without these terms the model's cutoff fell 3 % below the transistors' (see [the design failures](failures.md)).

## Characterisation

The `model` testbench does all of it in one ngspice session per corner, and reads nothing that another testbench wrote:

1. It trims the macro on transistors (extracted ladder, the rest on schematics) and keeps the cutoff and DC gain of the response at the trimmed codes.
2. It reads vf, vq and vcm from the macro's operating point at those codes.
3. It holds the blocks at those supplies, each at the level of a closed copy of the extracted ladder. A unit's gm comes from its short-circuit output current at 1 kHz and g3 from an odd polynomial fit of a DC sweep over plus and minus 0.25 V. go and go3 come from the same sweep of a held unit's outputs, which carry a node load from its schematic. The noise terms are a fit of white plus flicker noise to the short-circuit output current noise of a unit and of the buffer from `.noise`. The buffer's gain and cubic term come from a DC sweep into 100 fF a side, and its output conductance, output capacitance and input capacitance from AC runs.
4. Every capacitance of the ladder comes from four copies of the extracted ladder, each driving one port differentially at 250 MHz while every other port is held through a sensing source.
5. It runs the model's AC response in the macro's own testbench (100 ohm driver, 100 fF a side) and prints `cutoff_error_pct` and `dc_gain_error_db` against the transistors, with the parameter summary.

`signoff/hogpass.toml` runs this testbench at tt, ss_cold and ff_hot for the row model_cutoff (at most 3 %), and each planted fault aimed at that row runs it again at every corner. The testbench therefore runs no noise analysis of the macro or the model, and no transient. The noise and HD3 of the model against the transistors at the trimmed codes are compared by `make records` at tt (see [the long records](records.md)), which you run outside CI.

## Agreement

Cutoff and DC gain come from `signoff sim signoff/hogpass.toml model --corner C --samples 0` at commit f2ad15b for each corner C. Noise and HD3 come from `make records` at commit ae41519, which has the same circuits, and are at tt only.

| Figure | tt transistors | tt model | ss_cold transistors | ss_cold model | ff_hot transistors | ff_hot model |
|---|---|---|---|---|---|---|
| trimmed codes (fc, q) | 17, 10 | | 20, 12 | | 15, 14 | |
| cutoff (MHz) | 246.4 | 244.3 | 245.7 | 246.8 | 253.7 | 249.7 |
| cutoff error (%) | | -0.87 | | +0.46 | | -1.58 |
| DC gain (dB) | -0.01 | +0.04 | +0.22 | +0.27 | -0.55 | -0.43 |
| output noise, 100 kHz to 500 MHz (uVrms) | 359.8 | 359.2 | | | | |
| HD3, 150 mVpp at 50 MHz, input at vcm (dBc) | -43.0 | -50.5 | | | | |

The cutoff row (model_cutoff, at most 3 %) is met at every corner. Most of the remaining cutoff error is the unit's gm. The schematic unit reads 923, 992 and 900 uS at tt, ss_cold and ff_hot, while the same transconductor inside the extracted ladder reads 934, 990 and 919 uS.

Noise and HD3 at ss_cold and ff_hot are no longer compared. The model testbench last compared them in the CI run of `.ci/run` at commit 48a80af (2026-12-22), before the bias and ladder changes, where the model's noise was within 0.7 % of the transistors' at every corner and its HD3 was 6 to 18 dB low.

The testbench's wall time at each corner, from a clean copy of the repository, fell as follows when the noise and HD3 comparisons moved to the records. Both columns have the same circuits. In each column the tt and ss_cold runs ran side by side, and the ff_hot run beside one other simulation.

| Corner | with noise and HD3, commit 9b2aa32 (s) | cutoff and DC gain only, commit 2156cdb (s) |
|---|---|---|
| tt | 141 | 58 |
| ss_cold | 214 | 127 |
| ff_hot | 134 | 45 |

The trim takes most of what remains. At commit f2ad15b, where each operating point starts from the nearest converged one, the testbench took 42, 40 and 41 s at tt, ss_cold and ff_hot, two runs at a time.

## Linearity

The model's HD3 is 6.4 to 7.4 dB lower than the transistors' at the three transistor points of the long records at tt, so it must not be used as a linearity figure. Its output HD3 is almost all the buffer's own cubic term, because the model's nodes are nearly linear. Scratch runs at tt, at the trimmed codes, on the extracted ladder and the buffer with ideal vf and vq (decks not kept in the project) split the transistors' figure as follows:

| Case | HD3 at 150 mVpp, 50 MHz (dBc) |
|---|---|
| macro, regulated vf and vq (model testbench at commit 48a80af) | -43.1 |
| ladder and buffer on ideal vf and vq, transient | -46.4 |
| the same, from the cubic term of its DC transfer curve | -48.6 |
| model | -50.6 |

About 3 dB therefore comes from vf and vq moving with the ladder's current at twice the tone, and about 2 dB from the voltage dependence of the device capacitances. At node 3 the static curve of the ladder has a cubic term of -1.26 V/V^3 against the model's -0.05. A static calculation of the same ladder from each side's two-dimensional DC curves of a transconductor half and a node-load half (input and output, own and other side) gives -1.22 V/V^3, so the missing part is the nodes' common-mode shift with signal, which moves gm and the node loads' conductance (node 1 falls 43 mV at 250 mV of input). A model that carries each side, and with it the common mode, would close the static part. The input common mode matters as much: 50 mV below vcm the macro reads -50.3 dBc at tt (hd3 testbench).

## Planted faults

`tests/cases/model_node2_capacitance.patch` writes node 2's line of the model with node 1's capacitance, as a line copied from node 1 would. CI applies it to a copy, rebuilds the model and expects model_cutoff to fail. At tt the model's cutoff moves from 249 to 331 MHz with the patch.

`tests/cases/c_pair_uncrossed.patch` wires the c pair of every node load uncrossed in the node load's schematic. The transistor testbenches simulate the drawn ladder's extraction and do not see it, but the model takes its node conductance go from a held unit with the schematic node load, so the entry c_pair_uncrossed_model expects model_cutoff to fail. Each c inverter then loads its own side, and go rises from the trimmed node's small remainder to the sum of the b and c conductances. The runs below were made at commit f2ad15b on a copy of the repository with the patch applied and `make netlists` rerun (`signoff sim signoff/hogpass.toml model --corner C --samples 0`), beside the clean runs of the agreement table.

| Corner | go without, with the patch (uS) | go over gm with the patch | DC gain error with the patch (dB) | cutoff error without, with the patch (%) |
|---|---|---|---|---|
| tt | 27.9, 716.0 | 0.78 | 20.1 | 0.87, 0.36 |
| ss_cold | 24.2, 749.8 | 0.76 | 19.9 | 0.46, 0.20 |
| ff_hot | 33.5, 787.2 | 0.88 | 21.8 | 1.58, 5.14 |

The row fails at ff_hot only. As go grows, the model's -3 dB point first falls with the Q and then rises again as the three node poles move out past the cutoff. A linear evaluation of the model's equations with the tt card of commit 9b2aa32 (a scratch calculation, not kept) puts the lowest point at about 218 MHz near 300 uS and the return through 250 MHz near 700 uS, that is near 0.75 of gm. At tt and ss_cold the patched go lands close to that ratio, and the cutoff error even falls. The model's DC gain moves by 20 dB at every corner, against 0.05 to 0.12 dB without the patch (`dc_gain_error_db`), so a row on that figure would catch this slip at every corner.
