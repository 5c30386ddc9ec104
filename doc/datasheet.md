# vast-quadrature datasheet

vast-quadrature is a direct-digital QPSK modulator for the 2.4 GHz ISM band, hard IP on SKY130 for duty-cycled sensor nodes. It takes a -5 dBm carrier from 50 ohm and sends one of four phases of it into a 50 ohm load per symbol. A CG-CS active balun splits the carrier, a two-stage RC polyphase driven on both input pairs makes four taps in quadrature, and four pass NMOS, one a tap, route one tap per symbol to a source-follower driver. The residual I/Q skew of the polyphase comes from R and C mismatch between its branches. At every wake-up the IP measures that skew with two passive mixers and a StrongARM comparator and sets a 5-bit code by successive approximation. The code drives one 32-unit string DAC whose complementary taps (k and 32 - k) raise the gates of the triode shunts across the I resistors of the polyphase's second stage while lowering those of the Q resistors. The output is muted until the search is done, within 1.2 us of enable.

## Block diagram

```
                         vq_polyphase                          vq_selector
 rf_in ─ vq_balun ═╦═ 2-stage RC polyphase ═ 4 CS amps ═╦═ 4 pass NMOS ─ SF ─ rf_out
                   ║   (trim shunts, stage 2)  (2 pairs) ║   (decoder, mute)
                   ║         ▲ vtrim_i, vtrim_q          ║
                   ║         │                           ╚═ vq_detector ── cmp ──┐
 ibias ─ vq_bias ──╨── vq_dac (constant-gm reference,      (two mixers, RC         │
                        32-unit string) ◄ code[4:0] ──────  low-pass, vq_strongarm) vq_cal
 clk, en, pd, i_data, q_data                                         search, done, cal_error
```

| Block | Function |
|---|---|
| vq_bias | 50 uA input mirror, opened in power-down, enable gating, bias currents, 0.4 V selector bias |
| vq_balun | CG-CS balun with a 107 ohm termination sharing the input current, LVT source followers with their bodies tied to their sources, vcm from a resistor to ground |
| vq_polyphase | two-stage RC polyphase (poles near 2.0 and 3.0 GHz) with four trim shunts, four CS amplifiers as two source-coupled pairs |
| vq_selector | 2-to-4 decoder with mute, four pass NMOS, AC-coupled source follower into 50 ohm |
| vq_detector | two double-balanced passive mixers with swapped ports, two-pole RC low-pass, clocked StrongARM |
| vq_dac | constant-gm reference in strong inversion, 32-unit res_high_po string on a trim replica, two switch trees |
| vq_cal | synchronisers, settling counter, 5-bit successive approximation, done and cal_error |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | input | carrier, -5 dBm from 50 ohm, AC-coupled on chip. It must be present before `en` rises |
| rf_out | output | QPSK carrier into 50 ohm, AC-coupled on chip |
| ibias | input | 50 uA into the pin, opened in power-down |
| clk | input | 25 MHz clock |
| pd | input | high: every current off, logic clock gated ahead of every flop, logic reset, output muted. It must be held high while vdd ramps, until vdd is within its range, because the logic has no power-on reset of its own |
| en | input | high with pd low: wake-up and calibration. Low: analog off, done cleared at once |
| i_data, q_data | input | symbol, Gray-coded: 00 is 0 degrees, 01 is 90, 11 is 180, 10 is 270 |
| done | output | calibration finished |
| cal_error | output | the search ended at code 0 or 31 (out of trim range); the output stays muted |
| code[4:0] | output | trim code, for test |

## Modes

| pd | en | State |
|---|---|---|
| 1 | x | power-down: analog off, ibias open, logic clock gated, logic reset |
| 0 | 0 | idle: analog off, logic clocked and waiting |
| 0 | 1 | wake-up, search, then transmit |

The analog core is on while `pd` is low and either `en` or its synchronised copy `active` is high. `en` low clears the enable synchroniser at once, so a glitch between clock edges still restarts the calibration. When `active` falls the code returns to 10000 and `done` clears. A `pd` pulse with `en` held high restarts the calibration when `pd` falls. After a sleep of any length, by `en` or by `pd`, the trim reference starts from the state it has on the first enable, within 221 ns at every corner for sleeps of 2 ns to 5 us (`make restart`, schematic, without mismatch) and within 204 ns after 200 ns with mismatch (startup bench). The selector is unmuted by `done & !cal_error & en & !pd`. Without a carrier the search ends mid-scale with `cal_error` low (Mode changes on transistors), so a missing carrier is not flagged.

## Wake-up timing

| Step | Clock cycles | Time at 25 MHz |
|---|---|---|
| `en` synchronised | 2 | 80 ns |
| bias, reference and coupling capacitors settle, code 10000 | 8 | 320 ns |
| five bits: trial bit, two cycles of settling, decision | 15 | 600 ns |
| `done` rises, output unmuted | | |
| total to `done` | 25 | 1.0 us |

