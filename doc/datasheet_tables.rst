.. scripts/datasheet.tcl writes this file from the sign-off runs (afe at commit 879ae70, 2026-12-24T07:26:51Z, core at commit 879ae70, 2026-12-24T07:28:04Z).

.. part: trim codes

.. list-table::
   :header-rows: 1

   * - corner
     - peaking-time code
     - PZC code
     - PZC codes tried, in order
   * - typical
     - 1
     - 5
     - 8, 4, 6, 5
   * - slow
     - 0
     - 6
     - 8, 4, 6, 7
   * - fast
     - 2
     - 4
     - 8, 4, 6, 5

From ``signoff run signoff/afe.toml`` at commit 879ae70 (clean tree), 2026-12-24, verdict OPEN.

.. end: trim codes


.. part: front end

.. list-table::
   :header-rows: 1

   * - row
     - description
     - limit
     - typical
     - slow
     - fast
     - status
     - from
   * - peaking_time
     - peaking time, both gains, Cdet 20 pF, codes picked at the corner, extracted core
     - at least 160, at most 240 ns
     - 199.1 to 201.3
     - 206.5 to 209.2
     - 189.7 to 191
     - met on the schematic
     - extracted core
   * - enc
     - equivalent noise charge, Cdet 20 pF, high gain, from .noise
     - at most 0.3 fC
     - 0.2009
     - 
     - 
     - met on the schematic
     - extracted core
   * - enc_stretch
     - stretch goal for the equivalent noise charge
     - at most 0.2 fC
     - 0.2009
     - 
     - 
     - missed on the schematic (stretch)
     - extracted core
   * - undershoot
     - undershoot after trim, 10% and 80% of full scale in each gain, Cdet 10 to 30 pF
     - at most 1 %
     - 0 to 0.007345
     - 0 to 0.005362
     - 0 to 0.01305
     - met on the schematic
     - extracted core
   * - undershoot_untrimmed
     - undershoot before trim (code 8), reported under the same conditions
     - at most 1 %
     - 0.00426 to 0.08901
     - 0.02584 to 0.1129
     - 0.01219 to 0.05895
     - met on the schematic (stretch)
     - extracted core
   * - amplitude_change
     - last pulse of a 500 kHz train of 2 pC against a single pulse, low gain, after trim
     - at most 2 %
     - 0.1446
     - 0.1593
     - 0.08234
     - met on the schematic
     - extracted core
   * - inl
     - integral nonlinearity in percent of full scale, up to 4 pC, low gain
     - at most 1 %
     - 
     - 0.2018
     - 
     - met on the schematic
     - extracted core
   * - power
     - idle supply power, taken from a transient
     - at most 4 mW
     - 3.28
     - 
     - 
     - met on the schematic
     - extracted core
   * - model_agreement
     - peak amplitude of the Verilog-A model against the transistors
     - at most 3 %
     - 0.5809
     - 0.9331
     - 0.4357
     - met on the schematic
     - model against the extracted core
   * - function_gain
     - charge gain of the whole chain at half scale, high gain, Cdet 20 pF
     - at least 1.5, at most 3 mV/fC
     - 1.871
     - 
     - 
     - met on the schematic
     - extracted core
   * - function_ratio
     - ratio of high-gain to low-gain charge gain at half scale, Cdet 20 pF
     - at least 19, at most 21
     - 20.01
     - 20.11
     - 19.87
     - met on the schematic
     - extracted core
   * - preamp_stability
     - phase margin of the charge amplifier's loop in both gains
     - at least 45 deg
     - 51.54 to 73.44
     - 48.57 to 70.8
     - 56.01 to 75.98
     - met on the schematic
     - extracted core
   * - shaper_stability
     - phase margin of the shaper's loop
     - at least 45 deg
     - 61.64 to 63.89
     - 63.28 to 65.56
     - 59.81 to 61.99
     - met on the schematic
     - extracted core
   * - startup
     - bias current within 2% of its final value after the supply ramp ends
     - at most 20 us
     - 0
     - 0 to 0.1589
     - 0 to 0.02829
     - met on the schematic
     - extracted core
   * - undershoot_mismatch
     - undershoot after trim with mismatch, high gain, 80% of full scale, Cdet 20 pF
     - at most 1 %
     - 0.00357 to 0.00817
     - 
     - 
     - met on the schematic
     - extracted core
   * - rate
     - last pulse of a 2 pC train at 1 MHz against the same train at 0.2 pC scaled by ten, low gain, Cdet 20 pF, codes picked at the corner
     - at most 2 %
     - 0.529
     - 0.5097
     - 0.6313
     - met on the schematic
     - extracted core
   * - preamp_margin (open)
     - phase margin of the charge amplifier in both gains, the schematic's share of the budget
     - at least 55 deg
     - 51.54 to 73.44
     - 48.57 to 70.8
     - 56.01 to 75.98
     - missed on the schematic
     - extracted core
   * - fold_pole
     - fold pole over the loop's crossover in each gain
     - at least 3
     - 4.725 to 9.295
     - 4.796 to 9.167
     - 4.685 to 9.51
     - met on the schematic
     - extracted core
   * - open_loop_gain
     - open-loop gain of the charge amplifier, the low-gain loop gain at 10 Hz
     - at least 90 dB
     - 96.89
     - 95.61
     - 91.47
     - met on the schematic
     - extracted core
   * - buffer_stability
     - phase margin of each of the four buffers of the feedback bias
     - at least 45 deg
     - 66.02 to 94.72
     - 66.43 to 93.75
     - 65.75 to 97.43
     - met on the schematic
     - extracted core
   * - gain_ratio_centre
     - gain ratio within 1% of 20 on the schematic, so the drawn core has room for 4 fF of coupling
     - at least 19.8, at most 20.2
     - 20.01
     - 20.11
     - 19.87
     - met on the schematic
     - extracted core
   * - fold_margin
     - least vds - vdsat of the fold sink and cascode over a full-scale pulse in each gain
     - at least 50 mV
     - 98.98
     - 79.92
     - 130.1
     - met on the schematic
     - extracted core
   * - rise_time
     - 10 to 90% fall of pre at 200 fC, high gain, Cdet 30 pF
     - at most 20 ns
     - 19.1
     - 19.78
     - 18.39
     - met on the schematic
     - extracted core
   * - gain_change_to_high (open)
     - false charge of a change to high gain at idle
     - at most 2 fC
     - 9.869
     - 
     - 
     - missed on the schematic
     - extracted core
   * - gain_change_to_low
     - false charge of a change to low gain at idle
     - at most 40 fC
     - 9.092
     - 
     - 
     - met on the schematic
     - extracted core
   * - input_capacitance (open)
     - capacitance on in besides Cdet, high gain, from the input device's share of the ENC at 10, 20 and 30 pF
     - at most 8 pF
     - 10.09
     - 
     - 
     - missed on the schematic
     - extracted core

