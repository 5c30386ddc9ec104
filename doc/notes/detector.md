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
| Detector transient with a 16 ps maximum step | "Timestep too small" at the second comparator clock edge | Not found | A 10 ps maximum step, or method=gear with reltol=1e-4, runs through |

## Open points

The mixer level sits at 0.38 V (tt), and the low-pass output common mode at 0.29 V with the clock stopped. While the comparator is clocked, the kickback pumps the common mode up to about 0.46 V. This changes the gain by about 20 % but moved the null by less than 0.05 degrees at tt.

The detector load shifts t90 against t0 by -0.4 to -1.0 degrees with ideal 500 ohm tap sources, because the rf port carries a few femtofarads more than the lo port. The trim absorbs it. The smallest MIM capacitor (8 fF) is too large to balance it.
