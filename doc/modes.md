# Mode changes on transistors

`make modes` runs `bench/modes.sp` once at tt: the whole core with the polyphase and selector from their extracted layouts and the other blocks as schematics, with the logic in d_cosim, through one 5.5 us transient. It is not part of CI because of its length. The figures below are from its run on commit fd5eb93, which took about 20 minutes of wall time with nothing else running. The undisturbed wake run at tt without mismatch in the sign-off run of the same commit ends at code 15.

| Step | Stimulus | Expected | Code | done | cal_error | Result |
|---|---|---|---|---|---|---|
| glitch | en low for 30 ns between the clock edges at 540 and 580 ns, mid-search | search restarts and lands within one code of 15 | 15 | 1 | 0 | met |
| second | en low from 1610 to 1700 ns, after done | done falls, a new search lands near 15 | 15 | 1 | 0 | met |
| pd_order | en low, pd high from 2800 to 2900 ns with en rising at 2850 ns, then pd high for 40 ns mid-search | the search restarts after each release and lands near 15 | 15 | 1 | 0 | met |
| no_carrier | carrier removed at 4400 ns, en low from 4400 to 4450 ns | the search ends at code 0 or 31 and raises cal_error | 21 | 1 | 0 | missed |

During the glitch `active` stayed below 0.44 uV, and `done` below 11.2 mV from 1612 to 2600 ns, so both dropped as the logic intends. Every restart, after 30 ns and 90 ns of `en` low and after each `pd` pulse, lands on the undisturbed search's code. The muted output peaked at 1.77 mV after the carrier was removed.

Without a carrier the comparator does not keep the sign of its offset. Its inputs sit at the mixer level with no differential signal, its decisions follow its own kickback, and the search ends mid-scale with `done` high and `cal_error` low (code 10 on the first circuit, code 21 on this one at tt). A host is not told that the calibration is void, so the carrier must be present before `en` rises (pin table). A carrier-presence check that raises `cal_error` is not built, and the case stands in `signoff/pending`.
