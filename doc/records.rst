Records outside CI
==================

The charge amplifier holds a charge of up to full scale on Cf (200 fC on 200 fF in high gain, 4 pC on 4 pF in low gain) and returns it through Rf with RfCf of about 0.5 us. Beyond full scale, and when the gain is changed while a charge is still on Cf, the front end leaves the range in which a linear model holds, so these cases are recorded on the transistors. A train with random arrivals stays in that range, and is recorded on the model (last section). The runs are too long for CI and are made by their own make targets. Each section gives what was run, its conditions, its figures at every corner and the run that made them. Every run simulates the core (preamp and pzc) from its extraction, merged as ``make extract`` writes it, and the bias, the feedback bias and the shaper from their schematics. The tool's lines say "measured on the schematic" for these runs because the other blocks are schematics.

Overload
--------

A charge above full scale drives the preamp to its lowest output level. The charge that Cf cannot hold stays on Cdet and in, and Rf removes it while pre is held there, so the channel is blind until that charge is gone. ``make overload`` runs ``benches/overload.sp`` from ``runs/overload.toml`` at the typical, slow and fast corners.

Each gain gets ten times its full scale (2 pC in high gain, 40 pC in low gain) at 0.3 us, from the detector of ``benches/fixture.spice``: a 10 ns current pulse with 2 ns edges into in, with Cdet 20 pF, the corner's leakage and 2 pF on out. A half-scale probe (100 fC in high gain, 2 pC in low gain) of the same shape is placed 5 us after the overload and, in a second run, 30 us after it. Four runs are made in each gain:

.. list-table::
   :header-rows: 1

   * - run
     - length
     - gives
   * - probe alone, at 5.3 us
     - 7 us
     - the probe's amplitude, its peak over the rest level of out
   * - overload alone
     - 40 us after the charge
     - recovery, lowest pre and drive, highest in
   * - overload and the probe 5 us after it
     - 7 us
     - the probe's reading and its own pulse
   * - overload and the probe 30 us after it
     - 32 us
     - the same, once out has settled

The full-scale output amplitude is taken as twice the probe's amplitude. The recovery time is the last time at which out lies more than 1% of that amplitude from its rest level (averaged over 0.1 to 0.28 us), counted from the charge. A run in which out is still outside the band at 40 us prints ``recovered_high`` or ``recovered_low`` as 0, and its recovery time is then only a lower bound. The lowest levels of pre and of the preamp's drive node (``xafe.xcore.xpreamp_xamp_drive`` in the extraction) and the highest level of in are taken over the whole overload run. The probe's reading error compares its peak over the rest level before the overload with the probe alone, which is what a peak reading with a fixed baseline gives. Its own-pulse error compares the peak of the run less the overload alone (both on one 5 ns grid) with the probe alone, which separates a change of gain from the overload's tail.

The PZC and peaking-time codes are those that the trim picks at each corner in the CI run of commit b70474d (Results in ``README.md``). They are parameters of the deck, pzc_code and peak_code, which the deck sets from the corner's supply and leakage. At any other corner both codes are -1, and the deck stops with an error before it simulates.

.. list-table:: Overload on the extracted core
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - PZC code and peak code
     - 5 and 1
     - 6 and 0
     - 4 and 2
   * - probe alone, high gain, 100 fC (mV)
     - 187.9
     - 178.4
     - 199.4
   * - probe alone, low gain, 2 pC (mV)
     - 187.9
     - 177.0
     - 201.1
   * - recovery, high gain, 2 pC (us)
     - 14.36
     - 15.41
     - 13.84
   * - recovery, low gain, 40 pC (us)
     - 5.98
     - 6.17
     - 5.30
   * - lowest pre, high gain (V)
     - 0.729
     - 0.795
     - 0.660
   * - lowest pre, low gain (V)
     - 0.682
     - 0.760
     - 0.594
   * - lowest drive, high gain (V)
     - 0.088
     - 0.072
     - 0.114
   * - lowest drive, low gain (V)
     - 0.047
     - 0.041
     - 0.056
   * - highest in, high gain (V)
     - 2.723
     - 2.345
     - 3.117
   * - highest in, low gain (V)
     - 4.016
     - 3.646
     - 4.393
   * - probe 5 us after, high gain, reading error (%)
     - -7.2
     - -25.0
     - 9.6
   * - probe 5 us after, high gain, own-pulse error (%)
     - -98.4
     - -98.8
     - -97.8
   * - probe 5 us after, low gain, reading error (%)
     - 3.93
     - -6.07
     - 2.35
   * - probe 5 us after, low gain, own-pulse error (%)
     - -1.13
     - -18.29
     - -0.11
   * - probe 30 us after, high gain, reading error (%)
     - 0.32
     - 0.21
     - 0.41
   * - probe 30 us after, high gain, own-pulse error (%)
     - 0.58
     - 0.57
     - 0.63
   * - probe 30 us after, low gain, reading error (%)
     - 0.105
     - 0.107
     - 0.105
   * - probe 30 us after, low gain, own-pulse error (%)
     - 0.008
     - 0.018
     - 0.021

