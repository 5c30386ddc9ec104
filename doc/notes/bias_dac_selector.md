# Bias, trim DAC and selector: design notes

## Trim DAC

The DAC is one string of 32 res_high_po units (w=3 l=4) fed from the constant-gm reference and standing on three replicas of the trim shunt, so code 0 sits at the shunts' own threshold above vcm. Tap k reaches vtrim_i and tap 32-k reaches vtrim_q through two binary trees of low-threshold PMOS switches (w=2 l=0.35), whose only load is the shunt gates, so no DC current flows through a switch. The reference is a 4 : 16 pair of separate w=8 l=0.5 units with four degeneration units, mirrored by w=14 l=1.8 PMOS units into a feed of 12 units, three times the reference current. Each side of every ratio is its own instance, with its units joined by m and mult equal, so its threshold draw is that of its whole area, as the mean of its units' draws would be (the kit's model divides the draw by the root of l w mult, and a test checks the scaling on the model). The units were separate instances until the CI time had to come down, and the joined form costs the simulator one device a side instead of one a unit. A start-up device, enabled by `on`, pulls the PMOS gate to ground while the sensed reference current is low and draws nothing in power-down. About 1 pF of MIM on taps 16 and 32 holds the string against the switches' charge when the code changes. `cir/vq_dac.sp` is written by `scripts/gen_dac_trees.py`, and a test checks that the two agree.

Figures from `signoff sim signoff/modulator.toml BENCH --corner C`, with CI's three mismatch samples, the DAC and the balun as schematic and the polyphase and selector extracted:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim authority, smaller side, deg (trim) | 9.67 to 10.29 | 8.70 to 9.14 | 10.53 to 11.91 | 9.87 to 10.50 |
| largest trim step, deg (trim) | 0.73 to 0.76 | 0.67 to 0.70 | 0.81 to 0.89 | 0.81 to 0.84 |
| reference settling from en, ns (startup, schematic) | 215 to 229 | 227 to 237 | 267 to 292 | 208 to 226 |
| power-down current at 105 C, uA (pd, schematic) | | | | 4.28 |

The 3-sigma spread of the step dV, reference and string feed together, came from 30 separate instances of the reference and string alone in one scratch deck (seed 1, vcm held at the core's level): 5.1 % at tt (dV 12.3 mV) and 8.2 % at ss_cold (dV 9.7 mV), which is just over the 8 % budget. Larger PMOS mirror units would bring it under, at the cost of a slower start-up, which is already at 292 ns at ss_cold.

The trim bench steps the code from 0 to 31 in one transient, 8 ns a code after a 40 ns lead, and reads the tap skew over the last 4 ns of each dwell.

### Switch trees: step response

`make dac-step` runs `bench/dac_step.sp` at ss_cold (ss, -40 C, 1.62 V, res and cap high) through `bench/outside.toml`: the reference, the string and both trees as schematic, each output loaded by its two trim shunt gates and 40 fF for the trim roads (the extracted polyphase carries 30 to 38 fF on each trim net), the code pins stepped from 15 to 16 (every tree switch turns) through 500 ohm. The time constant is read from the error to the final value at 2 and 4 ns after the code4 edge. It reads 1.00 ns on vtrim_i and 1.12 ns on vtrim_q, within the 2 ns that the plan asks of the trees. The switches' gate charge first kicks each output by up to five steps against its direction, and the outputs come within 1 % of the 7.1 mV step about 6 ns after the edge. An earlier scratch deck with ideal code edges and vcm held at 0.242 V read about 1.8 ns from the same two points.

### Tracking of the step with the polyphase resistance

The trim moves the skew by about the product of the shunt's conductance step and the second-stage resistance, so the constant-gm reference was meant to give a step dV inverse to that product. A scratch deck of the reference and string alone (`.op`, vcm held at 0.3 V, the conductance step read between taps 16 and 17 on a w=3.8 l=0.5 shunt with 10 mV across it) shows that it does not follow the resistance:

| Corner | dV, mV | conductance step, uS | R2, ohm | product |
|---|---|---|---|---|
| tt | 12.58 | 24.3 | 1294 | 0.0314 |
| ss, 105 C, 1.62 V, res and cap high (ss_hot) | 14.59 | 18.9 | 1528 | 0.0288 |
| ss, 105 C, 1.62 V, res and cap low | 14.27 | 18.3 | 1148 | 0.0211 |
| ss, -40 C, 1.62 V, res and cap high (ss_cold) | 9.61 | 26.4 | 1427 | 0.0377 |
| ff, -40 C, 1.98 V, res and cap low (ff_cold) | 10.61 | 31.5 | 1081 | 0.0340 |
| ff, -40 C, 1.98 V, res and cap high | 10.46 | 31.0 | 1438 | 0.0446 |

Between the two resistor corners at ss, 105 C, dV moves by 2 % while R2 moves by 25 %. The reference's pair runs in weak inversion: the four degeneration units carry about n kT/q ln 4, 50 mV at tt, so the current is that voltage over the degeneration resistance and dV, that current times a string unit, is proportional to absolute temperature and free of both the resistance and the shunts' mobility. The authority therefore follows R2 and the mobility. The crossing runs show it: 7.0 degrees at ss, 105 C, 1.62 V with res and cap low (below the specification's 8), and 12.0 degrees with a largest step of 0.95 degrees at ff, -40 C, 1.98 V with res and cap high (integration notes, crossings). A reference in strong inversion would need the product of the pair's transconductance factor and the degeneration resistance about 40 times smaller (much narrower pair devices at a higher current density), which costs matching against the 8 % spread budget and headroom at 1.62 V. A servo that sets a replica shunt's conductance against a res_high_po resistor would track both. Neither is built.

A first look at the strong-inversion direction, in the same scratch deck: one diode and four wide units of w=2.1 l=2.5 with eleven degeneration units (about 9 uA, as now) hold the product between 0.0197 and 0.0255 over the six corners above (0.0212 and 0.0197 at the two resistor corners at ss, 105 C), against 0.0211 to 0.0446 for the present reference, but at a dV of 9.1 mV at tt, so fewer degeneration units would be needed for the present authority. Its mismatch spread, start-up and headroom were not checked. A second scratch deck of 30 instances of the present reference and string (seed 1, vcm held at 0.487 V at tt and 0.242 V at ss_cold) read a 3-sigma dV spread of 6.1 % at tt and 9.8 % at ss_cold, against the 5.1 % and 8.2 % above; the difference between the two decks was not traced.

### Failed versions of the string DAC

| Version | What failed | Cause | Fix |
|---|---|---|---|
| String at the reference current on one replica, standard PMOS trees, 12 ns lead | Largest step 1.00 to 1.02 degrees at tt and 1.16 to 1.31 at ss_cold | Codes had not settled within the 8 ns dwell: the switches' charge dragged the string down after every change and it recovered in about 5 ns, giving an odd and even step pattern. The start-up ringing of the tap skew added to the first codes | String at three times the current on three replicas (same voltage per code, a third of the impedance), hold capacitors on taps 16 and 32, 40 ns lead |
| Standard PMOS trees of w=2 and w=4 at ss_cold | Low I codes moved only 3 to 5 mV per code within the dwell | Almost no overdrive for a PMOS passing about 1.0 V at 1.62 V and -40 C | Low-threshold PMOS |
| Strong start-up device from pgate to ref_drain | The reference stuck near 3 uA at ss_cold | The device held the two nodes together, so the sense transistor never released it | Start-up device to ground |
| Weak start-up device to ground | Settling 361 to 367 ns at tt | It took about 200 ns to pull the large pgate node down | Wider start-up device |
| Trim bench run to the lead plus 32 dwells | Every sample failed with a code held twice | The code sources wrap round to 0 | Run ends 0.5 ns after the last dwell |

## Selector

Four identical pass NMOS (w=6 l=0.15) join the taps' coupling capacitors to one common node, each gate driven by a NOR3 of the two symbol bits and the mute and held by 0.5 pF. With one gate on, the three idle taps sum to minus the selected one at the common node, so they move no phase, and every symbol takes the same path. In a scratch deck with the selector alone (schematic) fed by ideal taps, it added no measurable separation, even with 5 % of second harmonic on the taps. A selected tap still falls by 2.6 to 4 dB against the idle ones under the pass gate and the follower's load (RF chain notes).

## First circuit: bias, steered-unit DAC and selector

Figures are from scratch decks run at each corner with the kit models, except the rows named after a bench. The trim DAC was run with vcm held at the polyphase level of each corner (0.49, 0.26, 0.24 and 0.74 V) and the replica at the shunt width of 3.8 um. The selector was driven by tap sources of 400 mV peak (350 mV at ss_hot) at 2.44 GHz through 500 ohm, with rf_out into 50 ohm.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| reference settling from en (startup bench), ns | 119.9 | 148.4 | 143.6 | 96.5 |
| DAC step dV, mV | 11.0 | 13.4 | 8.3 | 8.9 |
| V0 - vcm, V | 0.76 | 0.70 | 0.76 | 0.82 |
| smallest and largest DAC step, in dV | 0.94, 1.04 | 0.94, 1.04 | 0.98, 1.02 | 0.89, 1.05 |
| DAC settling to a quarter step, full scale, ns | | 37 | 32 | |
| DAC current while on, uA | 15.4 | 16.0 | 10.6 | 14.9 |
| trim authority (trim bench), deg | 10.6 | 9.8 | 11.2 | 10.6 |
| largest trim step (trim bench), deg | 0.76 | 0.70 | 0.81 | 0.79 |
| output power, smallest symbol, dBm | -11.0 | -13.9 | | -9.2 |
| output impedance at 2.44 GHz, ohm | 54 - j7 | 65 - j10 | 53 - j7 | 41 - j7 |
| muted output, dBm | -96 | -86 | | -103 |

### Failures on the way

| Version | What failed | Cause | Fix |
|---|---|---|---|
| DAC at dV = 20 mV | the string top reached the supply | V0 sits 0.75 to 0.81 V above vcm, not 0.55 V, because of the body effect at 0.5 V source | dV set to 6.7 mV at tt, string current 1.1 uA |
| equal bypass switches | the 15 to 16 step was 1.45 dV | on-resistance of the bypassed segments changes with the code | switch width inverse to the segment, each switch in its own well tied to the segment top |
| string with bypass switches sized inverse to the segment | the 15 to 16 step was 1.35 dV at ss_cold and the trim step 1.66 degrees | the switches sit near 1.0 V with 0.2 V of overdrive at 1.62 V and -40 C, so their on-resistance still depends on the code | binary-weighted PMOS unit sources steered to either output by switch pairs at the top, each output a fixed 67 kohm to the replica |
| steering units at l = 1 from the l = 0.5 mirror | dV no longer tracked the shunts (10.2 mV at ss_cold, 10.4 mV at ff_cold) and the top codes fell to 0.55 dV at ff_cold | units and mirror of different length have a current ratio that moves with the corner, and the higher dV left 80 mV of headroom at ff_cold | the mirror is built from 32 copies of the unit |
| steering units of w = 1 from the w = 32 mirror | the units carried 2.2 times their share and the top codes reached the supply | narrow-width effect of the 1 um device | as above |
| units of w = 1, l = 0.5 | steps from 0.21 to 1.93 dV over ten mismatch seeds at tt | 0.5 um2 per unit in weak inversion | units of w = 2, l = 1, steps from 0.60 to 1.50 dV |
| units of w = 4, l = 2 | reference settling 343 to 514 ns | 770 um2 of gate on the mirror node | w = 2, l = 1 |
| string feeds at l = 1 | top codes compressed to 0.5 dV at ss_hot | feeds in moderate inversion need 0.2 V | l = 0.5 at the same width, twice the W/L |
| capacitive kick on both mirror nodes | no start at ss_cold and ff_cold with 18 fF, 230 ns at 50 fF | the kick decays through the diode before the loop gains | a kick node holds a start device on until the reference pulls it down |
| follower start device from on into the diode gate | no start at ss_cold | the device has no overdrive left once the gate rises | as above |
| nmos series switch at the ibias pin | reference carried 8 uA at ss_cold | 0.87 V of gate drive against a threshold raised by the 0.75 V source | pmos switch driven by onb |
| pass-gate tree without gate hold | symbols off by 0.7 degrees and 0.35 dB | idle taps couple through the off gates into their weakly driven gate nodes | 0.5 pF to vss on each pass-gate drive |
| follower without series resistor | 31 ohm at ff_cold | follower gm spread over corners | 13 ohm in series |
| follower sink isolated by 150 ohm in series | separation errors at rf_out fell from 182.1 and 182.6 to 181.2 and 181.7 degrees at tt (181.3 and 183.6 to 180.5 and 181.0 at ss_hot), but the output fell 0.5 dB at tt and 1.3 dB at ss_hot | the drop leaves the sink 0.14 V of drain voltage at ss_hot, so it leaves saturation | not kept, see below |
| follower sink isolated by 100 ohm | separation errors at rf_out 181.9 and 182.0 degrees at tt, the output 1 dB lower at ss_hot | sink at 0.21 V at ss_hot | not kept |
| follower at 6 mA and 100 um | no change in the separation errors | the follower's own current swing is not the cause | not kept |

### Open points of the first circuit

The follower stage adds +1.6 degrees to the 0/180 separation and +0.4 degrees to the 90/270 separation at tt, measured between follower_gate and rf_out. Isolating the sink with a resistor removes most of it, while 50 % more follower and sink current does not, so the likely cause is the sink's 80 fingers, which put an estimated 0.15 pF of junction and overlap capacitance on the follower source. There is no headroom for the resistor's drop at 1.62 V. A fix needs a smaller sink or a follower source that sits higher.

The pass-gate tree moves the transmitted symbols by about -0.45 degrees of I/Q skew at tt against the taps. The first level turns on the idle member of the selected pair too, and its tap reaches the common node through the off second-level gate. The skew is systematic (the three mismatch seeds gave -0.35 to -0.45), so the detector null is placed at about +0.3 degrees at tt to offset it. A selected tap drops by about 25 % in amplitude and about 10 degrees in phase under the follower's load, equally for all four.
