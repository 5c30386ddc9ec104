Design review findings
======================

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and who worked
concrete cases by hand. A second reading of the plan added cases D1 and D2. Each finding below is
fixed in the plan or in the design, and names the test or run that covers it. Where that test is
not built yet, the finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Phase error read as the largest deviation from a 90 degree grid after removing the mean
       rotation. Symbols at 0, 95, 180 and 275 degrees read 2.5 degrees, so a 9.9 degree I/Q skew
       passed the 5 degree row.
     - serious
     - Phase error is the largest deviation of the spacing between adjacent symbols from 90
       degrees, in every bench.
     - ``tests/test_vq_measure.py``: 0/95/180/275 reads 5.0, a 3 degree 0/180 imbalance reads
       3.0, a rotated grid still reads 5.0, reversed order reads 180.
   * - R2
     - In power-down the logic was only held in reset, so about 16 flops clocked at 25 MHz drew
       10 to 12 uA at ff, 105 C, 1.98 V, which d_cosim cannot show.
     - serious
     - The kit's clock-gate cell (``sky130_fd_sc_hd__dlclkp_1``) stops the clock ahead of every
       flop while ``pd`` is high. The pd bench simulates the synthesised logic as the kit's
       standard cells from the kit's SPICE, with the clock running.
     - ``powerdown_current`` on the pd bench, in which the logic has a supply of its own
       (``i_logic_ua``) and its outputs are checked at their reset values (``logic_code``, and
       ``logic_off_reset`` in the project row ``powerdown_logic_reset``). The bench also prints OpenSTA's leakage of the same netlist at the
       kit's ff_100C_1v95 corner (``logic_leakage_ua``). The logic bench checks that the gated
       clock makes no edge while ``pd`` is high.
   * - R3
     - ``ibias`` clamped to vss in power-down kept the external 50 uA flowing.
     - serious
     - A series switch opens the pin in power-down and the mirror gate is pulled to vss. The pd
       bench feeds ``ibias`` from a PMOS on the same vdd.
     - ``powerdown_current`` on the pd bench.
   * - R4
     - A 30 ns low glitch on ``en`` between clock edges turned the analog off while the logic
       never saw it, and the search finished on a collapsing DAC.
     - serious
     - ``en`` low clears the enable synchroniser asynchronously, so ``active`` drops with the
       glitch and the calibration restarts. The core stays on while ``en`` or ``active`` is high.
       When ``active`` falls the code returns to 10000 and the counter and ``done`` clear.
     - Logic bench (``logic_bench``) with a 30 ns glitch between clock edges mid-search. On
       transistors (``make modes``, Mode changes on transistors) the search after the glitch ends at code 21,
       the code of the undisturbed search.
   * - R5
     - Wake-up on an edge of ``en`` missed ``en`` rising before ``pd`` fell, and a second enable
       transmitted unmuted during start-up.
     - serious
     - Wake-up starts on the level of ``active``. The synchronisers are held by ``pd``. The
       selector is unmuted by ``done & !cal_error & en & !pd`` in the analog core.
     - Logic bench cases for ``en`` before ``pd``, a ``pd`` pulse mid-search and a second ``en``
       cycle, and the same cases in ``make modes``.
   * - R6
     - With no carrier the search ran to code 0 or 31 and ``done`` rose with nothing said.
     - serious
     - A search that ends at code 0 or 31 raises ``cal_error`` and keeps the output muted. The
       carrier must be present before the search starts.
     - Logic bench with the comparator stuck at either level. On transistors (``make modes``,
       Mode changes on transistors) the search without a carrier ends mid-scale (code 21) with ``cal_error`` low, because
       the comparator follows its own kickback instead of its offset. That miss stands in
       ``signoff/pending``.
   * - R7
     - ``t_ready`` ended when the output stayed within 1 dB of its final amplitude, which the
       later symbols' own imbalance pushed past 1.2 us.
     - serious
     - The first symbol is held 100 ns after ``done`` and ``t_ready`` is measured against its own
       settled amplitude.
     - ``tests/test_vq_measure.py``: a ramped envelope with a known settling time and a 3 dB dip
       after the first symbol; the wake bench refuses a record whose first symbol is held less
       than 100 ns.
   * - R8
     - The detector's two mixer ports were coupled with different phase shifts, so the search
       nulled 1.7 degrees away from quadrature at the taps.
     - serious
     - Both ports' coupling networks are matched in phase.
     - The project row ``detector_null`` (at most 0.5 degrees) on the detector bench, at every
       corner.
   * - R9
     - The locked rows needed about 270 CPU minutes of wake-length runs, over the CI limit on two
       cores.
     - serious
     - A wake run within 6 CPU minutes at tt (at most 200 MOS in the core, the step capped at
       1/25 of the carrier period, only the needed nodes saved). Openloop, trim and detector runs
       start from the settled operating point.
     - CPU time of the wake run recorded in the README; CI wall time recorded at each landing.
   * - R10
     - The calibrated budget took half a step of quantisation, the offset at the typical gain and
       a single-pole low-pass, and summed to 4.1 degrees, not 3.2.
     - minor
     - One step of quantisation, offset sigma 1.2 mV at 4 mV/deg, a two-pole low-pass; the sum is
       3.5 degrees.
     - ``phase_error_calibrated``, ``detector_gain`` and ``detector_offset``.
   * - D1
     - The supply rises with ``pd`` low and ``en`` high. The reset synchroniser can power up
       released, and ``active`` and ``done`` can power up high with any code, so the output is
       unmuted with an uncalibrated code indefinitely.
     - serious
     - The pin table requires ``pd`` high while vdd ramps, until vdd is within its range. A
       power-on reset inside the IP is not built.
     - Not covered by a test: Icarus cannot show a flop's power-up state. The reset test checks
       that every output is known once ``pd`` has been asserted.
   * - D2
     - ``en`` low for 20 ns across one clock edge while ``done`` is high. With a sampled
       synchroniser ``done`` stayed high for up to two cycles after ``en`` returned, so the host
       took the old ``done`` for the new one and lost the start of its packet.
     - serious
     - ``en`` low clears the enable synchroniser at once, and the ``done`` pin is the done flag
       gated by ``active``, so ``done`` falls with ``en`` and rises only after the new search.
     - Logic bench case of a 20 ns ``en`` low while ``done`` is high: ``done`` falls with ``en``,
       stays low for the new search and rises on its 25th cycle.

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists, its design notes, its sign-off run and reruns of
its worst case with more nodes saved. Cases R11 to R16 come from that review and R17 to R23 from a
review of the changes that followed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - The search ended 3.4 degrees of tap skew from quadrature (wake, ss_hot, mismatch sample
       1). The single mixer nulled at +2.7 degrees (1.34 without mismatch), because its RF port
       is resistive and its LO port capacitive, and the comparator switched near +3 mV.
     - serious
     - Two double-balanced mixers with their ports swapped, summed into one low-pass, so the port
       lead cancels. Switches sized for a 3-sigma null shift of 0.5 degrees. The comparator's
       threshold is measured inside the loop.
     - ``detector_null`` with three mismatch samples at every corner, the detector bench's
       threshold figure, the wake bench's calibrated tap skew (``tap_skew_deg``),
       ``phase_error_calibrated``, and the loop error table in the design notes.
   * - R12
     - The 0/180 and 90/270 separations at rf_out were 2.4 degrees off 180 at tt and 4.1 degrees
       off at ss_hot, from about 3 % common mode and from even harmonics that the follower turns
       into phase. The trim cannot correct them.
     - serious
     - Common mode at rf_out under 0.4 % and separations within 0.5 degrees, mainly through the
       balun's balance (R13, R17).
     - The openloop bench prints both separations and the common-mode share at rf_out at every
       corner; ``phase_error_calibrated``.
   * - R13
     - At -5 dBm the matched input carried 3.6 mA peak against the common gate's 1.5 mA, so both
       balun sides cut off every cycle, bn ran 20 % above bp and the output reached -16.4 dBm at
       ss_hot.
     - serious
     - Neither balun side cuts off under the full carrier. bp and bn within 0.3 dB and 1 degree.
     - The openloop bench's balun balance figures at every corner; ``output_power``.
   * - R14
     - The DAC reference (w=0.5 l=0.5 pair, its four-times device drawn with m=4) fell to 0.2 to
       0.9 of its current at ss_cold over mismatch draws, and the trim authority below 1 degree.
       The trim rows ran without mismatch.
     - serious
     - Every ratio built from separate instances, every device at least 4 um2, and the 3-sigma
       spread of the step within 8 %. The trim and start-up rows run with three mismatch samples.
       The units of one side were later joined into one instance with m and mult equal, which
       draws the mismatch of their whole area.
     - ``trim_authority``, ``trim_step`` and ``reference_startup`` with samples at every corner.
   * - R15
     - The DAC was steered binary current units, not a string with complementary taps, and its
       steps ran from 0.60 to 1.50 LSB over mismatch draws.
     - serious
     - One 32-unit res_high_po string, tap k to the I shunts and tap 32-k to the Q shunts,
       through switch trees whose only load is the shunt gates.
     - ``trim_step`` with samples at every corner.
   * - R16
     - The selector was a tree of six pass devices. Its half-selected idle tap added about -0.45
       degrees of skew after the detector and the paths differed between symbols.
     - serious
     - Four identical pass NMOS into one node, driven by a 2-to-4 decoder with the mute.
     - The openloop bench's separations, ``selector_s22`` on the selector alone, and
       ``phase_error_calibrated``.
   * - R17
     - A cascode on the pair tails does not fit at ss_hot, where a 350 mV tap leaves the tail node
       at most 0.27 V.
     - serious
     - The plain mirror tail stays, and common mode is removed at the balun.
     - ``output_power`` and the openloop separations at ss_hot.
   * - R18
     - With a 15 % reference spread the ratio of step to authority over the corners reaches 0.111
       (0.122 with the string feed), against the 0.100 that 9 degrees and 0.9 degree steps need.
     - serious
     - The 3-sigma spread of the step, reference and string feed together, within 8 %.
     - ``trim_authority`` and ``trim_step`` with samples.
   * - R19
     - A start-up device that conducts whenever the reference is off also conducts in power-down,
       30 to 60 uA at ff, 105 C, 1.98 V.
     - serious
     - The start-up device is enabled by ``on``.
     - ``powerdown_current`` at every process corner.
   * - R20
     - The CI run list came to about 240 CPU minutes, about 46 minutes on 8 cores.
     - serious
     - The trim bench is one transient stepping the code from one operating point.
     - CI wall time recorded in the README at each landing.
   * - R21
     - Five PMOS switches in series at ss_cold add a 4 to 8 ns pole to a decision window that the
       low-pass already fills.
     - minor
     - Switch trees sized for a time constant of at most 2 ns into the shunt gates.
     - ``phase_error_calibrated`` at ss_cold, and the DAC settling figures in the design notes.
   * - R22
     - A common gate above 3.6 mA puts the balun at 8.4 to 8.8 mA, above its 8.0 mA budget.
     - minor
     - Balun budget 8.8 mA, active power 32 mW at tt.
     - ``active_power``.
   * - R23
     - The two null budgets (0.3 and 0.5 degrees) add to 0.8, not 0.7.
     - minor
     - Calibrated sum 3.75 degrees.
     - ``phase_error_calibrated`` and the loop error table.

