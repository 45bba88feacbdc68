Dosimeter front end
===================

The front end reads a silicon PIN diode in a wearable radiation dosimeter on IHP SG13G2. A switched-gain charge-sensitive amplifier integrates the detector charge, a trimmed pole-zero cancellation (PZC) removes the amplifier's 0.5 us decay, and a CR-RC shaper forms a positive pulse that peaks after 200 ns. The high gain covers 2 to 200 fC with 200 fF of feedback, and the low gain reaches 4 pC with 4 pF. Only sg13_hv devices are used.

The feedback resistor Rf and the PZC resistor Rp are built from one triode PMOS unit on a shared gate bias, and the feedback and PZC capacitors from one 200 fF MIM unit. RfCf therefore equals RpCp in both gains and follows the units over amplitude and temperature. A 4-bit code offsets the gate of Rp to cancel what matching and amplifier speed leave, and a 2-bit code scales the shaper's RC to take out the MIM and resistor corners. Both codes are found once in production by the trim described under Normal operation.

The core (charge amplifier and PZC) is a drawn cell. The bias generator, the feedback bias and the shaper are schematics.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - type
     - function
   * - in
     - analog input
     - detector anode, rests at vdd less one PMOS source-gate voltage (2.66 V at typical)
   * - test
     - analog input
     - test charge through an on-chip 1 pF MIM capacitor (2 pC for a 2 V step)
   * - out
     - analog output
     - positive pulse on a baseline 0.47 V below in, 1.87 mV/fC in high gain at typical, load up to 2 pF
   * - high_gain
     - digital input
     - 1 selects 200 fF and 2.5 Mohm, 0 selects 4 pF and 125 kohm
   * - pzc_trim[3:0]
     - digital input
     - Rp gate offset, offset binary, about 1% of Rp a step, code 8 gives none
   * - peak_trim[1:0]
     - digital input
     - peaking-time adjust, RC scaled by 0.80, 0.93, 1.08 and 1.25 for codes 0 to 3
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

Digital inputs are CMOS levels of vdd. After a fast supply ramp, in starts near vss and reaches its rest level only once the feedback bias has settled and the Rf units have charged the detector. In high gain this takes some hundreds of microseconds, and pulses read before then are wrong. The start-up row covers the bias generator's currents alone.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - quantity
     - range
   * - supply
     - 3.0 to 3.6 V
   * - temperature
     - 0 to 70 C
   * - detector capacitance
     - 10 to 30 pF
   * - detector leakage
     - up to 20 nA, carried by Rf
   * - load on out
     - up to 2 pF

Every figure is simulated at three corners:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - vdd
     - temperature
     - resistors, capacitors
     - detector leakage
   * - typical
     - tt
     - 3.3 V
     - 27 C
     - typical
     - 1 nA
   * - slow
     - ss
     - 3.0 V
     - 0 C
     - wcs
     - 0.1 nA
   * - fast
     - ff
     - 3.6 V
     - 70 C
     - bcs
     - 20 nA

Normal operation
----------------

The gain is chosen with high_gain. One PZC code serves both gains, because RfCf is the same in each. The gain should be changed while no pulse is being shaped. The charge that a change at idle puts into in is given by the rows gain_change_to_high and gain_change_to_low under Results.

The trim runs once per die, in low gain with the detector connected, and sets both codes through the test input:

1. The peaking-time code is picked first. A 2 V step on test (2 pC, half scale) is applied at each of the four codes, and the code whose peaking time lies nearest 200 ns is kept.
2. The PZC code is then found by a four-step binary search on the sign of the undershoot. Each trial is a train of three 2 V steps on test, 14 us apart, each held for 4 us and taken back over 6 us so that its return makes no pulse. The mean of out in the window 2.5 to 3.5 us after each step is read against the baseline before the train, less what an ideal CR-RC pulse of the same height and peaking time leaves in that window. A negative tail is undershoot.
3. The search starts from code 0 and tries the bits 8, 4, 2 and 1 in turn. A bit is kept when the tail with it set is not negative. A higher code raises Rp, so the search ends on the highest code that leaves no undershoot.

``make trim`` runs the same procedure on the transistors at the typical corner. The codes that the trim bench picks at each corner, and the PZC codes that its search tried, are:

.. include:: datasheet_tables.rst
   :start-after: .. part: trim codes
   :end-before: .. end: trim codes

Results
-------

The tables and plots of this datasheet are written by ``make datasheet`` (``scripts/datasheet.tcl``) from the CI run of commit 879ae70 on 2026-12-24, ``signoff run`` on both configurations as ``.ci/run`` ran it on a clean clone. Every row of the front end's configuration is run with the core from its extraction and the bias, feedback bias and shaper from their schematics, all as transistors ("extracted core" below). The rows of the drawn core are run on its extraction alone. The row model_agreement compares the Verilog-A model with the transistors. Each cell gives the least and greatest figure of the row at that corner, and a corner at which the run has no figure is left empty. The limit and the status of each row are taken from the sign-off run's table and printed as it gives them. "Open" beside a row's name marks a row that the run's report lists as an open item.

