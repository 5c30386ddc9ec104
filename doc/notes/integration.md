# Integration notes

Failures met while joining the blocks into `vq_core` and running them with the calibration logic.

| What failed | Cause | Fix |
|---|---|---|
| The first search would have walked away from the null | The polyphase's skew falls as the code rises, while the detector raises `cmp` for a positive skew | The logic keeps a trial bit on `cmp` high and clears it on `cmp` low |
| The first wake run printed no final code | In an ngspice `.control` block `>` is an output redirect, so `let x = (a > b)` fails | Comparisons written with `gt` |
| A wake run copied out of its folder ran with no logic at all | d_cosim only warns when its compiled model is missing and then drives nothing, so `done` never rose | The wake bench is only run through `signoff sim` or `signoff run`, which link the model into the run folder. A run without `done` reads `function_ok = 0` |
| An Icarus run of the logic stayed unknown in power-down | An asynchronous reset held from time 0 has no edge, so the always block never runs in simulation, while the silicon is reset by the level | The testbenches raise `pd` after time 0. The silicon's power-up with `pd` low is a separate case (pin table) |
| Trim steps of 2.75 degrees at ss_cold | The string DAC's PMOS bypass switches sit near 1.0 V with their gates at 0 V, about 0.2 V of overdrive at 1.62 V and -40 C, so their on-resistance changes with the code | Switches widened twelvefold, which still left 1.35 LSB at mid-scale. The strings were then replaced by binary-weighted PMOS units steered near vdd into one res_high_po load per output, so no switch works at mid-supply (bias, DAC and selector notes) |
