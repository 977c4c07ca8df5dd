# Mismatch at the typical corner

The cutoff and Q of the macro are trimmed by its 5-bit fc and q codes, so device mismatch shows up mostly as a change in the trimmed codes and in the DC gain, which no code corrects. To see the spread behind the ten sign-off samples, the tune testbench was run in 100 mismatch samples at tt (1.8 V, 27 C) on transistors, with the extracted ladder and the rest of the macro on its schematic netlists. Each sample trims both codes and measures the response at them.

The figures below are from this command on 2026-12-22, started at commit 5e842e1:

```
signoff sim signoff/hogpass.toml tune --corner tt --samples 100 -j 4 --out build/signoff/mismatch
```

The table and the histograms were made from that folder, and you can remake them with `build/venv/bin/python -m hogpass.mismatch build/signoff/mismatch build/signoff/mismatch/summary.md --plot doc/mismatch.png`. Commit 3f58c9d, which changed `hogpass/bench.py` and `hogpass/spice.py` for the Verilog-A model, landed while the later samples ran. Sample 64, run again with the testbench code of 5e842e1, printed the same figures to the last digit.

## Spread

The typical column is the run without mismatch at the same corner. The standard deviation is taken over the samples with n - 1.

| Figure | Unit | Typical, no mismatch | Mean | Standard deviation | Minimum | Maximum |
|---|---|---|---|---|---|---|
| cutoff_mhz | MHz | 251.6 | 250.0 | 2.9 | 245.3 | 254.8 |
| dc_gain_db | dB | 0.017 | 0.086 | 0.288 | -0.605 | 0.972 |
| deviation_db | dB | 0.033 | 0.030 | 0.006 | 0.019 | 0.046 |
| fc_code |  | 16 | 15.9 | 1.1 | 13 | 19 |
| q_code |  | 10 | 10.3 | 1.0 | 8 | 13 |
| fc_margin |  | 15 | 14.6 | 0.7 | 12 | 15 |
| q_margin |  | 10 | 10.3 | 1.0 | 8 | 13 |
| peaking_db | dB | 0.000 | 0.000 | 0.000 | 0.000 | 0.001 |
| fc_max_mhz | MHz | 429.6 | 429.7 | 13.9 | 398.3 | 467.4 |
| power_mw | mW | 4.24 | 4.22 | 0.07 | 4.06 | 4.40 |

100 samples at tt, 0 failed to run.

![Histograms of the trimmed cutoff and the DC gain over the 100 samples](mismatch.png)

## Against the limits

Every sample met every mismatch row of `signoff/hogpass.toml` and `signoff/hogpass.limits.toml`.

| Row | Limit | Worst sample | Left to the limit |
|---|---|---|---|
| cutoff_mismatch | 237.5 to 262.5 MHz | 254.8 MHz (sample 72), 245.3 MHz at the low end | 7.7 MHz |
| peaking_mismatch | at most 1.5 dB | 0.001 dB (sample 6) | 1.5 dB |
| dc_gain_mismatch | -1 to +1 dB | +0.972 dB (sample 42) | 0.028 dB |
| fc_margin_mismatch | at least 3 codes | 12 codes (sample 18) | 9 codes |
| q_margin_mismatch | at least 3 codes | 8 codes (sample 24) | 5 codes |

The DC gain is the only tight figure. Sample 42 reads +0.972 dB and sample 49 +0.799 dB, while the other 98 samples lie between -0.605 and +0.548 dB. Samples 1 to 10 are the ten draws of every sign-off run, and they read -0.35 to +0.50 dB here as in the sign-off run, so those ten understate the spread. With a mean of +0.086 dB and a standard deviation of 0.288 dB, the upper limit is 3.2 standard deviations from the mean, and if the spread were normal, roughly one die in 1,200 would fall outside plus or minus 1 dB.

Note that the highest reachable cutoff of sample 18 is 398.3 MHz, below the 400 MHz of the stretch row cutoff_400. That row holds the typical run only (429.6 MHz), so this is not a miss against it.
