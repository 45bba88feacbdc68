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

Every figure below comes from the schematic of every block, simulated as transistors, in the CI run: `signoff run signoff/afe.toml` as `.ci/run` ran it on a clean clone of commit 3cd9126 on 2026-12-23. "Where" is the corner (and condition) of the worst value. The corners are typical (tt, 3.3 V, 27 C, 1 nA of leakage), slow (ss, 3.0 V, 0 C, resistors, capacitors and bipolars wcs, 0.1 nA) and fast (ff, 3.6 V, 70 C, bcs, 20 nA). The core is drawn, but the front end's rows are still judged on its schematic, so no figure in this table comes from a layout or from the model. The drawn core's own rows, on its extraction, are under Layout.

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| peaking time, both gains, Cdet 20 pF, codes picked at the corner | 160 to 240 ns | 213.9 ns | fast | 195.6 to 213.9 | met on the schematic |
| ENC, Cdet 20 pF, high gain, from .noise | at most 0.3 fC | 0.196 fC | typical | | met |
| ENC stretch goal | at most 0.2 fC | 0.196 fC | typical | | met |
| undershoot after trim, 10% and 80% of full scale, both gains, Cdet 10 and 30 pF | at most 1% | 0.049% | fast | 0 to 0.049 | met |
| undershoot before trim (code 8), same conditions | at most 1% | 0.075% | fast | 0 to 0.075 | met (reported) |
| amplitude change, last pulse of a 500 kHz train of 2 pC against a single pulse, low gain, after trim | at most 2% | 0.17% | fast | 0.082 to 0.17 | met |
| integral nonlinearity up to 4 pC, low gain | at most 1% of full scale | 0.19% | slow | | met |
| idle power | at most 4 mW | 3.28 mW | typical | | met |
| model against transistors, peak amplitude | at most 3% | | | | not measured, open |
| charge gain at half scale, high gain, Cdet 20 pF | 1.5 to 3 mV/fC | 1.902 mV/fC | typical | | met |
| ratio of high-gain to low-gain charge gain | 19 to 21 | 19.88 | fast | 19.88 to 19.99 | met |
| phase margin of the charge amplifier, both gains, Cdet 10 and 30 pF | at least 45 deg | 56.2 deg | slow, 10 pF | 56.2 to 80.6 | met |
| phase margin of the shaper, every peak code | at least 45 deg | 59.8 deg | fast, 30 pF | 59.8 to 65.6 | met |
| start-up, 1 us and 1 ms supply ramps | at most 20 us | 0.16 us | slow, 1 us ramp | 0 to 0.16 | met |
| undershoot after trim with mismatch, high gain, 80%, Cdet 20 pF, 8 samples | at most 1% | 0.051% | typical, sample 2 | 0.022 to 0.051 | met |

The project's own rows, the budgets of the design, are judged in the same run:

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| rate, last pulse of a 2 pC train at 1 MHz against the 0.2 pC train scaled by ten | at most 2% | 0.79% | fast | 0.37 to 0.79 | met |
| preamp phase margin on the schematic | at least 55 deg | 56.2 deg | slow, 10 pF | 56.2 to 80.6 | met |
| fold pole over crossover | at least 3 | 4.7 | slow, 10 pF | 4.7 to 10.9 | met |
| open-loop gain | at least 90 dB | 91.4 dB | fast | 91.4 to 96.9 | met |
| phase margin of the four buffers of the feedback bias | at least 45 deg | 65.7 deg | fast | 65.7 to 96.5 | met |
| gain ratio on the schematic | 19.8 to 20.2 | 19.88 | fast | 19.88 to 19.99 | met |
| fold sink and cascode margin at full scale | at least 50 mV | 82 mV | slow | 82 to 133 | met |
| rise time of pre, 200 fC, high gain, 30 pF | at most 20 ns | 18.4 ns | slow | 18.1 to 18.4 | met |
| false charge of a change to high gain at idle | at most 2 fC | 1.75 fC | typical | | met |
| false charge of a change to low gain at idle | at most 40 fC | 7.1 fC | typical | | met |
| input capacitance besides Cdet | at most 8 pF | 10.2 pF | typical | | missed, open |

The trim picks peaking-time code 1 and PZC code 7 at typical, code 0 and 7 at slow, and code 3 and 5 at fast (same CI run). Outside CI, at the crossing of slow transistors with fast passives the fold cascode is 120 mV into triode at 4 pC (`make crossings`, recorded in `doc/design_review.rst`), which stays open. The open items, with their reasons, are in `signoff/pending`.

