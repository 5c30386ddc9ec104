# Layout notes

`vq_polyphase` and `vq_selector` are drawn by `layout/vq_polyphase.py` and `layout/vq_selector.py` with the shape functions of `layout/vq_layout.py` (multi-finger and interdigitated MOS, res_high_po, cap_mim_m3_1, taps, via stacks, CMOS gates). `make layout` writes `build/gds/`. Signoff's Magic extraction (capacitance only) is the netlist that `signoff/polyphase.toml`, `signoff/selector.toml` and `signoff/modulator.toml` simulate.

## Polyphase

The four branches of the network sit in a ring of four identical tiles, each turned by a quarter turn about the ring's centre. A tile holds R1, R2, C1 and C2 of one branch. The bottom plates of C1 and C2 leave the tile on metal 2 and cross the gap to the next tile, where they become its mid and out nodes, so every branch sees the same wiring and the same neighbours. The ring has no ends and carries no dummy units. The trim shunts sit together in the square at the ring's centre, each turned with its branch and fed by short spokes from its tile's crossings.

Each tile carries an arm on its outer side, drawn and turned with it. The tap (out node) leaves the tile straight into the arm's coupling capacitor, and the amplifier stands on the capacitor's upper edge with its gate bar facing the bottom plate, which is its gate. The gate line is therefore about 5 um of metal 3, the same on all four branches by the rotation, with no serpentine. Beside the gate are the neutralization capacitor (2.2 um square, top plate on the gate), the amplifier's half of its pair's tail mirror (10 fingers of w=12) over a substrate tie, and the 343 ohm load above the drain. The gate bias resistor runs down the arm's outer side. Each amplifier is one device of 4 fingers (w=10), so the two devices of a pair (a and c, b and d) stand on opposite sides of the ring.

Outside the arms, two pairs of tracks run round the block. The neutralization tracks carry each drain half-way round to the opposite amplifier's neutralization capacitor, and the tail tracks join the two tail halves of each pair into one node. In each pair the inner track is on metal 2 and the outer on metal 3, and the two swap at every corner, so each net runs inside along one side and outside along the next, and the four taps and the two tails see the same length and neighbours. Rings for vdd, vss, nbias and gate_bias (metal 2) lie outside the tracks. Each arm reaches the tracks and rings on metal 4 lines drawn straight out from its devices. The gate-bias string and its decoupling capacitor sit above the rings.

bp and bn run on metal 5 at 60 um from the centre, between the arms and the tracks: bp feeds tiles a and b round tile b's arm, and bn is its half-turned copy. vtrim_i (shunts a and c) and vtrim_q (b and d) leave the centre on metal 3 spokes, cross the tracks and rings on metal 4, and run round the block on metal 3 outside the rings. The feeds, the trim roads and the gate-bias string are the only parts that break the four-fold symmetry.

Extracted capacitance per net, from `signoff extract` on the drawn cell of commit 671bf9b (fF). The first figure is the net's total. The second leaves out the coupling between the two plates of the net's own MIM capacitors (C1, C2 or the coupling capacitor), which Magic extracts beside each device and which adds about 4 % to it.

| Net | a | b | c | d |
|---|---|---|---|---|
| out (tap of the network) | 34.4, 12.1 | 34.5, 12.1 | 34.5, 12.1 | 34.6, 12.2 |
| mid | 20.0, 12.4 | 20.0, 12.3 | 20.1, 12.5 | 20.1, 12.3 |
| gate of the amplifier | 28.4, 9.5 | 28.4, 9.5 | 28.4, 9.5 | 28.4, 9.5 |

Of the 9.5 fF on each gate, 7.4 fF is to vss, most of it the coupling capacitor's bottom plate. The gate line itself and the neutralization capacitor's top plate bring about 2 fF, and the lines to the own and the opposite drain 0.6 and 0.9 fF.

| Net | t0 | t90 | t180 | t270 |
|---|---|---|---|---|
| tap | 39.2 | 39.6 | 39.3 | 39.5 |

Of each tap, about 20 fF is to vss, most of it the neutralization track, and 12 fF is to its amplifier's source. The tail nodes carry 105.0 fF (tail_ac) and 105.4 fF (tail_bd).

## Selector

The four pass gates (`sky130_fd_pr__nfet_01v8_lvt`, w=6) stand in one row at a 20 um pitch with an LVT dummy at each end. Each column holds, from the bottom, the hold capacitor of its gate drive, the pass gate, and the tap's coupling capacitor (15 um square) with its bias resistor beside it. The follower's coupling capacitor is one plate of 62 by 8.1 um (1 pF) under the row, and its top plate is the common node. Each pass gate's source drops straight onto it through a via stack and a 3 um metal 4 stub, so the four spokes of the star have the same shape and the common node carries no other wiring. The bottom plate is the follower gate and leaves on metal 3 toward the follower. The common node's bias resistor stands left of the plate, and vsel runs on metal 3 above the tap capacitors. The decoder row and its logic tracks sit below the columns, away from the RF path.

