Design failures
===============

Each failure met while the first transistor-level front end was built, with its cause and its fix. Figures are from ``signoff sim`` runs of the bench named in each note on the schematic at the typical corner, made while the fault was present on 2026-12-23, unless a note says otherwise.

High gain low and nonlinear
---------------------------

The first complete front end gave 1.22 mV/fC in high gain against 1.8 planned, a gain ratio of 13.4 and 11% of expansion at 200 fC, while the low gain was right. pre kept falling for 600 ns after each pulse. The gate decoupling capacitor of every Rf and Rp unit went to its well, so the 12 mV dip of the gate lines under a pulse was coupled into vwell, and the units' channels coupled pre into vwell too. The 19 unused Cf plates were held at vwell, so its 8 to 12 mV dip put 30 to 45 fC into in. The decoupling now goes to vss, and the unused plates are held at vhold, a separate copy of the in level that no unit touches. The high gain became 1.76 mV/fC with a ratio of 19.1.

Noise through the held plates
-----------------------------

With vhold taken straight from its buffer, the ENC was 0.35 fC. The 3.8 pF of held Cf plates turned the buffer's voltage noise into input current in the shaping band. A 400 kohm and 10 pF filter between the buffer and vhold brought the ENC to 0.235 fC. Replacing vhold, vwell, vgf or vgp in turn by an ideal source in a scratch copy changed the ENC by at most 0.012 fC (vgf).

DC current through Rp
---------------------

The shaper's input was first sized at the preamp input's current density, and x rested 12 mV above pre, so 24 nA flowed through Rp at rest. The shaper input sees 2.6 V more drain voltage than the cascoded preamp input, so it needs less width for the same source-gate voltage. At 190/0.5 x rests within 1 mV of pre.

Simulation time
---------------

With ngspice's default solver one factorisation of the 4,100 equations took 21 ms, and one 3 us transient of the front end took ten minutes. KLU factorises in 0.35 ms, but its operating point failed on the tap chains of the shaper, whose unused ends sit behind open switches. A 1 Tohm shunt on every node (`rshunt=1e12`) lets it converge. A parameter named like a subcircuit (pzc) was unknown to ngspice's expressions, so the trim codes are named pzc_code and peak_code.

Start device that is never needed
---------------------------------

With the start device of the bias generator left out, the start-up bench still settles in under 0.2 us at every corner. Displacement current during the supply ramp lifts the loop, whose gain from the zero-current state is above one in the models. The fault is kept as a listed miss. A start device wired to the wrong node, which holds the loop in its zero state, is caught by the 1 ms ramp.

Kick of the low-gain compensation
---------------------------------

A change from high to low gain at idle sends pre 0.48 V up for 40 ns, and out dips by 61 mV at typical, 699 fC at the low gain. The 4.7 pF low-gain compensation capacitor hangs from the high-impedance node with its other plate floating while its switch to vdd is open, and the operating point leaves that plate at 0.8 V. When the switch closes, the plate jumps to vdd and the capacitor kicks the node. This is not mended yet. The open plate must be held near vdd while the switch is open, by a path weak enough to leave the high-gain loop as it is.

Start-up bench that voided its own run
--------------------------------------

When the operating point of the start-up bench fell into the zero-current state, the bench printed a line starting with "error:", which the sign-off tool reads as a simulator error, so the run gave no value instead of a failing figure, and the wrong-node fault was not counted as caught. The operating point is now steered with every node of the loop set near its live level, and a dead operating point is reported as a settling time of the whole run.

The notes below come from the rework of the charge amplifier and the feedback network for rate, headroom, gain ratio, stability and noise. Figures are from ``signoff sim`` runs on the schematic of 2026-12-23, at the corner named in each note.

Channel paralysis above the specified rate
------------------------------------------

With RfCf = 1 us a 2 pC train at 1 MHz lost 69% of its last pulse against the same train at 0.2 pC scaled by ten (typical, trim bench), because the mean current through the 5 Mohm units passed their saturation current and pre ran to its floor. The unit became five 9.4 um segments (2.53 Mohm at typical, 1.29 V of overdrive, 1.10 V at slow), so RfCf is 0.5 us, and the replica, Rp, Cx, the trim DAC, Rs, Ri and Ci were retuned. The change is now 0.3 to 0.5% at every corner.