## Ports

| port | type | function |
|---|---|---|
| in | analog input | detector anode, rests at vdd less one PMOS source-gate voltage (2.66 V at typical) |
| test | analog input | test charge through an on-chip 1 pF MIM capacitor (2 pC for a 2 V step) |
| out | analog output | positive pulse on a baseline 0.47 V below in, 1.90 mV/fC in high gain at typical, load up to 2 pF |
| high_gain | digital input | 1 selects 200 fF and 2.5 Mohm, 0 selects 4 pF and 125 kohm |
| pzc_trim[3:0] | digital input | Rp gate offset, offset binary, about 1% of Rp a step, code 8 gives none |
| peak_trim[1:0] | digital input | peaking-time adjust, RC scaled by 0.80, 0.93, 1.08 and 1.25 for codes 0 to 3 |
| vdd, vss | supply | 3.0 to 3.6 V |

Digital inputs are CMOS levels of vdd. The reference filters of the preamp, the feedback bias and the shaper have a 10 us time constant, so after power-up the front end's bias follows the generator by some tens of microseconds; this delay was not simulated. Detector leakage is carried by Rf, up to 20 nA at 70 C. With the 5 Mohm unit of the first cut, 100 nA saturated the one Rf unit of the high gain. With the 2.5 Mohm unit a run of the pulse bench at the fast corner gave 2.05 mV/fC and a ratio of 19.34 at 100 nA, on the feedback network before its last change (`make leakage`, not rerun since).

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

## Layout

![core layout](doc/core_layout.png)

The core is drawn by one Magic Tcl script, `layout/core.tcl`, from the kit's device generators, and `make layout` writes it to `build/layout/core.gds`. Magic leaves EXTBlock (and rhigh's nSD) out of its GDS, so `layout/resistor_marks.py` adds them to each resistor cell. `make layout-png` renders the picture above with KLayout (`scripts/layout_png.py`). The script draws four blocks, each its own cell on a bus of metal3 tracks with metal4 drops, and joins them by tracks and risers. It stops with an error when two nets' tracks or drops come within spacing.

| block | arrangement |
|---|---|
| amplifier (bottom) | input device in four rows of 60 fingers, each in an n-well ring on vdd, inside a p+ ring on vss, its cascode beside it; bias resistors as straight rppd and rhigh strips joined in metal, with the MIMs over them |
| switch strip | the 20 slices' rf, cf and hold switches in an nmos and a pmos row, the gain logic at the end, fb on tracks outside the two rows, the upper one on metal2 under vss where the unit ends leave the strip |
| feedback units (top) | the 30 Rf and Rp units as rows, the high-gain unit next to the centre and Rp every third row, symmetric, with a dummy row at each end, each unit's rhigh gate feed and 400 fF decoupling beside it, a vss line between the pre line and the gate lines; the 20 Cf and 10 Cp MIMs in common centroid inside a ring of dummies on vss with a vss grid on TopMetal1 between them and a vss line between the plate-node lines and pre in each gap, and Cx. pre and x run on metal2 under vss along the bottom edge |
| well decoupling (right) | six 63.5 um MIMs from vwell to vdd |

The core measures 428.6 x 899.9 um (0.385 mm2). `signoff/core.toml` signs it off as a drawn block: zero errors in the kit's main and maximal DRC decks, an LVS match (794 MOS, 1249 resistor strips that merge into the schematic's resistors in series, 104 MIMs, the shorted dummies dropped), and the core's own rows on its extraction. Its bench, `benches/core_charge.sp`, runs the extracted core with the schematic bias and feedback bias and prints the charge step at pre and its decay in each gain, the effective high-gain feedback capacitance Im(-I/v(pre))/w at 300 kHz and 1 MHz for a current into in, and vhold over pre at 1 MHz. The high-gain slice's ends cross the channel between the switch strip and the units on metal2 under vss. On the extracted core (`signoff sim signoff/core.toml core_charge --corner typical,slow,fast`), the decay rows are met at every corner, and the feedback capacitance is 17.6 to 17.7 fF above the schematic's at 300 kHz and 14.2 to 14.7 fF at 1 MHz, against a budget of 4 fF, which stays open (`doc/failures.rst`). The front end's own benches still run the schematic core: the layout key of core in `signoff/afe.toml` is left empty until they run on the extraction (`signoff/pending`, afe_extracted). A planted slip in the layout script, one Rp unit's gate resistor drawn onto vgf, is a fault of `signoff/core.toml` that LVS catches.

