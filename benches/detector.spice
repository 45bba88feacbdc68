* sources and load around the front end or its model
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
.include trim_codes.spice

* load
cout out 0 2p
