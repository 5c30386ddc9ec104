# Bias, trim DAC and selector: design notes

## Results

Figures are from scratch decks run at each corner with the kit models. The trim DAC was run with vcm held at 0.5 V. The selector was driven by tap sources of 400 mV peak (350 mV at ss_hot) at 2.44 GHz through 500 ohm, with rf_out into 50 ohm.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| reference settling from en (startup bench), ns | 28.9 | 35.1 | 34.2 | 23.1 |
| DAC step dV, mV | 6.7 | 7.6 | 4.6 | 5.9 |
| V0 - vcm, V | 0.77 | 0.75 | 0.81 | 0.79 |
| smallest and largest DAC step, in dV | 0.96, 1.08 | 0.81, 1.08 | 0.95, 1.08 | 0.97, 1.09 |
| output power, smallest symbol, dBm | -11.0 | -13.9 | | -9.2 |
| output impedance at 2.44 GHz, ohm | 54 - j7 | 65 - j10 | 53 - j7 | 41 - j7 |
| muted output, dBm | -96 | -86 | | -103 |

## Failures on the way

| Version | What failed | Cause | Fix |
|---|---|---|---|
| DAC at dV = 20 mV | the string top reached the supply | V0 sits 0.75 to 0.81 V above vcm, not 0.55 V, because of the body effect at 0.5 V source | dV set to 6.7 mV at tt, string current 1.1 uA |
| equal bypass switches | the 15 to 16 step was 1.45 dV | on-resistance of the bypassed segments changes with the code | switch width inverse to the segment, each switch in its own well tied to the segment top |
| string feeds at l = 1 | top codes compressed to 0.5 dV at ss_hot | feeds in moderate inversion need 0.2 V | l = 0.5 at the same width, twice the W/L |
| capacitive kick on both mirror nodes | no start at ss_cold and ff_cold with 18 fF, 230 ns at 50 fF | the kick decays through the diode before the loop gains | a kick node holds a start device on until the reference pulls it down |
| follower start device from on into the diode gate | no start at ss_cold | the device has no overdrive left once the gate rises | as above |
| nmos series switch at the ibias pin | reference carried 8 uA at ss_cold | 0.87 V of gate drive against a threshold raised by the 0.75 V source | pmos switch driven by onb |
| pass-gate tree without gate hold | symbols off by 0.7 degrees and 0.35 dB | idle taps couple through the off gates into their weakly driven gate nodes | 0.5 pF to vss on each pass-gate drive |
| follower without series resistor | 31 ohm at ff_cold | follower gm spread over corners | 13 ohm in series |
