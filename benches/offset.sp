offset: untrimmed video output offset, one mismatch sample, no RF
.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* supply and ground
vdd vdd 0 {vdd}
vvss vss 0 0

* antenna port, terminated only
rrfin rfin vss 50

* power-down held low
vpd pd_drive vss 0
rpd pd_drive pd 200

* reference current
xiref iref iref_source
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code}

* readout load
cvop vop vss 1p
cvon von vss 1p

xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd vss pixel

* differential test current between the detector outputs, off for the offset
Ivideo xpix.xcore.detp xpix.xcore.detn dc 0

.options method=gear reltol=1e-4

.control
set num_threads=1

* settled offset
tran 1n 1u
let last = length(time) - 1
let vos = 1000 * (v(vop)[last] - v(von)[last])
let detp = v(xpix.xcore.detp)[last]
let ddet = 1000 * (v(xpix.xcore.detp)[last] - v(xpix.xcore.detn)[last])
echo "vos_mv = $&vos"
set vos_value = "$&vos"
echo "detp_v = $&detp"
echo "ddet_mv = $&ddet"
set ddet_value = "$&ddet"

* video gain
* 10 uA between the detector outputs shifts DETP - DETN by about 12 mV around this
* sample's own operating point, and the output step gives the gain.
alter ivideo dc = 10u
tran 1n 0.5u
let last2 = length(time) - 1
let dout = 1000 * (v(vop)[last2] - v(von)[last2]) - $vos_value
let din = 1000 * (v(xpix.xcore.detp)[last2] - v(xpix.xcore.detn)[last2]) - $ddet_value
if abs(din) > 1
  let gain = abs(dout / din)
  echo "vid_gain = $&gain"
else
  echo "vid_gain = failed, DETP - DETN did not move"
end
.endc

.end
