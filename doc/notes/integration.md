# Integration notes

Failures met while joining the blocks into `vq_core` and running them with the calibration logic.

| What failed | Cause | Fix |
|---|---|---|
| The first search would have walked away from the null | The polyphase's skew falls as the code rises, while the detector raises `cmp` for a positive skew | The logic keeps a trial bit on `cmp` high and clears it on `cmp` low |
| The first wake run printed no final code | In an ngspice `.control` block `>` is an output redirect, so `let x = (a > b)` fails | Comparisons written with `gt` |
| A wake run copied out of its folder ran with no logic at all | d_cosim only warns when its compiled model is missing and then drives nothing, so `done` never rose | The wake bench is only run through `signoff sim` or `signoff run`, which link the model into the run folder. A run without `done` reads `function_ok = 0` |
| An Icarus run of the logic stayed unknown in power-down | An asynchronous reset held from time 0 has no edge, so the always block never runs in simulation, while the silicon is reset by the level | The testbenches raise `pd` after time 0. The silicon's power-up with `pd` low is a separate case (pin table) |
| Trim steps of 2.75 degrees at ss_cold | The string DAC's PMOS bypass switches sit near 1.0 V with their gates at 0 V, about 0.2 V of overdrive at 1.62 V and -40 C, so their on-resistance changes with the code | Switches widened twelvefold, which still left 1.35 LSB at mid-scale. The strings were then replaced by binary-weighted PMOS units steered near vdd into one res_high_po load per output, so no switch works at mid-supply (bias, DAC and selector notes) |
| The wake bench's calibrated tap skew read 6 to 7 degrees at tt while the output's I/Q skew was under 1 degree | The skew was read during the first symbol, and the selected tap carries the follower's load, which moves its phase by several degrees | Read from idle taps: first t90 against t0 while 180 was sent and t270 against t180 while 0 was sent, which still read 0.75 degrees high at ss_hot (sample 1), because the selected tap's pair partner shares its tail and moves by 0.4 to 0.8 degrees. Each tap is now read while neither it nor its partner is sent (t0 and t180 during 90 and 270, t90 and t270 during 0 and 180), the carrier being coherent over the record |
| Wake runs at ss_hot and ss_cold stopped at the bench's 30 minute limit | The extracted netlists held one device a finger (350 devices), which doubled a run's time against the schematic, and twelve runs shared eight cores | Wider fingers in the tails, the pairs and the follower sink (194 devices), and no more wake runs at once than cores |

## Loop error per corner

Terms of the calibrated phase error in degrees, over CI's three mismatch samples and the sample without mismatch, from the sign-off run of this circuit (`signoff run signoff/modulator.toml`, polyphase and selector extracted, other blocks schematic). The detector terms come from the detector bench, the separations from the openloop bench at code 10000, the step from the trim bench and the result from the wake bench.

| Term | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| detector null, signed | 0.8 | -0.35 to -0.27 | +0.17 to +0.27 | -0.08 to +0.01 | -0.88 to -0.77 |
| comparator threshold in the loop, over the gain | 0.9 | -0.72 to +0.20 | -1.28 to -0.07 | -0.51 to -0.05 | -0.60 to +0.06 |
| skew where the loop settles (the two above) | | -1.05 to -0.14 | -1.11 to +0.14 | -0.55 to -0.08 | -1.48 to -0.80 |
| code quantisation, largest step | 0.9 | 0.74 to 0.77 | 0.67 to 0.70 | 0.82 to 0.86 | 0.81 to 0.84 |
| 0/180 separation at rf_out, off 180 | 0.5 | 3.11 to 3.76 | 1.48 to 1.95 | 1.42 to 2.17 | 2.02 to 2.71 |
| 90/270 separation at rf_out, off 180 | 0.5 | 1.76 to 2.57 | 2.49 to 4.09 | 2.35 to 3.98 | -0.89 to -0.27 |
| detector gain, mV/deg | 4 to 5 | 2.79 to 3.09 | 2.39 to 2.49 | 2.99 to 3.19 | 3.42 to 3.87 |
| calibrated phase error (wake) | 3.75 | 2.99 to 4.02 | 3.73 to 4.16 | 3.93 to 4.73 | 1.72 to 2.75 |

The separations dominate. They come from common mode at the taps (the balun's imbalance and its second harmonics) and from the follower, and the trim cannot reach them. The decision noise, the low-pass ripple and the selector's loading differences were not measured apart.

## Simulation time

A wake run (1.31 us of transient at a 16.4 ps step cap, the logic in d_cosim) took about 830 s of wall time at tt in the sign-off run above, with eight ngspice runs sharing the eight cores, and 767 to 968 s over the four corners. Each run held one core, so this is close to its CPU time, against the 8 CPU minutes aimed at. About half of it is the extracted netlists and the string DAC's 62 switches: a 100 ns slice of the same run took 25 s with the drawn blocks extracted and 20 s with them as schematics. The band-edge runs at tt took longer, about 16 CPU minutes each, because they were started last, beside the detector runs.

The trim bench steps the code through all 32 values in one transient from one operating point. Its agreement with the earlier bench, one steady-state transient per code, was not checked: the run of the steady-state bench at tt was stopped unfinished to free the cores for sign-off.

## Crossings

`make crossings` runs the shortest bench of each block, without mismatch, at crossings of the specification's ranges that the sign-off corners leave out (`bench/crossings.toml`, polyphase and selector extracted). Only the runs below finished before the cores were needed for sign-off. The rest (openloop at ss_hot_rc_low and ff_cold_rc_high, trim at four crossings, and detector, offset, s22 and startup at all five) were not run and stand in `signoff/pending`.

| Crossing | Bench | Figures |
|---|---|---|
| ss, -40 C, 1.98 V | openloop | output -13.5 dBm, separations 1.85 and 1.55 deg, common mode 3.5 %, 36.2 mW |
| ff, 105 C, 1.62 V | openloop | output -18.2 dBm, separations 4.69 and 3.76 deg, common mode 6.2 %, taps 168 mV |
| ss, 105 C, 1.98 V | openloop | output -16.4 dBm, separations 2.02 and 2.18 deg, common mode 3.6 % |
| ss, -40 C, 1.98 V | trim | authority 11.5 deg, largest step 0.86 deg |

At ff, 105 C and 1.62 V the output power and the separations are worse than at any sign-off corner, because the low supply and the hot, fast devices leave the pairs and the follower the least headroom. The active power reaches 36.2 mW at ss, -40 C and 1.98 V, against the 36 mW that the specification states at tt only.
