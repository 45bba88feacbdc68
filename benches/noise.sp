* equivalent noise charge at the shaper output
.include fixture.spice

* klu breaks the noise analysis
.option sparse

.param q=100f t0=0.3u period=10u count=1 cdet=20p gain=1 pzc_code=8 peak_code=1
.param test_step=0 test_t0=1u test_hold=4u test_fall=6u test_period=14u test_count=1

.control
* results, made before the first analysis so that they outlive it
compose detectors values 10p 20p 30p
let enc = vector(3)
let index = 0

* at three detector capacitances, each with its own gain for a known charge
while index < 3
  let detector = detectors[index]
  alterparam cdet = $&detector
  reset
  tran 5n 3u
  let rest = 0
  let highest = -1
  meas tran rest avg v(out) from=0.1u to=0.28u
  meas tran highest max v(out) from=0.3u to=2u
  let volts_per_fc = (highest - rest) / 100
  set volts_per_fc = "$&volts_per_fc"

  * output noise over the shaper's band and well beyond it
  noise v(out) idet dec 20 1k 1g 1
  let enc[index] = onoise_total / $volts_per_fc
  if $volts_per_fc <= 0
    echo "the pulse gave no output at cdet $&detector"
    let enc[index] = 1e3
  end
  let index = index + 1
end

let enc_fc = enc[1]
let enc_10p_fc = enc[0]
let enc_30p_fc = enc[2]
let enc_electrons = enc_fc * 6241.5
echo "enc_fc = $&enc_fc"
echo "enc_10p_fc = $&enc_10p_fc"
echo "enc_30p_fc = $&enc_30p_fc"
echo "enc_electrons = $&enc_electrons"
.endc
