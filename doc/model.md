# Calibration model

The model in `model/vq_model.py` predicts the I/Q skew, the phase error and the amplitude imbalance at the four taps against the trim code and the carrier frequency, and runs the 5-bit search of `vq_cal` on them. Its parameters are fitted to the transistor circuit's 32-code trim sweep and to the detector's gain runs at the same corner. Records too long for CI (mismatch seeds, EVM on symbol streams, the band, the trim curve) come from it through `model/records.py`.

ngspice has no periodic noise analysis and its devices make no noise in a transient. The comparator's input noise in the model is therefore an rms voltage estimated from a `.noise` run, not a simulated figure of the clocked comparator, and every figure that uses it is an estimate.

## Polyphase network

The two stages are solved as nodal equations at the carrier, with bp driven at +1 and bn at -1. Branches a and b take their input from bp, c and d from bn. Nodes are the four mid nodes and the four outputs.

| Element | Joins | Value, typical |
|---|---|---|
| R1 of branch x | input of x to mid_x | 885 ohm (res_high_po w=2.85 l=6.7) |
| C1 of branch x | input of x to mid of the next branch (a to b, b to c, c to d, d to a) | 79 fF (cap_mim_m3_1 6.3 x 6.3 um) |
| R2 of branch x | mid_x to out_x | 1.27 kohm (w=2.85 l=10.1) |
| trim shunt of x | out_x to mid_x, across R2 | g(vtrim) below |
| C2 of branch x | mid_x to out of the next branch | 60 fF (5.5 x 5.5 um) |
| load of out_x | to AC ground | 44 fF of wiring and shunt, plus 0.39 pF in series with the gate (90 fF, and the 66 kohm gate bias) |

Each amplifier inverts, so the taps are t0 = -A out_a, t90 = -A out_b, t180 = -A out_c and t270 = -A out_d, with A = 1 on every branch. The network passes the sequence in which t90 leads t0 by 90 degrees. Every element is held per branch, so mismatch can be drawn on each one. The corner scales the resistors and capacitors by the kit's corner values (res_high_po sheet 325 ohm, +45 and -48 at its high and low corners, with its body's temperature coefficient of 0.514e-3 per degree about 30 C; cap_mim_m3_1 +11.5 % and -11 %).

The shunts on branches a and c take vtrim_i, those on b and d take vtrim_q. Each is a triode conductance at zero drain-source voltage:

g = beta s ln(1 + exp((Vg - Von) / s)),

