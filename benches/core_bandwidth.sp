* bandwidth of pre in each gain
.include core_fixture.spice

.param gain=1 cdet=30p pzc_code=8 peak_code=1

* detector
idet 0 in dc 0 ac 1

.control
save v(pre)
compose gains values 1 0
let bandwidth = vector(2)
let index = 0

* charge response, |v(pre)| times frequency, against its value at 2 MHz. this is above the rf corner
* near 320 kHz and far below the loop's crossover, where pre is the charge over cf
while index < 2
  let level = gains[index]
  alterparam gain = $&level
  reset
  ac dec 100 1meg 1g
  let hertz = real(frequency)
  let response = abs(v(pre)) * hertz
  let reference = 0
  meas ac reference find response at=2meg
  let relative = response / reference
  let corner = 0
  meas ac corner when relative=0.70711 fall=1
  let bandwidth[index] = corner / 1e6
  let index = index + 1
end

let bandwidth_high_mhz = bandwidth[0]
let bandwidth_low_mhz = bandwidth[1]
echo "bandwidth_high_mhz = $&bandwidth_high_mhz"
echo "bandwidth_low_mhz = $&bandwidth_low_mhz"
.endc