Gate lines that still moved
---------------------------

With a 1 Mohm rhigh feed and 400 fF at each unit's gate, vgp still swung 25 to 30 mV under the train, because its source was the 135 kohm DAC resistor behind a 35 kohm buffer, comparable to ten 1 Mohm feeds in parallel. vgf moved 15.6 mV in low gain against 2.9 mV in high gain, because the replica's source sits on vwell, which dipped 67 mV at each edge. The offset buffer now drives vgp itself with the offset set across its feedback resistor, the line and offset buffers run at 17 uA, and the replica node has 2 pF. The DAC resistor then had to rise to 168 kohm for a 1% step.

Coupling through vwell
----------------------

The feedback units' channels coupled pre into vwell and vwell back into in through the well buffer's 25 kohm, which added about 5 fF to the high-gain feedback and lowered the gain ratio. 36 pF from vwell to vdd in the preamp's feedback network took it out and raised the ratio by about 3%. A further 10 pF on vwell inside the feedback bias left the operating point of the whole front end unsolvable at the slow corner (pulse, headroom, linearity and trim benches), so it was taken out again.

Fragile operating point of the amplifier
----------------------------------------

A load of 90/2 together with the vwell capacitors tipped the typical operating point into the transient fallback, which left the high gain dead in the pulse bench. The load was returned to 60/2.

Compensation plate hold that loaded drive
-----------------------------------------

A 0.5/60 PMOS holding the low-gain compensation plate, with its gate on the follower's source reference, cost 0.4% of the high gain through its gate and channel capacitance on drive. It was replaced by a nA reference mirrored down by ten, which costs nothing measurable. A change to low gain at idle now gives 9.7 fC at typical, where it gave 699 fC.

Fold stack headroom, three attempts
-----------------------------------

The fold sink and cascode must keep 50 mV of saturation margin at full scale at the crossing of slow transistors with fast passives. Three attempts failed. A gain-boosted cascode with a PMOS-pair amplifier and a mirror load gave no operating point. The same with a resistive load and a diode floor converged in low gain but not in high gain. Resizing alone (sink 1760/6, cascode 300/1.5 and 400/1, a lower fold bias) cost 1 to 6 dB of open-loop gain and still left the cascode 20 to 65 mV short. The load cascode was widened to 200/1, which lifted the fast corner's open-loop gain from 80.5 to 88.9 dB. The fold sink also dips below its saturation voltage for an instant at the edge of a 4 pC pulse at every corner, because the input branch turns off and the cascode takes the whole sink current. The row stays open.

Gain ratio, three attempts and the fix
--------------------------------------

The ratio was 19.68 to 19.76 against 20 within 1%. The vwell decoupling gained about 3%. An ideal copy of every shared line in a scratch netlist reached only 19.77, and a T switch on the unused slices' Rf switches changed nothing. Turning the unused units' gates off would remove their channels from in, but it would move about 1 pC of channel charge into in at every gain change, so it was not done. The high-gain loss is not a static capacitance across Cf, because the high-gain and low-gain tails after trim differ by under 0.01% of the pulse (trim bench at typical). The high-gain slice's Cf was then drawn 1.4% short (11.5 by 11.34 um), which gave 19.92 to 19.99 at the three corners (pulse bench) and moved the high-gain tails by about 35 uV, with the undershoot after trim at 0.011% (trim bench, typical). The filter on the fold cascode gate (see below) lowered the high gain by 0.6%, to a ratio of 19.79 at fast, and the Cf is now 1.9% short (11.5 by 11.28 um), which gives 19.88 to 20.00 (pulse bench at the three corners).

False charge of a change to high gain
-------------------------------------

A change to high gain at idle gave 2.29 fC at typical against 2 fC. vhold rested 2.1 mV above in, because the replica at the input's own density and the hold buffer's offset did not add to zero, and the 19 hold switches took channel charge from vhold and the plates as they closed and pulled both 1.2 mV low, while the opening Cf switches left charge on the plates in the other direction. Making the replica 12.9/0.5 put vhold within 0.2 mV of in at every corner, which alone gave 3.7 fC, because the hold switches then dominated. Hold switches of 1 um gave 4.0 fC of the other sign and 1.4 um gave 1.13 fC, with 7.1 fC going to low gain (copy of the gain-toggle bench that also saves pre, vhold and one plate, ``signoff sim`` at typical). At slow the figures are 1.04 and 2.28 fC. At fast the change to low gain gives 148 fC, because 20 nA of leakage through the one high-gain unit holds pre 49 mV below in, and the plates held at the in level meet pre when the slices close.

