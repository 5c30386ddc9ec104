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
| CI did not finish within two hours on a slower host, and eleven of eighteen wake runs ran past the wake bench's 30 minute time-out | The kit's transistor model is evaluated for every transistor at every iteration, static or not, and the wake deck held 433: Magic's extraction writes each finger as its own device (62 in the polyphase, 71 in the selector), the DAC reference was drawn unit by unit, and the DAC's two trees hold 124 switches (Simulation time, below). Each detector run also spent 600 of its 920 ns on the comparator's threshold, a figure that no row reads | `make extracted` joins each transistor's parallel fingers into one instance with m and mult (16 and 47 instances), which the configurations simulate as the project's extraction, and the DAC reference's units are joined the same way (326 transistors). The threshold run is its own bench (`make threshold`), left out of CI. The trees are unchanged |
| With the terminated balun, nine of twelve wake runs with mismatch (the decks that `signoff sim` writes, run in parallel outside it, at tt, ss_hot and ff_cold) stopped with a timestep too small (2e-23 s) at a bridge output of the logic, eight at the clock's falling edge at 960 ns and one at 1.08 us, and so did the run at tt without mismatch | Not found. 960 ns is the falling clock edge after the search's last decision. Moving every clock edge by 0.23 ns (off the grid of the 1/(25 fc) step cap, on which whole-nanosecond edges fall) moved the stop by the same 0.23 ns in all eight of those runs, so the step grid is not the cause. One tt run passed with a step cap of 1/(24 fc). The first balun's runs pass the same edge | The wake and modes benches run at a step cap of 1/(24 fc); the openloop deck at tt without mismatch reads the same figures at both caps within 0.003 deg and 0.01 dB (scratch copies of the deck that `signoff sim` writes). With it the eight decks that had stopped at 960 ns ran through, and the sign-off run in `.ci/run` on commit 081eed4 ran every wake run through (README) |
| The same wake deck gave two searches: CI's deck for tt, mismatch sample 1 (commit 081eed4), rerun alone on the same files and model, ended on code 19 and read 2.47 deg, where the CI run ended on code 22 and read 0.66 deg; eight scratch runs of the decks at tt, ss_hot and ff_cold read 0.90 to 2.89 deg against CI's 0.42 to 1.33 | Not found. The openloop and detector benches, which have no logic in the loop, repeated to the printed digit between the same runs, so the difference enters with the logic's co-simulation or the comparator's decisions | Listed in `signoff/pending` (wake_repeat); the row is met in every run made |

## Loop error per corner

The table below is the first balun's. With the terminated balun (RF chain notes) the separations at rf_out fell to within 1.4 degrees and the calibrated error to at most 2.89 degrees in the runs that the README names; its loop terms per corner are not tabulated yet (the model bench of the `.ci/run` of commit 3536557 reads the detector gain and null without mismatch, Calibration model notes).

Terms of the calibrated phase error in degrees, over CI's three mismatch samples and the sample without mismatch, from the sign-off run in `.ci/run` on commit bd0c429 (`signoff run signoff/modulator.toml`, polyphase and selector extracted with each transistor's fingers joined, other blocks schematic) and, for the comparator's threshold, from `make threshold` on the same commit, whose detector gains equal CI's sample by sample, so the draws are the same. The detector terms come from the detector and threshold benches, the separations from the openloop bench at code 10000 (samples only), the step from the trim bench (samples only) and the result from the wake bench. An earlier sign-off run, before the fingers and the DAC reference's units were joined, drew other samples and read 2.99 to 4.02, 3.73 to 4.16, 3.93 to 4.73 and 1.72 to 2.75 degrees for the calibrated error.

