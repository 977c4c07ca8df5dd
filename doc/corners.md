# Corners, crossings and mismatch

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). Besides them, each block's shortest testbench is run once at the four crossings of the specification's ranges, outside CI, and the tune figures are taken over ten fixed-seed mismatch samples at all three corners, inside CI. Every figure here comes from the extracted ladder with the rest of the macro on its schematic.

## Crossings

The crossings are defined in `corners/crossings.toml`, which includes the sign-off configuration and adds four corners. `make crossings` runs the unit, loops, startup, powerdown, wake, tune, cmgain and drift testbenches at each of them. The figures below are from that command on 2026-12-22 at commit d56bce5, before the bias resistor took its n diffusion share and the ladder its straps, when the supply testbench (trim and codes held at the crossing's own temperature) stood where the drift testbench now stands. Every row of the sign-off configuration that these testbenches fed was met at every crossing. The crossings have not been run again on the present design. The noise, hd3 and function testbenches were not run at the crossings.

| Figure | ss, 0 C, 1.89 V, R C high | ff, 85 C, 1.71 V, R C low | ss, 0 C, 1.71 V, R C low | ff, 85 C, 1.89 V, R C high | Limit |
|---|---|---|---|---|---|
| fc code, q code | 20, 12 | 10, 14 | 13, 8 | 18, 17 | at least 3 from either end |
| cutoff (MHz) | 245.1 | 246.8 | 253.0 | 250.6 | 237.5 to 262.5 |
| peaking (dB) | 0.00 | 0.00 | 0.00 | 0.00 | at most 1.5 |
| DC gain (dB) | +0.23 | -0.38 | -0.01 | -0.02 | -1 to 1 |
| worst integrator CM gain | 0.709 | 0.622 | 0.701 | 0.638 | at most 0.8 |
| CM loop gain | 0.480 | 0.386 | 0.471 | 0.403 | at most 0.6 |
| cutoff at 1.71, 1.80, 1.89 V (MHz) | 243.3, 244.3, 245.1 | 246.8, 247.3, 247.7 | 253.0, 253.9, 254.8 | 249.7, 250.2, 250.6 | 237.5 to 262.5 |
| cutoff drift from the trim supply (%) | 0.74 | 0.38 | 0.72 | 0.39 | at most 3 |
| regulation error at the highest code in use plus three, 1.71 V (mV) | -1.19 | -0.97 | -1.11 | -1.31 | a few mV |
| wake-up (us) | 1.17 | 0.91 | 1.17 | 1.65 | at most 2 |
| power-down current (uA) | 0.0008 | 0.47 | 0.0006 | 0.60 | at most 5 |
| power (mW) | 4.17 | 4.70 | 3.48 | 6.00 | (16 at tt) |
| vf loop phase margin (deg) | 70.1 | 71.6 | 78.0 | 72.5 | at least 45 |
| vq loop phase margin (deg) | 75.0 | 79.7 | 71.3 | 82.7 | at least 45 |
| bias current ratio after a slow ramp | 1.00 | 1.00 | 1.00 | 1.00 | 0.9 to 1.1 |
| threshold replica vt (V) | 1.016 | 0.590 | 1.016 | 0.590 | |

At the sign-off corners the supply testbench read a drift of 0.30, 0.70 and 0.38 % at tt, ss_cold and ff_hot (`signoff run signoff/hogpass.toml`, same commit).

The first circuit missed at these crossings, which led to the present design. Trimmed at ss_cold, its cutoff rose 12 % from 1.71 to 1.89 V, and with ten mismatch samples at ff, 85 C, 1.89 V with R and C high its Q code sat at 31 in nine samples and three cutoffs fell outside the row. The design review's rows 14 to 17 give the fixes.

## Mismatch

The rows cutoff_mismatch, peaking_mismatch (tt) and peaking_mismatch_corners, dc_gain_mismatch, fc_margin_mismatch and q_margin_mismatch run the tune testbench in ten fixed-seed samples at each corner in every sign-off run. The figures are from `signoff run signoff/hogpass.toml` on 2026-12-22 at commit 8bc3a4a.

| Corner | Cutoff (MHz) | Peaking, worst (dB) | DC gain (dB) | fc code | q code | Least fc margin | Least q margin |
|---|---|---|---|---|---|---|---|
| tt | 245.9 to 254.6 | 0.001 | -0.35 to +0.50 | 15 to 18 | 9 to 11 | 13 | 9 |
| ss_cold | 245.2 to 253.5 | 0.001 | -0.19 to +0.71 | 20 to 23 | 11 to 13 | 8 | 11 |
| ff_hot | 247.7 to 253.8 | 0.000 | -0.67 to +0.03 | 9 to 12 | 13 to 15 | 9 | 13 |

Each range includes the nominal run. Every sample met every row.

## DC gain under mismatch, in four attempts

The DC gain was the figure that mismatch moved most, so its attempts are kept here with the command that measured each (tune testbench, ten samples at tt unless stated).

| Attempt | Circuit | DC gain over ten samples | Outcome |
|---|---|---|---|
| 1 | MIM cut for headroom, NMOS at 0.15 um | -1.12 to +1.14 dB (sigma 0.78 dB) | failed; a probe at fixed codes put 6.5 % of sigma on the ladder and 5.2 % on the buffer |
| 2 | buffer NMOS at 0.3 um | buffer gain 1.09 to 1.42 | rejected; the buffer no longer tracks the ladder's trip point |
| 3 | buffer widths doubled at 0.15 um | buffer sigma 4.3 % | rejected; no gain within ten samples, at twice the load on nodes 1 and 3 |
| 4 | every ladder, buffer and replica NMOS at 0.45 um, buffer cross pair on vq | -0.35 to +0.50 dB at tt, -0.19 to +0.71 at ss_cold, -0.67 to +0.03 at ff_hot | met; now in the design |

A Vth shift of one sigma on each device in turn, at fixed codes, showed that NMOS devices at 0.15 um carried 95 % of the variance (units 37 %, node-load b and c pairs 30 %, buffer 28 %). Attempt 4 cut the units' gm mismatch from 3.8 to about 2.5 % and raised the inverter's gm/gds from about 14 to about 24, which also improved HD3 and noise.