Open-loop gain at the fast corner
---------------------------------

The open-loop gain was 88.9 dB at fast against 90. At 3.6 V drive rests high, so the fold cascode has 2.08 V across it, and its avalanche current (15 nA, changing by 7.5 per volt) added about 0.11 uS at drive, more than its channel conductance. A load cascode of 200/2 raised its own gm/gds but lifted the load node by 0.1 V and left the load with less margin, so the gain fell to 88.7 dB. A fold cascode of 200/3 gave 89.6 dB and put the fold pole at 2.92 times the crossover, below its row. A longer bias resistor (84 to 102 um) lifts the cascode gate and leaves 2.00 V across the cascode, which halves the avalanche current and gives the sink more voltage, so the gain is 91.4 dB at fast. The sink's lower conductance then raised the input current by 2.2 uA and moved in 0.32 mV away from the level vhold copies, so the sink is 876 um wide instead of 880 (loop, pulse and headroom benches at the three corners).

Noise of the bias generator
---------------------------

The noise shares showed 22.6% of the ENC squared in the bias generator, nearly as much as the fold sink. It reached out through the fold cascode's gate, which sat on the raw ibias node with 1.35 pF, through the preamp's copies of the sink reference, through every mirror of the feedback bias and through the shaper's fold sink. Filtering only the cascode gate raised the ENC from 0.225 to 0.232 fC, because the paths had partly cancelled. With a 1 Mohm rhigh and 10 pF on the cascode gate, on the feedback bias mirrors and on the shaper's sink and reference, and the preamp's reference copies taken from the filtered sink gate, the generator's share is 0.7% and the ENC 0.196 fC (noise bench, typical). The cascode gate filter also held the cascode still at the edge of a full-scale pulse, so the fold margin rose to 82 mV at slow (headroom bench).

Input capacitance, three attempts
---------------------------------

The capacitance on in besides Cdet is 10.2 pF against the 8 pF budget. About 3.5 pF is the input device with its overlaps (operating point), 3.3 pF the held Cf plates, 1.9 pF the unused Rf channels and 1.3 pF the test capacitor with its bottom plate (differences of the runs below), and the rest the high-gain Cf and wiring. Three changes were tried in scratch copies of the cells at typical, judged by the parabola fit then in use, which gave 10.8 pF for the circuit as it was. Holding the unused units' gates at vdd in high gain gave 8.9 pF, but moving their channel charge (about 88 fC a unit) through in gave 391 fC going to high gain and 463 fC going to low gain. Leaving the unused plates floating gave 7.6 pF, but 42 fC going to high gain, and a plate that has drifted to its leakage level put 8.2 pC into in when it was reconnected. A 1600/0.5 or 1200/0.5 input device saved 1.2 or 1.8 pF and raised the ENC, because the noise voltage rose faster than the capacitance fell. Holding the plates only around a gain change, with the drift that it allows in between, was not tried. The row stays open.

The row's figure was first a parabola fitted through the total ENC at 10, 20 and 30 pF, which gave 10.8 pF. When the bias generator's noise was filtered it gave 13.6 pF with no capacitance changed, because noise that reaches out by several paths adds cross terms that are linear in Cdet. The bench now takes the figure from the input device's own share of the ENC, which is a line in Cdet, and gives 10.2 pF.

Operating point of the buffer bench at slow
-------------------------------------------

With the four buffers opened by their probes, every gmin and source stepping schedule and the transient fallback failed at the slow corner, while the same netlist with the loops closed converged to the front end's levels, and so did any one probe alone. Nodesets and other iteration limits did not help. A gmin factor of 20 converges at every corner and at the crossings, with vwell and vgf within 40 nV of the closed front end, so the bench sets it. Factors 5 and 10 fail, so the bench is rerun at slow after every change of the feedback bias.

Gain change after a pulse that never ran
----------------------------------------