| Term | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| detector null, signed | 0.8 | -0.43 to -0.19 | +0.11 to +0.39 | -0.12 to +0.08 | -0.92 to -0.69 |
| comparator threshold in the loop, over the gain | 0.9 | -0.22 to +0.20 | -0.09 to +0.51 | -0.43 to +0.35 | -0.20 to +0.34 |
| skew where the loop settles (the two above) | | -0.65 to -0.11 | +0.01 to +0.73 | -0.35 to +0.35 | -1.12 to -0.51 |
| code quantisation, largest step | 0.9 | 0.74 to 0.75 | 0.69 to 0.70 | 0.83 to 0.85 | 0.81 to 0.82 |
| 0/180 separation at rf_out, off 180 | 0.5 | 2.69 to 3.44 | 0.88 to 1.64 | 0.96 to 1.91 | 2.05 to 2.48 |
| 90/270 separation at rf_out, off 180 | 0.5 | 1.62 to 1.96 | 1.90 to 3.81 | 1.83 to 3.46 | -0.94 to -0.68 |
| detector gain, mV/deg | 4 to 5 | 2.80 to 3.07 | 2.41 to 2.48 | 3.01 to 3.18 | 3.44 to 3.87 |
| calibrated phase error (wake) | 3.75 | 3.04 to 4.54 | 3.56 to 5.22 * | 4.03 to 5.45 * | 1.57 to 3.03 |

The asterisks mark the third mismatch sample at ss_hot and ss_cold, which misses the limit of 5 degrees (5.22 and 5.45). After the search the separations of that sample at ss_cold read 3.4 and 5.5 degrees at rf_out, more than the openloop bench's 1.9 and 3.4 at code 10000. The wake bench differs from the openloop bench in its code and in its start from power-down, and which of the two moves the separations was not run apart. The separations dominate. They come from common mode at the taps (the balun's imbalance and its second harmonics) and from the follower, and the trim cannot reach them. The decision noise, the low-pass ripple and the selector's loading differences were not measured apart.

## Simulation time

A wake run is 1.31 us of transient at a 16.4 ps step cap, about 85,000 time points at three Newton iterations each, with the logic in d_cosim. The kit's transistor model is evaluated at every iteration for every transistor, busy or static, so a run's cost follows its transistor count more than its activity. Wall and CPU times on this machine move by a factor of up to 1.8 with the load on the other cores, so the costs below are instruction counts from `valgrind --tool=callgrind` on scratch copies of the wake deck at tt, taken as the difference between a 15 ns and a 5 ns run so that parsing and the operating point drop out.

| Wake deck at tt | Transistors | Instructions per 10 ns of transient |
|---|---|---|
| drawn blocks finger by finger, as Magic writes them | 433 | 10.65 G |
| each transistor's fingers joined (m and mult) | 363 | 9.25 G |
| the same with the DAC's 124 tree switches taken out (scratch only, no longer a circuit) | 239 | 6.02 G |
| the same with the extracted coupling capacitors taken out (scratch only) | 363 | 8.97 G |

The static tree switches alone cost a third of a run, while the 383 extracted coupling capacitors cost 3 %. The fingers are now joined (`make extracted`) and so are the DAC reference's matched units, which leaves 326 transistors. With the fingers joined, the wake run at tt and its two band-edge runs read the same figures as finger by finger (calibrated phase error 3.038 against 3.04 degrees, 2.947 and 3.048 at the band edges against 2.948 and 3.048, output -15.74 dBm), and took 2497 s of user time for the three while other scratch runs shared the eight cores, about 14 CPU minutes a run, against the 8 aimed at. The trees are the next lever. A first level of four-way switches on a shared two-to-four decoder would save about 16 of their 124 devices and was not pursued. The detector bench no longer runs the comparator's threshold in the loop, which took 600 of its 920 ns and which no row reads (`make threshold`).

## Trim bench against a steady state

`make trim-agreement` runs, at tt without mismatch and with the polyphase and selector extracted (`bench/outside.toml`), the trim bench, which steps the code through all 32 values in one transient (8 ns a code after a 40 ns lead), and `bench/trim_steady.sp`, which holds each code from its own operating point for 60 ns and reads the skew over the last 4 ns:

| Bench | Authority, smaller side (deg) | Towards code 0 (deg) | Towards code 31 (deg) | Largest step (deg) | Skew at code 16 (deg) |
|---|---|---|---|---|---|
| trim, stepping | 10.04 | 10.54 | -10.04 | 0.751 | 4.098 |
| trim_steady, one transient per code | 10.10 | 10.37 | -10.10 | 0.686 | 4.099 |

The two agree within 0.2 degrees on every figure. The stepping bench reads the largest step 0.065 degrees larger, so it does not flatter the trim_step row. The comparison was made at tt only.

