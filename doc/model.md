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

The coupling terms cij are the charge that node i draws as node j moves. Gate-drain overlap of the crossed and uncrossed gyrator transconductors would cancel in pairs, but the transconductors' own delay leaves 11 to 15 fF that does not, and without these terms the model's cutoff fell 3 % below the transistors' (see `doc/failures.md`).

## Characterisation

The `model` testbench does all of it in one ngspice session per corner, and reads nothing that another testbench wrote:

1. It trims the macro on transistors (extracted ladder, the rest on schematics) and measures cutoff, DC gain, output noise and HD3 at the trimmed codes.
2. It reads vf and vq from the macro's operating point at those codes.
3. It holds the blocks at those supplies, each at the level of a closed copy of the extracted ladder. A unit's gm comes from its short-circuit output current at 1 kHz and g3 from an odd polynomial fit of a DC sweep over plus and minus 0.25 V. go and go3 come from the same sweep of a held unit's outputs. The noise terms are a fit of white plus flicker noise to the short-circuit output current noise of a unit and of the buffer from `.noise`. The buffer's gain and cubic term come from a DC sweep into 100 fF a side, and its output conductance, output capacitance and input capacitance from AC runs.
4. Every capacitance of the ladder comes from four copies of the extracted ladder, each driving one port differentially at 250 MHz while every other port is held through a sensing source.
5. It runs the model in the macro's own testbench (100 ohm driver, 100 fF a side) and prints `cutoff_error_pct`, with the model's DC gain, noise and HD3 beside the transistors'.

## Agreement

From the model testbench in the CI run of `.ci/run` on a fresh clone at commit 48a80af (2026-12-22), which printed the same figures as the run at 7a11cbb. `signoff sim signoff/hogpass.toml model --corner tt,ss_cold,ff_hot --samples 0` at commit 3f58c9d printed the same figures.

| Figure | tt transistors | tt model | ss_cold transistors | ss_cold model | ff_hot transistors | ff_hot model |
|---|---|---|---|---|---|---|
| cutoff (MHz) | 251.6 | 249.2 | 253.5 | 254.4 | 247.7 | 243.7 |
| cutoff error (%) | | -0.97 | | +0.35 | | -1.60 |
| DC gain (dB) | +0.02 | +0.07 | +0.18 | +0.22 | -0.38 | -0.25 |
| output noise, 100 kHz to 500 MHz (uVrms) | 360.8 | 360.2 | 328.5 | 329.8 | 412.2 | 409.5 |
| HD3, 150 mVpp at 50 MHz, input at vcm (dBc) | -43.1 | -50.6 | -43.6 | -49.2 | -40.9 | -59.0 |

The cutoff row (model_cutoff, at most 3 %) is met at every corner. Most of the remaining cutoff error is the unit's gm. The schematic unit reads 931, 1014 and 866 uS at tt, ss_cold and ff_hot, while the same transconductor inside the extracted ladder reads 942, 1012 and 884 uS.

The model's HD3 is 6 to 18 dB lower than the transistors', so it must not be used as a linearity figure. Its output HD3 is almost all the buffer's own cubic term, because the model's nodes are nearly linear. Scratch runs at tt, at the trimmed codes, on the extracted ladder and the buffer with ideal vf and vq (decks not kept in the project) split the transistors' figure as follows:

| Case | HD3 at 150 mVpp, 50 MHz (dBc) |
|---|---|
| macro, regulated vf and vq (model testbench) | -43.1 |
| ladder and buffer on ideal vf and vq, transient | -46.4 |
| the same, from the cubic term of its DC transfer curve | -48.6 |
| model | -50.6 |

About 3 dB therefore comes from vf and vq moving with the ladder's current at twice the tone, and about 2 dB from the voltage dependence of the device capacitances. At node 3 the static curve of the ladder has a cubic term of -1.26 V/V^3 against the model's -0.05. A static calculation of the same ladder from each side's two-dimensional DC curves of a transconductor half and a node-load half (input and output, own and other side) gives -1.22 V/V^3, so the missing part is the nodes' common-mode shift with signal, which moves gm and the node loads' conductance (node 1 falls 43 mV at 250 mV of input). A model that carries each side, and with it the common mode, would close the static part. The input common mode matters as much: 50 mV below vcm the macro reads -50.3 dBc at tt (hd3 testbench).

## Planted fault

`tests/cases/model_node2_capacitance.patch` writes node 2's line of the model with node 1's capacitance, as a line copied from node 1 would. CI applies it to a copy, rebuilds the model and expects model_cutoff to fail. At tt the model's cutoff moves from 249 to 331 MHz with the patch.
