Design review
=============

The plan of the front end was reviewed against the specification before any circuit was drawn, by working concrete cases through it at the worst corner. A second set of cases came later from reading the plan and the specification. Each finding below that held for the plan has a test or a run. Results are from the schematic. "CI run" is ``signoff run signoff/afe.toml`` as ``.ci/run`` ran it on a clean clone of commit 741a3f3 on 2026-12-23 for DR1 to DR10 and R1 to R4, and on a clean clone of commit 6bd6585 on 2026-12-23 for C1 to C10 and P1 to P5, where "bench run" is a ``signoff sim`` run of the named bench on the circuit of that commit the same day (its cells are those of commit 65ce4c1), and "open" marks a test or run that is on the list of open items in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR1
     - At the fast corner out rested at the summing node, so a full-scale pulse ran into the headroom of the follower's current source.
     - high
     - A baseline current from an rppd resistor puts out 0.48 V below the summing node, and the full scale is 0.36 V.
     - Pulse bench at every corner prints the least vdd - out at 80% and 100% of full scale and the full-scale ratios. Fast corner: 539 mV of headroom, 200 fC gives 1.022 times twice 100 fC and 4 pC gives 1.008 times twice 2 pC (CI run).
   * - DR2
     - With slow transistors and fast capacitors the preamp's high-impedance node fell below what its cascode and sink need at full scale.
     - high
     - Follower source-gate voltage at most 0.75 V at slow, cascode and sink headroom kept as a recorded run.
     - ``make crossings`` runs the linearity bench there (run of 2026-12-23): at 4 pC drive falls to 0.43 V, while the fold node sits near 0.4 V, so the NMOS cascode leaves saturation at full scale. The INL is still 0.24%, and 0.21 to 0.25% at the other crossings. The cascode's headroom is now the row fold_margin (C2), still open.
   * - DR3
     - In low gain at the slow corner the feedback units with wells at vdd saturated below the mean current of a 500 kHz train of 2 pC.
     - high
     - Wells of all units on vwell, a buffered copy of the in level, and at least 0.9 V of overdrive at slow.
     - Trim bench prints the lowest pre and drive over a 30-pulse train at every corner. At slow pre falls to 1.26 V and drive to 0.54 V, and the last pulse is 0.24% above the first (CI run). The sinks of the feedback bias at codes 0, 8 and 15 are in ``doc/oppoint.rst``.
   * - DR4
     - x is not a virtual ground, so Rp leaves Rf's bias at large amplitude, and the Rp gate capacitance lengthened CR.
     - high
     - Cx of about Cp at x, Rs set from an ac fit of CR, the model to take the shaper gain at the compared amplitude.
     - Linearity bench at slow prints x's largest step (422 mV at 4 pC) and the INL, 0.28% (CI run). CR fitted from an ac run of the pzc and shaper at typical: 185.5 ns at code 1, 216.3 ns at code 2 (block run of the shaper, not committed). Model bench (CI run of 879ae70, extracted core): the pzc is fitted loaded by the real shaper from an ac run at the trim's codes, CR 198.7, 202.5 and 190.3 ns and RC 172.3, 181.8 and 161.7 ns at typical, slow and fast, and the model's peaks at 50% and 80% of full scale in both gains lie within 0.44 to 0.93% of the transistors' (row model_agreement, met). The model takes its gains from the ac run at the operating point, not at the compared amplitude. Its peak errors are 0.05 to 0.93% at 80% of full scale against 0.002 to 0.50% at 50%, so the amplitude adds at most about 0.4% and no amplitude term was added.
   * - DR5
     - The bandwidth target forced an input device of 26 pF, which pulled the fold pole down and the low-gain phase margin to 22 to 34 degrees.
     - high
     - Input device near inversion coefficient 0.3 with a PMOS cascode, 150 uA cascode branch, phase margin of at least 45 degrees.
     - Loop bench in both gains at 10 and 30 pF at every corner: worst 49.4 degrees (slow, high gain, 10 pF) (CI run). Input device 6.79 mS, 2.68 pF, under 10 fF of gate-drain capacitance (``doc/oppoint.rst`` and the preamp's own run). The fold and follower poles are now printed (C6), the noise shares are open (noise_shares).
   * - DR6
     - The plan's undershoot per PZC error was ten times too large, so one trim step was inside the simulator's tolerance.
     - medium
     - LSB of 1% of Rp, range -8% to +7%, a train spaced 4 us or more, sign from out averaged 2.5 to 3.5 us after each pulse.
     - Trim bench at typical: the tail moves 113 uV a step (-44 uV at code 8, +70 uV at code 7) with reltol 1e-4 (CI run). Search tests on a made-up tail in both directions pass (``tests/trim.test``). On netlist copies with Rp 2% low and 2% high (``tests/trim_offset.test``) the search returns two codes higher and one code lower than on the nominal netlist, so the second was a listed miss. On the first cut of the 0.5 us network both returned two codes, on a later one Rp 2% high returned one, on the circuit of 0da57cf both returned two again, and on the present one Rp 2% low returns one (P5). The trim bench takes 586 s at typical in CI, and the whole CI run 19 minutes.
   * - DR7
     - Each unit couples half its gate capacitance into the shared gate line, and one unit on vgf in high gain against twenty in low gain would bootstrap differently.
     - medium
     - Each unit has its own 400 fF gate decoupling, which goes to vss.
     - Trim bench prints the vgf and vgp excursion over the 30-pulse train at every corner: 23 and 35 mV at slow, 36 and 57 mV at fast, against about 10 mV for one trim step (CI run). The trimmed undershoot stays at or below 0.09%, but the excursion is larger than one step and is not yet the same in both gains. The decoupling first went to the well, which failed (``doc/failures.rst``).
   * - DR8
     - In high gain at 70 C the detector's leakage can exceed what one Rf unit carries, and no bench carried leakage.
     - medium
     - Leakage is a corner parameter (1 nA typical, 0.1 nA slow, 20 nA fast) in every bench's detector.
     - Pulse and trim benches at the fast corner run with 20 nA (CI run). ``make leakage`` runs the pulse bench at the fast corner with more: at 50 nA the high gain is 1.96 mV/fC and the ratio 19.24, and at 100 nA the single Rf unit of the high gain saturates, so the high gain gives 0.012 mV/fC while the low gain is unchanged (run of 2026-12-23). 20 nA stays the supported figure.
   * - DR9
     - A gain change injected a false event of 60 to 90% of full scale, and the compensation changed after the slices.
     - medium
     - Slice switches on the pre side, unused Cf plates held at a copy of the in level, compensation switched make-before-break.
     - ``make gain-toggle`` runs the gain change at idle and after a full-scale pulse at every corner, each converted with the corner's own calibration pulse; its record is under P2 below the table. The first cut gave 4.4 and 11.8 fC going to high gain and 829 and 399 fC going to low gain at slow and fast (run of 2026-12-23), which C4 mended. After a full-scale pulse the change moves pre by most of the pulse's step, so the gain must not change within about 3 us of a pulse.
   * - DR10
     - The peaking-time adjust of about 8% a step could not bring the slow corner back inside 240 ns.
     - medium
     - The adjust scales RC by 0.80, 0.93, 1.08 and 1.25, and CR comes from an ac fit.
     - Trim bench prints the low-gain peaking time at each code and the adjusted times in both gains at every corner (CI run).
   * - R1
     - The start-up row took its final value from the end of the transient, so a dead generator passed.
     - high
     - The bench takes the final current from an operating point steered to the live state, and reports the whole run as the settling time when the current never settles or the live state is not found.
     - Start-up bench at every corner with 1 us and 1 ms ramps: at most 0.16 us (CI run). The planted fault with the start device on the wrong node fails the row. With the start device left out the row still passes, which is a listed miss.
   * - R2
     - In high gain the 19 unused Rf units tied in to the hold level, so a 5 mV offset put 19 nA through the active unit.
     - medium
     - Rf and Cf are switched separately in each slice, unused Rf units are left open on the pre side, and only the Cf plates are held.
     - Preamp netlist (``cells/preamp.spice``). pre rests within 3 mV of in in high gain (``doc/oppoint.rst``).
   * - R3
     - A trim train through the test pin with a square wave injects a negative pulse at each return, which reads as undershoot.
     - medium
     - Each 2 V step is held through the sign window, taken back over 6 us and followed by 4 us of settling, 14 us a period.
     - The trim search runs through the test pin with that waveform at every corner (CI run).
   * - R4
     - amplitude_change and model_agreement have an upper limit only, so a fall in amplitude of any size passed.
     - medium
     - Both figures are absolute values.
     - ``tests/measure.test`` checks the change against a known fall and a known rise. ``tests/model.test`` checks that model.peak_error_pct is the largest absolute error in either order, and that a model 1% high and 1% low give +1 and -1%.
   * - R5
     - In high gain, in reaches its rest level some hundreds of microseconds after a fast supply ramp, later than the documents said.
     - medium
     - Documents corrected. No requirement names a delay.
     - None. The start-up bench follows the bias currents alone.
   * - C1
     - Rate. With RfCf = 1 us a 2 pC train at 700 kHz lost half its amplitude and full-scale trains at 500 kHz about 80%, so the channel paralysed just above the specified rate.
     - high
     - Rf unit of five segments, 2.53 Mohm, RfCf = 0.5 us, 1.10 V of overdrive at slow, with the replica, Rp, Cx, DAC, Rs, Ri and Ci retuned.
     - Row rate in the trim bench: 0.37% (typical), 0.45% (slow), 0.79% (fast) against 2% (bench runs; the first cut gave 69% at typical). ``make rate-scan`` at typical (codes 1 and 7): a 2% change is reached between 1.90 and 2.03 MHz for 2 pC and between 0.87 and 0.93 MHz for 4 pC in low gain, and at the same rates for 100 fC and 200 fC in high gain (run of 2026-12-23 on the final circuit).
   * - C2
     - Fold stack. The NMOS cascode was 0.16 V into triode at 4 pC at the crossing of slow transistors with fast passives, and the open-loop gain 80.5 dB at fast.
     - high
     - Load cascode widened to 200/1. The cascode gate was raised (bias resistor 102 um) so the fold cascode's avalanche current no longer sets the gain at fast, and the cascode gate was filtered, which holds it still at a full-scale edge (``doc/failures.rst``).
     - Row fold_margin: 82 mV at slow and 133 mV at fast against 50 (CI run). At the crossing of slow transistors with fast passives the cascode is 85 mV (200 fC) and 120 mV (4 pC) into triode, with an INL of 0.12% there (``make crossings``), open (fold_margin_crossing). Row open_loop_gain: 91.4 dB at fast (CI run), 90.6 dB at the fast-transistor, slow-passive crossing.
   * - C3
     - Gain ratio 19.04 at fast, 0.2% inside the locked window, with no room for the drawn core's coupling.
     - high
     - 36 pF on vwell removes the coupling from pre into in through the well buffer. The high-gain slice's Cf is drawn 1.9% short for the high-gain loop's loss of charge gain.
     - Row gain_ratio_centre: 19.88 to 20.00 at the three corners and 19.88 to 20.00 at the crossings (bench runs and ``make crossings``). On the extracted core the ratio is 19.87 to 20.11 with the high-gain Cf shortened to 10.66 um (see D2).
   * - C4
     - The low-gain compensation plate floated in high gain, so a change to low gain at idle gave 400 to 830 fC.
     - medium
     - The plate is held at vdd by a nA current mirrored down by ten while its switch is open. vhold is centred on the in level, and the plate hold switches are sized to take up the charge that the opening Cf switch leaves.
     - Gain-toggle bench at typical, rows gain_change_to_low and gain_change_to_high: 7.1 fC (limit 40) and 1.0 fC (limit 2) (bench run). Other corners and mismatch samples under P2.
   * - C5
     - Gate lines summed the channel coupling of every connected unit, so vgf and vgp moved 23 to 57 mV and differently in the two gains.
     - medium
     - Each unit's gate is fed through its own 1 Mohm rhigh strip with 400 fF locally, the line and offset buffers run at 17 uA, and the offset buffer drives vgp itself.
     - Trim bench at typical: vgf 4.5 and 0.4 mV, vgp 3.7 and 3.5 mV (low and high gain), the Rf unit's local gate 30.7 and 29.8 mV, an Rp unit's 44.8 and 43.9 mV, so every unit's gate moves alike in both gains (bench run).
   * - C6
     - Phase margin 49.4 degrees at slow with the dominant pole set by device capacitance.
     - medium
     - Loop bench prints the fold and follower poles. The drive node's capacitance is still mostly device capacitance, because a larger MIM there breaks the rise-time budget.
     - Row preamp_margin: at least 55.6 degrees (slow, 10 pF) against 55; row fold_pole: fold pole at least 4.7 times the crossover; rise time 18.1 to 18.3 ns against 20 (CI run). The follower pole is above 2 GHz (bench runs).
   * - C7
     - Noise. 9.6 pF on in besides Cdet, with contributors that can go.
     - medium
     - Noise shares printed. The bias generator's noise, 22.6% of the ENC squared, is filtered off the fold cascode gate, the preamp's reference copies, the feedback bias mirrors and the shaper's sink. Removing the unused units' channels or the held plates failed (``doc/failures.rst``).
     - Noise bench at typical: ENC 0.157, 0.196 and 0.238 fC at 10, 20 and 30 pF, so the stretch goal of 0.2 fC is met. Input device 38% of the ENC squared, fold sink 18%, unused Rf units 14%, shaper 11%. Input capacitance 10.2 pF against 8 (row input_capacitance, open).
   * - C8
     - The four buffers of the feedback bias had no stability shown, and the shaper loop was shown at one peak code.
     - medium
     - Loop-break ports on the feedback bias and a buffer bench; the loop bench runs the shaper at every code.
     - Row buffer_stability: at least 65.7 degrees at the three corners (CI run) and 65.9 degrees at the crossings (``make crossings``); the bench sets a gmin factor of 20 to find the slow operating point. Shaper at least 59.6 degrees at every code, corner and crossing.
   * - C9
     - The trim bench's figure code had no test with a known answer, and the train's peak picker no edge guard.
     - medium
     - Figure code moved into procedures, an edge guard in the peak picker, every pulse of the train and the signed tail of every case printed.
     - ``tests/figures.test`` and ``tests/measure.test`` on synthetic CR-RC waves (CI run).
   * - C10
     - Overload and random arrivals not characterised.
     - low
     - ``make overload`` on the transistors and ``make random-train`` on the model, recorded in ``doc/records.rst`` and summarised in the datasheet.
     - After ten times full scale out is back within 1% of full scale in at most 15.4 us (high gain) and 6.2 us (low gain), both at slow, and in low gain in rises up to 0.79 V above vdd (``make overload`` on c4e2c19, extracted core). Of 5,000 pulses of 2 pC with random arrivals at a mean 500 kHz, 54.1% read within 2% of a lone pulse (``make random-train`` on 91263b2, model at typical).
   * - P1
     - The coupling budget left out fb and the active slice's switch nodes.
     - medium
     - Every net joined to pre counts, judged from the extracted feedback capacitance.
     - Rows feedback_capacitance_* of ``signoff/core.toml`` (D1 to D3): 12.4 to 12.5 fF above the schematic at 300 kHz and 8.6 to 9.0 fF at 1 MHz against 4 fF, open.
   * - P2
     - vhold mismatch and leakage give gain-change charge beyond the row.
     - high
     - The row holds typical and nominal; the rest is reported.
     - ``make gain-toggle`` at the three corners and on 16 mismatch samples at typical, recorded below the table.
   * - P3
     - A linear chain changes 4.2% at 1 MHz, so the rate row compares against the same train at a tenth scaled by ten.
     - medium
     - Rate figure built that way in the trim bench.
     - As C1.
   * - P4
     - The input-capacitance budget was too small for the input device.
     - medium
     - Budget 8 pF.
     - As C7, 10.2 pF, open.
   * - P5
     - At RfCf = 0.5 us one trim code moves the tail by only a few uV.
     - low
     - Resolution test (``make trim-resolution``); the pulse's own CR-RC tail is taken out before the sign is read.
     - At 2.5 to 3.5 us one code moves the tail 12.4 to 13.3 uV at typical and 5.9 to 6.5 uV at fast, against 0.1 to 0.5 uV of simulator scatter, so the window, the 3-step train and reltol 1e-4 were kept (run of 2026-12-23 on the first cut of the new feedback network). The code found moves with the window (4.1 to 8.4 at typical between 1.5 and 3.0 us), so the tail holds a slower part that is not explained yet. ``tests/trim_offset.test`` returned two codes each way on the circuit of commit 0da57cf. With the high-gain Cf shortened for the drawn core, the smaller high-gain compensation and the larger vhold capacitance it returns two codes for Rp 2% high and one for Rp 2% low, which is a listed miss (CI run of aa9f7b3). On the circuit before the open-loop gain and noise changes it returned one code for Rp 2% high.

Gain change record
------------------

``make gain-toggle`` on the final circuit (run of 2026-12-23, schematic). The same record on the extracted core is in ``doc/records.rst``. The false charge is out's largest departure after the change, at the new gain, and the settling time is the last time out lies outside 1% of the new gain's full scale. The rows gain_change_to_high and gain_change_to_low hold at typical only. The command exits non-zero because the same rows print as missed at fast and on the samples.

.. list-table::
   :header-rows: 1

   * - condition
     - to low gain (fC)
     - to high gain (fC)
     - settling to low (us)
     - settling to high (us)
   * - typical
     - 7.1
     - 1.0
     - 0
     - 0
   * - slow
     - 2.3
     - 0.97
     - 0
     - 0
   * - fast, 20 nA of leakage
     - 148
     - 7.5
     - 0.39
     - 0.11
   * - typical, 16 mismatch samples
     - 7.0 to 31.7
     - 1.7 to 22.7
     - 0
     - 0 to 0.99

At fast the leakage through the one high-gain unit holds pre 49 mV below in, and the plates held at the in level meet pre when the slices close (P2). On the samples the mismatch between vhold and in sets the charge, and 14 of 16 samples exceed 2 fC going to high gain, so the blanking time after a gain change is 1 us. A change 0.5 us after a full-scale pulse gives 2.1 to 2.4 pC going to low gain and 0.22 to 0.36 pC going to high gain, and 2 us after it 0.13 to 0.27 pC and 38 to 159 fC.

Review of the drawn core
------------------------

The drawn core of commit 516cc64 was reviewed from its layout script, its extraction and ac and transient runs at typical, which gave findings D1 to D5. The figures below are from ``signoff sim`` runs on commit 1dcf469, at the three corners unless a row says otherwise: ``core_charge`` and ``core_bandwidth`` of ``signoff/core.toml`` on the extraction and with ``--schematic``, and the front end's benches in ``signoff run signoff/afe.toml`` on the extraction. The changes and the steps between are in ``doc/failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - D1
     - The pre-side nets coupled 11.1 fF into the open ends of the 19 unused Rf units, whose charge reaches in over 0.1 to 0.5 us.
     - high
     - vss between fb and the unit ends where they cross, pre, x and the high-gain slice's ends on metal2 under vss where the unit ends cross them, the unused ends under the rf_end1 and x lines on metal2 with vss over them.
     - Rows feedback_capacitance_300k and _1meg at each corner (with D2). At typical on the layout before the compensation change, the open ends still added 5.5 fF at 300 kHz and 2.4 fF at 1 MHz, most of it fb across each unused Rf switch's own metal (couplings set to zero in a scratch copy). Open.
   * - D2
     - The step at 50 and 100 ns read about the 10 MHz value of the feedback capacitance.
     - high
     - The bench takes Im(-I/v(pre))/w at 300 kHz and 1 MHz, and the rows judge each frequency at each corner against the schematic plus 4 fF. The high-gain Cf is 10.66 um long, so that the extracted gain ratio is centred.
     - 30.7 to 30.9 fF above the schematic at 300 kHz and 24.3 to 25.4 fF at 1 MHz on the layout of 516cc64, 12.4 to 12.5 fF and 8.6 to 9.0 fF now. Open. Pulse bench on the extraction: gain ratio 19.87 to 20.11, high gain 1.87 mV/fC at typical (rows function_ratio, gain_ratio_centre and function_gain met).
   * - D3
     - vhold moved 0.22 to 0.27% of pre, about 10 fF of feedback through the held plates.
     - high
     - vss between the plate-node lines and pre in the MIM array and over the upper fb line, and 35 pF in vhold's filter in place of 10 pF, about 40 pF with the plates.
     - vhold moves 0.058 to 0.070% of pre at 1 MHz on the extraction, against under 0.001% on the schematic. The larger vhold holds the plates more firmly on in: input capacitance 10.09 pF at typical on the extraction (row input_capacitance, open).
   * - D4
     - The tracks under the low-gain compensation MIM loaded drive through its open plate, which halved the high-gain bandwidth.
     - high
     - The switch is on the drive side (an NMOS and a PMOS in parallel), the MIM hangs from comp to vss, and comp is held at drive's level through some 25 Mohm. The high-gain compensation on drive is 6.5 um.
     - Row bandwidth_high at each corner, at least 0.9 of the schematic's: 25.0 to 26.6 MHz on the extraction against 18.4 to 21.0 MHz on the schematic (11.9 MHz against 21.9 MHz before). Row rise_time on the extraction: 18.4 to 19.8 ns against 20. Phase margin 48.6 degrees at slow and 10 pF against the locked 45 (met) and the schematic's 55 (row preamp_margin, open).
   * - D5
     - The extraction found no operating point under KLU and ran at Sparse's cost, so no row of the front end was judged on it.
     - high
     - ``scripts/merge_extraction.tcl`` merges the parallel fingers of each MOS and the series strips of each resistor of the tool's extraction, and both configurations simulate that netlist through the ``extracted`` key.
     - Every bench of ``signoff/afe.toml`` and ``signoff/core.toml`` runs on the extraction under KLU at the three corners, the noise benches under Sparse. The core's bench takes 36 s for the three corners against 192 s before. The CI time is in the README.

The extraction also showed a fault that the review did not name: a change to high gain at idle gave 47.3 fC against 1.73 fC on the schematic, because the switch strip's control lines coupled unequally into the unused units' open ends, the plate nodes and vhold. Three layout changes brought it to 9.9 fC at typical (gain_toggle bench, extraction), and the row gain_change_to_high stays open (``doc/failures.rst``).

Crossings on the extracted core
-------------------------------

``make crossings`` on commit 1dcf469 ran the pulse, loop, start-up, linearity, headroom and buffer benches on the extraction at fast transistors with 3.0 V and 70 C, at slow transistors with fast passives, and at fast transistors with slow passives. Every row held except two that are open at the corners too: the fold cascode is 119 mV into triode at full scale with slow transistors and fast passives (fold_margin_crossing, -120 mV on the schematic), and the high-gain phase margin at 10 pF is 51.7 degrees there (preamp_margin, 55). The gain ratio is 19.87 to 20.09, the INL at most 0.15%, the rise time at most 19.1 ns, the open-loop gain at least 90.6 dB, the buffers' margins at least 65.9 degrees and the start-up at most 0.15 us.