The noise benches run on the extraction. At typical the ENC at 20 pF is 0.1999 fC (noise bench, row enc_stretch met by 0.07%), against 0.196 fC on the schematic, and the input capacitance is 10.16 pF (noise shares bench, row input_capacitance, open), against 10.18 pF. The charge gain at out is 15% lower than on the schematic in the same runs (1.62 against 1.90 mV/fC for 100 fC at 20 pF). The extraction adds 0.72 pF of wiring capacitance to in, 0.59 pF of it to vdd and vss, and yet the input capacitance fell by 0.02 pF, which is not yet explained. The shares of the squared ENC at 20 pF are below, each from `signoff sim signoff/afe.toml noise_shares --corner typical`, with `--schematic` for the first column, which gives the figures of the former schematic deck.

| share | schematic (%) | extraction (%) |
|---|---|---|
| input | 38.10 | 33.51 |
| input_cascode | 0.017 | 0.008 |
| fold_sink | 17.95 | 15.60 |
| fold_cascode | 0.013 | 0.012 |
| load | 2.30 | 2.00 |
| load_cascode | 0.001 | 0.001 |
| follower | 0.003 | 0.002 |
| preamp_bias | 1.69 | 0.90 |
| bias_filters | 3.44 | 3.35 |
| rf_high | 2.90 | 3.09 |
| rf_unused | 13.66 | 17.22 |
| unused_switches | 0.36 | 0.31 |
| vhold | 1.35 | 1.45 |
| vwell | 0.82 | 0.84 |
| vgf | 3.04 | 3.00 |
| vgp | 0.003 | 0.002 |
| pzc | 0.29 | 0.36 |
| bias | 0.69 | 0.84 |
| shaper_input | 1.33 | 1.76 |
| shaper_rs_ri | 4.07 | 5.45 |
| shaper_other | 5.37 | 7.10 |
| fold_cascode_filter | 0.001 | 0.001 |
| compensation | 0.43 | 0.32 |
| gain_logic | 0.0001 | 0.0002 |
| rest | 2.17 | 2.85 |

The last three groups were part of the rest in the schematic deck. The rest now holds the MIMs' series resistors, the fixture's resistors and the extraction's ties of floating nets.

## Use

Two commands do all of the set-up and the work. `make characterise` runs every bench at the typical corner and prints its figures. `make check` is the test command: it runs `signoff run` whole on every configuration in `signoff/` and then the Tcl tests, and prints the list of open items. `.ci/run` installs what the tests use and calls `make check`.

`make trim` runs the production trim at the typical corner and prints the peaking-time code and the PZC code. `make rate-scan` trims at the same corner and then finds, by bisection, the rate at which half scale and full scale in each gain (2 and 4 pC, 100 and 200 fC) reach a change of 2%, the last pulse of a train against the same train at one tenth scaled by ten; another corner is given as `TRIM_CORNER`. `make oppoint` writes `doc/oppoint.rst` again. `make leakage` runs the pulse bench at the fast corner with 50 and 100 nA of detector leakage. `make gain-toggle` runs the false charge of a gain change at idle and after a full-scale pulse at every corner, and at idle on 16 mismatch samples at typical (`runs/gain_toggle.toml`); it exits non-zero while any printed row misses, which the samples and the fast corner do. `make trim-resolution` runs the tail per PZC code in candidate windows against the simulator's scatter, and `make crossings` the pulse, loop, start-up, linearity, headroom and buffer benches at the crossings of the ranges (fast transistors at 3.0 V and 70 C, and slow transistors with fast passives and the reverse), whose corners `runs/crossings.toml` adds to the configuration. These runs are outside CI, and their results are recorded in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). Its configurations are `signoff/afe.toml`, for the front end, and `signoff/core.toml`, for the drawn core. The first includes the locked limits in `signoff/afe.limits.toml` and adds the cells, benches, faults and simulator options. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, the one list of open items, which also names every part that is not built yet.

The benches are plain ngspice decks in `benches/`, except the trim and its mismatch run, which are the Tcl script `scripts/trim.tcl`, and the noise shares, which are `scripts/noise_shares.tcl`. Every bench runs the schematic of every block as transistors, with junction areas on every device and marked wire loads on the long nets.