The follower (`sky130_fd_pr__nfet_01v8_lvt`, seven fingers of w=10) sits to the right in its own isolated p-well: a deep n-well (64/18) under it, an n-well ring that spans 0.5 um outside to 1.6 um inside the deep n-well's edge (the rules ask 0.4 and 1.03 um), an n-tap on the ring tied to vdd, and a p-tap inside tied to the source. Magic extracts the p-well as the net `follower`, which is the body terminal in the schematic, and adds the p-well to deep n-well junction as 21 fF from `follower` to vdd. The nearest other n-well is the decoder's, well beyond the 4.5 um that the deep n-well needs. Every LVT device carries lvtn (125/44) over its diffusion and gate bar. The sink is one row of 20 fingers of w=15.6 (78 units of the schematic), the series resistor twelve res_high_po units of w=5.73 l=0.55 in parallel (8.7 ohm), and the 8 pF output capacitor follows them next to rf_out.

Extracted wiring capacitance per net from `make extracted` on commit 092124c (fF, Magic's capacitance only, plate-to-plate fringe of the capacitors included):

| Net | to vss | total |
|---|---|---|
| in0 to in270, each | 7.2 to 7.5 | 28.7 to 28.8 |
| common | 8.9 | 59.1 |
| follower_gate | 19.3 | 68.4 |
| follower | 50.9 | 94.5 |
| t0 to t270, each | 1.6 to 1.9 | 21.7 to 21.8 |

The pass gates, the coupling capacitors and the follower's plate were sized with an AC deck of the whole core at ss_hot (carrier into rf_in, the code at 10000, each symbol in turn), first on the schematic with estimated wire capacitors (in nodes 7 fF, common 10 fF, follower gate 12 to 28 fF by plate size, follower 47 fF) and then on the extracted layout. The selected tap falls under the series path of its coupling capacitor, its pass gate (about 260 ohm on at ss_hot) and the common node, whose capacitance (about 105 fF on the extracted layout, half of it the follower gate's load through the plate) sets most of the loss. A larger tap capacitor moves loss from the follower step into the selected-tap step, a wider pass gate adds more capacitance than it saves in resistance, and a larger follower plate adds bottom-plate capacitance to the gate faster than it gains in division. On the schematic AC deck the follower's body tie gains 0.55 dB into 50 ohm, its low threshold 0.3 dB and the shorter series resistor 0.4 dB.

Figures from the openloop and s22 benches (`signoff sim signoff/modulator.toml BENCH --corner C --samples 0`) on commit 092124c, polyphase and selector extracted, the other blocks as schematics, without mismatch. The previous selector was run on the same deck in a scratch configuration that differs only in the selector's files (schematic and layout of commit 19a92ed, runs `build/work_sel/ol_*_old`).

| Figure | ss_hot, previous | ss_hot | tt, previous | tt |
|---|---|---|---|---|
| idle taps, mV | 207 to 220 | 207 to 220 | 210 to 231 | 210 to 231 |
| selected tap, mV | 158 to 164 | 163 to 168 | 172 to 178 | 177 to 183 |
| follower gate, mV | 111 to 114 | 117 to 121 | 125 to 129 | 130 to 135 |
| rf_out, mV | 43.0 to 44.5 | 52.6 to 54.4 | 53.4 to 55.2 | 63.0 to 65.1 |
| selected tap against idle, dB | -2.43 | -2.21 | -2.04 | -1.82 |
| follower gate against selected tap, dB | -3.11 | -2.85 | -2.80 | -2.66 |
| rf_out against follower gate, dB | -8.21 | -6.98 | -7.40 | -6.34 |
| output power, dBm | -17.32 | -15.58 | -15.45 | -14.01 |
| 0/180 and 90/270 separations at rf_out, deg | -0.07, -0.16 | -0.09, -0.07 | -0.48, 1.20 | -0.49, 1.30 |
| common-mode share at rf_out, % | 0.30 | 0.27 | 1.14 | 1.24 |
| active power, mW | 27.93 | 27.90 | 34.24 | 34.19 |

| Figure | ss_cold, previous | ss_cold | ff_cold, previous | ff_cold |
|---|---|---|---|---|
| selected tap against idle, dB | -2.27 | -2.00 | -1.67 | -1.51 |
| follower gate against selected tap, dB | -2.81 | -2.45 | -2.77 | -2.76 |
| rf_out against follower gate, dB | -7.36 | -6.09 | -6.24 | -5.94 |
| output power, dBm | -13.47 | -11.58 | -12.62 | -12.15 |
| 0/180 and 90/270 separations at rf_out, deg | -0.38, 0.63 | -0.34, 0.67 | -0.62, 0.59 | -0.63, 0.69 |
| common-mode share at rf_out, % | 0.63 | 0.68 | 0.66 | 0.77 |
| active power, mW | 29.08 | 29.06 | 40.34 | 40.27 |

