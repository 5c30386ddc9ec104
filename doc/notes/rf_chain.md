# RF chain design notes

The balun and the polyphase were sized with AC analysis at 2.44 GHz around the operating point, a 32-code AC sweep of the trim, and a 12 ns transient from the operating point for the tap amplitude. The drive is -5 dBm from 50 ohm, and each tap carries 0.12 pF to ground for the selector, the detector and the wiring. The testbench stands in for the DAC with a diode-connected nfet_01v8 w=40 l=0.5 at 20 uA on vcm.

The followers are AC-coupled into the polyphase, and bp and bn take their DC level from vcm through 5 kohm. The followers then keep their swing while the polyphase, and with it the trim string, sits about 0.25 V above vss at 1.62 V. vcm is the follower average less a fixed drop across 1.26 kohm, set by a 200 uA nbias mirror. Every bias comes from an nbias mirror or from a resistor carrying no DC current, except the amplifier gate bias, whose string is opened by an NMOS footswitch driven from `on`. The supply draws 0.3 nA at ff_cold in power-down and nothing from `on`.

## Operating point

| Corner | vcm, bp, bn (V) | V0 (V) | dV (mV) | Follower sources (V) | Supply current, DC (mA) |
|---|---|---|---|---|---|
| tt | 0.487 | 1.192 | 14.0 | 0.63, 0.57 | 10.0 |
| ss_hot | 0.256 | 0.887 | 20.0 | 0.42, 0.33 | 9.6 |
| ss_cold | 0.242 | 0.965 | 8.8 | 0.37, 0.33 | 9.4 |
| ff_cold | 0.741 | 1.518 | 10.2 | 0.86, 0.81 | 10.2 |

dV per corner follows a constant-gm reference, that is 14 mV at tt scaled by the inverse of the product of the l=0.5 NMOS triode conductance and the res_high_po resistance, as simulated at each corner.

## Results

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S11 (dB) | -10.2 | -10.4 | -11.0 | -10.4 |
| bn against bp, AC (dB, deg) | +0.47, 181.2 | -0.16, 183.3 | +0.14, 183.8 | -0.52, 178.2 |
| skew at code 16 (deg) | +0.4 | -2.1 | -2.4 | -1.3 |
| authority, codes 16 to 31 and 0 to 16 (deg) | 10.8, 11.2 | 11.9, 11.7 | 9.1, 10.1 | 9.7, 10.0 |
| largest step (deg) | 0.83 | 0.89 | 0.72 | 0.76 |
| 0/180 and 90/270 error at code 16 (deg) | -0.4, -0.6 | -0.8, -1.0 | -0.9, -0.7 | -0.7, -1.7 |
| amplitude imbalance at code 16, within 8 codes (dB) | 0.10, 0.80 | 0.23, 1.02 | 0.19, 0.88 | 0.26, 0.83 |
| tap amplitude, transient (V peak) | 0.28 to 0.30 | 0.22 to 0.23 | 0.27 to 0.29 | 0.32 to 0.35 |
| supply current under the carrier (mA) | 11.1 | 10.2 | 10.5 | 11.8 |

At a flat 14 mV per code the authority is 8.4 degrees at ss_hot and the largest step 1.14 degrees at ss_cold, so the trim relies on the constant-gm scaling.

## Failed versions

