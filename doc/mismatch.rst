Mismatch run
============

The pole-zero cancellation of each part is trimmed in production by a binary search on the sign of the undershoot, and its peaking-time code is picked from four trial pulses. Device mismatch moves Rp against Rf and Cp against Cf, and moves the gains, from part to part. The mismatch run repeats the production trim on 100 mismatch samples at the typical corner and measures each sample at its own codes, so that the spread of the codes, of the undershoot after trim and of the gains can be read against the specification's rows.

Conditions
----------

Every sample runs at the typical corner (tt, 3.3 V, 27 C, 1 nA of detector leakage) with the kit's mismatch libraries for MOS devices, resistors and MIM capacitors. Sample N is drawn with seed N, so the draw is fixed and samples 1 to 8 are the eight samples of the CI row undershoot_mismatch. The core is simulated from its extraction and the bias, feedback bias and shaper from their schematics, all as transistors.

The bench is ``trim_mismatch`` (``scripts/trim.tcl mismatch``). On each sample it picks the peaking-time code from a half-scale low-gain step through the test input, finds the PZC code by the four-step search from code 8, and then runs one deck of four single pulses from the detector at the picked codes, each with Cdet 20 pF and run to 6.3 us.

.. list-table::
   :header-rows: 1

   * - pulse
     - gain
     - charge
     - printed figure
   * - 1
     - high
     - 160 fC (80% of full scale)
     - undershoot_pct
   * - 2
     - low
     - 3.2 pC (80% of full scale)
     - undershoot_low_pct
   * - 3
     - high
     - 100 fC (half scale)
     - gain_high_mv_fc
   * - 4
     - low
     - 2 pC (half scale)
     - gain_low_mv_fc

The baseline is the mean of out from 0.1 to 0.28 us, before the charge arrives at 0.3 us. The undershoot is the lowest level of out after the peak below the baseline, in percent of the amplitude, and is zero when out stays above the baseline. The charge gain is the peak above the baseline over the charge, in mV/fC, and gain_ratio is the high-gain charge gain over the low-gain one. These are the definitions of the trim and pulse benches, but here the pulses run at the codes picked on the sample, where the pulse bench runs at code 8.

The rows are the stretch rows of ``runs/mismatch.toml``, which includes ``signoff/afe.toml`` and so also carries undershoot_mismatch of the specification. ``--samples 100`` gives every row that has samples 100 of them.

Results
-------

The peaking-time code and the PZC code picked on the 100 samples are:

.. list-table::
   :header-rows: 1

   * - code
     - samples
   * - peaking-time code 1
     - 100
   * - PZC code 5
     - 52
   * - PZC code 6
     - 48

The trim at typical without mismatch picks peaking-time code 1 and PZC code 5. The figures at the picked codes, with sigma as the sample standard deviation over the 100 samples, are:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - least
     - greatest
     - mean
     - sigma
   * - undershoot after trim, high gain, 160 fC
     - %
     - 0.0030
     - 0.0109
     - 0.0059
     - 0.0014
   * - undershoot after trim, low gain, 3.2 pC
     - %
     - 0
     - 0.00028
     - 0.000019
     - 0.000049
   * - charge gain, high gain, 100 fC
     - mV/fC
     - 1.8711
     - 1.8903
     - 1.8803
     - 0.0035
   * - charge gain, low gain, 2 pC
     - mV/fC
     - 0.09372
     - 0.09440
     - 0.09400
     - 0.00014
   * - gain ratio
     -
     - 19.937
     - 20.055
     - 20.002
     - 0.021

After the low-gain pulse out stays above its baseline on 78 samples, which count as zero undershoot. The largest high-gain undershoot, 0.0109% on sample 9, lies beyond the eight samples of CI, whose values (0.0036 to 0.0082%, worst on sample 6) the run repeats exactly.

A row with samples is met only when every sample holds it, so the yield of a met row is 100 of 100. The tool's table gives:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - yield
   * - undershoot_mismatch (specification, 8 samples in CI)
     - at most 1%
     - 0.0109%
     - sample 9
     - 100 of 100
   * - undershoot_high_mismatch
     - at most 1%
     - 0.0109%
     - sample 9
     - 100 of 100
   * - undershoot_low_mismatch
     - at most 1%
     - 0.00028%
     - sample 6
     - 100 of 100
   * - gain_high_mismatch (as function_gain)
     - 1.5 to 3 mV/fC
     - 1.8711 mV/fC
     - sample 40
     - 100 of 100
   * - gain_ratio_mismatch (as function_ratio)
     - 19 to 21
     - 19.937
     - sample 40
     - 100 of 100
   * - gain_ratio_centre_mismatch (as gain_ratio_centre)
     - 19.8 to 20.2
     - 19.937
     - sample 40
     - 100 of 100

No sample misses a row. The rows gain_low_mismatch, peak_code_mismatch and pzc_code_mismatch have no limit and are reported only. The tool's lines read "met on the schematic" because bias, fbbias and the shaper are schematics, while the run's netlist holds the extracted core.

The run does not cover the slow and fast corners, Cdet 10 and 30 pF, 10% of full scale, the peaking time or the pulse trains on the samples. These are judged without mismatch at every corner in the CI run.

Run
---

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - command
     - ``make mismatch``, which runs ``signoff sim runs/mismatch.toml trim_mismatch --corner typical --samples 100 -j 4 --out build/signoff/mismatch`` after ``make extract``
   * - commit
     - f645772
   * - date
     - 2026-12-24
   * - view
     - extracted core, schematic bias, fbbias and shaper
   * - simulator
     - ngspice-45
   * - time
     - 98 minutes with four samples at once, 180 to 329 s a sample (mean 231 s), of which 42 to 86 s (mean 57 s) for the deck of four pulses

The figures come from ``spec/table.md`` and ``spec/values.csv`` of the run folder. In a run of two samples beside the same two samples on the bench as it was before the low-gain and gain pulses were added (commit 1ac7eee), the four pulses took 54 and 63 s against 18 s for the one high-gain pulse, and a sample took 236 and 253 s against 194 and 205 s.
