* headroom of the preamp fold stack at full scale
.include fixture.spice

.param q=200f t0=0.3u period=10u count=1 cdet=30p gain=1 pzc_code=8 peak_code=1
.param test_step=0 test_t0=1u test_hold=4u test_fall=6u test_period=14u test_count=1

.param settle=5n

* fold sink and cascode replicas
* an extraction renumbers the core's devices, so vdss is read from copies of the same size whose
* terminals follow the real ones through ideal sources, which load nothing. the copies start from
* zero and follow within 0.1 us, because ngspice found no operating point with them following at once
bsink_drain sink_drain 0 v=v(xafe.xcore.xpreamp_xamp_fold)*(1-exp(-time/settle))
bsink_gate sink_gate 0 v=v(xafe.xcore.xpreamp_xamp_vbn)*(1-exp(-time/settle))
xsink sink_drain sink_gate 0 0 sg13_hv_nmos w=876u l=4u ng=88 as=172.2p ad=166.4p ps=74.6u pd=33.44u
bcascode_drain cascode_drain 0 v=v(xafe.xcore.xpreamp_xamp_drive)*(1-exp(-time/settle))
bcascode_gate cascode_gate 0 v=v(xafe.xcore.xpreamp_xamp_vbc)*(1-exp(-time/settle))
bcascode_source cascode_source 0 v=v(xafe.xcore.xpreamp_xamp_fold)*(1-exp(-time/settle))
xcascode cascode_drain cascode_gate cascode_source 0 sg13_hv_nmos w=200u l=2u ng=20 as=43.8p ad=38p ps=48.76u pd=7.6u

.control
* vdss is the saturation voltage that the psp model computes at each time point
save v(xafe.xcore.xpreamp_xamp_fold) v(xafe.xcore.xpreamp_xamp_drive) v(xafe.pre)
save @n.xsink.nsg13_hv_nmos[vdss] @n.xcascode.nsg13_hv_nmos[vdss]

* full scale in each gain, high gain on the largest detector
compose charges values 200f 4p
compose gains values 1 0
compose detectors values 30p 20p
let sink_margin = vector(2)
let cascode_margin = vector(2)
let drive_lowest = vector(2)
let rise_ns = vector(2)
let index = 0
while index < 2
  let charge = charges[index]
  let level = gains[index]
  let detector = detectors[index]
  alterparam q = $&charge
  alterparam gain = $&level
  alterparam cdet = $&detector
  reset
  tran 1n 1.5u

  * least margin over the run once the replicas follow, rest included
  let fold = v(xafe.xcore.xpreamp_xamp_fold)
  let drive = v(xafe.xcore.xpreamp_xamp_drive)
  let sink_gap = fold - @n.xsink.nsg13_hv_nmos[vdss]
  let cascode_gap = drive - fold - @n.xcascode.nsg13_hv_nmos[vdss]
  let sink_least = 0
  let cascode_least = 0
  meas tran sink_least min sink_gap from=0.1u to=1.5u
  meas tran cascode_least min cascode_gap from=0.1u to=1.5u
  let sink_margin[index] = sink_least
  let cascode_margin[index] = cascode_least
  let drive_lowest[index] = vecmin(drive)

  * 10 to 90% fall of pre
  let pre_rest = v(xafe.pre)[0]
  let pre_step = pre_rest - vecmin(v(xafe.pre))
  let level_10 = pre_rest - 0.1 * pre_step
  let level_90 = pre_rest - 0.9 * pre_step
  let fall_10 = -1
  let fall_90 = -1
  meas tran fall_10 when v(xafe.pre)=$&level_10 fall=1
  meas tran fall_90 when v(xafe.pre)=$&level_90 fall=1
  let rise_ns[index] = 1e9 * (fall_90 - fall_10)
  if fall_10 < 0
    let rise_ns[index] = 1e9
  end
  let index = index + 1
end

let sink_high_mv = 1e3 * sink_margin[0]
let sink_low_mv = 1e3 * sink_margin[1]
let cascode_high_mv = 1e3 * cascode_margin[0]
let cascode_low_mv = 1e3 * cascode_margin[1]
let both = vector(4)
let both[0] = sink_high_mv
let both[1] = sink_low_mv
let both[2] = cascode_high_mv
let both[3] = cascode_low_mv
let fold_margin_mv = vecmin(both)
let drive_lowest_v = vecmin(drive_lowest)
let drive_lowest_high_v = drive_lowest[0]
let drive_lowest_low_v = drive_lowest[1]
echo "sink_margin_high_mv = $&sink_high_mv"
echo "sink_margin_low_mv = $&sink_low_mv"
echo "cascode_margin_high_mv = $&cascode_high_mv"
echo "cascode_margin_low_mv = $&cascode_low_mv"
echo "fold_margin_mv = $&fold_margin_mv"
echo "drive_lowest_high_v = $&drive_lowest_high_v"
echo "drive_lowest_low_v = $&drive_lowest_low_v"
echo "drive_lowest_v = $&drive_lowest_v"
let rise_time_high_ns = rise_ns[0]
let rise_time_low_ns = rise_ns[1]
echo "rise_time_high_ns = $&rise_time_high_ns"
echo "rise_time_low_ns = $&rise_time_low_ns"
.endc