| Version | Failure | Cause | Fix |
|---|---|---|---|
| Common source at l=0.5, w=80 | bn 4 dB below bp and 34 degrees off antiphase, taps 5 degrees off at 0/180 | The large gate and drain capacitance put a pole near 2.4 GHz on the common-source drain. The polyphase passes the resulting common mode at unity gain. | Common source at l=0.25, which still mirrors nbias within 10 percent over the corners, plus a cap on the common-gate drain to match the phase. |
| Common source at l=0.15 on nbias | Current ratio to the l=0.5 mirror moves from 1.0 to 2.0 over the corners | Short-channel threshold shift of l=0.15 against l=0.5 | l=0.25 |
| Trim shunts wired as d g s = mid, out, vtrim | No trim at all | Pin order. The gate was on the resistor end. | Shunts drawn as out, vtrim, mid, vss |
| Equal gain and equal DC drop in both balun branches | Not reachable together, bp and bn differ by 35 mV at tt | The common source has a lower gm/Id than the common gate with its body effect | Removed by the AC coupling, both outputs now sit at vcm |
| Polyphase DC-coupled to the followers at about 0.23 V, set by extra bypassed load resistors | Taps 0.17 V peak at ss_hot in transient against 0.35 V in AC | A follower source can only fall to its tail's saturation voltage (0.23 V at ss_hot), so the follower clips on every negative half | Followers AC-coupled, polyphase biased from vcm |
| Common-gate gate at vdd less 0.56 V from an nbias mirror | Common-gate tail in triode at ss_hot, bn 2.2 dB below bp | Source node at 0.18 V | Gate at the drain's own DC level |
| Pair devices at w=100 and w=140 | Taps fell from 0.25 V to 0.19 V and 0.17 V at ss_hot | The gate capacitance loads the polyphase outputs through the coupling caps | w=40 with 0.39 pF coupling |
| 50 fF on the common-gate drain | 90/270 error -1.2 degrees at tt and -2.2 at ss_hot, 0/180 near zero | bn lagged by 1.9 degrees. The common mode this leaves passes the polyphase and falls in quadrature with the 90/270 pair. | 72 fF, which evens out the two pairs |
| Pair tails at w=4 l=0.25 m=20, to halve the tail capacitance that lets common mode through the pairs | Each tail carried 1.33 mA instead of 2 mA, taps fell from 300 to 234 mV at tt and the output to -15.3 dBm. The tap common mode fell from 1.7 to 1.1 % of the signal, but its phase turned so that the 0/180 error grew from 1.0 to 1.4 degrees while 90/270 fell from 2.0 to 1.0 | An l=0.25 finger carries about 67 uA against 50 uA at l=0.5 | Not kept. The same try at m=30 would hold the current, but it only removes about a quarter of the tail capacitance |
| Pair tails at 2 mA each | Output power -16.3 to -15.9 dBm at ss_hot in the openloop bench, against -15 dBm | The tap swing is set by the tail current, and at ss_hot the pair gates are small, so the selector saw 0.22 V taps | Tails at 3.5 mA each (m=70) gave -14.9 to -14.6 dBm at ss_hot, but the larger tail capacitance passed more common mode: the 0/180 and 90/270 separations grew from 182.4 to 183.7 degrees and the calibrated phase error at tt from 2.5 to 4.8 to 4.1 to 6.3 degrees over three mismatch samples. Not kept, so the output power at ss_hot stays open |

## Second circuit: balance, separations and output power

