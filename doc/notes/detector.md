# Detector design notes

These notes record the versions of `vq_detector` and `vq_strongarm` that did not work, why, and what replaced them. Figures are from scratch transients with ideal tap sources of 400 mV peak (350 mV at ss_hot) through 500 ohm.

## Failed versions

| Version | What failed | Cause | Fix |
|---|---|---|---|
| Mixer gates biased well above threshold (replica at 8 uA in w=2) | Null at -1.1 degrees, rf taps 15 % smaller than lo taps | Both switches on one output conduct at once and short rf_p to rf_n, so the rf port is loaded by about 3 kohm and leads by 0.7 degrees | Replica at a higher current density, narrower switches |
| Gates near threshold, rf port on 10 kohm, low-pass caps 0.25 pF per side | Null at -3.7 degrees | The mixer output capacitance with the switch resistance makes the rf drive look early, about 3.5 degrees at near-threshold bias (10 fF more on the output moves it by another 2.7 degrees) | More overdrive (w=0.5 switches, replica at 7.5 times their density), which leaves about 0.6 degrees, then 320 ohm in series with each rf switch pair to cancel it |
| Lo port on a 100 kohm bias resistor, rf port on its own load | Taps unequally loaded (rf taps 6 to 14 % smaller) and the null depended on the rf port's lead | The passive mixer's rf input is resistive, a few kohm, while the lo port is capacitive | Both ports terminated alike: 1.5 pF coupling into about 7 kohm on every tap (a 7.1 kohm resistor on the lo port copies the rf port's load) |
| Bias string at 8 uA with 0.8 pF decoupling | Common mode still settling after 500 ns, differential 4 mV off at 300 ns | The string could not recharge 4 pF of coupling capacitance in time | 30 uA string, 0.2 pF decoupling, 25 kohm rf bias resistors |
| Low-pass 30 kohm, 0.1 pF, 10 kohm, 0.15 pF | 4.88 GHz attenuation 76.7 dB | Second pole too high | 30 kohm, 0.13 pF, 22 kohm, 0.1 pF (83 dB, same settling) |
| Low-pass 24 kohm, 0.2 pF, 6 kohm, 0.3 pF | 8-degree step settled in 85 ns at ss_hot | Large second capacitor behind the 30 kohm mixer load adds to the Elmore sum | Kept the second capacitor small and raised the second resistor instead |
| Comparator input pair w=12 l=4 | Decisions alternated 1010 with 0.3 mV of input, kickback left about 0.9 mV on the inputs after each decision | During regeneration the pair's drains part and the slow, long-channel pair couples the difference into its gates while the charge leaks through the low-pass | Same area at w=48 l=1: the decision is faster and the residue falls to about 0.1 mV |
| Latch pmos w=2 l=0.3, second low-pass resistor w=0.35 | Offset sigma 1.9 mV over 23 seeds (tt) | Sensitivity runs with a gate shift on one device at a time: the pmos latch pair reaches the input at about 1/10 (1.1 mV sigma), and 1 % on one second-stage resistor gives 0.3 mV, because the comparator's common-mode kick (about 230 mV at the start of each evaluation) divides unequally | Latch at w=4 l=1 (pmos) and w=2 l=1 (nmos), second resistor at w=0.69 |
| Latch pmos w=4 l=1, nmos w=2 l=1 | Offset sigma still 2.1 mV over 28 seeds | At l=1 the pmos latch's shift reaches the input at about 1/4 | Tried a larger pmos latch next |
| Latch pmos w=8 l=2, nmos w=2 l=1 | Offset sigma 2.65 mV over 30 seeds | With a slow pmos latch the nmos pair leads the regeneration, and a shift on one nmos latch device reaches the input at about 0.8 (found by running each pair's mismatch alone, then a 5 mV gate shift per device) | Pmos latch w=4 l=0.5 and nmos latch w=1 l=0.3: the pmos pair leads, its shift reaches the input at about 0.11, the nmos pair's at almost zero |
| Latch pmos w=4 l=0.5, reset nfets w=0.5 l=0.15 | Offset sigma 2.05 mV over 30 seeds | With the mismatch of the clock, reset, buffer and latch devices alone, the worst seed still moved by 1.5 mV. The minimum-size reset devices (12 mV sigma each) are the likely source | Reset nfets at w=1 l=0.5, sigma 1.56 mV over 30 seeds |
| Mixer switches w=0.5 l=0.15 in the core, three mismatch seeds at tt | Null at -2.42, -1.26 and -3.06 degrees against -1.2 without mismatch | The threshold mismatch of the minimum switches shifts their switching instants against the lo waveform | Switches at w=1 l=0.3 (four times the area, same W/L, replica at w=7.5 l=0.3): -0.72, -0.43 and -0.87 against -0.45 on the same seeds |
| Low-pass of 1 kohm and 65 fF between each tap and its coupling capacitor, to keep the third harmonic out of the mixer | Null moved from -1.2 to +0.9 degrees, but the gain fell from 4.0 to 2.2 mV/deg and the taps lost 14 % | The extra load on the taps, and comparator offset counts twice as many degrees at half the gain | Not kept |
| Switches at w=2 l=0.6 with the 320 ohm series resistors | Null at +1.1 degrees at tt | The larger switch capacitance on the rf side | Not needed, w=1 l=0.3 already brings the mismatch spread below 0.5 degrees |
| Offset bench triggering on the first rise of cmp | Seven seeds printed nothing | The SR latch starts near mid-rail and its first transition counted as a decision | The search for the rising edge starts after the first decision |
| Detector transient with a 16 ps maximum step | "Timestep too small" at the second comparator clock edge | Not found | A 10 ps maximum step, or method=gear with reltol=1e-4, runs through |

## Open points

The offset sigma is 1.56 mV at tt over seeds 1 to 30 (mean -0.44 mV), inside the 2 mV limit but above the 1.2 mV target. The input pair alone gives about 1.2 mV.

The mixer level sits at 0.38 V (tt), and the low-pass output common mode at 0.29 V with the clock stopped. While the comparator is clocked, the kickback pumps the common mode up to about 0.46 V. This changes the gain by about 20 % but moved the null by less than 0.05 degrees at tt.

In the core the taps carry 3 to 6 % of third and 2 to 5 % of second harmonic. The larger switches alone moved the null at tt from -1.2 to -0.45 degrees with the same taps, so the mixer's own capacitances set the null more than the harmonics do.

The null moves by about 5.5 degrees per kohm of the rf series resistors (320, 640 and 960 ohm gave -0.45, +1.32 and +3.07 degrees at tt with the w=1 l=0.3 switches). The 440 ohm in use puts it at +0.25 degrees at tt, +1.34 at ss_hot, +0.14 at ss_cold and -0.60 at ff_cold (detector bench). It sits above zero on purpose at tt, because the selector adds about -0.45 degrees of I/Q skew after the taps. The spread of about 1.9 degrees between ss_hot and ff_cold does not depend on the resistor, and so it cannot be trimmed away with it. With 320 ohm the same switches gave +0.63 at ss_hot and -1.24 at ff_cold, and the earlier w=0.5 l=0.15 switches gave -1.2 at tt, -0.55 at ss_hot and -1.76 at ff_cold, so the larger switches widen the corner spread from 1.2 to 1.9 degrees while they cut the mismatch spread about fourfold.

The detector load shifts t90 against t0 by -0.4 to -1.0 degrees with ideal 500 ohm tap sources, because the rf port carries a few femtofarads more than the lo port. The trim absorbs it. The smallest MIM capacitor (8 fF) is too large to balance it.

## Detector gain

The sign-off run with the extracted polyphase and selector reads 2.43 mV/deg at ss_hot and 2.8 to 3.1 mV/deg at tt (detector bench), against the specification's 3 mV/deg. The runs below drive `vq_detector` alone from four ideal taps in quadrature through 343 ohm (the pair loads), 0.2 V peak at ss, 105 C, 1.62 V unless stated, and read the low-pass output at skews of +2 and -2 degrees (scratch transients of 160 ns, comparator clock stopped).

| Version | Gain (mV/deg) | Null (deg) |
|---|---|---|
| As built: replica w=15 l=0.6, switches w=2 l=0.6 | 2.58 | 0.001 |
| Same, taps at 0.3 V peak | 4.01 | 0.002 |
| Replica w=30 (half the overdrive step) | 2.77 | 0.001 |
| Replica w=60 | 2.92 | 0.001 |
| Replica w=8, w=4, w=2 (more overdrive) | 2.34, 2.04, 1.65 | 0.001 |
| Switches w=8 l=0.6 with the replica at w=60 | 2.51 | 0.002 |
| Replica w=60, tt, 27 C, 1.8 V, taps at 0.25 V | 3.61 | 0.001 |

Near threshold each switch conducts only around the peak of its own gate-to-source drive, which is the LO tap less the RF tap, so it samples the RF tap at that instant and not at the LO peak. For taps of amplitude A in quadrature with an error e this leaves A sin(45 + e/2) on one output and A cos(45 + e/2) on the other, a slope of A/sqrt(2) per radian: 12.3 mV/deg for each volt of tap amplitude, 2.47 mV/deg at 0.2 V, which the run at 0.2 V matches within 5 %; at 0.3 V the run reads 8 % above the 3.70 mV/deg it predicts. More overdrive makes both switches of an output conduct together, and the output becomes an average with a smaller swing (1.65 mV/deg at w=2). Less overdrive gains at most 13 %; it would also raise the switches' resistance behind the low-pass and their share of the null under mismatch, which were not simulated here. Wider switches load the taps without more gain. A passive mixer with a larger LO than RF swing samples nearer the LO peak, but attenuating the RF port to get there loses more than it gains (a sampled-peak calculation: at most 8 % more at an RF-to-LO ratio of 0.7, less below).

The gain therefore follows the tap level: 3 mV/deg needs 243 mV peak at the taps at ss_hot, where the sign-off run reads 170 to 178 mV on the idle taps. A DC gain stage between the low-pass and the comparator was considered and not simulated: to keep its own offset below the comparator's 1.6 mV it needs input devices of about 50 um2 or more, whose 0.4 pF or more on the low-pass's last node raises the low-pass's Elmore time from 8.6 ns to over 20 ns behind the 28 kohm mixer load, against the 20 ns step bound of the search. None of the versions was kept; the row stays open with the output power, whose cure (larger taps at ss_hot) is the same.

## Noise floor

The comparator's decision noise is estimated from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise deck (`model/noise.sp`, run by the model bench and by `make noise`) holds a copy of the comparator in its integration phase. Its clock is high, and noiseless bench loads keep the input pair's drains near their mid-integration level, so the pair carries its evaluation current while the latch stays balanced and off. Its inputs sit at the level that a clocked copy on the low-pass ladder reaches during integration. The low-pass's own noise is read at the comparator input with the comparator in reset. Both densities are integrated from 1 kHz up to 1/(2 T), the noise bandwidth of an integration of length T, which runs from the clock edge to the latch's common mode reaching a quarter of the supply. The mixers switch at the carrier, which `.noise` cannot follow, so they and the tap-port bias resistors behind them are left out, and so is the latch's noise during regeneration.

| Corner | T (ns) | Bandwidth (MHz) | Comparator density (nV/rtHz) | Comparator share (uV) | Low-pass share (uV) | Input noise, rms (mV) |
|---|---|---|---|---|---|---|
| tt | 2.37 | 211 | 8.44 | 121 | 203 | 0.236 |
| ss_hot | 2.93 | 171 | 11.04 | 143 | 215 | 0.258 |
| ss_cold | 8.14 | 61 | 10.73 | 84 | 157 | 0.178 |
| ff_cold | 1.75 | 286 | 6.24 | 104 | 189 | 0.215 |

The figures are from the schematic without mismatch (a scratch configuration with the noise deck, the same deck that `make noise` runs), and they are estimates. A single res_high_po reads 4kTR at every corner within 1e-6, and no noise source reads negative or NaN; the post script exits non-zero if one does. Taking T to the first rise of the latch nodes instead would raise the comparator share by about 15 %. At ss_hot the estimate, 0.26 mV, is about a sixth of the comparator's offset sigma and 0.13 degree at 1.94 mV/deg.

In the noise deck's transient at tt (clock through 300 ohm with 0.2 ns edges), the comparator's pair drains dip to about -0.7 V and its latch nodes to about -0.22 V just after the clock edge, which forward-biases their junctions for a moment. The cause (the pair's channel charge or the clock's coupling through the reset devices) was not run apart, and the effect on the offset and kickback was not measured.
