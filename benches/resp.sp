* resp: responsivity at -60 dBm and NEP at 100 Hz

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

.param prf_dbm=-60

Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Xiref iref iref_source
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code}
Vrf src 0 dc 0 ac 1
Rsource src rfin 50
Xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd 0 pixel
Cvop vop 0 1p
Cvon von 0 1p

* differential test current into the detector outputs, for the video gain at 10 kHz
Ivideo xpix.xcore.detp xpix.xcore.detn dc 0 ac 0

* 140 GHz drive at the balun's input for the transient, open during the gain and noise runs
Vlevel level 0 {prf_dbm}
Vamplitude amplitude 0 dc 0
Binject drive 0 v = v(amplitude) * sin(2 * 3.14159265358979 * {carrier_tran} * time) * min(time / 2n, 1)
Vinject drive inject dc 0 ac 0
Rinject inject xpix.rfout 1e9

* trapezoidal at 0.25 ps: gear damps the tanks and reads low at 140 GHz
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let prf_w = 1e-3 * 10 ^ (v(level) / 10)
set prf_w = $&prf_w

* LNA transducer gain into the balun and detector
ac lin 1 140g 140g
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let vsource = v(src)
wrdata resp_ac.txt vload iload vsource
let gain = 0.5 * (re(vload) * re(iload) + im(vload) * im(iload)) * 8 * 50 / (mag(vsource) ^ 2)
set gain = $&gain

* whole chain at 100 Hz, each device's share printed once
noise v(vop, von) vrf lin 1 100 100 1
setplot noise1
let output_noise = onoise_spectrum
wrdata resp_noise.txt output_noise
print all

* KLU from here on: ngspice refuses .noise under KLU, but takes the switch once the noise
* run is done. A reset would undo it.
* 1e15 ohm from every node to ground lets KLU's operating point converge on the extracted
* core at slow_cold, and adds nothing that this deck reads.
option klu rshunt=1e15

* video gain, from its inputs as wired (DETN - DETP) to VOP - VON, and the bandwidth
* from a current into the detector outputs, which includes the detector node's pole
alter vrf acmag = 0
alter ivideo acmag = 1u
ac dec 20 10k 300meg
let vvideo_in = v(xpix.xcore.detn) - v(xpix.xcore.detp)
let vvideo_out = v(vop) - v(von)
wrdata resp_video.txt vvideo_in vvideo_out
alter ivideo acmag = 0

* drive level for the corner's delivered power: prf times this gain
alter rinject = 50
alter vinject acmag = 1
ac lin 1 140g 140g
let vinj = v(xpix.rfout)
let iinj = i(l.xpix.xbal.lp)
let per_volt = 0.5 * (re(vinj) * re(iinj) + im(vinj) * im(iinj))
let amplitude_v = sqrt($prf_w * $gain / per_volt)
echo drive_amplitude_v = $&amplitude_v
alter vinject acmag = 0
alter vamplitude dc = amplitude_v

* The detector's approach is exponential with a time constant near 3 ns, so post.py takes
* its final value from three windows 2 ns apart, and the video amplifier, which is linear
* over this swing, adds its gain from the 10 kHz point of the sweep.
save v(xpix.xcore.detp) v(xpix.xcore.detn) v(xpix.rfout) l.xpix.xbal.lp#branch
tran 0.25p 14n 0 0.25p
rusage tranpoints traniter trantime
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let vdetector = v(xpix.xcore.detn) - v(xpix.xcore.detp)
wrdata resp_tran.txt vload iload vdetector
.endc
.end