This section describes the second circuit's first balun, which the terminated balun (next section) replaced. The openloop bench prints, at every corner and mismatch sample, the balun's balance under the full carrier (bn against bp, amplitude ratio in dB and phase off 180 degrees), the 0/180 and 90/270 separations less 180 degrees and the common-mode share, at rf_out and at the taps. Figures from the sign-off run in `.ci/run` on commit bd0c429 (`signoff run signoff/modulator.toml`, openloop bench at code 10000, polyphase and selector extracted with each transistor's fingers joined), over CI's three samples:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| balun ratio, dB | 1.82 to 2.40 | -0.04 to 0.60 | 0.50 to 1.21 | 1.99 to 2.63 |
| balun phase off 180, deg | -2.58 to -1.48 | 0.79 to 1.87 | -0.27 to 1.34 | -5.54 to -4.56 |
| separation 0/180 at rf_out, deg | 2.69 to 3.44 | 0.88 to 1.64 | 0.96 to 1.91 | 2.05 to 2.48 |
| separation 90/270 at rf_out, deg | 1.62 to 1.96 | 1.90 to 3.81 | 1.83 to 3.46 | -0.94 to -0.68 |
| common-mode share at rf_out, % | 4.1 to 4.4 | 2.3 to 3.8 | 2.8 to 4.5 | 2.3 to 2.6 |
| separation 0/180 at the taps, deg | 1.80 to 2.18 | 0.18 to 0.80 | 1.02 to 2.00 | 1.81 to 2.09 |
| separation 90/270 at the taps, deg | 1.35 to 1.72 | -0.74 to 1.31 | 0.30 to 1.97 | -0.31 to -0.02 |
| common-mode share at the taps, % | 2.6 to 2.7 | 0.5 to 1.8 | 1.6 to 3.0 | 1.8 to 2.0 |
| idle tap amplitude, smallest, mV | 204 to 222 | 171 to 177 | 210 to 224 | 252 to 281 |
| output power, dBm | -15.6 to -14.8 | -18.5 to -18.2 | -15.4 to -14.8 | -12.2 to -11.2 |

Nearly every figure misses its budget (0.3 dB and 1 degree for the balun, 0.5 degrees and 0.4 % at rf_out, -13 dBm at ss_hot). Only the balun comes near its balance at ss_hot and ss_cold.

A selected tap is loaded by the selector's pass gate, the common node and the follower, and it falls by 2.6 to 4 dB against the three idle taps (openloop, ss_hot, sample 1, polyphase as schematic: about 280 mV idle against 175 to 207 mV selected). The selector's first notes saw the same drop (25 % at tt). This, not the tap level that the openloop bench prints, sets the output power.

At ss_hot, without mismatch and with the selector extracted, the openloop bench reads -15.75 dBm and 237 mV on the smallest idle tap with the polyphase as schematic, and -18.38 dBm and 174 mV with the polyphase extracted (scratch configurations that differ from the models configuration only in the corners and the polyphase's view). Rerunning the extracted deck with one class of the polyphase's parasitic capacitors deleted at a time gave -16.54 dBm and 216 mV without those on the four gate lines and the gate bias (1.84 dB), -17.64 dBm without those on the network's mid and out nodes (0.74 dB), and -18.04 dBm without those on the tails and taps (0.34 dB). The gate lines weigh most because each one loads a network output through its coupling capacitor, where 30 fF is comparable with the network's own 60 and 79 fF; the serpentines that equalize them to the longest line (branch b, which runs round the ring) set that load. Shorter, equal gate lines are the layout's largest lever on the output power and the detector gain, and were not drawn here. Extraction took about 2.3 dB of output power at tt against the schematic with estimated wire loads: about 1.3 dB in the polyphase, mostly the 57 fF on each amplifier gate line, which forms a divider with the 0.39 pF coupling capacitor, and about 1 dB in the selector.

### Failed versions

| Version | What failed | Cause | Fix |
|---|---|---|---|
| Balun with a 100 ohm termination to ground, common gate at w=20 and 2 mA, common source fed half the input through a capacitive divider, LVT followers (about 7 mA in all) | Balance within 0.36 dB and 1.1 degrees at tt, but the rf_out common-mode share rose to 4.4 to 8.8 % and the 90/270 separation to -5 to -7 degrees over the corners, and the output fell to -16.9 dBm at ss_hot | The taps' common mode comes mostly from second harmonics at bp and bn (7 to 13 %), which are common mode on both sides, not from the fundamental imbalance. At 1.62 V the follower level, the follower drop and the class-A drain swing do not fit together, so the ss_hot version clipped | Not kept. The first balun stays |
| Pair tails at 2 mA with 514 ohm loads, after extraction | Output -15.9 to -15.0 dBm at tt and -18.8 to -18.3 at ss_hot | The selected tap's load through the selector pulls a high-impedance tap down | Tails at 3 mA with 343 ohm loads: +0.5 dB at both corners and 2.3 mW more. The tap separations grew by about 0.6 degrees at tt and fell at ss_hot, as the larger tail capacitance passes more common mode |
| Gate-bias replica at the pairs' current density (w=2.7 in place of w=6) and its foot resistor at l=5 in place of l=2.5, to lift the tail node out of triode | With the polyphase as schematic (openloop bench, ss_hot, no mismatch, scratch configuration) the output stayed at -15.74 dBm against -15.75, while the supply rose by 0.55 mA; the 0/180 separation at rf_out grew from 0.77 to 1.74 degrees and the 90/270 one fell from 2.69 to 1.23 | In `.op` of the polyphase alone the tail node sits at 0.19 V at ss_hot (0.17 to 0.35 V over the corners), so each pair draws about 2.4 mA of its 3 mA; the new bias lifts it to 0.29 V and 2.75 mA, but the tap swing is set by the gate drive and the loads, not by the tail current | Not kept |

## Terminated balun

### Where the separations came from

Scratch runs of the openloop deck that `signoff sim` writes, at each corner without mismatch, with the symbols sent after 255 ns so that the coupling networks have settled, and with one part at a time replaced (polyphase and selector extracted; ideal sources only in these scratch decks):

| Polyphase drive and bias, tt | 0/180 and 90/270 at rf_out, off 180 (deg) | Common mode at rf_out (%) |
|---|---|---|
| first balun | 3.48, 2.30 | 4.20 |
| the first balun's follower difference, its common mode taken out | 2.11, 1.41 | 2.85 |
| a pure balanced sine, the first balun still running on the carrier | 4.30, -2.46 | 4.41 |
| the same sine, the pair tails and the follower sink fed from nbias through 10 kohm and 1.8 pF | -0.50, 0.06 | 0.23 |
| first balun with the same nbias filters, its own tails filtered too | 0.51, 3.75 | 3.51 |
| terminated balun (below), no filters | -0.34, 0.97 | 0.94 |
| terminated balun with the nbias filters | -0.50, 0.33 | 0.40 |

The polyphase, the pairs, the selector and the detector keep the separations near zero when they are driven by a balanced sine and fed a clean bias. The first balun spoiled them in two ways: with its imbalance and its distortion, which remained after its common mode was taken out (its second harmonic differed between bp and bn), and with the carrier on nbias (0.65 to 2.6 mV at the carrier over the corners), which every tail in the polyphase and selector shares. Moving the first balun's own tails to a filtered node did not lower that ripple (1.41 against 1.30 mV at tt), so it was not traced to one device, and filtering nbias into the polyphase and selector did not mend the first balun. With a linear balun the filters move the 90/270 separation by about 0.6 degrees at tt and the other way at ss_hot (0.23 against 1.60 degrees), so they were not kept.

### Circuit

The matched input swings 178 mV. A common gate that carries all of the input current (3.6 mA peak) cuts off on every cycle unless its bias exceeds that, and a bias above 3.6 mA does not fit under 1.62 V with the drain swing that the balun needs. The terminated balun shares the input current with a 107 ohm res_high_po termination, so the common gate needs only about 10 mS with its body effect and carries 2.2 mA, of which about 0.8 swings. The termination also sets the common gate's source level (0.24 V), so no mirror device sits on the input. The common gate's gate comes from a 1/22 replica over 22 times the termination, fed 100 uA through a PMOS mirror from nbias.

The common source is the same device on the same gate bias with the same source resistor, bypassed by 15 pF, so it carries the same current and its gm tracks the common gate's gm over process and temperature. Its load is 1.34 times the common gate's (268 against 200 ohm), because the common gate also has the body effect's gmb and the bypass leaves a little degeneration. A 30 fF capacitor on the common gate's drain matches the two branches' phases. Unlike the terminated balun tried in the second circuit (its failed versions), which fed the common source half the input through a capacitive divider and used LVT followers, the common source here sees the whole input on its gate and shares the common gate's bias, and the followers are unchanged.

Balun with the schematic polyphase, an ideal 50 uA source into a mirror for nbias, an ideal 20 uA source on vcm and fixed trim voltages in place of the DAC, and 0.3 pF on each tap (scratch deck, transient under the -5 dBm carrier, then AC for S11):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bn against bp under the carrier (dB, deg off 180) | +0.16, +0.26 | -0.62, -1.10 | -0.49, -0.23 | +0.03, +1.81 |
| first balun, same deck | +2.34, -1.22 | +0.56, +1.49 | +1.18, +0.79 | +2.67, -3.87 |
| second harmonic at bp and bn (% of the fundamental) | 5, 6 | 7, 12 | 8, 13 | 5, 6 |
| bp, fundamental (mV) | 215 | 204 | 228 | 240 |
| tap common mode (%) | 0.36 | 1.14 | 0.58 | 0.31 |
| S11 (dB) | -17.9 | -15.9 | -18.1 | -15.6 |
| AC balance (dB, deg off 180) | +0.25, +0.75 | -0.11, -0.68 | +0.17, +0.60 | -0.19, +2.24 |

The balance under the carrier misses its budget of 0.3 dB and 1 degree at ss_hot, ss_cold and ff_cold: at 1.62 V the common source's drain comes within reach of its gate (its second harmonic rises to 12 and 13 %), and the phase moves by 2.9 degrees from ss_hot to ff_cold. Against the first balun in the same deck the amplitude ratio is 15 times or more closer at tt and ff_cold and 2.4 times at ss_cold, and no closer at ss_hot (0.62 against 0.56 dB), where the first balun's two clipped branches came out nearly equal. The cost is level: the balun is linear, so bp and bn carry about 215 mV at tt where the first balun's clipped branches carried 242 and 313 mV, the taps fall by about 20 % and the output by 1.5 to 2 dB (table below). The balun draws about 7.0 mA at tt against 6.3 mA, within its 8.8 mA.

Figures from `signoff sim signoff/modulator.toml openloop --corner tt,ss_hot,ss_cold,ff_cold --samples 3` on the circuit of the commit that brought this balun (openloop bench at code 10000, polyphase and selector extracted, CI's three samples), beside the first balun's from the sign-off run on commit bd0c429:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| balun ratio, dB | 0.12 to 0.27 | -0.58 to -0.53 | -0.46 to -0.34 | -0.07 to 0.16 |
| balun phase off 180, deg | 0.04 to 0.21 | -1.19 to -0.87 | -0.42 to -0.06 | 1.58 to 1.86 |
| separation 0/180 at rf_out, deg | -0.30 to 0.18 (2.69 to 3.44) | -0.52 to 0.00 (0.88 to 1.64) | -0.24 to 0.20 (0.96 to 1.91) | -0.69 to -0.27 (2.05 to 2.48) |
| separation 90/270 at rf_out, deg | 0.89 to 1.36 (1.62 to 1.96) | 0.21 to 0.48 (1.90 to 3.81) | 1.04 to 1.11 (1.83 to 3.46) | 0.17 to 0.66 (-0.94 to -0.68) |
| common-mode share at rf_out, % | 0.84 to 1.18 (4.1 to 4.4) | 0.47 to 0.66 (2.3 to 3.8) | 1.01 to 1.34 (2.8 to 4.5) | 0.39 to 0.73 (2.3 to 2.6) |
| separation 0/180 at the taps, deg | -0.48 to 0.08 | -0.06 to 0.46 | -0.23 to 0.31 | -0.81 to -0.40 |
| separation 90/270 at the taps, deg | 0.54 to 1.00 | -1.05 to -0.52 | -0.22 to 0.20 | 0.13 to 0.53 |
| common-mode share at the taps, % | 0.68 to 0.91 | 0.45 to 0.91 | 0.44 to 0.73 | 0.31 to 0.70 |
| idle tap amplitude, smallest, mV | 162 to 169 (204 to 222) | 142 to 147 (171 to 177) | 188 to 199 (210 to 224) | 215 to 225 (252 to 281) |
| output power, dBm | -17.4 to -17.0 (-15.6 to -14.8) | -20.0 to -19.6 (-18.5 to -18.2) | -16.2 to -15.6 (-15.4 to -14.8) | -13.5 to -13.0 (-12.2 to -11.2) |
| active power, mW | 31.4 to 33.6 | 25.8 to 26.9 | 26.7 to 28.5 | 36.8 to 40.0 |

The separations at rf_out now stay within 0.7 degrees of 180 except the 90/270 one at tt and ss_cold (up to 1.4 degrees), against 0.5 in the budget, and the common mode at rf_out within 1.34 % against 0.4 %. The output power falls by 1.4 to 1.8 dB at every corner.

### Failed versions

| Version | What failed | Cause | Fix |
|---|---|---|---|
| Common source's source bypassed by 5 pF | The phase under the carrier moved from +3.8 degrees at ff_cold to -2.1 at ss_hot | 13 ohm of bypass against the common source's 100 ohm of 1/gm leaves a degeneration whose phase follows gm | 15 pF: 3.4 degrees from ff_cold to ss_hot, with the rest of the spread from the common source's headroom |
| Loads of 255 and 334 ohm for 2 dB more level | bn 1.0 to 1.5 dB below bp, its second harmonic 8 to 15 % | The common source's drain swings down while its gate swings up, so its drain must sit 0.5 V above the gate less a threshold; 334 ohm leaves too little at 1.62 V | 200 and 268 ohm |
| Termination at 75 ohm with the common gate at 1.5 mA, 300 and 402 ohm loads, for less power and more gain | bn 1.4 to 1.8 dB below bp at ss_cold and ss_hot, bp no larger | The common source compresses as above | Not kept |
| Common source on a replica of its own, without the source resistor | bn 1.6 to 2.6 dB below bp at ss_hot over loads of 220 to 268 ohm | The two replicas set the currents apart, and the common source at 2.4 mA left its drain too low | The shared gate bias and source resistor |
| nbias filtered (10 kohm, 1.8 pF) into the polyphase's tails and the selector's sink in `vq_core` | With the terminated balun, the 90/270 separation at ss_hot rose from 0.23 to 1.60 degrees (tt: 0.97 to 0.33) | Not found | Not kept |


## Open issues of the first circuit

The taps fall short of 0.35 V at ss_hot and 0.4 V at tt. At -5 dBm the common-gate input carries about 4 mA of peak signal current against its 1.5 mA bias, so it cuts off on every cycle and its drain stops near 0.42 V peak while the common-source drain reaches 0.6 to 0.7 V. bp then carries about 0.25 V peak, the pair gates about 0.09 V at ss_hot, and the pairs switch only partly. Reaching the target needs about twice the common-gate current or about 3 mA per pair, and either one exceeds the 10 mA that both blocks may draw.

The AC balance of bp and bn does not describe operation at -5 dBm, because bn is about 20 percent larger than bp in transient at tt. The tap phases under the full carrier have not been checked.

With the constant-gm dV of 20 mV at ss_hot, V0 + 32 dV is 1.53 V against 1.42 V. At a flat 14 mV it is 1.34 V at ss_hot and 1.41 V at ss_cold. A DAC at about 11 mV per code at tt, with shunts 1.3 times wider, would fit at every corner.

The trim side effect on amplitude within 8 codes of mid-scale is 0.6 to 0.8 dB, against 0.3 dB.

Under the full carrier at tt, bp and bn carry 37 mV of common mode against 278 mV of differential signal, because bn is about 29 % larger than bp. The polyphase passes it, so the pair gates see 20 mV of common mode against 96 mV differential, and the pairs leave 5 mV (1.7 %) on every tap at the same phase. This common mode is the source of the 0/180 and 90/270 errors at the taps (about 1.0 and 2.0 degrees at code 16): it is nearly in phase with t0 and t180, where it mostly changes the amplitude, and nearly in quadrature with t90 and t270, where it turns the phase. The detector works on the tap differences and does not see it. Bringing both errors below 0.5 degrees needs the tap common mode below about 0.4 %, so the balun must come to within about 3 % in amplitude under the carrier, or the pairs must reject four times more.

## LVT balun

The terminated balun's common gate and common source are kept, and its outputs are driven by LVT followers (`sky130_fd_pr__nfet_01v8_lvt`, w=160 l=0.15) whose bodies are tied to their sources. In the layout each follower sits in an isolated p-well inside a deep n-well, with the n-well ring at vdd and the p-tap at the source. The follower then loses no gain to the body effect, and its gate-source voltage at ss_hot falls from 0.74 to 0.67 V (2 mA, source body-tied in both, `.op` of the device alone). Each follower carries 2 mA (tails of m=40 units on nbias) against 1.5 mA before. Its tails are fed from nbias through 10 kohm and 1.8 pF inside the balun, because their drains reach triode at the follower's trough, and the carrier that their gate capacitance put on nbias reached every tail of the polyphase and the selector. With the filter the 90/270 separation at rf_out at ss_hot fell from 1.85 to 0.17 degrees and the common mode at rf_out from 1.81 to 0.32 %.

vcm no longer follows the followers. It is set by a res_high_po to ground (w=1, length `vcm_length`, 9.1 um by default for 3.3 kohm) that carries the trim string's current and 50 uA from a PMOS mirror of the balun's 100 uA replica current. The length assumes 20 uA of string current, and each um of it adds 325 ohm. vcm reads 0.20 to 0.27 V over the corners, below the 0.3 V aimed at, because at ss_hot the string's top must stay 0.15 V under vdd and a longer resistor would break that.

The p-well to deep n-well junction is the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn`, about 60 fF on each follower source for a 13.4 um square well. With it in the schematic the pd bench's operating point did not converge at tt, 105 C, 1.98 V (gmin and source stepping failed, the follower sources at 2e5 V), so it is not instanced and the follower sources lack that capacitance.

### Balun bench

`bench/balun.sp` runs vq_core under the -5 dBm carrier from 50 ohm with the code held at 10000 and symbol 0, for 100 ns, and `meas/vq_balun.py` fits the last 40 ns. It prints:

| Figure | Meaning |
|---|---|
| `bp_mv`, `bn_mv` | fundamental amplitude |
| `bp_h2_pct`, `bn_h2_pct` | second harmonic against the fundamental |
| `balun_ratio_db`, `balun_phase_deg` | bn against bp, ratio and phase off 180 degrees |
| `cs_gate_over_drain_mv`, `cs_vth_mv`, `cs_margin_mv` | the common source's largest gate less drain, its threshold at that instant, and the threshold less that peak (positive in saturation) |
| `follower_margin_mv` | the lower follower trough less its tail's saturation voltage |
| `follower_swing_ratio` | carrier current through the larger coupling capacitor against its follower's bias |
| `follower_id_low_ratio` | the lowest follower current against its bias |
| `vcm_v`, `string_headroom_v` | vcm, and vdd less the trim string's top |
| `balun_ma` | the balun's supply current |

Figures from `signoff sim` of the balun bench in a scratch configuration at the four corners and at ff_hot_low_supply (ff, 105 C, 1.62 V, from `bench/crossings.toml`), on the schematic, with the polyphase and selector extracted and without mismatch (run `build/work_balun/v5_balun`):

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low_supply |
|---|---|---|---|---|---|
| bp, bn (mV) | 265, 278 | 272, 265 | 304, 305 | 263, 268 | 236, 234 |
| second harmonic, bp and bn (%) | 5.4, 4.7 | 6.0, 8.7 | 6.8, 8.1 | 2.4, 1.7 | 4.8, 3.0 |
| balance (dB, deg off 180) | 0.42, 0.61 | -0.21, -1.36 | 0.01, -0.37 | 0.19, 2.20 | -0.08, 0.11 |
| common source margin (mV) | 130 | -101 | 9 | 475 | 33 |
| follower margin (mV) | 104 | -98 | -69 | 408 | 67 |
| follower swing ratio | 0.53 | 0.54 | 0.65 | 0.52 | 0.45 |
| vcm (V) | 0.235 | 0.270 | 0.213 | 0.201 | 0.255 |
| string headroom (V) | 0.42 | 0.149 | 0.32 | 0.68 | 0.19 |
| balun current (mA) | 8.58 | 7.70 | 7.63 | 9.42 | 8.16 |

The first balun in the same bench at ss_hot read 202 and 188 mV, 6.7 and 12.1 % of second harmonic, -0.62 dB and -1.39 degrees, and margins of -68 and -102 mV (run `build/work_balun/v0r`). The budget of 220 mV with at most 5 % of second harmonic at ss_hot is not met: the level is above it, but at 1.62 V both margins are negative at ss_hot, and the follower's at ss_cold, so the common source leaves saturation at its gate's peak and the tails at the followers' trough. The balance misses 0.3 dB at tt and 1 degree at ss_hot and ff_cold. The trim string's top sits 0.149 V under vdd at ss_hot, on its 0.15 V limit, with the DAC of the commit this was run against.

### Chain

The openloop, trim, detector and s22 benches were run in a scratch configuration whose cells are this balun with the committed `vq_dac`, beside the same configuration with the terminated balun (runs `build/work_balun/v5_*` and `v0_*`), on the schematic with the polyphase and selector extracted, without mismatch. Wake runs and mismatch samples were not run.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output power (dBm) | -15.41 (-17.30) | -17.28 (-19.86) | -13.42 (-15.99) | -12.56 (-13.35) |
| separation 0/180 at rf_out (deg) | -0.43 (-0.28) | -0.09 (-0.45) | -0.32 (-0.24) | -0.59 (-0.63) |
| separation 90/270 at rf_out (deg) | 1.20 (1.00) | -0.22 (0.23) | 0.69 (0.97) | 0.60 (0.34) |
| common mode at rf_out (%) | 1.14 (0.95) | 0.28 (0.43) | 0.65 (0.99) | 0.66 (0.53) |
| smallest idle tap (mV) | 207 (164) | 197 (144) | 265 (193) | 242 (218) |
| active power, openloop (mW) | 34.1 (32.4) | 27.8 (26.3) | 29.0 (27.5) | 40.2 (38.3) |
| trim authority (deg) | 10.33 | 8.88 (8.92) | 10.90 (11.31) | 11.15 |
| largest trim step (deg) | 0.78 | 0.70 (0.73) | 0.90 (0.92) | 0.81 |
| detector gain (mV/deg) | 2.81 | 2.72 | 3.68 | 3.32 |
| detector null (deg) | 0.22 | 0.02 | 0.19 | 0.05 |
| S22, worst symbol (dB) | -18.6 | -15.9 | -19.1 | -14.6 |

Figures of the terminated balun in the same configuration are in parentheses. The output power rises by 0.8 to 2.6 dB, and at ff_hot_low_supply (nominal resistors and capacitors, as in `bench/crossings.toml`) the openloop bench reads -18.84 dBm against -20.48. The pd bench reads 2.97, 2.94 and 4.60 uA at tt, ss_hot and ff_cold (105 C, 1.98 V), as before. The detector gain still misses 3 mV/deg at tt and ss_hot. The separations improve at ss_hot and ss_cold, but the 90/270 separation grows by 0.20 degrees at tt and 0.26 at ff_cold, and the common mode at rf_out by 0.19 and 0.13 %, where the balun's amplitude ratio (0.41 dB at tt) and phase (2.2 degrees at ff_cold) are furthest from balance.

### Failed versions

| Version | What failed | Cause | Fix |
|---|---|---|---|
| LVT followers at 2 mA, tails on nbias, junctions of a single-finger device, a 300 um2 well as the kit's diode, 30 fF on the common gate's drain | Balun bench at ss_hot: bp and bn 250 and 252 mV, but the follower current swung 2.1 mA against its 1.9 mA and dipped to 6 % of it, margins -104 and -74 mV, second harmonic 10 and 13 % | About 300 fF on each follower source (its own drain junction, now on the source, the tail's junctions and gate overlap, the well), beside the polyphase's input | Junctions of 16 fingers, tails in shared-drain pairs, a 180 um2 well: the follower dips to 12 % and the second harmonic falls to 7.6 and 10.3 % |
| The same with the loads at 0.85 and 0.9 of 200 and 268 ohm | bp 234 and 243 mV, common source margins -9 and -42 mV, second harmonic still 7 to 8 %, the balance 0.46 dB and 2.1 degrees, the openloop separations at ss_hot -2.1 and 3.3 degrees | The input stage's own second harmonic (4 % in both drain currents) remains, and the balance moves with the loads | Not kept |
| 30 fF on the common gate's drain, tails on nbias | Openloop at ss_hot: -17.49 dBm, but separations -1.96 and 2.61 degrees and 2.8 % of common mode at rf_out, against -0.45, 0.23 and 0.43 % before | The balun's phase (1.95 degrees) and the carrier on nbias (2.06 against 1.42 mV) | 19 fF brought the phase to -0.61 degrees and the separations to -0.41 and 1.85, and the tail filter to -0.49 and 0.17 |
| Tails at 1.5 mA (m=30) | Separations -1.92 and 2.30 degrees at ss_hot, 0.48 dB less output | The tail's current was not the source of the nbias ripple | Not kept |
| 19 fF on the common gate's drain | 90/270 separation 1.33 degrees at tt and 0.68 at ff_cold | Balance 1.10 and 2.56 degrees at those corners | 15 fF |
| The kit's p-well to deep n-well diode on each follower source | pd bench at tt, 105 C, 1.98 V: no operating point | Not traced beyond the diverging follower sources | Diode left out |