which is beta (Vg - Von) well above Von and falls off smoothly below it. Von is the gate voltage at which a shunt starts to conduct (its threshold above the mid node's DC level) and s = 2 n kT/q with n = 1.4 (72 mV at 27 C).

The rest of the chain (amplifiers, taps' wiring, the selector's and detector's loading) adds a skew and a gain ratio of its own. Both are applied to t90 and t270.

| Figure | Definition |
|---|---|
| I/Q skew | mean of the t0-to-t90 and t180-to-t270 spacings, less 90 degrees, as the trim bench reads it |
| Phase error | largest deviation of an adjacent-tap spacing from 90 degrees |
| Amplitude imbalance | largest over smallest tap amplitude, in dB |
| Q over I ratio | (abs t90 + abs t270) over (abs t0 + abs t180), in dB |

Two known answers hold exactly. A symmetric network with its outputs unloaded is in quadrature with equal amplitudes at the pole of either stage, and at the first stage's pole it stays so whatever the load, because no unwanted sequence then reaches the second stage.

## DAC, detector and search

The string DAC gives vtrim_i = V0 + k dV and vtrim_q = V0 + (32 - k) dV for code k. The deviation of each switch tree from that law (the switch charge left on the string, which makes the steps alternate by code parity) is read from the sweep and kept per code. A spread of dV scales the deviations with it.

The detector's low-pass output is G (skew - null). The comparator decides high when that output plus its input noise exceeds its threshold (the offset). The search runs exactly as `rtl/vq_cal.sv`: it starts at 10000, and at each bit a high decision keeps the trial bit, a low one clears it, and the next bit is set. After bit 0 the code is final. A sign search therefore ends on the last code whose skew is still above the null, within one step of it and not always the nearest code. Without a numpy Generator the comparator is noiseless. With one, each decision draws its own noise.

| Parameter | Meaning | Source |
|---|---|---|
| beta, Von | shunt conductance law | fitted to the trim sweep |
| skew offset | skew of the rest of the chain | fitted to the trim sweep |
| Q over I gain | gain ratio of the rest of the chain | fitted to the sweep's tap amplitudes, when given |
| V0, dV and deviations | DAC taps against code | vtrim_i and vtrim_q of the sweep |
| G, null | detector | straight line through the detector bench's points |
| threshold | comparator offset | given (0 for the nominal model) |
| noise | comparator input noise, rms | `.noise` estimate |
| R1, C1, R2, C2, loads | network | design values at the kit's corner |

## Fit

`fit_model` fits beta, Von and the skew offset with `scipy.optimize.least_squares` to the 32-code skew of the transistor circuit's trim bench, from three starting values of Von, and keeps the rms residual. Given the sweep's Q over I ratio it then fits the chain's gain ratio to it as a fourth parameter, which moves no phase. The gate capacitance behind the coupling capacitor stays at its layout estimate. The skew sweep hardly constrains it: at tt the rms residual moves from 0.038 to 0.021 degree between 50 fF and 1 pF, and a free fit drifts to 1 pF, which would leave the amplitude and the band meaningless.

Inputs that the fit cannot use raise `ModelError`: codes other than 0 to 31 once each, lengths other than 32, NaN or infinite values, a vtrim that does not move with the code or moves the wrong way, a skew that does not move, a carrier far outside the band, fewer than two detector points or points whose skew or output do not move.

## Fit against the transistor sweep

A copy of the trim bench that also writes vtrim_i and vtrim_q was run at each corner without mismatch on commit 9d3caa5, with the polyphase and the selector from their extracted layouts and the other blocks as schematics (`signoff sim` through a scratch copy of the models configuration, about 45 s of one core each), with the detector bench beside it. The skew and the vtrim of each code are read over the last 4 ns of its dwell, as the trim bench reads them.

| Corner | V0, dV | beta, Von | Chain skew, gain | Fit rms (worst) | Authority, transistors / model | Largest step, transistors / model | Q over I rms |
|---|---|---|---|---|---|---|---|
| tt | 1.177 V, 12.4 mV | 1.89 mS/V, 1.116 V | 3.14 deg, -0.21 dB | 0.036 (0.063) deg | 10.42 / 10.31 deg | 0.74 / 0.75 deg | 0.04 dB |
| ss_hot | 0.964 V, 15.0 mV | 1.22 mS/V, 0.829 V | 0.00 deg, -0.26 dB | 0.096 (0.208) deg | 8.92 / 9.08 deg | 0.73 / 0.72 deg | 0.02 dB |
| ss_cold | 0.985 V, 9.5 mV | 2.59 mS/V, 0.948 V | 0.82 deg, -0.27 dB | 0.014 (0.026) deg | 11.31 / 11.32 deg | 0.92 / 0.91 deg | 0.05 dB |
| ff_cold | 1.436 V, 10.4 mV | 2.97 mS/V, 1.401 V | 5.18 deg, -0.20 dB | 0.018 (0.042) deg | 11.11 / 11.07 deg | 0.89 / 0.91 deg | 0.11 dB |

The model follows the sweep within 0.1 degree rms at every corner, and its authority and largest step within 0.16 degree. In the sign-off run of commit fd5eb93 the model bench's fits read 0.006 to 0.055 degree rms (Model bench, below). The largest departure is at ss_hot, where the transistor curve bows by 0.2 degree at the ends of the range against the model's straight conductance law. There Von sits 135 mV below the bottom tap, so every shunt stays well above threshold, and the bow comes from what the square law leaves out (mobility degradation and the shunt's drain-source swing under the carrier). The chain's own skew differs by corner (0 to 5.2 degrees) because it carries whatever the ideal network's element values miss at that corner, the balun's imbalance and the amplifiers' phase among them.

## Model bench

The model bench (`model/model_bench.py`, bench `model` of the models configuration, row `model_agreement`) runs at every corner of the sign-off run. It simulates through the corner's header and netlist from signoff, each deck in a folder of its own:

| Run | Deck | What the model takes from it |
|---|---|---|
| trim sweep | `bench/model_trim.sp`, the trim bench's circuit with vtrim_i and vtrim_q written | skew, trim voltages and Q over I ratio per code |
| detector transfer | `bench/detector.sp`, codes 12 and 20 with the comparator clock stopped | detector gain and null |
| comparator noise | `model/noise.sp`, `.noise` of the comparator held in its integration phase and of the low-pass | comparator input noise, rms (an estimate) |
| search on transistors | `bench/model_search.sp` | the figure that the model is compared with |

The search deck starts from the settled operating point at code 10000 with the carrier on and the comparator clocked from the search's first edge at 100 ns. The bench's control script takes the place of `vq_cal`: it reads `cmp` just before every third clock edge, keeps or clears the trial bit, and sets the next one, so every trial settles for two clock cycles before the comparator evaluates, as in the logic. The code reaches the core through the kit's output buffers, as in the trim bench. After the fifth decision the code is held for 20 ns and the I/Q skew is read at the taps over the last 4 ns.

The model is fitted to the first three runs with the kit's resistor and capacitor corner and the temperature of the run, searches without noise and with the comparator's threshold at zero, and gives the taps at its final code. The calibrated phase error of both is the project's phase error read at the four taps (the largest deviation of an adjacent spacing from 90 degrees), and `agreement_deg` is the difference of the two. The bench prints both codes, both phase errors and both I/Q skews, and writes everything it read and fitted to `model_fit.json` in its run folder, which `model/records.py` reads. A simulation that fails, a missing output file, a search record whose final code does not follow its last decision, or a phase error that is not a number makes the bench exit non-zero.

The model bench in the sign-off run of the `.ci/run` of commit fd5eb93 (four corners without mismatch, polyphase and selector extracted, other blocks schematic) read:

| Corner | Code, model / transistors | Calibrated phase error at the taps, model / transistors | Agreement | I/Q skew, model / transistors | Fit rms | Detector gain, null | Comparator noise (estimate) |
|---|---|---|---|---|---|---|---|
| tt | 15 / 15 | 0.40 / 0.60 deg | 0.20 deg | 0.40 / 0.35 deg | 0.006 deg | 3.76 mV/deg, +0.08 deg | 0.24 mV |
| ss_hot | 8 / 8 | 0.45 / 0.86 deg | 0.41 deg | 0.45 / 0.47 deg | 0.055 deg | 3.63 mV/deg, +0.25 deg | 0.26 mV |
| ss_cold | 10 / 9 | 0.20 / 0.78 deg | 0.58 deg | 0.20 / 0.69 deg | 0.038 deg | 5.00 mV/deg, +0.11 deg | 0.18 mV |
| ff_cold | 13 / 13 | 0.75 / 0.97 deg | 0.21 deg | 0.75 / 0.69 deg | 0.007 deg | 4.41 mV/deg, +0.05 deg | 0.22 mV |

The search on transistors ends on the model's code at tt, ss_hot and ff_cold, and one code below it at ss_cold (9 against 10). The wake bench's searches without mismatch in the same run ended on the transistor search's codes at all four corners. Where the codes agree, the I/Q skews agree within 0.07 degree. The agreement is then set by what the model leaves out: its opposite taps are exact negatives, while on transistors the 0/180 and 90/270 separations at the taps sit off 180, so the transistors' phase error at the taps exceeds their skew. At ss_cold the code of the transistor search adds half a degree of skew to that.

### Planted fault

`tests/faults/lowpass_resistor_decade.patch` draws the p-side resistor of the detector's second low-pass section a decade long (l=459.5 in place of 45.95), a slip of one decimal place. In a scratch run of the model bench at tt on a copy of the tree of commit 3536557 with the patch applied, the detector's transfer with the comparator clock stopped moved little (gain 2.15 against 2.21 mV/deg, null -1.29 against -0.14 degrees), so the model predicted code 23 and 1.15 degrees. With the comparator clocked, its kick settles through ten times the resistance on one side, the comparator input sat about 50 mV low at every decision, and the search on transistors ran to code 0 and 14.6 degrees of skew. In the sign-off run of commit fd5eb93 the fault entry read an agreement of 3.96 to 9.48 degrees at the four corners (9.48 at ff_cold), so `model_agreement` failed at every corner and the fault was caught.

## Records

`make model-records` runs the model bench at the four corners without mismatch, each writing its `model_fit.json`, then `model/records.py` on those files. The script writes `doc/model/records.json`, whose `generated_by` names the command, and prints a summary. A fit file that is missing or unusable, and every seed whose search ends at code 0 or 31, is counted and printed, and a failed fit file makes the command exit non-zero.

Each corner gets 1000 mismatch seeds (numpy Generator seeded with 20250 and the seed number). Per seed and per device:

| Term | Sigma | Source |
|---|---|---|
| R1, R2 | 2.06 % um over sqrt(W L) | kit's combined continuous device models, global models, "Matching constants" |
| C1, C2 | 0.47 % um over sqrt(area) | same |
| shunt threshold (Von) | 3.36 mV um over sqrt(W L), 2.4 mV | same |
| DAC step dV | 8 % at 3 sigma | the DAC's budget |
| detector null | 0.5 degree at 3 sigma | the detector null's budget |
| comparator offset | 1.50 mV | offset bench, 30 samples at tt |
| comparator noise | per decision | fit file (a `.noise` estimate) |

Each seed reports the calibrated skew and phase error at its final code, the amplitude imbalance there, whether the final code lies within one step of the code of least skew, and whether it ended at code 0 or 31. EVM is taken on a random stream of 10,000 Gray-coded QPSK symbols per seed (and one stream for the nominal model), each symbol sent as its tap's phasor at the calibrated code. The ideal point of each symbol is a common complex gain times j to the power of the symbol, with the gain fitted over the stream. EVM includes the taps' static phase and amplitude errors after calibration only. It leaves out the selector and the follower, the opposite-symbol separations at rf_out, transitions between symbols, settling, noise, nonlinearity and the carrier's own phase noise. The band is swept from 2.40 to 2.48 GHz in 10 MHz steps with the code held where the search ended at 2.44 GHz, and searched again at each frequency. The trim curve of the model and of the transistor sweep is written per code for the datasheet.

### Results

The records in `doc/model/records.json` come from `make model-records` on commit fd5eb93 (the model bench's runs at the four corners, comparator noise from its `.noise` estimate, 0.18 to 0.26 mV rms). They are model figures at the taps, for the nominal fit of each corner and over its 1000 seeds.

| Corner | Nominal code (least skew) | Phase error, nominal | Phase error over 1000 seeds, p50 / p99 / worst | Within one step | Ended at 0 or 31 | Amplitude imbalance, nominal / worst seed | EVM rms, nominal / p99 / worst seed |
|---|---|---|---|---|---|---|---|
| tt | 15 (15) | 0.40 deg | 0.62 / 1.74 / 2.17 deg | 92.8 % | 0 | 0.13 / 0.32 dB | 0.81 / 2.13 / 2.39 % |
| ss_hot | 8 (9) | 0.45 deg | 0.71 / 1.86 / 2.25 deg | 75.5 % | 0 | 0.64 / 0.88 dB | 3.73 / 4.87 / 5.26 % |
| ss_cold | 10 (10) | 0.20 deg | 0.61 / 1.57 / 2.07 deg | 92.5 % | 0 | 0.49 / 0.73 dB | 2.83 / 3.83 / 4.34 % |
| ff_cold | 13 (14) | 0.75 deg | 0.73 / 1.68 / 1.93 deg | 96.3 % | 0 | 0.21 / 0.32 dB | 1.39 / 2.13 / 2.19 % |

No fit failed and no seed ran away. The share within one step is lowest at ss_hot. The EVM follows the amplitude imbalance more than the phase error, and both are largest at ss_hot.

| Corner | Phase error, code held, 2.40 / 2.44 / 2.48 GHz |
|---|---|
| tt | 0.37 / 0.40 / 0.43 deg |
| ss_hot | 0.69 / 0.45 / 0.20 deg |
| ss_cold | 0.41 / 0.20 / 0.03 deg |
| ff_cold | 0.44 / 0.75 / 1.04 deg |

A search at each frequency ends on the same code except at ss_hot at 2.48 GHz (one code lower), at ss_cold from 2.46 to 2.48 GHz (one code lower) and at ff_cold from 2.45 to 2.48 GHz (one code higher).

## Not modelled

- The opposite-symbol separations at rf_out: opposite taps are exact negatives in the model, because the network is linear and driven differentially, so the balun's common mode and the even harmonics that part them are absent.
- Settling: every decision sees the steady-state skew of its trial code. The low-pass, the DAC trees and the comparator's memory of its last decision are left out.
- The selector's loading of the sent tap, and any difference between the loading during calibration and transmission.
- The amplifier pairs' gain and phase mismatch, and the network's common-mode path.
