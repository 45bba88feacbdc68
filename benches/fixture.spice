* front end on its detector
.include ../cells/core.spice
.include ../cells/afe.spice

xafe vdd 0 in test out hg pzc3 pzc2 pzc1 pzc0 peak1 peak0 afe

* supply
vdd vdd 0 {vdd}

* detector
* charge q in each 10 ns pulse with 2 ns edges, count pulses a period apart from t0
idet 0 in pulse(0 {q/10n} {t0} 2n 2n 8n {period} {count}) ac 1
ileak 0 in {leakage}
cdet in 0 {cdet}

* test input
* steps of test_step a period apart, each held and then taken back over test_fall
vtest test_source 0 pulse(0 {test_step} {test_t0} 2n {test_fall} {test_hold} {test_period} {test_count})
rtest test_source test 50

* digital inputs
vhg hg_source 0 {gain*vdd}
rhg hg_source hg 1k
vpzc3 pzc3_source 0 {floor(pzc_code/8)*vdd}
rpzc3 pzc3_source pzc3 1k
vpzc2 pzc2_source 0 {(floor(pzc_code/4)-2*floor(pzc_code/8))*vdd}
rpzc2 pzc2_source pzc2 1k
vpzc1 pzc1_source 0 {(floor(pzc_code/2)-2*floor(pzc_code/4))*vdd}
rpzc1 pzc1_source pzc1 1k
vpzc0 pzc0_source 0 {(pzc_code-2*floor(pzc_code/2))*vdd}
rpzc0 pzc0_source pzc0 1k
vpeak1 peak1_source 0 {floor(peak_code/2)*vdd}
rpeak1 peak1_source peak1 1k
vpeak0 peak0_source 0 {(peak_code-2*floor(peak_code/2))*vdd}
rpeak0 peak0_source peak0 1k

* load
cout out 0 2p