Every case of the gain change after a full-scale pulse failed with an unknown vector, because the case lists were made after the first analysis, which dropped them from the plot. They are now made before it.

Operating point of the extracted core
-------------------------------------

With the KLU solver every gmin and source stepping schedule failed on the extracted core, and the transient operating point that followed settled with in near 0.8 V and pre at 3.2 V, so the first pulse run on the extraction read a high-gain charge gain 25% low. The same netlist converged at once with the core's MIM devices taken out, and with every device in place under the default Sparse solver, where it reached the schematic's levels within 1 mV (core alone with its references held by sources, typical). The core's own bench selected Sparse for a time. The cause was found later and every bench now runs the extraction under KLU (see "Operating point of the extraction under KLU").

Feedback capacitance of the drawn core
--------------------------------------

The first cut of the drawn core (commit fd264f2) gave an effective high-gain feedback capacitance of 229.6 fF from the charge step at pre, 33.2 fF over the Cf unit against -8.8 fF on the schematic (``signoff sim signoff/core.toml core_charge``, typical, extracted). The wiring from in to pre, fb and the high-gain slice's switch nodes was only about 4 fF. An AC run at 2 MHz with a current into in showed the cause: vhold moved by 0.69% of pre, against 0.019% on the schematic, and the 19 held Cf plates (3.8 pF) carry that movement into in. The plates' nodes and vhold were coupled to fb and to the high-gain slice's plate node in the switch strip and the MIM array. Four changes were made, each checked by the same run at typical:

* the high-gain unit's end line was moved beside vwell and x with a vss line between it and the other units' open ends, whose own units reach in: 31.0 fF (its coupling to the next unit's end fell from 21.4 to 2.2 fF);
* a vss track was put between fb and vhold in the switch strip: 25.0 fF;
* fb was taken to tracks below the nmos row and above the pmos row of the switch strip, so its drops run away from the drops of the plate nodes instead of beside them: 11.7 fF (fb to the held plates' nodes from 63 to 14 fF);
* the high-gain plate's line in the MIM array was put beside pre with a free slot on its other side: 8.3 fF.

The run of ``signoff/core.toml`` on a clean clone of 178421b gives 8.3, 7.8 and 10.0 fF over the unit at typical, slow and fast, 17 to 18.5 fF above the schematic against the 4 fF budget. The rows stay open. The same AC run on this layout shows vhold still moving 0.25% of pre. The extracted wiring from the high-gain slice's nodes, pre and x into vhold and the held plates' nodes, weighted by how far each moves, accounts for about a third of that, and the rest is not traced yet.

The step read 50 and 100 ns after the charge missed the charge that the pre-side nets couple into the open ends of the 19 unused Rf units, which reaches in over 0.1 to 0.5 us through each 2.5 Mohm unit. The core's bench now takes the effective feedback capacitance from an AC run with a current into in, Cf = Im(-I/v(pre))/w at 300 kHz and 1 MHz, and prints vhold over pre at 1 MHz. On the layout of 516cc64 it gives 216.1 and 211.7 fF at typical against 185.3 and 186.8 fF on the schematic, 30.9 and 24.9 fF above it, with vhold moving 0.24% of pre (``signoff sim signoff/core.toml core_charge``, extracted, every corner within 0.6 fF of typical). The following changes were made, with the couplings read from the extraction (pre-side nets into the open ends, and into vhold with the held plates' nodes, x counted at half):

* the upper fb line of the switch strip runs on metal2 under a vss track, because every unit-end riser crosses it: fb into the open ends from 5.6 to 4.2 fF and into the held nodes from 13.7 to 12.2 fF (the strip extracted alone);
* pre and x run on metal2 under vss along the bottom edge of the feedback units, where every unit end and plate node leaves the array across them, and vss fills the free rows beside rf_end1 and cf_end1 in the channel above the switch strip: with the first change, open ends from 12.0 to 7.7 fF and held nodes from 37.5 to 32.2 fF;
* rf_end1 and cf_end1 cross that channel on metal2 under vss: open ends 6.9 fF, held nodes 31.7 fF;
* a vss line stands between the plate-node lines and pre in each gap of the MIM array: held nodes 25.1 fF;
* vhold has 35 pF in the feedback bias in place of 10 pF, about 40 pF with the plates, so 9% and not 26% of what is coupled into it reaches in.

The first change gained less than expected. With the upper fb line taken out the strip's coupling from fb fell by 8.4 fF, but most of that was the p switches' own drain and source metal, which went with it, and the crossings were only about 0.08 fF a slice. About 0.21 fF a slice from fb into the Rf switch's open end and 0.64 fF into the Cf switch's plate node stay at the switches, 4.1 and 11.9 fF in all.

The same run now gives 205.1 and 202.9 fF at typical, 19.8 and 16.0 fF above the schematic, and vhold moves 0.060% of pre (0.054 to 0.067% over the corners). A scratch copy of the extraction with groups of couplings set to zero, run at typical, splits the excess at 300 kHz and 1 MHz: the open ends 6.1 and 2.7 fF, vhold and the held plates 2.5 and 2.5 fF, in to the pre side 3.7 and 3.6 fF, and 7.5 and 7.4 fF that these groups do not hold. The largest other couplings from the pre side go to vgf (41.8 fF) and vwell (29.8 fF), which reach in through every unit's channel, and in carries 0.72 pF of wiring. The rows stay open.

The larger vhold capacitance costs input capacitance, because the held plates then sit more firmly between in and ground. The noise_shares bench gives 10.9 pF against 10.2 pF before, and the ENC at 20 pF is 0.1973 fC against 0.1959 fC (typical, schematic). Placing it inside the feedback bias, after the 800 kohm filter, leaves the filter resistance and the core's area unchanged and lowers the buffer noise that reaches vhold, but it lengthens vhold's time constant at power-up from about 12 to 32 us.

A third attempt first traced the 7.5 and 7.4 fF that those groups did not hold, with the same scratch copy at typical. Its AC run gives the sign-off figures when nothing is removed, and 185.1 and 186.6 fF with every coupling removed, within 0.3 fF of the schematic, so the whole excess is coupling. Setting further groups to zero one after another splits the rest:

=====================================================================  =======  ======
coupling removed                                                       300 kHz  1 MHz
=====================================================================  =======  ======
everything on comp, the low-gain compensation plate                    5.3 fF   5.7 fF
pre side into vgf                                                      0.5 fF   0.5 fF
pre into the vss shields over pre and x, which were left floating      0.7 fF   0.3 fF
the amplifier's other internal wiring                                  0.6 fF   0.7 fF
pre side into vwell                                                    0.2 fF   0.2 fF
the rest of in's wiring                                                0.2 fF   0.3 fF
pre side into the amplifier's nets                                     0.2 fF   0.1 fF
everything else, supplies and device sizes                             -0.1 fF  -0.5 fF
=====================================================================  =======  ======

comp is held through about 20 Mohm in high gain and carries about 207 fF of wiring from the amplifier's tracks under its 4.7 pF MIM (finding D4 of the review), so it changes the high-gain loop itself and does not couple pre into in. It lies in the amplifier block, which is being reworked separately. The shields over pre and x along the bottom edge of the feedback units were drawn as metal3 but joined to nothing, so the extraction named each as a net of its own that relayed pre into its neighbours. The 3.7 fF from in to the pre side is in to pre 1.75 fF, in to cf_end1 1.0 fF and in to x 1.56 fF counted at half. In to cf_end1 belongs to the Cf unit as drawn, because every unit has it (in to the 19 held plates' nodes is 20.0 fF, 1.05 fF a unit), so it is left to the resizing of the high-gain Cf. Of in to pre, about 0.3 fF was the Rp units' pre ends crossing the in line at the left of the rows and about 0.4 fF the drops of pre crossing in's track at the bottom edge. The rest of in to pre and in to x were not located.

Three changes were kept, each checked by the scratch AC run at typical (300 kHz and 1 MHz, from 205.14 and 202.90 fF):

* the shields over pre and x join the vss track past the right end of the bottom edge: 204.46 and 202.55 fF;
* a vss line stands between the pre line and the gate lines vgf and vgp at the left of the unit rows, and the Rp units' pre ends pass under the in line on metal2 with vss over them: 203.67 and 201.74 fF (pre into vgf from 41.6 to 0.9 fF, vgf moving 0.068% of pre instead of 0.18%);
* the unused units' ends pass under the lines of rf_end1 and x on metal2 with vss over them: 203.00 and 201.43 fF (rf_end1 into the open ends from 1.42 to 1.05 fF, x from 1.03 to 0.36 fF).

