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

The four pass gates stand in one row at a 20 um pitch with a dummy at each end. Each column holds, from the bottom, the hold capacitor of its gate drive, its bias resistor, the pass gate and the tap's coupling capacitor. The sources meet at the common node through an H-tree, so every tap reaches the centre over the same length. The decoder row and its logic tracks sit below the columns, away from the RF path, and the follower, its sink, the series resistors and the output capacitor sit to the right, next to rf_out.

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
