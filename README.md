# vast-quadrature

vast-quadrature is a direct-digital QPSK modulator for the 2.4 GHz ISM band, hard IP on SKY130 for duty-cycled sensor nodes. A CG-CS active balun splits the carrier, a two-stage RC polyphase driven on both input pairs makes four taps in quadrature, and four pass NMOS, one a tap and driven by a 2-to-4 decoder with mute, route one tap per symbol to a 50 ohm source-follower driver. At every wake-up two passive mixers with swapped ports and a StrongARM comparator measure the I/Q skew at the taps, and a 5-bit successive-approximation search sets a 32-unit string DAC whose complementary taps (k and 32-k) drive triode shunts across the I and Q resistors of the polyphase's second stage.

```
                         vq_polyphase                          vq_selector
 rf_in ─ vq_balun ═╦═ 2-stage RC polyphase ═ 4 CS amps ═╦═ 4 pass NMOS ─ SF ─ rf_out
                   ║   (trim shunts, stage 2)  (2 pairs) ║   (decoder, mute)
                   ║         ▲ vtrim_i, vtrim_q          ║
                   ║         │                           ╚═ vq_detector ── cmp ──┐
 ibias ─ vq_bias ──╨── vq_dac (constant-gm reference,      (two mixers, RC         │
                        32-unit string) ◄ code[4:0] ──────  low-pass, vq_strongarm) vq_cal (SV)
 clk, en, pd, i_data, q_data                                         search, done, cal_error
```

`vq_polyphase` (with its amplifiers) and `vq_selector` are drawn by klayout.db scripts under `layout/`, pass DRC and LVS in their own configurations, and are simulated from their extracted netlists (capacitance only) in every bench. The other blocks are schematics with junction areas, and the wiring between blocks is an estimate in `cir/vq_core.sp`. Open items and parts not built yet are listed in `signoff/pending` with their reasons.

## Results

Every figure below is from the `signoff run signoff/modulator.toml` of one `.ci/run` on this machine (commit fd5eb93, in a clean clone with an empty HOME), with `vq_polyphase` and `vq_selector` simulated from their extracted layouts (capacitance only, each transistor's fingers joined) and the other blocks, the logic's cells included, as schematics with junction areas. Signoff's own table calls these figures "on the schematic", because not every cell is drawn. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, res and cap high), ss_cold (1.62 V, -40 C, res and cap high) and ff_cold (1.98 V, -40 C, res and cap low), with three fixed-seed mismatch samples where a row asks for them. The configuration ended in SIGNOFF PASS, with every row met and the three planted faults caught.

| Row | Limit | Result, worst case | Where | Bench | Status |
|---|---|---|---|---|---|
| Phase error after calibration, with mismatch | at most 5 deg | 1.68 deg | ss_hot, mismatch sample 2 | wake | met |
| Phase error with the code held at 10000 (reported beside it) | | 4.94 deg | ss_hot, mismatch sample 3 | openloop | stretch |
| Phase error at 2.40 and 2.48 GHz, typical corner | at most 3 deg | 0.73 deg | tt, 2.40 GHz | wake | stretch, met |
| Phase error at typical, with mismatch | at most 2 deg | 1.20 deg | tt, mismatch sample 2 | wake | stretch, met |
| Amplitude imbalance | at most 1.5 dB | 0.63 dB | ss_hot | wake | met |
| Output power, smallest symbol | at least -15 dBm | -13.84 dBm (-11.95 at tt, -9.60 at ss_cold) | ss_hot | wake | met |
| S22 at 2.44 GHz, worst symbol | at most -10 dB | -15.23 dB | ff_cold | s22 | met |
| Enable to done, output within 1 dB | at most 1.2 us | 1.000 us | ss_cold | wake | met |
| Active power, typical | at most 36 mW | 34.9 mW | tt | wake | met |
| Power-down current, 105 C, 1.98 V, the logic as the kit's cells | at most 5 uA | 4.60 uA (0.33 of it the logic's) | ff process | pd | met |
| Logic off its reset levels in power-down (project row) | 0 | 0 | every process, 105 C, 1.98 V | pd | met |
| Trim authority, each way from 10000 | at least 8 deg | 8.62 deg | ss_cold, mismatch sample 3 | trim | met |
| Largest trim step | at most 1 deg | 0.91 deg | ss_cold, mismatch sample 2 | trim | met |
| Detector gain | at least 3 mV/deg | 3.63 mV/deg (3.76 at tt) | ss_hot | detector | met |
| Detector null at the taps (project row) | at most 0.5 deg | 0.39 deg | ss_hot, mismatch sample 2 | detector | met |
| Comparator offset, sigma of 30 samples | at most 2 mV | 1.50 mV | tt | offset | met |
| Calibrates and sends all four symbols | 1 | 1 at every corner and sample | | wake | met |
| Reference start-up from en, with mismatch | at most 320 ns | 171 ns | ss_cold, mismatch sample 1 | startup | met |
| Reference start-up after en low for 200 ns, with mismatch (project row) | at most 320 ns | 204 ns | ss_cold, mismatch sample 1 | startup | met |
| Reference start-up after pd high for 200 ns, en held, with mismatch (project row) | at most 320 ns | 204 ns | ss_cold, mismatch sample 1 | startup | met |
| Model against transistors, calibrated phase error | at most 1.5 deg | 0.58 deg | ss_cold | model | met |
| Logic bench failures | 0 | 0 | | cal_bench | met |
| Unknown outputs after reset | 0 | 0 | | cal_reset | met |
| Routing violations of the logic | 0 | 0 | | cal_flow | met |
| Slack, slow and fast corners, 5 % derate | at least 0 ns | 0.239 and 0.091 ns | | cal_flow | met |
| Area of vq_polyphase and of vq_selector | | 33296 and 25224 um2 | bounding boxes | lvs | printed |