## Crossings

`make crossings` ran the shortest bench of each block once, without mismatch, at the crossings of the specification's ranges that the sign-off corners leave out (`bench/crossings.toml`, polyphase and selector extracted, the other blocks as schematics), on commit 7455b90 with the LVT balun and the strong-inversion trim reference. All 36 runs finished, in 14 minutes of wall time and 25 CPU minutes beside other runs. Figures at or past a limit of the specification are marked with an asterisk.

| Crossing | Output, dBm (openloop) | Separations 0/180 and 90/270 at rf_out, deg | Common mode at rf_out, % | Smallest idle tap, mV | Active power, mW | Trim authority and largest step, deg (trim) | Detector gain, mV/deg, null and threshold in the loop, deg (threshold) | Comparator offset without mismatch, mV (offset) | S22, dB (s22) | Start-up, ns (startup) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V | -13.3 | -0.53, 1.23 | 1.2 | 253 | 39.5 | 9.86, 0.90 | 3.45, -0.13, 0.02 | 0.04 | -18.6 | 170 |
| ff, 105 C, 1.62 V | -18.9 * | -0.71, 0.28 | 0.5 | 158 | 28.7 | 9.76, 0.76 | 1.99 *, -0.15, -0.06 | 0.06 | -17.2 | 134 |
| ff, 105 C, 1.62 V, res and cap low | -20.6 * | -0.62, 0.51 | 0.6 | 126 | 29.3 | 9.98, 0.76 | 1.52 *, -0.07, 0.06 | 0.03 | -17.0 | 164 |
| ss, 105 C, 1.98 V | -16.9 * | -0.48, 1.12 | 1.1 | 197 | 38.7 | 9.90, 0.81 | 2.52 *, -0.17, 0.08 | 0.11 | -16.6 | 139 |
| ss, 105 C, 1.62 V, res and cap low | -20.4 * | 0.24, 1.51 | 1.6 | 138 | 29.1 | 9.25, 0.77 | 1.70 *, -0.08, 0.21 | 0.06 | -15.9 | 192 |
| ff, -40 C, 1.98 V, res and cap high | -9.9 | -0.74, 0.49 | 0.7 | 341 | 39.3 | 8.73, 0.72 | 4.85, 0.12, 0.01 | 0.04 | -17.4 | 185 |

The output power is read by the openloop bench at code 10000, not after a search. Every block kept working at every crossing: the reference started, the comparator decided in the offset bench and in the threshold bench's clocked run, and every bench's figures were readable. The openloop bench printed the level table at each crossing. At ff, 105 C, 1.62 V with res and cap low it reads bp and bn 202 and 201 mV, pair gates 53 to 59 mV, idle taps 126 to 135 mV, selected taps 106 to 109 mV, follower gate 72 to 74 mV and rf_out 29 mV, against 171 and 167, 45 to 49, 107 to 114, 61 and 25 mV in the plan's table for the terminated balun.

With CI's three mismatch samples at the two hot crossings with res and cap low (`signoff sim bench/crossings.toml trim` and `openloop` with `--samples 3`, same commit), the trim authority reads 9.23 to 9.27 degrees with steps of 0.76 to 0.78 degrees at ss, 105 C, 1.62 V, and 9.94 to 9.98 degrees with 0.75 degrees at ff, 105 C, 1.62 V, so the trim rows hold there. The output power reads -20.17 to -20.49 and -20.40 to -20.74 dBm, against -15, and the 90/270 separation at ss, 105 C, 1.62 V with res and cap low reaches 1.85 degrees with 1.97 % of common mode.

Against the specification's limits, the output power misses at the four hot crossings and the detector gain at the same four, as both do at ss_hot (both rows stand in `signoff/pending`); the detector gain falls lowest, to 1.52 mV/deg, at ff, 105 C, 1.62 V with res and cap low, where the taps carry the least. The trim authority, which missed at ss, 105 C, 1.62 V with res and cap low with the weak-inversion reference (7.0 degrees in the earlier crossing runs with the first balun), reads 9.25 degrees there now. The active power reaches 39.5 mW at ss, -40 C, 1.98 V, against the 36 mW that the specification states at tt only.