out was back within the band before 40 us in every run (``recovered_high`` and ``recovered_low`` are 1). The specification sets no limit on overload, so no row of this record passes or misses. The worst recovery is 15.4 us in high gain and 6.2 us in low gain, both at slow, and 30 us after the overload a half-scale pulse reads within 0.41% of the probe alone, and its own pulse is within 0.63%, in either gain at every corner. A pulse that arrives within the recovery time is read wrongly.

In high gain the one 2.5 Mohm unit removes the charge slowly, and a copy of the bench that wrote the waveforms at typical showed pre held near its lowest level until about 8 us, back at its rest level by 12 us, and then a 4 mV undershoot of out that entered the band at 14.4 us. While pre is held, out stands about 172 mV above rest, almost half of full scale, and a probe 5 us after the overload adds almost nothing (own-pulse error near -98%). Its reading error of -25 to 9.6% there is mostly that standing level, not the probe. In low gain pre is held until about 3.5 us at typical, so a probe at 5 us lands while pre returns to rest, and its own pulse reads 0.1 to 18% low (slow worst). In low gain the charge lifts in 0.65 to 0.79 V above vdd, and in high gain it stays below vdd at every corner. drive falls to within 41 to 114 mV of vss in every case.

The record is from ``make overload`` on commit c4e2c19, run on 2026-12-24, with the core from its extraction. It took 14.1 minutes with two simulations at a time, the extraction included: 400 s at typical, 378 s at slow and 423 s at fast.

Gain change after a full-scale pulse
------------------------------------

The gain can be changed by high_gain at any time. The change closes or opens 19 feedback slices and switches the low-gain compensation, so it moves in by the charge that the switches and the held plates inject, and a change soon after a pulse also meets the charge that is still on Cf. ``make gain-toggle`` runs two benches. ``benches/gain_toggle.sp`` changes the gain at idle, 1 us into the run, and converts out's largest departure after the change with the new gain's own half-scale pulse at 10 us. Its settling time is the last time that out lies outside 1% of the new gain's full scale. ``benches/gain_toggle_pulse.sp`` changes the gain 0.5 and 2 us after a full-scale pulse (200 fC in high gain, 4 pC in low gain), and its false charge is the largest difference between that run and the same pulse with no change, after the change, converted at the new gain.

Both benches run at Cdet 20 pF with PZC code 8 and peak code 1 at every corner. The idle change also runs on 16 mismatch samples at typical (``runs/gain_toggle.toml``). The limits of the rows gain_change_to_high (2 fC) and gain_change_to_low (40 fC) are held at typical in CI, and this record prints them at every corner and on the samples.

.. list-table:: Gain change on the extracted core
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - status
   * - false charge, change to low gain at idle (fC)
     - 9.09
     - 2.79
     - 151.5
     - missed at fast (limit 40)
   * - false charge, change to high gain at idle (fC)
     - 9.87
     - 10.33
     - 8.65
     - missed at every corner (limit 2)
   * - settling, change to low gain at idle (us)
     - 0
     - 0
     - 0.41
     - reported
   * - settling, change to high gain at idle (us)
     - 1.06
     - 1.23
     - 0.93
     - reported
   * - false charge, change to low gain 0.5 us after 200 fC (fC)
     - 2103
     - 2381
     - 2052
     - reported
   * - false charge, change to low gain 2 us after 200 fC (fC)
     - 140.2
     - 259.1
     - 276.6
     - reported
   * - false charge, change to high gain 0.5 us after 4 pC (fC)
     - 299.7
     - 223.4
     - 365.2
     - reported
   * - false charge, change to high gain 2 us after 4 pC (fC)
     - 99.5
     - 203.5
     - 49.1
     - reported

