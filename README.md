# Dosimeter front end

An analog front end for a wearable radiation dosimeter on IHP SG13G2. A switched-gain charge-sensitive amplifier reads a silicon PIN diode, a trimmed pole-zero cancellation (PZC) removes the amplifier's 0.5 us decay, and a CR-RC shaper forms a 200 ns pulse. Only sg13_hv devices are used, from 3.0 to 3.6 V and 0 to 70 C. The high gain covers 2 to 200 fC with 200 fF of feedback, and the low gain reaches 4 pC with 4 pF.

The feedback resistor Rf and the PZC resistor Rp are built from one triode PMOS unit on a shared gate bias, and Cf and Cp from one 200 fF MIM unit, so RfCf equals RpCp by construction and the cancellation follows the units over amplitude and temperature. A 4-bit trim offsets the gate of Rp to cancel what matching and amplifier speed leave, and a 2-bit peaking-time adjust takes out the MIM and rppd corners. The trim is found in production by a binary search on the sign of the undershoot.

```
        test --||-- 1 pF
                 |
 PIN anode --> in --+--[ preamp ]--+-- pre --+--[ Cp || Rp ]--+-- x --[ Rs ]--+-- sum --[ shaper ]--+--> out
                    |              |         |                |               |                      |
                    +--[ Cf || Rf ]+         |               Cx              +------[ Ci || Ri ]----+
                      20 slices             vgp                               baseline current
                      high_gain             vgf, vwell, vhold <--[ fbbias ]<-- pzc_trim[3:0]
                                            bias: constant gm, start-up, 10 uA references
```

## Results

Every figure below comes from the CI run: `signoff run signoff/afe.toml` as `.ci/run` ran it on a clean clone of commit 879ae70 on 2026-12-24 (the run of 0055590 after it, and those of b70474d and aa9f7b3 before it, gave the same figures for every row they had). The core (preamp and pzc) is simulated from its extraction, merged as described under Simulation, and the bias, feedback bias and shaper from their schematics, all as transistors. The one figure that involves the model is model_agreement, the model against those transistors. The tool's lines say "met on the schematic" for these rows because the other blocks are schematics; the run's netlist holds the extracted core. "Where" is the corner (and condition) of the worst value. The corners are typical (tt, 3.3 V, 27 C, 1 nA of leakage), slow (ss, 3.0 V, 0 C, resistors, capacitors and bipolars wcs, 0.1 nA) and fast (ff, 3.6 V, 70 C, bcs, 20 nA).

| row | limit | worst | where | range over the runs | status | from |
|---|---|---|---|---|---|---|
| peaking time, both gains, Cdet 20 pF, codes picked at the corner | 160 to 240 ns | 189.7 ns | fast | 189.7 to 209.2 | met | extracted core |
| ENC, Cdet 20 pF, high gain, from .noise | at most 0.3 fC | 0.201 fC | typical | | met | extracted core |
| ENC stretch goal | at most 0.2 fC | 0.201 fC | typical | | missed by 0.4% (stretch, gates nothing) | extracted core |
| undershoot after trim, 10% and 80% of full scale, both gains, Cdet 10 and 30 pF | at most 1% | 0.013% | fast | 0 to 0.013 | met | extracted core |
| undershoot before trim (code 8), same conditions | at most 1% | 0.113% | slow | | met (reported) | extracted core |
| amplitude change, last pulse of a 500 kHz train of 2 pC against a single pulse, low gain, after trim | at most 2% | 0.16% | slow | 0.082 to 0.16 | met | extracted core |
| integral nonlinearity up to 4 pC, low gain | at most 1% of full scale | 0.20% | slow | | met | extracted core |
| idle power | at most 4 mW | 3.28 mW | typical | | met | extracted core |
| model against transistors, peak amplitude, 50% and 80% of full scale in both gains, Cdet 20 pF | at most 3% | 0.93% | slow, 160 fC | 0.44 to 0.93 | met | model against the extracted core |
| charge gain at half scale, high gain, Cdet 20 pF | 1.5 to 3 mV/fC | 1.871 mV/fC | typical | | met | extracted core |
| ratio of high-gain to low-gain charge gain | 19 to 21 | 19.87 | fast | 19.87 to 20.11 | met | extracted core |
| phase margin of the charge amplifier, both gains, Cdet 10 and 30 pF | at least 45 deg | 48.6 deg | slow, 10 pF | 48.6 to 76.0 | met | extracted core |
| phase margin of the shaper, every peak code | at least 45 deg | 59.8 deg | fast, 30 pF | 59.8 to 65.6 | met | extracted core |
| start-up, 1 us and 1 ms supply ramps | at most 20 us | 0.16 us | slow, 1 us ramp | 0 to 0.16 | met | extracted core |
| undershoot after trim with mismatch, high gain, 80%, Cdet 20 pF, 8 samples | at most 1% | 0.0082% | typical, sample 6 | 0.0036 to 0.0082 | met | extracted core |

