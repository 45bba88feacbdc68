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

With the KLU solver every gmin and source stepping schedule failed on the extracted core, and the transient operating point that followed settled with in near 0.8 V and pre at 3.2 V, so the first pulse run on the extraction read a high-gain charge gain 25% low. The same netlist converged at once with the core's MIM devices taken out, and with every device in place under the default Sparse solver, where it reached the schematic's levels within 1 mV (core alone with its references held by sources, typical). The core's own bench now selects Sparse. The front end's benches still run the schematic core, and each will need the same choice before the layout key is set.

Feedback capacitance of the drawn core
--------------------------------------

The first cut of the drawn core (commit fd264f2) gave an effective high-gain feedback capacitance of 229.6 fF from the charge step at pre, 33.2 fF over the Cf unit against -8.8 fF on the schematic (``signoff sim signoff/core.toml core_charge``, typical, extracted). The wiring from in to pre, fb and the high-gain slice's switch nodes was only about 4 fF. An AC run at 2 MHz with a current into in showed the cause: vhold moved by 0.69% of pre, against 0.019% on the schematic, and the 19 held Cf plates (3.8 pF) carry that movement into in. The plates' nodes and vhold were coupled to fb and to the high-gain slice's plate node in the switch strip and the MIM array. Four changes were made, each checked by the same run at typical:

* the high-gain unit's end line was moved beside vwell and x with a vss line between it and the other units' open ends, whose own units reach in: 31.0 fF (its coupling to the next unit's end fell from 21.4 to 2.2 fF);
* a vss track was put between fb and vhold in the switch strip: 25.0 fF;
* fb was taken to tracks below the nmos row and above the pmos row of the switch strip, so its drops run away from the drops of the plate nodes instead of beside them: 11.7 fF (fb to the held plates' nodes from 63 to 14 fF);
* the high-gain plate's line in the MIM array was put beside pre with a free slot on its other side: 8.3 fF.

The run of ``signoff/core.toml`` on a clean clone of 178421b gives 8.3, 7.8 and 10.0 fF over the unit at typical, slow and fast, 17 to 18.5 fF above the schematic against the 4 fF budget. The rows stay open. The same AC run on this layout shows vhold still moving 0.25% of pre. The extracted wiring from the high-gain slice's nodes, pre and x into vhold and the held plates' nodes, weighted by how far each moves, accounts for about a third of that, and the rest is not traced yet.

Guard-ring tap that joined the gate
-----------------------------------

A via stack on the middle of the bottom side of a generated MOS guard ring shorted the ring to the gate in the sign-off's extraction, which reads a flattened GDS, while Magic's hierarchical extraction of the same layout was correct. The layout script now taps each ring on its left side, level with the channel.

Low-gain compensation switch on the drive side
----------------------------------------------

The first cut of the switch was one NMOS of 12/0.45 from drive to comp, gated through a local inverter. drive rests at 2.48 V at fast, where that NMOS has about 1 kOhm, so the zero of the 4.7 pF rose into the low-gain loop's band. At fast and Cdet 10 pF the low-gain crossover went to 125 MHz with 24 degrees of phase margin and a fold pole only 1.9 times the crossover. Opening it also left its gate's fall on drive, and the false charge of a change to high gain at idle rose from 1.75 to 2.13 fC (``signoff sim signoff/afe.toml loop`` and ``gain_toggle``, schematic). A PMOS of the same size in parallel, gated directly by comp_en_b, keeps the pair near 400 Ohm from 0.66 V to 2.5 V and opens with charge of the opposite sign. It gave 56.4 degrees at slow and 10 pF, a fold pole at least 5.4 times the crossover, and 1.44 fC. Gating the PMOS from a second inverter, so that it opened last, gave 1.50 fC.

In the first layout of the switch each device dropped drive, comp and the hold gate to the bus on its own metal4 line, and those lines ran side by side for about 114 um. The extraction put 18.1 fF between drive and comp and 10.1 fF between drive and the hold gate, which a 4.7 pF plate and a 25 MOhm hold turn into load on drive. The NMOS and PMOS are now joined in metal3 beside each other, drive rises on the drop of the 8 um compensation MIM, the hold devices reach the switch through short risers, and every other new line keeps at least 2 um from drive's. The extraction now has 3.8 fF from drive to comp and 0.7 fF to the hold gate (``signoff extract signoff/core.toml core``).