.. list-table:: Idle gain change on 16 mismatch samples at typical, extracted core
   :header-rows: 1

   * - figure
     - least
     - greatest
     - status
   * - false charge, change to low gain (fC)
     - 8.93
     - 30.45 (sample 4)
     - met on every sample (limit 40)
   * - false charge, change to high gain (fC)
     - 6.45
     - 24.15 (sample 9)
     - missed on 16 of 16 samples (limit 2)
   * - settling, change to low gain (us)
     - 0
     - 0
     - reported
   * - settling, change to high gain (us)
     - 0.52
     - 1.15
     - reported

The benches ran to the end at every corner and on every sample with no simulator error, so the bench does not fail on the extraction. The command exits non-zero because rows miss, as it did on the schematic. The change to high gain at idle gives 8.7 to 10.3 fC at the corners against 0.97 to 7.5 fC on the schematic. This is the coupling of the switch strip's control lines that keeps the row open on the extraction (``doc/failures.rst``). The change to low gain at fast gives 151.5 fC against 148 fC on the schematic, because 20 nA of leakage through the one high-gain unit holds pre below in, and the held plates meet pre when the slices close. After a full-scale pulse the figures are close to those of the schematic: 2.05 to 2.38 pC going to low gain and 0.22 to 0.37 pC going to high gain 0.5 us after the pulse, and 0.14 to 0.28 pC and 49 to 204 fC 2 us after it, against 2.1 to 2.4 pC, 0.22 to 0.36 pC, 0.13 to 0.27 pC and 38 to 159 fC on the schematic. A change to high gain 2 us after a full-scale pulse still gives a false charge of up to 204 fC, the new gain's full scale, so a change must wait longer than 2 us after a pulse, and a reading must be blanked for about 1.2 us after a change at idle.

The record is from ``make gain-toggle`` on commit 1ac7eee, run on 2026-12-24, with the core from its extraction (``build/layout/core.spice``) and the bias, the feedback bias and the shaper from their schematics. It took 18.8 minutes with two simulations at a time: the corners 8.6 minutes with the extraction (``gain_toggle`` about 70 s and ``gain_toggle_pulse`` 186 to 210 s at each corner) and the samples 10.2 minutes. The schematic figures are from the run of 2026-12-23 recorded in ``doc/design_review.rst``.

Random arrivals
---------------

``make random-train`` runs the model on a train of 5,000 pulses of 2 pC in low gain, Cdet 20 pF, whose arrivals are a Poisson process at the specified mean rate of 500 kHz (seed 1, 500.6 kHz over the train). The model's parameters come from the extracted core's blocks at the typical corner with the codes that the trim picks there (peaking-time code 1, PZC code 5), as in the model bench. Each pulse is read as a peak-sensing converter would read it: the highest out from its arrival to the next arrival, or for 1 us, less the baseline before the train. The change is against a lone 2 pC pulse of the same model (187.8 mV).

.. list-table::
   :header-rows: 1

   * - share of pulses
     - change against a lone pulse (%)
   * - 1%
     - -86.4
   * - 5%
     - -9.9
   * - 25%
     - -0.001
   * - 50%
     - +0.25
   * - 75%
     - +18.5
   * - 95%
     - +97.7
   * - 99%
     - +147.7

54.1% of the pulses read within 2% of a lone pulse. The mean change is +16.0% with a standard deviation of 38.8%, from -100.0% (a pulse followed 10 ns later by the next, which takes its reading) to +280% (the last of four pulses within 285 ns). A pulse reads high when the one before it arrived within about 1.4 us, where an ideal CR-RC pulse of 190 ns is still above 2% of its height, and low when the next arrives before its own peak. At 500 kHz about half of the arrivals have a neighbour that close, so a dosimeter that counts energy at this rate must reject or correct piled-up pulses. The periodic 500 kHz train of the row amplitude_change, 2 us apart, changes by less than 0.2%.

Run of 2026-12-24: ``make random-train`` on the tree committed as 91263b2, typical corner, the model with its parameters from the extracted core. It took 5.7 minutes on one core, most of it the trim search.