Three others were tried and not kept. In on metal2 under vss along the bottom edge, like pre and x, gave 208.91 and 207.04 fF, because the extraction puts 6.5 fF between the long metal2 lines of in and pre. In at the bottom of the edge's tracks gained 0.2 fF but put 13.6 fF from in to vgp, and the edge's lowest 3 um are taken by the top rows of the channel below the units. Moving vhold's row in the switch strip away from the slice nodes gained 0.08 and 0.05 fF but put vhold beside hold_en (6.9 to 29.8 fF), and the false charge of a change to high gain on the extraction rose from 47.3 to 53.4 fC (gain_toggle, typical).

A T switch in the unused slices' Rf switches was judged in the scratch copy by moving fb's 4.07 fF into the open ends onto vhold, where its middle node would be held: 3.2 and 1.3 fF at typical (3.6 and 1.7 fF with that coupling removed outright). It was not drawn, because the rows would still miss by about 10 fF while comp stays as it is.

``signoff sim signoff/core.toml core_charge`` on the extraction now gives:

=======  ===============  ===============  =====================  =====================
corner   Cf at 300 kHz    Cf at 1 MHz      over the schematic     vhold over pre
=======  ===============  ===============  =====================  =====================
typical  203.00 fF        201.43 fF        17.70 and 14.57 fF     0.058%
slow     222.59 fF        220.37 fF        17.58 and 14.24 fF     0.052%
fast     183.87 fF        182.83 fF        17.69 and 14.73 fF     0.064%
=======  ===============  ===============  =====================  =====================

The rows stay open, 13.6 to 13.7 fF over the budget at 300 kHz and 10.2 to 10.7 fF at 1 MHz. At typical the excess is 5.5 and 2.4 fF into the unused units' open ends (fb across the Rf switches 3.6 and 1.7 fF), 2.5 and 2.5 fF into vhold and the held plates' nodes, 3.4 and 3.2 fF from in to the pre side, 5.3 and 5.7 fF on comp, and about 1.0 and 0.8 fF of smaller couplings (scratch copy, on the kept layout). The schematic is unchanged. The false charge of a change to high gain is 47.3 fC on the extraction against 1.73 fC on the schematic, before and after these changes (gain_toggle, typical), so the extraction misses that row by itself, and the change to low gain gives 13.4 fC against 7.1 fC. In scratch copies of that run the change to high gain gives 4.1 fC with every coupling of the gain-control nets set to zero, and 1.9 fC with every coupling set to zero, so most of it comes from the control lines. hold_en_b and hold_en, which swing opposite ways, couple 21.9 and 6.9 fF into vhold.

Guard-ring tap that joined the gate
-----------------------------------

A via stack on the middle of the bottom side of a generated MOS guard ring shorted the ring to the gate in the sign-off's extraction, which reads a flattened GDS, while Magic's hierarchical extraction of the same layout was correct. The layout script now taps each ring on its left side, level with the channel.

Operating point of the extraction under KLU
-------------------------------------------

The front end with the extracted core found no operating point under KLU at any corner: dynamic and true gmin stepping and source stepping failed, and the transient fallback stopped at the bias generator's gate node with every node NaN (pulse bench, typical, Magic's extraction as the sign-off tool writes it). Sparse found the point, but the core's bench alone then took about three minutes a corner. Scratch copies of the extraction at typical, each an ``op`` of the whole front end, narrowed the cause:

* the 1,249 floating resistor-body nets, with their couplings, taken out: no point;
* the series rhigh strips merged into one resistor each: no point;
* every coupling capacitor taken out: point found in 22 s;
* the 20 Cf MIMs on in replaced by ideal capacitors: point found in 19 s, while the same for the amplifier's MIMs, the unit gate MIMs or the MIMs on x left it unsolved;
* a relative pivot tolerance (``pivrel``) of 0.01 found the point at the three corners, but 0.003 and 0.03 did not, so that was luck and not a fix;
* nodesets on the core's eight port levels taken from a Sparse operating point of the same corner found it at typical and fast, not at slow.