From ``signoff run signoff/afe.toml`` at commit 879ae70 (clean tree), 2026-12-24, verdict OPEN.

.. end: front end


.. part: drawn core

.. list-table::
   :header-rows: 1

   * - row
     - description
     - limit
     - typical
     - slow
     - fast
     - status
     - from
   * - feedback_capacitance_300k_typical (open)
     - effective high-gain feedback capacitance Im(-I/v(pre))/w at 300 kHz, current into in, Cdet 1 pF
     - at most 178.55 fF
     - 187
     - 
     - 
     - missed
     - extraction
   * - feedback_capacitance_1meg_typical (open)
     - as feedback_capacitance_300k_typical, at 1 MHz
     - at most 180.1 fF
     - 184.9
     - 
     - 
     - missed
     - extraction
   * - feedback_capacitance_300k_slow (open)
     - as feedback_capacitance_300k_typical, at slow
     - at most 197.18 fF
     - 
     - 205.6
     - 
     - missed
     - extraction
   * - feedback_capacitance_1meg_slow (open)
     - as feedback_capacitance_300k_typical, at 1 MHz and slow
     - at most 198.3 fF
     - 
     - 202.9
     - 
     - missed
     - extraction
   * - feedback_capacitance_300k_fast (open)
     - as feedback_capacitance_300k_typical, at fast
     - at most 160.49 fF
     - 
     - 
     - 169
     - missed
     - extraction
   * - feedback_capacitance_1meg_fast (open)
     - as feedback_capacitance_300k_typical, at 1 MHz and fast
     - at most 162.41 fF
     - 
     - 
     - 167.4
     - missed
     - extraction
   * - decay_high
     - time for pre to fall back to 1/e of a 20 fC step, high gain, Cdet 1 pF
     - at least 0.41, at most 0.63 us
     - 0.486
     - 0.5416
     - 0.4381
     - met
     - extraction
   * - decay_low
     - time for pre to fall back to 1/e of a 400 fC step, low gain, Cdet 1 pF
     - at least 0.41, at most 0.63 us
     - 0.5089
     - 0.5966
     - 0.4377
     - met
     - extraction
   * - bandwidth_high_typical
     - -3 dB bandwidth of the charge response at pre, high gain, Cdet 30 pF, from an ac run
     - at least 18.12 MHz
     - 26.53
     - 
     - 
     - met
     - extraction
   * - bandwidth_high_slow
     - as bandwidth_high_typical, at slow
     - at least 18.91 MHz
     - 
     - 26.55
     - 
     - met
     - extraction
   * - bandwidth_high_fast
     - as bandwidth_high_typical, at fast
     - at least 16.56 MHz
     - 
     - 
     - 24.95
     - met
     - extraction

