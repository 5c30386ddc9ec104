# Layout notes

`vq_polyphase` and `vq_selector` are drawn by `layout/vq_polyphase.py` and `layout/vq_selector.py` with the shape functions of `layout/vq_layout.py` (multi-finger and interdigitated MOS, res_high_po, cap_mim_m3_1, taps, via stacks, CMOS gates). `make layout` writes `build/gds/`. Signoff's Magic extraction (capacitance only) is the netlist that `signoff/polyphase.toml`, `signoff/selector.toml` and `signoff/modulator.toml` simulate.

## Polyphase

The four branches of the network sit in a ring of four identical tiles, each turned by a quarter turn about the ring's centre. A tile holds R1, R2, C1 and C2 of one branch. The bottom plates of C1 and C2 leave the tile on metal 2 and cross the gap to the next tile, where they become its mid and out nodes, so every branch sees the same wiring and the same neighbours. The ring has no ends and carries no dummy units. Every tap (out node) leaves its tile through the outer edge straight into its coupling capacitor, which sits on the tile's arm.

The trim shunts sit together in the square at the ring's centre, each turned with its branch and fed by short spokes from its tile's crossings. This departs from the plan's row of four shunts with dummies, because a row would give two of the branches longer spokes than the other two. vtrim_i joins the shunts of branches a and c round the bottom on metal 2, vtrim_q those of b and d round the right on metal 4. bp feeds branches a and b, bn branches c and d, on metal 5 outside the arms.

The amplifiers are below the ring. Each pair is one interdigitated device of 8 fingers (w=10) around a common source, in finger pairs A C C A, so both sides have two double drain strips and the same centroid. Both tail mirrors share one row of 40 fingers (w=12) whose drain strips alternate between the two pairs. The fingers are wide so that the extracted netlist stays small enough to simulate. The four gate lines from the coupling capacitors differ in length (branch b comes round the ring's left side), so branches a, c and d carry open metal 3 serpentines that bring every gate line to the same capacitance.

Extracted wiring capacitance per net, from `signoff extract` on the drawn cell as committed (fF):

| Net | a | b | c | d |
|---|---|---|---|---|
| out (tap of the network) | 32.1 | 32.5 | 32.2 | 32.6 |
| mid | 19.1 | 19.1 | 19.2 | 19.2 |
| gate of the amplifier | 56.1 | 56.6 | 57.2 | 57.3 |

| Net | t0 | t90 | t180 | t270 |
|---|---|---|---|---|
| tap | 11.8 | 11.9 | 12.7 | 12.6 |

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
