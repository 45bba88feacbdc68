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