From ``signoff run signoff/core.toml`` at commit 879ae70 (clean tree), 2026-12-24, verdict OPEN.

.. end: drawn core


.. part: model

.. list-table::
   :header-rows: 1

   * - parameter
     - typical
     - slow
     - fast
   * - Cf, high gain (fF)
     - 185.1
     - 203.6
     - 167.5
   * - Cf, low gain (pF)
     - 3.684
     - 4.087
     - 3.279
   * - Rf Cf, high gain (ns)
     - 471.1
     - 547.7
     - 427.2
   * - Rf Cf, low gain (ns)
     - 467.6
     - 549.8
     - 400.1
   * - rise, high gain (ns)
     - 7.188
     - 7.163
     - 7.428
   * - rise, low gain (ns)
     - 7.767
     - 7.884
     - 7.767
   * - Rp Cp (ns)
     - 476.6
     - 569.4
     - 399.2
   * - PZC error, high gain (%)
     - 1.164
     - 3.962
     - -6.562
   * - PZC error, low gain (%)
     - 1.909
     - 3.568
     - -0.2219
   * - CR (ns)
     - 198.7
     - 202.5
     - 190.3
   * - RC (ns)
     - 172.3
     - 181.8
     - 161.7
   * - pzc divider
     - 0.1865
     - 0.1629
     - 0.2078
   * - shaper gain
     - 1.966
     - 2.05
     - 1.895
   * - stray zero of the pzc (ns)
     - 20.01
     - 19.26
     - 20.81
   * - stray pole of the pzc (ns)
     - 17.63
     - 17.25
     - 18.01
   * - shaper amplifier pole (ns)
     - 2.028
     - 2.506
     - 1.418
   * - shaper feedthrough zero (ns)
     - 6.825
     - 7.585
     - 5.999
   * - baseline (V)
     - 2.192
     - 1.828
     - 2.588
   * - fit error, preamp high gain (%)
     - 5.187
     - 6.78
     - 3.924
   * - fit error, preamp low gain (%)
     - 8.146
     - 7.101
     - 10.12
   * - fit error, pzc (%)
     - 0.6762
     - 0.8675
     - 0.5236
   * - fit error, shaper (%)
     - 3.416
     - 4.569
     - 2.398
   * - peak error, 100 fC (%)
     - -0.1974
     - -0.4969
     - 0.4357
   * - peak error, 160 fC (%)
     - -0.5809
     - -0.9331
     - 0.05243
   * - peak error, 2 pC (%)
     - -0.04718
     - 0.002209
     - 0.02666
   * - peak error, 3.2 pC (%)
     - -0.2426
     - -0.2455
     - -0.1708