Where each case stands
~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim`` and ``signoff run`` on the second circuit, with the
polyphase and the selector extracted and the other blocks as schematics. The design notes give the
runs.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Id
     - Status
   * - R11
     - Built. With the first balun the null reached 0.92 degrees at ff_cold, where the taps'
       harmonics are not in quadrature. With the terminated balun, whose outputs carry less second
       harmonic, it reads at most 0.37 degrees at every corner over CI's samples (detector bench),
       so ``detector_null`` is met.
   * - R12
     - Improved, open against its budget. With the LVT balun and its filtered tail bias the
       separations at rf_out stay within 0.83 degree of 180, except 90/270 at tt and ss_cold (up to
       1.39 degrees), and the common mode at rf_out within 1.51 %, against 0.5 degrees and 0.4 %
       (openloop bench, CI's samples, sign-off run of commit 41b1754). At ss, 105 C, 1.62 V with
       res and cap low the 90/270 separation reaches 1.85 degrees (crossing runs, Integration
       notes). Runs with a balanced sine in place of the balun and a filtered nbias showed that the
       rest of the chain keeps the separations near zero (RF chain notes).
   * - R13
     - Built. A 107 ohm termination shares the input current, so the common gate needs 10 mS at
       2.2 mA and neither side cuts off; the common source shares its gate bias and source resistor.
       With the LVT followers (R28) bp and bn are within 0.54 dB and 2.6 degrees under the carrier
       over the corners and CI's samples (openloop bench, sign-off run of commit 41b1754), against
       0.3 dB and 1 degree, open at tt (amplitude) and ff_cold and ss_hot (phase).
   * - R14, R15, R18
     - Built. ``trim_authority`` and ``trim_step`` are met at every corner with the samples
       (8.35 degrees and 0.85 degree at worst in the sign-off run of commit 41b1754). The weak-inversion
       reference let the authority fall to 7.0 degrees at ss, 105 C, 1.62 V with res and cap low;
       with the strong-inversion reference (R26) it reads 9.23 to 9.27 degrees there over CI's
       samples, and the 3-sigma spread of dV is 4.9 % at tt and 6.0 % at ss_cold.
   * - R16
     - Built. ``selector_s22`` passes on the extracted selector.
   * - R17
     - The plain tail stays. ``output_power`` is open. Against the schematic, the drawn polyphase
       costs 2.6 dB at ss_hot, 1.8 dB of it from its gate lines (RF chain notes).
   * - R19
     - Built. The start-up device is gated by ``on``.
   * - R20
     - Built. The trim bench is one transient; ``make trim-agreement`` compares it at tt with one
       steady-state transient per code. The README records the wake and CI times. In the
       ``.ci/run`` of commit 3536557 the whole CI took 30 minutes on 8 cores and each wake run 3.7
       to 5.5 minutes of wall time with the cores shared, within the 40 minutes and 8 CPU minutes
       aimed at. Earlier runs on this kind of machine took 52 to 82 minutes with wake runs of 14 to
       16 minutes, so the margin depends on the host.
   * - R21
     - Built. ``make dac-step`` (DAC alone at ss_cold, code 15 to 16, shunt gates and an estimate
       of the trim roads' wiring) reads a tree time constant of 1.0 and 1.1 ns on the two outputs,
       and the outputs settle within 1 % about 6 ns after the code edge.
   * - R22
     - The LVT balun draws about 8.6 mA at tt (balun bench), within its 8.8 mA. The active power
       row reads 34.2 mW at tt in the sign-off run of commit 41b1754, within the specification's
       36 mW and the plan's 35 mW.
   * - R23
     - The loop error table in the integration notes sums the terms per corner.

Review of the second circuit
----------------------------

The second circuit was reviewed from its netlists, notes and layouts, its sign-off run, a rerun of
the openloop deck at ss_hot with every stage of the signal path saved, three runs of one wake deck,
and runs of the same benches with other mismatch draws and at crossings. R24 comes from that review
and R25 to R29 from a review of the plan's changes that followed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R24
     - Output power -19.9 dBm at ss_hot and -22.2 dBm at ff, 105 C, 1.62 V, detector gain 1.94
       mV/deg. The network lost 9.9 dB into about 160 fF per output (56 fF of it on serpentine gate
       lines), the balun followers 3.9 dB with 7 and 12 % second harmonic, the selector path 5.4 dB
       and the output stage 8.1 dB.
     - serious
     - A budget for every step of the signal path: each amplifier beside its branch with short
       equal gate lines, neutralized pairs, the network scaled to its load, LVT body-tied
       followers, a selector sized by AC analysis, a body-tied output follower.
     - The openloop bench's level table at every corner and at the fast and hot crossing;
       ``output_power``, ``detector_gain``.
   * - R25
     - Body-tied balun followers lift vcm, the replica and the trim string by about 0.24 V at
       ff_cold, so the string's top reaches about 2.14 V against 1.98 V. The tracking reference
       needs about 17.7 mV a step at ss, 105 C, 1.62 V with res and cap low, whose top would reach
       1.64 V against 1.62 V.
     - serious
     - vcm from a res_high_po to ground near 0.3 V at every corner, independent of the followers.
       The string's top for the +3-sigma sample stays 0.15 V below the supply.
     - The reference deck's string top at every corner and crossing; ``trim_authority``.
   * - R26
     - At l=0.5, 4 um2 units and about 9 uA the reference sits at an inversion coefficient of 0.4
       to 1.6, so dV still follows absolute temperature, and a tracking product within 1.3 leaves
       steps of 1.02 to 1.13 degrees for 9 degrees of authority.
     - serious
     - Each reference device a series stack of l=0.5 units at about 50 uA a branch. The product of
       dV, shunt conductance step and R2 within 1.1 over corners and crossings.
     - The reference's product and spread at every corner and crossing; ``trim_authority`` and
       ``trim_step`` with samples.
   * - R27
     - Even without gate lines and with neutralized pairs, each network output carries about 117
       fF, which leaves about 8.9 dB from bp to the gates. Scaling the network by 1.95 needs about
       3.2 mA a follower and 38.5 mW.
     - serious
     - The network scaled by about 1.4 with the followers' current raised, and a power budget of
       35 mW at tt.
     - The level table; ``output_power``, ``active_power``.
   * - R28
     - At 1.62 V bp and bn cannot reach 250 mV with 4 % second harmonic: the follower's trough meets
       its tail's saturation voltage and the common source's drain trough meets its gate's peak.
     - serious
     - LVT followers, the balun bench's headroom margins at ss_hot and ss_cold, and a bp and bn
       budget of 220 mV set by them.
     - The balun bench's headroom figures; the level table.
   * - R29
     - A search that ended three codes from another run of the same deck needs a decision wrong by
       4 to 5 mV, which a threshold read after a high and a low decision would not show.
     - serious
     - The wake bench prints each decision's margin and the final tap skew in trim steps. A search
       ending more than one step from the null is a fault to explain. The step cap stays at 1/24.
     - The wake bench's decision margins at every corner; ``phase_error_calibrated``.
   * - R30
     - After a short sleep ``ref_drain`` stayed charged and ``xsense`` held the start-up off
       (668 ns at ss_hot after 200 ns low).
     - serious
     - ``ref_drain`` cleared while off, a 3 to 10 uA sense pull-up.
     - ``reference_restart_en``, ``reference_restart_pd``, ``make restart``.

Where each case stands
~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the sign-off run in the ``.ci/run`` of commit 41b1754 (polyphase and
selector extracted, other blocks schematic) and from the runs that the design notes name, except
those of R24 and R27, which come from the sign-off run of commit fd5eb93.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Id
     - Status
   * - R24
     - Built. The polyphase is drawn with each amplifier beside its branch and neutralized pairs,
       and the selector with LVT pass gates and a body-tied LVT output follower. The output reads
       -13.84 dBm at ss_hot and -11.95 dBm at tt, and the detector gain 3.63 mV/deg at ss_hot, so
       ``output_power`` and ``detector_gain`` are met. At ss_hot the openloop bench's level table
       reads bp and bn at 260 to 272 mV, the pair gates at 94 to 110 mV, the selected tap at 207 to
       214 mV and rf_out at 66 to 69 mV.
   * - R25
     - Built in part. vcm comes from a resistor to ground carrying the string's current and 50 uA
       from a mirror, 0.20 to 0.28 V over the corners (balun bench). Because the string's current
       goes as 1/(k' R), vcm rises with it, and at ss, 105 C, 1.62 V with res and cap low the
       string's top leaves the feed less than 0.15 V (Bias, trim DAC and selector notes). Open in
       ``signoff/pending`` under the crossings.
   * - R26
     - Built. The reference's devices are stacks of six l=0.5 units at about 50 uA a branch. The
       product of dV, the shunt's conductance step and R2 holds within 1.08 over eight of the nine
       corners and crossings, and within 1.33 with the ninth (ss, 105 C, 1.62 V, res and cap low,
       where the string's top crowds the feed). The 3-sigma spread of dV is 4.9 % at tt and 6.0 % at
       ss_cold. ``trim_authority`` reads 8.35 degrees at worst and ``trim_step`` 0.85 degrees, both
       met, and the trim bench at that crossing reads 9.25 degrees where it read 7.0.
   * - R27
     - Built in part. The network is scaled by 1.1 in impedance, not 1.4, with the balun followers
       at 2.2 mA. Active power reads 34.9 mW at tt, within the 35 mW budget.
   * - R28
     - Built in part. The followers are LVT with their bodies tied to their sources, and the balun
       bench (``make balun``) prints both headroom margins. At ss_hot bp and bn reach 265 to 272 mV,
       above the 220 mV budget, but both margins are negative (about -0.1 V) and the second
       harmonic reads 6 to 9 %, against 5 % (RF chain notes, LVT balun). The kit's p-well to deep
       n-well diode is left out of the schematic, because with it the power-down bench found no
       operating point.
   * - R29
     - Built. The wake bench prints each decision's margin and the final tap skew in trim steps.
       Every search in the sign-off run whose decisions bracket the detector's null ended at most 1.2 codes below it (at ss_hot two samples decided every bit after the first one way, and ended 0.94 and 0.03 steps from zero skew). The one
       that ended more than one step away (ff_cold, sample 2) did so because the comparator's
       threshold (its offset) sat above a +0.53 mV margin, which the loop does not cancel. Margins
       under 0.5 mV, within the comparator's noise estimate, fall on the first decision at ss_hot
       and on the last two elsewhere. The step cap stays at 1/24. ``wake_search_offset`` in
       ``signoff/pending`` records it.