The level at the taps and at the output comes from the drawn blocks (layout notes, Polyphase and Selector). In `vq_polyphase` each amplifier stands in its branch's arm beside its coupling capacitor, so the four gate lines are short and equal by the rotation, each pair is neutralized from each gate to the opposite drain, and the network is scaled down by 1.1 in impedance with the balun followers at 2.2 mA. In `vq_selector` the common node is a star on the top plate of the follower's coupling capacitor, the pass gates are LVT, and the output follower is an LVT device with its body tied to its source in an isolated p-well, with a series resistor of 8.7 ohm. In this run the smallest symbol reads -13.84 dBm at ss_hot and -11.95 dBm at tt, the detector gain 3.63 mV/deg at ss_hot, and the active power 34.9 mW at tt. At ss_hot the openloop bench's level table over the three samples reads bp and bn at 260 to 272 mV, the pair gates at 94 to 110 mV, the idle taps at 265 to 279 mV, the selected tap at 207 to 214 mV, the follower gate at 149 to 154 mV and rf_out at 66 to 69 mV. The trim reference's start-up nodes are emptied while the core is off, so every enable starts it as the first one does (Modes).

The drawn blocks have configurations of their own. In the same `.ci/run`, `signoff run signoff/selector.toml` (S22 of the selector alone, extracted, and the layout fault caught by LVS) ended in SIGNOFF PASS with -14.77 dB at ff_cold, and `signoff run signoff/polyphase.toml` (trim authority of the polyphase alone) in SIGNOFF PASS with 8.51 deg at ss_cold.

