* equivalent noise charge at the shaper output
.include fixture.spice

* klu breaks the noise analysis
.option sparse

.param q=100f t0=0.3u period=10u count=1 cdet=20p gain=1 pzc_code=8 peak_code=1
.param test_step=0 test_t0=1u test_hold=4u test_fall=6u test_period=14u test_count=1

.control
* gain for a known charge
tran 5n 3u
meas tran rest avg v(out) from=0.1u to=0.28u
meas tran highest max v(out) from=0.3u to=2u
let volts_per_fc = (highest - rest) / 100
set volts_per_fc = "$&volts_per_fc"

* output noise over the shaper's band and well beyond it
noise v(out) idet dec 20 1k 1g
let output_uv = 1e6 * onoise_total
let enc_fc = onoise_total / $volts_per_fc
let enc_electrons = enc_fc * 6241.5
echo "output_noise_uv = $&output_uv"
echo "enc_fc = $&enc_fc"
echo "enc_electrons = $&enc_electrons"
.endc
