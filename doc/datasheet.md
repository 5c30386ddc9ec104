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

| Block | Function | Supply current, tt |
|---|---|---|
| vq_bias | 50 uA input mirror, opened in power-down; enable gating; bias currents; 0.4 V selector bias | 0.2 mA |
| vq_balun | CG-CS balun with a 107 ohm termination sharing the input current, source-follower outputs | 7.0 mA |
| vq_polyphase | two-stage RC polyphase (poles near 2.0 and 3.0 GHz) with four trim shunts, four CS amplifiers as two source-coupled pairs | 6.0 mA |
| vq_selector | 2-to-4 decoder with mute, four pass NMOS, AC-coupled source follower into 50 ohm | 4.0 mA |
| vq_detector | two double-balanced passive mixers with swapped ports, two-pole RC low-pass, clocked StrongARM | 0.05 mA |
| vq_dac | constant-gm reference, 32-unit res_high_po string, two switch trees | 0.15 mA |
| vq_cal | synchronisers, settling counter, 5-bit successive approximation, done and cal_error | logic |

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

The analog core is on while `pd` is low and either `en` or its synchronised copy `active` is high. `en` low clears the enable synchroniser at once, so a glitch between clock edges still restarts the calibration. When `active` falls the code returns to 10000 and `done` clears. The selector is unmuted by `done & !cal_error & en & !pd`. Without a carrier the search ends mid-scale with `cal_error` low (Mode changes on transistors), so a missing carrier is not flagged.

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

ELECTRICAL

## Calibration model

MODEL

## Area

AREA

## Plots

PLOTS