The project's own rows, the budgets of the design, are judged in the same run:

| row | limit | worst | where | range over the runs | status | from |
|---|---|---|---|---|---|---|
| rate, last pulse of a 2 pC train at 1 MHz against the 0.2 pC train scaled by ten | at most 2% | 0.63% | fast | 0.51 to 0.63 | met | extracted core |
| preamp phase margin, the schematic's share of the budget | at least 55 deg | 48.6 deg | slow, 10 pF | 48.6 to 76.0 | missed, open | extracted core |
| fold pole over crossover | at least 3 | 4.7 | fast, 10 pF | 4.7 to 9.5 | met | extracted core |
| open-loop gain | at least 90 dB | 91.5 dB | fast | 91.5 to 96.9 | met | extracted core |
| phase margin of the four buffers of the feedback bias | at least 45 deg | 65.7 deg | fast | 65.7 to 97.4 | met | extracted core |
| gain ratio within 1% of 20 | 19.8 to 20.2 | 19.87 | fast | 19.87 to 20.11 | met | extracted core |
| fold sink and cascode margin at full scale | at least 50 mV | 80 mV | slow | 80 to 130 | met | extracted core |
| rise time of pre, 200 fC, high gain, 30 pF | at most 20 ns | 19.8 ns | slow | 18.4 to 19.8 | met | extracted core |
| false charge of a change to high gain at idle | at most 2 fC | 9.9 fC | typical | | missed, open | extracted core |
| false charge of a change to low gain at idle | at most 40 fC | 9.1 fC | typical | | met | extracted core |
| input capacitance besides Cdet | at most 8 pF | 10.09 pF | typical | | missed, open | extracted core |

The trim picks peaking-time code 1 and PZC code 5 at typical, code 0 and 6 at slow, and code 2 and 4 at fast (same CI run). Every row of both tables, with its figure at each corner, and the model's parameters at each corner are in `doc/datasheet.rst`, made by `make datasheet` from the same CI run. The drawn core's own rows, from `signoff run signoff/core.toml` in the same CI run, are under Layout. On the crossings of the ranges (`make crossings` on the extracted core, recorded in `doc/design_review.rst`) every row holds except the fold cascode at full scale with slow transistors and fast passives and the project's 55 degrees of phase margin. The open items, with their reasons, are in `signoff/pending`.

## Ports

| port | type | function |
|---|---|---|
| in | analog input | detector anode, rests at vdd less one PMOS source-gate voltage (2.66 V at typical) |
| test | analog input | test charge through an on-chip 1 pF MIM capacitor (2 pC for a 2 V step) |
| out | analog output | positive pulse on a baseline 0.47 V below in, 1.87 mV/fC in high gain at typical, load up to 2 pF |
| high_gain | digital input | 1 selects 200 fF and 2.5 Mohm, 0 selects 4 pF and 125 kohm |
| pzc_trim[3:0] | digital input | Rp gate offset, offset binary, about 1% of Rp a step, code 8 gives none |
| peak_trim[1:0] | digital input | peaking-time adjust, RC scaled by 0.80, 0.93, 1.08 and 1.25 for codes 0 to 3 |
| vdd, vss | supply | 3.0 to 3.6 V |