The selected-tap and follower steps remain above their budgets of 2 and 2.5 dB at ss_hot. The separations and the common-mode share at rf_out stay within 0.5 degrees and 0.4 % at ss_hot only. At the other corners the taps already carry 0.27 to 0.94 degrees of 90/270 separation and 0.50 to 0.93 % of common mode, and the new selector adds 0.04 to 0.1 degrees and 0.05 to 0.11 % more than the previous one. This was not run apart. The likely path is the idle taps, which reach the common node through their off pass gates (about 1 fF of wiring and the gates' own capacitance each) and whose sum carries three times the taps' common mode, against a common node that now carries less capacitance.

The wake bench on the same commit and configuration, without mismatch, calibrates and transmits at both corners it was run at: -15.54 dBm, 27.87 mW and 0.47 degrees of phase error at ss_hot, and -14.29 dBm, 34.17 mW and 0.97 degrees at tt.

The output impedance at rf_out (s22 bench deck with the impedance printed, symbol 0, extracted) and the s22 row:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output impedance, ohm | 47.4 - j10.7 | 59.1 - j15.2 | 46.4 - j9.9 | 37.7 - j9.7 |
| S22, worst symbol, dB | -19.0 | -15.9 | -19.3 | -15.0 |

### Versions of the selector

| Version | What failed | Cause | Fix |
|---|---|---|---|
| Common node as an H-tree under the pass gates, with a 55 um run to the follower's square plate | Selected tap 2.4 dB and follower gate 3.1 dB down at ss_hot (openloop, CI's samples, commit 41b1754) | About 16 fF of tree and run on the common node, and a follower with its body at vss | Star on the follower's plate, body-tied follower |
| Follower's plate of 2 pF (76 by 13.2 um) with 0.4 pF tap capacitors | Selected tap 2.44 dB and follower gate 3.02 dB down at ss_hot (AC deck, extracted), 0.45 and 0.6 dB worse than the schematic with estimated wiring | The bottom plate put 28 fF on the follower gate | Plate of 1 pF (19 fF), tap capacitors of 0.45 pF |
| Pass gates of w=12 (schematic, AC deck) | Selected-tap step 0.29 dB and follower step 0.06 dB worse than w=6 | The extra junction and overlap capacitance on the common node outweighs the lower on-resistance | w=6, low threshold |
| Sink of 80 units under the body-tied follower | 0.15 mW more active power at tt than the previous selector (openloop) | The follower's source sits 0.2 V higher (0.98 against 0.78 V at tt), and channel-length modulation in the sink adds about 80 uA | 78 units |
| Layout fault patch of the previous script | `patch` refused the hunk | The constants above the tap names changed | Patch made again on the new script, still caught by LVS |

## Failed versions

| Version | What failed | Cause | Fix |
|---|---|---|---|
| bp and bn fed on metal 5 straight over the arms | out_b and out_d carried 3.7 fF more than out_a and out_c | The feed crossed the top plates of the b and d coupling capacitors | Feed raised above the arms |
| Pair fingers ACCA ACCA | Tap 0/180 separation 1.3 degrees larger than on the schematic at tt (openloop, extracted) | One side had five drain strips and the other four, so t0 and t90 carried more junction capacitance | Fingers in pairs, so both sides have the same number of double drain strips, then a stub on the t0 and t90 routes toward the longer routes of t180 and t270 (0.9 fF still apart) |
| Tails of 120 fingers (w=4), pairs of 16 fingers (w=5), follower sink of 80 fingers (w=4) | Wake runs took about twice the schematic's time and stopped at the 30 minute limit when runs shared the cores | Magic extracts one device a finger, 350 devices in the two blocks | 40, 8 and 20 wider fingers, 194 devices, with the same total widths |
| Follower sink as one row of 20 fingers of w=16 | DRC: n-diffusion more than 15 um from a substrate tap (LU.2) | The only tap ran under the row | A second tap strip above the row |
| Gate-line landings of 0.5 um on the gate bar contacts | LVS found every gate shorted to the taps | The landing's metal 1 reached the first drain strip | Gate bars run 1 um past the first finger |
| Gate lines routed from the capacitor plates as returned by the tile function | Three gate lines started on branch a's plate | The plates were in the turned tile's own coordinates | Plates taken through the tile's transformation |
| Serpentines at a 1 um pitch | About 0.03 fF per um of line | Neighbouring lines screen each other | 2.5 um pitch and 1 um wide lines, about 0.09 fF per um |