The extraction writes every finger of a MOS as a device of its own (240 for the input device, 88 for the fold sink, 794 MOS in all), each a PSP instance with its own internal nodes, where the schematic has one device with ng fingers. With the parallel fingers merged into one device each, as LVS merges them, KLU found the point at the three corners with no nodeset, in 15 to 26 s for an ``op`` and a 3 us transient. ``scripts/merge_extraction.tcl`` now writes that netlist from the tool's extraction, and both configurations simulate it through the ``extracted`` key, which the tool checks against the schematic. It also merges each chain of resistor strips into one resistor whose contact resistance counts every strip's contacts, which halves the cost of a transient (the 30 unit gate feeds were 1,200 strips), and shares the capacitance of the nodes inside a chain between its ends by their place along it. The effective high-gain feedback capacitance of the core's bench moves from 8.29 fF over the Cf unit on Magic's netlist (Sparse) to 8.56 fF with the fingers merged and 8.61 fF with the strips merged too (typical, the layout of commit 516cc64). The pulse bench on the extraction then took 85 s for the three corners (``signoff sim`` with three jobs), and the core's bench 36 s.

Noise shares on the extraction
------------------------------

The schematic deck of the noise shares named the core's devices by their schematic paths, which the extraction renumbers, so it could not run there. The shares are now taken by ``scripts/noise_shares.tcl``, which finds the core's devices by their nets. Its first run stopped on a device whose figure was missing, because ngspice wrote its gmin stepping notes to stderr in the middle of a line echoed to stdout, and both went to one log. The figures are now read from stdout alone, and both streams are searched for errors. On the schematic the script gives the figures of the former deck (noise shares bench with ``--schematic``, typical).

Low-gain compensation switch on the drive side
----------------------------------------------

The first cut of the switch was one NMOS of 12/0.45 from drive to comp, gated through a local inverter. drive rests at 2.48 V at fast, where that NMOS has about 1 kOhm, so the zero of the 4.7 pF rose into the low-gain loop's band. At fast and Cdet 10 pF the low-gain crossover went to 125 MHz with 24 degrees of phase margin and a fold pole only 1.9 times the crossover. Opening it also left its gate's fall on drive, and the false charge of a change to high gain at idle rose from 1.75 to 2.13 fC (``signoff sim signoff/afe.toml loop`` and ``gain_toggle``, schematic). A PMOS of the same size in parallel, gated directly by comp_en_b, keeps the pair near 400 Ohm from 0.66 V to 2.5 V and opens with charge of the opposite sign. It gave 56.4 degrees at slow and 10 pF, a fold pole at least 5.4 times the crossover, and 1.44 fC. Gating the PMOS from a second inverter, so that it opened last, gave 1.50 fC.

In the first layout of the switch each device dropped drive, comp and the hold gate to the bus on its own metal4 line, and those lines ran side by side for about 114 um. The extraction put 18.1 fF between drive and comp and 10.1 fF between drive and the hold gate, which a 4.7 pF plate and a 25 MOhm hold turn into load on drive. The NMOS and PMOS are now joined in metal3 beside each other, drive rises on the drop of the 8 um compensation MIM, the hold devices reach the switch through short risers, and every other new line keeps at least 2 um from drive's. The extraction now has 3.8 fF from drive to comp and 0.7 fF to the hold gate (``signoff extract signoff/core.toml core``).

High-gain Cf, rise time and phase margin on the extraction
----------------------------------------------------------