The rows of the specification and the budgets of the design, in the order of the run's table:

.. include:: datasheet_tables.rst
   :start-after: .. part: front end
   :end-before: .. end: front end

The status reads "on the schematic" for these rows because the bias, feedback bias and shaper are simulated from their schematics, although the core in each of them is its extraction.

The rows of the drawn core:

.. include:: datasheet_tables.rst
   :start-after: .. part: drawn core
   :end-before: .. end: drawn core

Model
-----

``model/afe.va`` is a linear, continuous-time Verilog-A model of the front end with the ports in, out, high_gain and vss, compiled by OpenVAF. The charge amplifier gives -(Q/Cf) exp(-t/RfCf) with one pole of closed-loop rise in each gain. The pzc is its divider times (1 + s RpCp) over (1 + s CR), with a stray zero and pole of a few ns from Rp's own capacitance. The shaper is its gain over (1 + s RC), with its amplifier's pole and the zero of the feedthrough of Ci. out is the baseline plus the shaped pulse. The model's parameters at each corner come from an ac run of the front end on the extracted core at the codes that the trim picks there, Cdet 20 pF, fitted block by block. The peak errors are those of the model against the transistors on the same detector pulse (row model_agreement).

.. include:: datasheet_tables.rst
   :start-after: .. part: model
   :end-before: .. end: model

Rate and overload
-----------------

The change of pulse height under a train is measured after trim, with the codes picked at each corner, in low gain unless stated and at Cdet 20 pF. The 500 kHz train of 2 pC is compared with its own first pulse (row amplitude_change). The other trains are compared with the same train at one tenth of the charge, scaled by ten, which takes the shaper's own tail out of the figure. The 1 MHz train is the row rate, and the full-scale trains at 500 kHz are reported without a limit.

.. include:: datasheet_tables.rst
   :start-after: .. part: rate
   :end-before: .. end: rate

The following are recorded outside CI in ``doc/records.rst``, with the runs that made them, on the extracted core unless stated.

* Overload. After ten times full scale (2 pC in high gain, 40 pC in low gain) out is back within 1% of full scale of its rest level after at most 15.4 us in high gain and 6.2 us in low gain (slow corner), and a half-scale pulse 30 us later reads within 0.41%. In high gain the channel is blind for about 10 us, with out standing near half of full scale while pre is held at its lowest level. In low gain in rises up to 0.79 V above vdd, which the pad's protection must carry.
* Random arrivals. On the model, a train of 5,000 pulses of 2 pC at a mean rate of 500 kHz with random (Poisson) arrivals reads within 2% of a lone pulse for 54% of the pulses at typical. The rest are piled up, mostly a pulse riding on the tail of one that came less than about 1.4 us before it.
* Gain change. A change at idle settles within 1.23 us. A change 0.5 us after a full-scale pulse puts up to 2.4 pC into in and one 2 us after it up to 0.28 pC, so the gain must not change within about 3 us of a pulse. The false charge of a change to high gain at idle is 8.7 to 10.3 fC, above the 2 fC of the row gain_change_to_high, and that of a change to low gain at the fast corner is 151.5 fC, from the detector's 20 nA of leakage through the high-gain unit.

Mismatch
--------

On 100 mismatch samples at the typical corner, each trimmed as in production (``make mismatch``, recorded in ``doc/mismatch.rst`` with its run), the trim picked peaking-time code 1 on every sample and PZC code 5 on 52 and 6 on 48. The undershoot after trim at 80% of full scale, Cdet 20 pF, was at most 0.011% in high gain and 0.0003% in low gain, the high-gain charge gain 1.871 to 1.890 mV/fC and the gain ratio 19.94 to 20.06, so every sample held the rows undershoot, function_gain and function_ratio.

Power
-----

The idle power is taken from a 20 us transient at rest in high gain, with the supply current averaged over its last 5 us.

.. include:: datasheet_tables.rst
   :start-after: .. part: power
   :end-before: .. end: power

Area
----

The area is that of the drawn core (charge amplifier and PZC), as the layout check of its run gives it.

.. include:: datasheet_tables.rst
   :start-after: .. part: area
   :end-before: .. end: area

.. figure:: core_layout.png

   The drawn core, rendered from build/layout/core.gds by ``make layout-png``.

Plots
-----

.. include:: datasheet_tables.rst
   :start-after: .. part: plots
   :end-before: .. end: plots