The extraction renumbers the core's devices, so the noise shares bench finds them by their terminal nets. It flattens the core subcircuit of the netlist that it is given, schematic or extraction, and sorts every MOS and resistor into a group. It stops with an error when a device fits no group, when a group of the core is empty, when the netlist is missing and when ngspice fails. The devices of bias, fbbias and the shaper keep their schematic paths. `tclsh scripts/noise_shares.tcl groups -netlist build/layout/core.spice` prints the number of devices in each group.

| group | devices of the core |
|---|---|
| input | the PMOS whose gate is in |
| input_cascode, fold_sink, fold_cascode, load, load_cascode, follower | the amplifier's devices, by their gate and channel nets (xpreamp_xamp_vcp1, vbn, vbc, vbp, vcp, drive) |
| preamp_bias, bias_filters, fold_cascode_filter | the reference copies and resistors, by the nets that they end on |
| rf_high, rf_unused, pzc | each unit is the chain of 0.3 x 9.4 um PMOS on vwell with one gate, with the resistor that feeds that gate; a unit fed from vgp is Rp, one fed from vgf is Rf, and the Rf unit whose slice switches have their gates on vdd or vss is the high-gain one |
| rf_high, unused_switches | switches with a channel terminal on an Rf unit's far end or on a Cf plate, by whether their gates are tied |
| compensation | devices on xpreamp_xamp_comp and xpreamp_xamp_hold_bias |
| gain_logic | the rest of the devices whose gates are on high_gain or the gain logic's nets |

Shorted dummies, the extraction's ties of floating nets and the capacitors make no noise that a share counts. The shares are of the squared ENC at 20 pF in high gain, each device's output noise density integrated from 1 kHz to 1 GHz. The input capacitance comes from the input device's part of the ENC at 10, 20 and 30 pF, which is a line in Cdet.

## Simulation

Every run uses ngspice with `method=gear reltol=1e-4`, the KLU solver and `rshunt=1e12`. With the default solver one factorisation of the 4,100 equations of the front end took 21 ms, and a 3 us transient took ten minutes. KLU needs the 1 Tohm shunt on every node to converge on the tap chains of the shaper, whose unused ends sit behind open switches. The noise benches return to the default solver, because KLU breaks the noise analysis.

The core is simulated from its extraction in both configurations. `make extract` draws the core, has `signoff extract` extract it from a copy of `signoff/core.toml` without its extracted key, and writes `build/layout/core.spice` with `scripts/merge_extraction.tcl`, which both configurations name as the core's `extracted` netlist, so the tool checks it against the schematic in every run. The script merges the parallel fingers of each MOS into one device with ng fingers, as the schematic has them, and each chain of resistor strips into one resistor whose contact resistance counts the contacts of every strip. The capacitance of a node inside a chain is shared between the chain's ends by its place along the chain. With every finger a device of its own, as Magic writes them, KLU finds no operating point at any corner, and the 1,200 strips of the unit gate feeds double the cost of a transient (`doc/failures.rst`). The merged netlist reads 0.3 fF more high-gain feedback capacitance than Magic's own at typical.

The extraction keeps the schematic's net names where the layout matches them uniquely, flattened (`xafe.xcore.xpreamp_xamp_drive` for the schematic's `xafe.xcore.xpreamp.xamp.drive`), and names the nets of the alike slices and units by position. The benches that probe the core's inner nets (headroom, linearity, loop) use the flattened names, so they run on the extraction only. The trim script reads its probes from the netlist that it is given, and finds an Rp unit's gate by its resistor from vgp. The noise shares bench finds the core's devices by their nets.

## Run times

The CI run of 2026-12-23 on a clean clone of commit 3cd9126 took 16.5 minutes (991 s) on 8 cores. Drawing the core (`make layout`) took about 15 s. In `signoff run signoff/core.toml` the DRC took 24 s, LVS and extraction 13 s, the core's bench on its extraction at the three corners 192 s and the layout fault 29 s. The spec group of `signoff run signoff/afe.toml` took 615 s, and the Tcl tests about 2 minutes. Each bench's time at typical inside CI was not recorded. Outside CI, the core's bench on its extraction took 2.9 minutes at typical (`signoff sim` with two jobs). On the extraction at typical the noise bench took 65 s and the noise shares bench 68 s, run side by side; the other benches of the front end have not yet been run on the extraction. `make rate-scan` took about 8 minutes, `make gain-toggle` about 18 minutes on 2 cores, and the noise bench alone 48 s (earlier runs, on the schematic).
