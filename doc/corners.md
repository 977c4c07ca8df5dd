# Corners, crossings and mismatch

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). Besides them, each block's shortest testbench is run once at the four crossings of the specification's ranges, outside CI, and the tune figures are taken over ten fixed-seed mismatch samples at all three corners, inside CI. Every figure here comes from the extracted ladder with the rest of the macro on its schematic.

## Crossings

The crossings are defined in `corners/crossings.toml`, which includes the sign-off configuration and adds four corners. `make crossings` runs the unit, loops, startup, powerdown, wake, tune, cmgain and drift testbenches at each of them. The figures below are from that command on 2026-12-22 at commit 03b747a, and every row of the sign-off configuration that these testbenches feed was met at every crossing. The stretch row cutoff_400 also printed a miss at two crossings, but it holds the typical corner only. The noise, hd3 and function testbenches were not run at the crossings. The drift testbench trims each crossing at 27 C and its own supply, then holds the codes at 0, 27 and 85 C and 1.71, 1.80 and 1.89 V.

| Figure | ss, 0 C, 1.89 V, R C high | ff, 85 C, 1.71 V, R C low | ss, 0 C, 1.71 V, R C low | ff, 85 C, 1.89 V, R C high | Limit |
|---|---|---|---|---|---|
| fc code, q code | 20, 12 | 15, 14 | 14, 8 | 20, 17 | at least 3 from either end |
| cutoff (MHz) | 247.0 | 253.1 | 248.6 | 248.6 | 237.5 to 262.5 |
| peaking (dB) | 0.00 | 0.00 | 0.00 | 0.00 | at most 1.5 |
| DC gain (dB) | +0.22 | -0.55 | -0.04 | -0.07 | -1 to 1 |
| worst integrator CM gain | 0.709 | 0.627 | 0.702 | 0.638 | at most 0.8 |
| CM loop gain | 0.480 | 0.391 | 0.471 | 0.404 | at most 0.6 |
| cutoff after a 27 C trim, 0 to 85 C and 1.71 to 1.89 V (MHz) | 245.7 to 255.7 | 247.4 to 253.3 | 248.6 to 256.2 | 250.4 to 253.0 | 237.5 to 262.5 |
| cutoff drift from the 27 C trim (%) | 2.23 | 1.87 | 1.58 | 1.01 | at most 2.5 |
| regulation error at the highest code in use plus three, 1.71 V (mV) | -1.18 | -1.42 | -1.10 | -1.52 | a few mV |
| wake-up (us) | 1.14 | 1.00 | 1.05 | 1.74 | at most 2 |
| power-down current (uA) | 0.0008 | 0.46 | 0.0006 | 0.60 | at most 5 |
| power (mW) | 4.28 | 4.82 | 3.44 | 5.98 | (16 at tt) |
| vf loop phase margin (deg) | 70.3 | 65.3 | 77.4 | 72.3 | at least 45 |
| vq loop phase margin (deg) | 75.1 | 76.7 | 70.3 | 80.8 | at least 45 |
| bias current ratio after a slow ramp | 1.00 | 1.00 | 1.00 | 1.00 | 0.9 to 1.1 |

On the design before the bias resistor took its n diffusion share (commit d56bce5), the supply testbench, which trimmed and held the codes at each crossing's own temperature, read a drift over the supply of 0.74, 0.38, 0.72 and 0.39 % at the same crossings, and the wake-up at ff, 85 C, 1.89 V with R and C high read 1.65 us against 1.74 us now, because the longer bias cascodes settle about 0.2 us later.

The first circuit missed at these crossings, which led to the present design. Trimmed at ss_cold, its cutoff rose 12 % from 1.71 to 1.89 V, and with ten mismatch samples at ff, 85 C, 1.89 V with R and C high its Q code sat at 31 in nine samples and three cutoffs fell outside the row. The design review's rows 14 to 17 give the fixes.

## Mismatch

The rows cutoff_mismatch, peaking_mismatch (tt) and peaking_mismatch_corners, dc_gain_mismatch, fc_margin_mismatch and q_margin_mismatch run the tune testbench in ten fixed-seed samples at each corner in every sign-off run. The figures are from `signoff run signoff/hogpass.toml` on 2026-12-22 at commit 492bbc7.

| Corner | Cutoff (MHz) | Peaking, worst (dB) | DC gain (dB) | fc code | q code | Least fc margin | Least q margin |
|---|---|---|---|---|---|---|---|
| tt | 244.8 to 252.7 | 0.000 | -0.24 to +0.37 | 15 to 20 | 9 to 12 | 11 | 9 |
| ss_cold | 245.3 to 254.9 | 0.000 | +0.07 to +0.55 | 17 to 23 | 11 to 13 | 8 | 11 |
| ff_hot | 245.7 to 254.0 | 0.000 | -0.64 to -0.02 | 12 to 17 | 14 to 16 | 12 | 14 |

The ranges are over the ten samples. Every sample met every row.

## DC gain under mismatch, in four attempts

The DC gain was the figure that mismatch moved most, so its attempts are kept here with the command that measured each (tune testbench, ten samples at tt unless stated).

| Attempt | Circuit | DC gain over ten samples | Outcome |
|---|---|---|---|
| 1 | MIM cut for headroom, NMOS at 0.15 um | -1.12 to +1.14 dB (sigma 0.78 dB) | failed; a probe at fixed codes put 6.5 % of sigma on the ladder and 5.2 % on the buffer |
| 2 | buffer NMOS at 0.3 um | buffer gain 1.09 to 1.42 | rejected; the buffer no longer tracks the ladder's trip point |
| 3 | buffer widths doubled at 0.15 um | buffer sigma 4.3 % | rejected; no gain within ten samples, at twice the load on nodes 1 and 3 |
| 4 | every ladder, buffer and replica NMOS at 0.45 um, buffer cross pair on vq | -0.35 to +0.50 dB at tt, -0.19 to +0.71 at ss_cold, -0.67 to +0.03 at ff_hot | met; now in the design |

A Vth shift of one sigma on each device in turn, at fixed codes, showed that NMOS devices at 0.15 um carried 95 % of the variance (units 37 %, node-load b and c pairs 30 %, buffer 28 %). Attempt 4 cut the units' gm mismatch from 3.8 to about 2.5 % and raised the inverter's gm/gds from about 14 to about 24, which also improved HD3 and noise.