From ``signoff run signoff/afe.toml`` at commit 879ae70 (clean tree), 2026-12-24, verdict OPEN.

.. end: model


.. part: rate

.. list-table::
   :header-rows: 1

   * - corner
     - 500 kHz, 2 pC, against a single pulse (%)
     - 1 MHz, 2 pC, against 0.2 pC (%)
     - 500 kHz, 4 pC, against 0.4 pC (%)
     - 500 kHz, 200 fC, against 20 fC (%)
   * - typical
     - 0.1446
     - 0.529
     - 0.7439
     - 1.44
   * - slow
     - 0.1593
     - 0.5097
     - 0.7171
     - 1.206
   * - fast
     - 0.08234
     - 0.6313
     - 0.6091
     - 1.165

From ``signoff run signoff/afe.toml`` at commit 879ae70 (clean tree), 2026-12-24, verdict OPEN.

.. end: rate


.. part: power

.. list-table::
   :header-rows: 1

   * - corner
     - supply current (mA)
     - power (mW)
   * - typical
     - 0.9938
     - 3.28

From ``signoff run signoff/afe.toml`` at commit 879ae70 (clean tree), 2026-12-24, verdict OPEN.

.. end: power


.. part: area

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - area (mm2)
   * - core
     - 3.854e+05
     - 0.3854

From ``signoff run signoff/core.toml`` at commit 879ae70 (clean tree), 2026-12-24, verdict OPEN.

.. end: area


.. part: plots

.. figure:: datasheet/peaking_0.png

   Pulse at out, high gain, 100 fC, Cdet 20 pF, with the codes that the trim picks at each corner. Trim bench on the extracted core, typical, slow, fast, ``signoff run signoff/afe.toml``, commit 879ae70, 2026-12-24.

.. figure:: datasheet/peaking_1.png

   Pulse at out, low gain, 2 pC, Cdet 20 pF, with the codes that the trim picks at each corner. Trim bench on the extracted core, typical, slow, fast, ``signoff run signoff/afe.toml``, commit 879ae70, 2026-12-24.

.. figure:: datasheet/peaking_codes.png

   Peaking time against the peaking-time code, low gain, 2 pC through the test input, Cdet 20 pF. Trim bench on the extracted core, typical, slow, fast, ``signoff run signoff/afe.toml``, commit 879ae70, 2026-12-24.

.. figure:: datasheet/enc.png

   Equivalent noise charge against detector capacitance, high gain, from .noise. Noise bench on the extracted core, typical, ``signoff run signoff/afe.toml``, commit 879ae70, 2026-12-24.

.. figure:: datasheet/inl.png

   Residual of the pulse height from its least-squares line, low gain, Cdet 20 pF. Linearity bench on the extracted core, slow, ``signoff run signoff/afe.toml``, commit 879ae70, 2026-12-24.

.. figure:: datasheet/train.png

   Train of 30 pulses of 2 pC at 500 kHz, low gain, Cdet 20 pF, after trim. Trim bench on the extracted core, typical, ``signoff run signoff/afe.toml``, commit 879ae70, 2026-12-24.

.. figure:: datasheet/train_change.png

   Height of each pulse of the 500 kHz train against the first, which is the single-pulse reference. Trim bench on the extracted core, typical, slow, fast, ``signoff run signoff/afe.toml``, commit 879ae70, 2026-12-24.

.. figure:: datasheet/tail.png

   Tail of the search train in the window 2.5 to 3.5 us after each step against the PZC code, at the codes that the search tried. Trim bench on the extracted core, typical, slow, fast, ``signoff run signoff/afe.toml``, commit 879ae70, 2026-12-24.

.. end: plots