The comparator evaluates while `clk` is high and the logic takes its latched decision at the next rising edge. A high decision (t90 leading t0 by more than 90 degrees) keeps the trial bit, because a higher code lowers the skew. The comparator clock runs only during the search.

## Electrical characteristics

Every figure below is from one sign-off run, `signoff run signoff/modulator.toml` in the `.ci/run` of commit fd5eb93 on a clean clone (`doc/datasheet/values.csv` is that run's table of figures), unless a row names another run. `vq_polyphase` and `vq_selector` were simulated from their extracted layouts (capacitance only), the other analog blocks and the logic's cells as schematics with junction areas, so signoff's own table calls these figures "on the schematic". The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, resistors and capacitors high), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low). Rows marked with samples ran three fixed-seed mismatch samples at every corner. Min and max are over the corners and samples that the row runs; typ is the tt figure, or the range of the three tt samples. The run ended in SIGNOFF PASS.

| Parameter | Conditions | Min | Typ | Max | Limit | Status |
|---|---|---|---|---|---|---|
| Phase error after calibration | 2.44 GHz, samples | 0.40 | 0.40 to 1.20 | 1.68 (ss_hot, sample 2) | at most 5 deg | met |
| Phase error with the code held at 10000 | 2.44 GHz, samples, reported beside the calibrated row | 0.80 | 0.80 to 0.89 | 4.94 (ss_hot, sample 3) | | printed |
| Phase error after calibration at the band edges | 2.40 and 2.48 GHz, tt | 0.54 | | 0.73 | at most 3 deg (stretch) | met |
| Phase error after calibration at typical | 2.44 GHz, tt, samples | 0.40 | | 1.20 | at most 2 deg (stretch) | met |
| Amplitude imbalance across the four symbols | | 0.17 dB | 0.17 dB | 0.63 dB (ss_hot) | at most 1.5 dB | met |
| Output power into 50 ohm, smallest symbol | | -13.84 dBm (ss_hot) | -11.95 dBm | -9.60 dBm | at least -15 dBm | met |
| S22 at 2.44 GHz, worst symbol | whole circuit | -18.63 dB | -18.48 dB | -15.23 dB (ff_cold) | at most -10 dB | met |
| S22 of the selector alone | extracted, `signoff/selector.toml` in the same `.ci/run` | -18.94 dB | -18.61 dB | -14.77 dB (ff_cold) | at most -10 dB | met |
| Enable to done, output within 1 dB of final | search in the loop | 0.994 us | 0.996 us | 1.000 us (ss_cold) | at most 1.2 us | met |
| Active power | tt, 1.8 V, 27 C | | 34.9 mW | | at most 36 mW | met |
| Power-down current | 105 C, 1.98 V, tt, ss and ff process, logic on transistors | 2.94 uA | 2.97 uA | 4.60 uA (ff) | at most 5 uA | met |
| Logic's share of the power-down current | same runs, its own supply | 0.20 uA | 0.24 uA | 0.33 uA (ff) | | printed |
| Logic leakage, OpenSTA report_power | ff_100C_1v95 Liberty, the kit's corner nearest 105 C and 1.98 V | | 0.57 uA | | | printed |
| Trim authority, each way from code 10000 | samples | 8.62 deg (ss_cold, sample 3) | 9.79 to 10.01 deg | 10.32 deg | at least 8 deg | met |
| Trim authority of the polyphase alone | extracted, `signoff/polyphase.toml` in the same `.ci/run` | 8.51 deg (ss_cold) | 9.74 deg | 10.02 deg | at least 8 deg | met |
| Largest trim step | samples | 0.81 deg | 0.85 to 0.87 deg | 0.91 deg (ss_cold, sample 2) | at most 1 deg | met |
| Detector gain at the comparator input | | 3.63 mV/deg (ss_hot) | 3.76 mV/deg | 5.00 mV/deg | at least 3 mV/deg | met |
| Detector null at the taps (project row) | samples | 0.06 deg | 0.09 to 0.23 deg | 0.39 deg (ss_hot, sample 2) | at most 0.5 deg | met |
| Comparator offset, sigma | 30 samples, tt | | 1.50 mV | | at most 2 mV | met |
| Comparator input noise, rms (estimate) | `.noise`, model bench | 0.18 mV (ss_cold) | 0.24 mV | 0.26 mV (ss_hot) | | printed |
| Reference start-up from `en` | samples | 140 ns | 146 to 151 ns | 171 ns (ss_cold, sample 1) | at most 320 ns | met |
| Reference start-up after `en` low for 200 ns (project row) | samples | 149 ns | 164 to 170 ns | 204 ns (ss_cold, sample 1) | at most 320 ns | met |
| Reference start-up after `pd` high for 200 ns, `en` held (project row) | samples | 149 ns | 164 to 170 ns | 204 ns (ss_cold, sample 1) | at most 320 ns | met |
| Calibrates and sends all four symbols | every corner, and tt alone | 1 | 1 | 1 | 1 | met |
| Model against transistors, calibrated phase error at the taps | model bench | 0.20 deg | 0.20 deg | 0.58 deg (ss_cold) | at most 1.5 deg | met |
| Logic bench failures, unknown outputs after reset, routing violations | RTL and the stock OpenROAD flow | | 0, 0, 0 | | 0 | met |
| Setup or hold slack, 5 % derate | slow and fast Liberty corners | 0.091 ns (fast) | | 0.239 ns (slow) | at least 0 ns | met |

The output power and the detector gain follow the level that reaches the taps. The openloop bench's level table at ss_hot over the samples reads bp and bn 260 to 272 mV, pair gates 94 to 110 mV, idle taps 265 to 279 mV, selected tap 207 to 214 mV, follower gate 149 to 154 mV and rf_out 66 to 69 mV. The calibrated phase error is read at rf_out over the four symbols, so it includes the opposite-symbol separations (within 0.88 degrees of 180 in the openloop bench), which the trim cannot correct.

At 105 C, 1.98 V the analog core draws 4.27 uA at ff and the logic 0.33 uA. The logic's share is its reset state with the clock running into the gate cell, so it includes the gate cell's own clock current. OpenSTA's figure is an average over states at 100 C and 1.95 V and reads higher than the simulated reset state.

## Calibration model

The calibration is also described by a Python model (`model/vq_model.py`, described in the Calibration model notes). It solves the two polyphase stages as nodal equations with the four trim shunts' triode conductance against their gate voltages, the string DAC's taps, the detector's gain and null, and the comparator's threshold and input noise, and runs the 5-bit search as the logic does. Its parameters are fitted at each corner to the model bench's own runs on transistors (a 32-code trim sweep, the detector's transfer at codes 12 and 20, and a `.noise` estimate of the comparator). The comparator noise is an estimate, because ngspice has no periodic noise analysis. The model bench read:

| Corner | Fit residual, rms | Code, model and transistor search | Calibrated phase error at the taps, model and transistors | Agreement |
|---|---|---|---|---|
| tt | 0.006 deg | 15, 15 | 0.40, 0.60 deg | 0.20 deg |
| ss_hot | 0.055 deg | 8, 8 | 0.45, 0.86 deg | 0.41 deg |
| ss_cold | 0.038 deg | 10, 9 | 0.20, 0.78 deg | 0.58 deg |
| ff_cold | 0.007 deg | 13, 13 | 0.75, 0.97 deg | 0.21 deg |

These are from the model bench in the same sign-off run. At ss_cold the model ends one code above the transistor search. Where the two codes agree, the I/Q skews agree within 0.07 degree, and the difference in phase error is the transistors' tap separations, because the model's opposite taps are exact negatives. The wake bench's searches without mismatch in the same run ended on the transistor search's four codes (15, 8, 9 and 13). The records of `make model-records` on the same commit (1000 mismatch seeds and 10,000 random symbols per corner, model figures at the taps, `doc/model/records.json`):

| Corner | Phase error over the seeds, p50 / p99 / worst | Within one step of the best code | Out of range | EVM rms, nominal / p99 |
|---|---|---|---|---|
| tt | 0.62 / 1.74 / 2.17 deg | 92.8 % | 0 | 0.81 / 2.13 % |
| ss_hot | 0.71 / 1.86 / 2.25 deg | 75.5 % | 0 | 3.73 / 4.87 % |
| ss_cold | 0.61 / 1.57 / 2.07 deg | 92.5 % | 0 | 2.83 / 3.83 % |
| ff_cold | 0.73 / 1.68 / 1.93 deg | 96.3 % | 0 | 1.39 / 2.13 % |

The model's phase error is taken at the taps and leaves out the opposite-symbol separations at rf_out, settling, and the selector's loading. Its EVM holds the taps' static phase and amplitude errors after calibration only.

## Area

| Block | Bounding box | Area |
|---|---|---|
| vq_polyphase with its amplifiers | 164 x 203 um | 33296 um2 |
| vq_selector with the driver | 272 x 93 um | 25224 um2 |

The areas are the drawn blocks' bounding boxes from `make layout` (sign-off run of commit fd5eb93). The balun, the detector, the DAC, the bias and the logic are not drawn.

## Plots

The plots are generated by `scripts/datasheet_plots.py` from `doc/datasheet/values.csv` and `doc/model/records.json`, and the layout pictures by `scripts/layout_png.py` (`make datasheet-png`) from the GDS that `make layout` draws.

![I/Q skew at the taps against the trim code at each corner, transistors (trim sweep of the model bench) and model](datasheet/trim.png)

![Calibrated phase error over the band: the model at the taps with the code held at each corner, and the wake bench at rf_out at tt](datasheet/band.png)

![The model's calibrated phase error at the taps over 1000 mismatch seeds at each corner](datasheet/calibrated.png)

![vq_polyphase as drawn](datasheet/vq_polyphase.png)

![vq_selector as drawn](datasheet/vq_selector.png)