Digital inputs are CMOS levels of vdd. The reference filters of the preamp, the feedback bias and the shaper have a 10 us time constant and vhold's filter 28 us (800 kohm and 35 pF). After a fast supply ramp, in starts near vss and reaches its rest level only once the feedback bias has settled and the Rf units have charged the detector, some hundreds of microseconds later in high gain, so pulses read before then are wrong. The start-up row follows the bias generator's currents alone. Detector leakage is carried by Rf, up to 20 nA at 70 C. With the 5 Mohm unit of the first cut, 100 nA saturated the one Rf unit of the high gain. With the 2.5 Mohm unit a run of the pulse bench at the fast corner gave 2.05 mV/fC and a ratio of 19.34 at 100 nA, on the feedback network before its last change (`make leakage`, not rerun since).

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`.

| cell | contents |
|---|---|
| rf_unit | feedback resistor unit, five 0.3 x 9.4 um sg13_hv PMOS segments in triode, its gate fed through its own 1 Mohm rhigh strip and decoupled by 400 fF |
| bias | constant-gm generator with an rppd resistor and a start-up circuit, three cascoded 10 uA reference outputs |
| fbbias | every mirror fed through a 1 Mohm, 10 pF reference filter, vwell (buffered in level for the units' wells), vhold (in level filtered through 800 kohm onto 35 pF, for the unused Cf plates), vgf from four diode-connected replica units through a 17 uA buffer, vgp from a second buffer whose feedback resistor carries a 4-bit current DAC, and loop-break ports for the four buffers |
| preamp | 2400/0.5 PMOS input with a PMOS cascode, NMOS folding, PMOS cascode load and a PMOS follower, 20 feedback slices whose Rf and Cf switch separately (the high-gain slice's Cf 1.9% short), the fold cascode gate and the reference copies filtered, low-gain compensation from a 4.7 pF MIM on vss, switched make-before-break on the drive side by an NMOS and PMOS pair, its open plate held at the level of drive through about 25 MOhm, 36 pF from vwell to vdd |
| pzc | ten units as Rp, ten 200 fF MIM units as Cp, Cx at x |
| shaper | reference filter on the fold sink, tapped Rs and Ri with the peaking-time switches on the summing-node side, PMOS-input folded cascode and follower, Ri in parallel with Ci, baseline current from an rppd resistor |
| core | preamp and pzc, the drawn cell, with fb (the feedback network) as its own port beside pre |
| afe | every block and the 1 pF test capacitor |

The preamp and the shaper bring out both sides of their loop (pre and fb, sum and gate), which the core and the front end tie together, so that the loop bench can open each loop without changing the cell. The reasons for the device sizes stand beside the devices. The operating point of every transistor is in `doc/oppoint.rst`, the findings of the review of the plan in `doc/design_review.rst` and the design failures met so far in `doc/failures.rst`.

## Model

`model/afe.va` is a Verilog-A model of the front end, compiled by OpenVAF into `build/model/afe.osdi` by `make build` and loaded by both configurations through their `[spice] osdi` key. Its ports are in, out, high_gain and vss. It is linear and continuous-time, and every stage is a first-order section on an internal node:

| stage | transfer | parameters |
|---|---|---|
| charge amplifier | pre = -(Q/Cf) exp(-t/RfCf), then one pole of closed-loop rise | cf_high, cf_low, tau_f_high, tau_f_low, tau_rise_high, tau_rise_low |
| pzc and cr | pzc_gain (1 + s tau_z) / (1 + s tau_cr), then the stray pair (1 + s tau_stray_zero) / (1 + s tau_stray_pole) | pzc_gain, tau_z, tau_cr, tau_stray_zero, tau_stray_pole |
| shaper | -shaper_gain (1 - s tau_feedthrough) / ((1 + s tau_rc)(1 + s tau_amplifier)) | shaper_gain, tau_rc, tau_amplifier, tau_feedthrough |
| output | out = baseline plus the shaped pulse | baseline |

The input is a 1 ohm resistor to vss, so the detector's current flows into the model whole, and high_gain selects the parameter set at half the supply. The PZC error of each gain is tau_z / tau_f - 1.

The model bench, `scripts/model.tcl bench`, is a command bench of `signoff/afe.toml` that runs at every corner. It picks the trim codes as the trim does, then runs one ac analysis of the front end in each gain at those codes, with the extracted core and Cdet 20 pF. From v(pre) per ampere into in it fits the charge amplifier (two poles), from v(x)/v(pre) the pzc loaded by the real shaper (two zeros and two poles) and from v(out)/v(x) the shaper (one zero and two poles), each by least squares on N(s) - H(s) D(s) with the weight of the previous pass. The baseline is out at the operating point. It then runs the transistors and the model on the same detector pulses, 100 and 160 fC in high gain and 2 and 3.2 pC in low gain, and prints model.peak_error_pct, the largest absolute difference of the peak amplitudes in percent. With one pole in the pzc and one in the shaper the fit moved the PZC zero 10% to match the stray pair and the amplifier, and the peaks differed by up to 3.25% (`doc/failures.rst`).

## Layout

![core layout](doc/core_layout.png)

The core is drawn by one Magic Tcl script, `layout/core.tcl`, from the kit's device generators, and `make layout` writes it to `build/layout/core.gds`. Magic leaves EXTBlock (and rhigh's nSD) out of its GDS, so `layout/resistor_marks.py` adds them to each resistor cell. `make layout-png` renders the picture above with KLayout (`scripts/layout_png.py`). The script draws four blocks, each its own cell on a bus of metal3 tracks with metal4 drops, and joins them by tracks and risers. It stops with an error when two nets' tracks or drops come within spacing.

| block | arrangement |
|---|---|
| amplifier (bottom) | input device in four rows of 60 fingers, each in an n-well ring on vdd, inside a p+ ring on vss, its cascode beside it; bias resistors as straight rppd and rhigh strips joined in metal, with the MIMs over them |
| switch strip | the 20 slices' rf, cf and hold switches in an nmos and a pmos row, the gain logic at the end, fb on tracks outside the two rows, the upper one on metal2 under vss where the unit ends leave the strip |
| feedback units (top) | the 30 Rf and Rp units as rows, the high-gain unit next to the centre and Rp every third row, symmetric, with a dummy row at each end, each unit's rhigh gate feed and 400 fF decoupling beside it, a vss line between the pre line and the gate lines; the 20 Cf and 10 Cp MIMs in common centroid inside a ring of dummies on vss with a vss grid on TopMetal1 between them and a vss line between the plate-node lines and pre in each gap, and Cx. pre and x run on metal2 under vss along the bottom edge |
| well decoupling (right) | six 63.5 um MIMs from vwell to vdd |

The core measures 428.6 x 899.9 um (0.385 mm2). `signoff/core.toml` signs it off as a drawn block: zero errors in the kit's main and maximal DRC decks, an LVS match (the parallel fingers and the resistor strips in series merged, the shorted dummies dropped), and the core's own rows on its extraction. `make extract` has the tool extract it and writes the merged netlist that both configurations simulate (see Simulation). A planted slip in the layout script, one Rp unit's gate resistor drawn onto vgf, is a fault of `signoff/core.toml` that LVS catches.

The core's bench, `benches/core_charge.sp`, runs the extracted core with the schematic bias and feedback bias. It prints the charge step at pre and its decay in each gain, the effective high-gain feedback capacitance Im(-I/v(pre))/w at 300 kHz and 1 MHz for a current into in, and vhold over pre at 1 MHz. Each feedback-capacitance row is bounded at the schematic's figure at the same frequency and corner plus 4 fF. `benches/core_bandwidth.sp` prints the -3 dB bandwidth of pre in each gain at Cdet 30 pF, and its rows hold the high gain at 0.9 of the schematic's figure at each corner, so that the wiring cannot take more than 10% of it.

The switch strip's p gates' lines run above the pmos row, so that their drops leave it upwards as the n gates' drops do and run beside no drop of a unit end or a plate node, and vdd runs between pre and comp_en_b in the channel below the strip. The low-gain compensation MIM hangs from comp to vss with its switch on drive, so the tracks under it load nothing in high gain.

In the same CI run the core's rows give:

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| effective high-gain Cf at 300 kHz | schematic plus 4 fF (178.55, 197.18, 160.49 fF) | 187.02 fF | 205.55 fF | 168.96 fF | missed by 8.4 to 8.5 fF, open |
| effective high-gain Cf at 1 MHz | schematic plus 4 fF (180.10, 198.30, 162.41 fF) | 184.95 fF | 202.89 fF | 167.40 fF | missed by 4.6 to 5.0 fF, open |
| decay of pre to 1/e, high gain | 0.41 to 0.63 us | 0.486 us | 0.542 us | 0.438 us | met |
| decay of pre to 1/e, low gain | 0.41 to 0.63 us | 0.509 us | 0.597 us | 0.438 us | met |
| high-gain bandwidth of pre, Cdet 30 pF | 0.9 of the schematic (18.12, 18.91, 16.56 MHz) | 26.5 MHz | 26.6 MHz | 25.0 MHz | met |

The extraction adds 12.4 to 12.5 fF of high-gain feedback capacitance at 300 kHz and 8.6 to 9.0 fF at 1 MHz to the schematic's, against 30.7 to 30.9 and 24.3 to 25.4 fF on the layout of commit 516cc64. What is left comes mostly from fb across the unused Rf switches' own metal into the units' open ends, from the Cf switches into the held plates' nodes and from in to the pre side, and the rows stay open after three recorded attempts (`doc/failures.rst`). The high-gain Cf is drawn 10.66 um long, 7.3% short of the unit, so that the gain ratio on the extraction is 20 within 1%. vhold moves 0.058 to 0.070% of pre at 1 MHz (0.24% before).

The noise benches run on the extraction too. At typical the ENC at 20 pF is 0.201 fC and the input capacitance 10.09 pF (same CI run). The shares of the squared ENC at 20 pF, from the noise shares bench in that run, are:

| share | extraction (%) |
|---|---|
| input | 37.50 |
| input_cascode | 0.009 |
| fold_sink | 17.45 |
| fold_cascode | 0.016 |
| load | 2.24 |
| load_cascode | 0.001 |
| follower | 0.002 |
| preamp_bias | 0.90 |
| bias_filters | 3.17 |
| rf_high | 2.80 |
| rf_unused | 18.00 |
| unused_switches | 0.55 |
| vhold | 0.19 |
| vwell | 0.48 |
| vgf | 2.59 |
| vgp | 0.002 |
| pzc | 0.27 |
| bias | 0.73 |
| shaper_input | 1.31 |
| shaper_rs_ri | 4.06 |
| shaper_other | 5.29 |
| fold_cascode_filter | 0.001 |
| compensation | 0.38 |
| gain_logic | 0.00002 |
| rest | 2.07 |

The last three groups were part of the rest in the schematic deck. The rest now holds the MIMs' series resistors, the fixture's resistors and the extraction's ties of floating nets.

## Use

Two commands do all of the set-up and the work. `make characterise` runs every bench at the typical corner and prints its figures. `make check` is the test command: it runs `signoff run` whole on every configuration in `signoff/` and then the Tcl tests, and prints the list of open items. `.ci/run` installs what the tests use and calls `make check`.

`make extract` draws the core, extracts it and writes the merged netlist (`build/layout/core.spice`) that every bench simulates; the sign-off and the runs below build it first. `make trim` runs the production trim on the extracted core at the typical corner and prints the peaking-time code and the PZC code. `make rate-scan` trims at the same corner and then finds, by bisection, the rate at which half scale and full scale in each gain (2 and 4 pC, 100 and 200 fC) reach a change of 2%, the last pulse of a train against the same train at one tenth scaled by ten; another corner is given as `TRIM_CORNER`. `make oppoint` writes `doc/oppoint.rst` again. `make leakage` runs the pulse bench at the fast corner with 50 and 100 nA of detector leakage. `make gain-toggle` runs the false charge of a gain change at idle and after a full-scale pulse at every corner, and at idle on 16 mismatch samples at typical (`runs/gain_toggle.toml`); it exits non-zero while any printed row misses, which the samples and the fast corner do. `make trim-resolution` runs the tail per PZC code in candidate windows against the simulator's scatter, and `make crossings` the pulse, loop, start-up, linearity, headroom and buffer benches at the crossings of the ranges (fast transistors at 3.0 V and 70 C, and slow transistors with fast passives and the reverse), whose corners `runs/crossings.toml` adds to the configuration. These runs are outside CI, and their results are recorded in `doc/design_review.rst`. `make overload` runs ten times full scale in each gain (2 and 40 pC, Cdet 20 pF) at every corner with the codes that the trim picks there, and prints each gain's recovery, the lowest levels of pre and of the drive node, and the error of a half-scale pulse 5 and 30 us later. Its record and that of `make gain-toggle` on the extracted core are in `doc/records.rst`. `make mismatch`, also outside CI, trims 100 mismatch samples at typical and prints each sample's codes, its undershoot after trim at 80% of full scale in each gain and its charge gains at half scale with their ratio, against the stretch rows of `runs/mismatch.toml`. Its results are recorded in `doc/mismatch.rst`. `make datasheet` writes the tables and plots that `doc/datasheet.rst` includes from a sign-off run's folder (`RUN`, by default build/signoff), and refuses a run without the provenance file (build/signoff/NAME.run: commit, state of the tree, date and command) that `make signoff` leaves after each successful run. `TRIM_RESOLUTION=build/trim_resolution` adds the tail at every PZC code from `make trim-resolution`. gnuplot is installed from the distribution when it is missing. `make oppoint` and `doc/oppoint.rst` stay on the schematic, because they name every device.

`make random-train` trims at the typical corner (or `TRIM_CORNER`), takes the model's parameters from the extracted core's blocks there as the model bench does, and runs the model on a train of 5,000 pulses of 2 pC whose arrivals are random at a mean rate of 500 kHz (seed 1). Each pulse is read as a peak-sensing converter would read it, from its arrival to the next or for 1 us, and the change against a lone pulse is printed as percentiles, with the share of pulses within 2%. Its record is in `doc/records.rst`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). Its configurations are `signoff/afe.toml`, for the front end, and `signoff/core.toml`, for the drawn core. The first includes the locked limits in `signoff/afe.limits.toml` and adds the cells, benches, faults and simulator options. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, the one list of open items, which also names every part that is not built yet.

The planted faults are patches in `tests/faults/` that the tool applies to a copy, each a slip that a designer could make. In the front end, a start device wired to the wrong node is caught by the start-up row, and the start device left out is a listed miss, because the generator starts without it in the models. The shaper's input resistor drawn at the kit's least rppd width, which doubles Rs, moves the model's CR from 198.7 to 279.8 ns and its product of the pzc divider and shaper gain from 0.37 to 0.28 at typical (model bench run with the patch, extracted core), and the row function_gain catches it at 1.196 mV/fC (CI run of 879ae70). In the core's layout, one Rp unit's gate resistor drawn onto vgf is caught by LVS.

The front end has no logic block. Its gain sequencing and its trim decoding are transistor gates inside the preamp, the feedback bias and the shaper, so no synthesis flow, logic bench or reset test applies.

The benches are plain ngspice decks in `benches/`, except the trim and its mismatch run, which are the Tcl script `scripts/trim.tcl`, the model bench, `scripts/model.tcl`, and the noise shares, `scripts/noise_shares.tcl`. The trim and the model bench run ngspice through `scripts/runner.tcl`, which reads the options and the sign-off tool's environment, writes the corner's model lines when the tool gives none, and runs decks in the background a few at a time. Every bench runs every block as transistors, the core from its extraction and the other blocks from their schematics, with junction areas on every device and marked wire loads on the long nets outside the core.

The extraction renumbers the core's devices, so the noise shares bench finds them by their terminal nets. It flattens the core subcircuit of the netlist that it is given, schematic or extraction, and sorts every MOS and resistor into a group. It stops with an error when a device fits no group, when a group of the core is empty, when the netlist is missing and when ngspice fails. The devices of bias, fbbias and the shaper keep their schematic paths. `tclsh scripts/noise_shares.tcl groups -netlist build/layout/core.spice` prints the number of devices in each group.

| group | devices of the core |
|---|---|
| input | the PMOS whose gate is in |
| input_cascode, fold_sink, fold_cascode, load, load_cascode, follower | the amplifier's devices, by their gate and channel nets (xpreamp_xamp_vcp1, vbn, vbc, vbp, vcp, drive) |
| preamp_bias, bias_filters, fold_cascode_filter | the reference copies and resistors, by the nets that they end on |
| rf_high, rf_unused, pzc | each unit is the chain of 0.3 x 9.4 um PMOS on vwell with one gate, with the resistor that feeds that gate; a unit fed from vgp is Rp, one fed from vgf is Rf, and the Rf unit whose slice switches have their gates on vdd or vss is the high-gain one |
| rf_high, unused_switches | switches with a channel terminal on an Rf unit's far end or on a Cf plate, by whether their gates are tied |
| compensation | devices on xpreamp_xamp_comp, xpreamp_xamp_hold_bias and xpreamp_xamp_hold_gate |
| gain_logic | the rest of the devices whose gates are on high_gain or the gain logic's nets |

Shorted dummies, the extraction's ties of floating nets and the capacitors make no noise that a share counts. The shares are of the squared ENC at 20 pF in high gain, each device's output noise density integrated from 1 kHz to 1 GHz. The input capacitance comes from the input device's part of the ENC at 10, 20 and 30 pF, which is a line in Cdet.

## Simulation

Every run uses ngspice with `method=gear reltol=1e-4`, the KLU solver and `rshunt=1e12`. With the default solver one factorisation of the 4,100 equations of the front end took 21 ms, and a 3 us transient took ten minutes. KLU needs the 1 Tohm shunt on every node to converge on the tap chains of the shaper, whose unused ends sit behind open switches. The noise benches return to the default solver, because KLU breaks the noise analysis.

The core is simulated from its extraction in both configurations. `make extract` draws the core, has `signoff extract` extract it from a copy of `signoff/core.toml` without its extracted key, and writes `build/layout/core.spice` with `scripts/merge_extraction.tcl`, which both configurations name as the core's `extracted` netlist, so the tool checks it against the schematic in every run. The script merges the parallel fingers of each MOS into one device with ng fingers, as the schematic has them, and each chain of resistor strips into one resistor whose contact resistance counts the contacts of every strip. The capacitance of a node inside a chain is shared between the chain's ends by its place along the chain. With every finger a device of its own, as Magic writes them, KLU finds no operating point at any corner, and the 1,200 strips of the unit gate feeds double the cost of a transient (`doc/failures.rst`). The merged netlist reads 0.3 fF more high-gain feedback capacitance than Magic's own at typical.

The extraction keeps the schematic's net names where the layout matches them uniquely, flattened (`xafe.xcore.xpreamp_xamp_drive` for the schematic's `xafe.xcore.xpreamp.xamp.drive`), and names the nets of the alike slices and units by position. The benches that probe the core's inner nets (headroom, linearity, loop) use the flattened names, so they run on the extraction only. The trim script reads its probes from the netlist that it is given, and finds an Rp unit's gate by its resistor from vgp. The noise shares bench finds the core's devices by their nets.

## Run times

The CI run of 2026-12-24 on a clean clone of commit 0055590 took 15.6 minutes (938 s) on 8 cores, every bench of both configurations on the extracted core, with nothing else running on the machine. It gave the same figures as the run of 879ae70, which took 32 minutes beside a 100-sample mismatch run on four of the cores. In `signoff run signoff/core.toml` the DRC took 14 s, LVS and extraction 10 s each, the core's benches 31 s and the layout fault 21 s. The spec group of `signoff run signoff/afe.toml` took 712 s and its faults 60 s. The time of each bench at typical inside that run, taken from the times of the files in its run folder while the other runs shared the cores, is below.

| bench | time at typical (s) |
|---|---|
| trim (command, four runs at once) | 447 |
| model (command, two runs at once, then the model) | 257 |
| trim_mismatch, one sample | 157 to 170 |
| linearity (slow only) | 138 |
| loop, Cdet 10 pF and 30 pF | 175 and 153 |
| noise | 89 |
| pulse | 73 |
| noise_shares | 57 |
| gain_toggle | 42 |
| buffers | 31 |
| headroom | 29 |
| power | 21 |
| startup, each ramp | 1 |
| core_charge (core) | 19 |
| core_bandwidth (core) | 8 |

Outside CI, `make mismatch` took 98 minutes with four samples at once, `make overload` 14.1 minutes and `make gain-toggle` 18.8 minutes on the extraction with two runs at once, and `make random-train` 5.7 minutes on one core. The core's bench took 192 s for the three corners on Magic's netlist under Sparse, and takes 39 s on the merged one under KLU. `make crossings` on the extraction took 11.5 minutes with six jobs beside a sign-off run. An earlier run of `make rate-scan` on the schematic took about 8 minutes on 2 cores.