The calibration model (Calibration model notes) is fitted at each corner by the model bench to its own runs on transistors (a 32-code trim sweep, the detector's transfer and a `.noise` estimate of the comparator), predicts where the search ends, and is compared with one search on transistors from the settled operating point. In this run it compares the calibrated phase error at the taps (the largest spacing error, so the taps' opposite-symbol separations count) and reads an agreement of 0.20 to 0.58 deg. The model ends on the transistor search's code at tt, ss_hot and ff_cold, and one code above it at ss_cold (10 against 9). Its planted fault (a detector low-pass resistor drawn a decade long) failed `model_agreement` at all four corners (3.96 to 9.48 deg). `make model-records` runs the model over 1000 mismatch seeds and 10,000 random symbols per corner (`doc/model/records.json`, run on commit fd5eb93), `make noise` runs the noise deck alone at the four corners, and the datasheet collects the electrical figures of this run with the model's records and plots (`scripts/datasheet_plots.py`, `scripts/layout_png.py`). The pd bench simulates the synthesised logic as the kit's standard cells on a supply of its own (0.20 to 0.33 uA of the power-down current) and prints OpenSTA's leakage of the same netlist apart (0.57 uA at the kit's ff, 100 C, 1.95 V corner).

Open items and parts not built yet are listed with their reasons in `signoff/pending`. The loop's error terms per corner in the integration notes are the first balun's, from commit bd0c429, and are not tabulated for the present circuit (`make loop-terms` prints them from a sign-off run's folders and `make threshold`). The crossings of the specification's ranges (`make crossings`) were last run on commit 7455b90, before the polyphase and selector were redrawn, and are not rerun on the present circuit (`signoff/pending`, crossings). The stepping trim bench is compared with a steady-state one at tt by `make trim-agreement`. `make dac-step` reads the trim DAC's step response at ss_cold (bias, DAC and selector notes). `make restart` reads the trim reference and the string after sleeps of 2 ns to 5 us by `en` and by `pd` at the four corners. `make balun` runs the balun under the carrier at the four corners and prints bp and bn, their second harmonic, balance and headroom margins (RF chain notes, LVT balun). `make threshold` runs the detector's gain runs followed by the comparator's threshold in the loop at the four corners, without mismatch and with CI's three samples; no row reads that threshold, so CI leaves it out.

A wake run is 1.31 us of transient at a 17.1 ps step cap (1/(24 fc), ngspice 45, one thread), and the kit's transistor model is evaluated at every iteration for every transistor, static or not, so its cost follows the transistor count (integration notes, Simulation time). The `.ci/run` on commit fd5eb93 took 1815 s of wall time and 170 CPU minutes on this machine's 8 cores, with `make model-records` running beside it for its first ten minutes (modulator spec 1187 s and faults 476 s, polyphase and selector beside it on two cores). The host's speed is not the same from session to session, so wall times of runs in different sessions do not compare one to one.

The mode changes (an `en` glitch mid-search, a second enable, `en` before `pd`, `pd` mid-search, no carrier) run on transistors at tt outside CI with `make modes`. Their recorded results, in `doc/modes.md`, are from commit fd5eb93: every restart lands on code 15, the code of the undisturbed search. The search without a carrier ends mid-scale with `cal_error` low, which is open.

## Using it

Two commands do everything on a fresh machine with the tools listed below:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the wake bench at tt without mismatch (search in the loop, then the four symbols), with its two band-edge runs, and prints the figures |
| `make check` | runs the pytest tests, builds the logic and the layouts, extracts the drawn blocks and joins their fingers, runs `signoff run` on every configuration in `signoff/` (the modulator, the polyphase and the selector), then prints `signoff/pending` |

`make check` is the project's test command and the one CI runs. Its last sign-off line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Tools that must be on the machine: `signoff` (the sign-off command, which runs every bench at every corner and judges each figure against the locked limits), ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, a Python with the klayout module (`$PYTHON_EXE`, for `make layout`), Magic and Netgen (used by `signoff` for DRC, LVS and extraction), and the SKY130 kit under `$PDK_ROOT`. Python packages (numpy, scipy, pytest, matplotlib, klayout) are installed by `.ci/run`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | input | carrier, -5 dBm from 50 ohm, AC-coupled on chip. It must be present before the search starts |
| rf_out | output | QPSK carrier into 50 ohm, AC-coupled on chip |
| ibias | input | 50 uA into the pin. The pin is opened in power-down |
| clk | input | 25 MHz clock |
| pd | input | high: every current off, logic clock gated and logic reset, output muted. It must be held high while vdd ramps, until vdd is within its range, because the logic has no power-on reset of its own |
| en | input | high with pd low: wake-up and calibration. Low: analog off, done cleared at once |
| i_data, q_data | input | symbol, Gray-coded: 00 is 0 degrees, 01 is 90, 11 is 180, 10 is 270 |
| done | output | calibration finished |
| cal_error | output | the search ended at code 0 or 31 (out of trim range). The output stays muted. A missing carrier is not flagged reliably (doc/modes.md) |
| code[4:0] | output | trim code, for test |

## Modes

| pd | en | State |
|---|---|---|
| 1 | x | power-down: analog off, ibias open, clock gated ahead of every flop, logic reset |
| 0 | 0 | idle: analog off, logic clocked and waiting |
| 0 | 1 | wake-up, search, then transmit |

The analog core is on while `pd` is low and either `en` or its synchronised copy `active` is high. `en` low clears the enable synchroniser asynchronously, so even a glitch between clock edges drops `active`. The code then returns to 10000, the counter and `done` clear, and the next high level of `en` starts a new calibration. A `pd` pulse with `en` held high does the same when `pd` falls. The trim DAC empties its reference's start-up nodes while the core is off, so after a sleep of any length the reference starts from the state it has on the first enable: within 204 ns after 200 ns of `en` low or `pd` high at every corner with mismatch, and within 221 ns after sleeps of 2 ns to 5 us without mismatch (`make restart`), before the search sets its first trial bit ten clock cycles after `en` (schematic runs, Bias, trim DAC and selector notes, Start-up). The `done` pin is the done flag gated by `active`, so it falls with `en` and rises only after the new search. The selector is unmuted by `done & !cal_error & en & !pd` inside the analog core.

Wake-up takes 25 clock cycles from `en`: two to synchronise, eight to settle the bias, the reference and the coupling capacitors with the code at 10000, and three per bit for the five bits (trial bit, two cycles of settling, decision). The StrongARM evaluates while `clk` is high, and the logic samples its latched decision at the next rising edge. `cmp` high means that t90 leads t0 by more than 90 degrees, which a higher code corrects, so the search keeps a trial bit on `cmp` high.

## Layout of the repository

| Path | Contents |
|---|---|
| `cir/` | one SPICE subcircuit a block: `vq_bias`, `vq_balun`, `vq_polyphase`, `vq_selector`, `vq_detector` with `vq_strongarm`, `vq_dac` (written by `scripts/gen_dac_trees.py`), and `vq_core` with the estimated wire loads between blocks |
| `layout/` | klayout.db scripts of the drawn blocks, `vq_polyphase.py` and `vq_selector.py`, and their shape library `vq_layout.py` |
| `rtl/vq_cal.sv` | calibration logic, with the kit's clock-gate cell |
| `tb/` | self-checking logic bench around a detector model, and the reset test |
| `bench/` | ngspice benches of the sign-off rows, the model bench's trim and search decks (`model_trim.sp`, `model_search.sp`), the balun under the carrier (`balun.sp`, outside CI), `bench/threshold.sp` (the comparator's threshold in the loop, outside CI), `bench/crossings.toml` for `make crossings`, `bench/outside.toml` for the steady-state trim, DAC step, restart (`restart.sp`) and noise benches run outside CI, and `bench/lib/` with the logic's d_cosim link, output cells, code steps and the trim and detector decks' shared circuits |
| `meas/` | `vq_measure.py`: phase, amplitude, power, ready time, the level table and the search's decisions from the benches' transients; `vq_balun.py`: the balun bench's level, second harmonic, balance and headroom margins |
| `scripts/` | the logic's stock OpenROAD flow, `gate_netlist_spice.py`, which writes the synthesised logic as the kit's standard cells for the pd bench, `sta_leakage.py`, which reads the logic's leakage from OpenSTA, the DAC netlist generator, `merge_fingers.py`, which joins the parallel fingers of Magic's extraction (`make extracted`, into `build/merged/`, the netlists that every configuration simulates), and the datasheet's plot scripts (`datasheet_plots.py`, `layout_png.py`) |
| `flow/` | the flow's configuration and constraints |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `model/` | the calibration model (`vq_model.py`), the model bench that fits it at a corner and compares it with a search on transistors (`model_bench.py`), the comparator's noise deck and its reading (`noise.sp`, `noise.py`), and the records run over mismatch seeds (`records.py`) |
| `tests/` | pytest tests of the measurement, the model, the model bench and its records, the noise reading, the gate-level converter, the OpenSTA leakage reader, the finger merge and the plot scripts, their cases, and the planted faults |
| `doc/` | the datasheet with its plots, the model's description and records, the design review table, the mode-change results and the design notes of each block |

Phase error is the largest deviation of the spacing between adjacent symbols from 90 degrees, so symbols at 0, 95, 180 and 275 degrees read 5 degrees. Phase and amplitude are least-squares fits at the carrier over whole carrier cycles of each symbol's settled window. `t_ready_us` runs from `en` to the later of `done` and the first symbol's envelope staying within 1 dB of its own settled amplitude, with the first symbol held 100 ns after `done`.

## References

- M. Sreedevi and P. Jenopaul, "Analysis of Low Power Transmitters for Wireless Micro Sensor Networks", Medwell Journals, 2011: the direct-digital QPSK topology (sections "Balun", "Quadrature phase shifter", "Switch network").
- S. Cho and A. P. Chandrakasan, "A 6.5GHz CMOS FSK Modulator for Wireless Sensor Applications": start-up time and the energy per bit of a duty-cycled radio (sections "Introduction" and "Experimental results").