With the compensation switch on the drive side and the shields of the feedback coupling in place, the extracted gain ratio was 19.02 to 19.27 against 20 within 1% (pulse bench, extraction, the three corners). The high-gain slice's Cf was shortened from 11.28 to 10.78 um, which gave 19.71 to 19.95, and then to 10.66 um, which gives 19.88 to 20.12. The smaller Cf lowers the high-gain loop's feedback factor, and the extracted rise time of pre at 200 fC and 30 pF became 20.2, 21.2 and 22.2 ns at fast, typical and slow against 20 ns (headroom bench, extraction), with the high-gain phase margin at slow and 10 pF at 53.0 degrees. The high-gain compensation on drive was then cut from 8 to 6.5 um, which gives a rise time of 18.4 to 19.8 ns and a phase margin of 48.6 degrees at slow and 10 pF (loop bench, extraction). The locked 45 degrees hold, but the project's 55 degrees do not: the extracted high-gain loop crosses over higher than the schematic's (the core's bandwidth bench reads 26.5 MHz on the extraction against 20.1 MHz on the schematic at typical), so the same compensation leaves less phase. A third attempt put a resistor in series with the high-gain compensation, for a zero that would lift the margin at 10 pF without slowing the rise at 30 pF (an ideal resistor in a scratch copy of the extraction, slow, loop and headroom benches): with the 6.5 um MIM, 8 and 20 kohm gave 49.5 and 50.5 degrees with 20.1 and 20.6 ns of rise, and with the 8 um MIM, 3 and 8 kohm gave 53.8 and 54.9 degrees with 22.5 and 22.8 ns. No setting met both, because the margin at 10 pF is set by the non-dominant poles of the fold node, the input drain and the follower, which the compensation does not move. The row preamp_margin stays open at 48.6 degrees, with the locked 45 degrees met.

False charge of a gain change on the extraction, three attempts
----------------------------------------------------------------

On the extraction a change to high gain at idle gave 47.3 fC against 1.73 fC on the schematic (gain_toggle, typical), and settled only after 1.5 us, while the change to low gain gave 13.4 fC. In scratch copies of the extraction the charge fell to 19.2 fC with the couplings of slice_en, slice_en_b, hold_en and hold_en_b into the unused units' open ends set to zero, to 33.5 fC with those of comp_en_b set to zero, to 4.3 fC with every coupling of the gain logic's nets set to zero, and to 1.9 fC with every coupling set to zero. The pairs of control lines swing opposite ways, so only the difference of their couplings counts: slice_en_b coupled 25.1 fF into the open ends and 41.8 fF into the plate nodes against 6.8 and 8.7 fF from slice_en, because the p gates' lines ran below the pmos row, 11 um from it, and every p gate's drop ran down beside the drops of the slice's own unit end and plate node, which reach in through 2.5 Mohm and the Cf plate. comp_en_b ran beside pre for 240 um in the channel below the switch strip (19.8 fF, 27 fF after the compensation switch moved to the drive side, where the gain change went from 47.3 to 34.0 fC). Three changes were made, each judged by the same bench on the extraction at typical:

* the p gates' lines moved up next to the pmos row, above the gain logic's lines: 34.0 to 14.1 fC;
* vdd between pre and comp_en_b in the channel (comp_en_b into pre from 27.2 to 7.5 fF): 14.1 fC, and 10.3 fC going to low gain;
* the p gates' lines taken above the pmos row, so that their drops leave it upwards as the n gates' drops do: 9.6 fC.

The shortened high-gain Cf gives 9.9 fC at typical, 10.4 fC at slow and 8.7 fC at fast (the same bench at every corner). The row stays open. The n side now dominates: slice_en couples 6.8 fF into the open ends and 8.7 fF into the plate nodes against 1.8 and 3.8 fF from slice_en_b, and hold_en 7.0 fF into vhold against 0.8 fF, because the n drain drops cross the n gates' lines on their way up to the channel. Even with every coupling of the gain logic set to zero the extraction gives 4.3 fC, so balanced control lines alone would not meet 2 fC.

Model fits with one pole a block
--------------------------------

The model bench first fitted the pzc as one zero over one pole and the shaper as one pole, from the same ac run of the extracted core at typical with codes 1 and 5. The fits missed the data by 5.8% (pzc) and 15% (shaper), and the pzc's zero came out at 426 ns against an Rf Cf of 468 to 471 ns, a PZC error of -9.5%, because the zero took up the pzc's stray pair near 20 ns and the shaper's amplifier pole near 2 ns. The model then read the peaks 2.6 to 3.3% low (3.25% at 160 fC), against the 3% of the specification. Two zeros and two poles for the pzc and one zero and two poles for the shaper fit within 0.7% and 3.4%, put the zero at 477 ns (+1.2 and +1.9% against the two gains' Rf Cf) and give peaks within 0.58% (scratch runs of the model bench at typical with the trim's codes given, then ``signoff sim signoff/afe.toml model --corner typical`` on the tree committed as c3d62cc, extracted core).
