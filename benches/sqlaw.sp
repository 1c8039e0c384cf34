* sqlaw: detector square law at the LNA's own output noise power

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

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

* 140 GHz drive at the balun's input, a tenth of the test power until 10 ns, then all of it
Vlow low 0 dc 0
Vhigh high 0 dc 0
Binject drive 0 v = (v(low) + (v(high) - v(low)) * min(max((time - 10n) / 1n, 0), 1)) * sin(2 * 3.14159265358979 * {carrier_tran} * time) * min(time / 2n, 1)
Vinject drive inject dc 0 ac 0
Rinject inject xpix.rfout 1e9

* trapezoidal at 0.25 ps, as in resp
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LNA output noise power into the balun, 1 to 300 GHz, from a 290 K source
op
let tsim = @rsource[temp]
echo source_temp_c = $&tsim
alter rsource dtemp = 16.85 - tsim
ac lin 300 1g 300g
let conductance = real(i(l.xpix.xbal.lp) / v(xpix.rfout))
noise v(xpix.rfout) vrf lin 300 1g 300g
setplot noise1
let noise_power = mean(onoise_spectrum ^ 2 * ac1.conductance) * 299e9
let noise_pdel_nw = noise_power * 1e9
echo noise_pdel_nw = $&noise_pdel_nw

* KLU from here on: ngspice refuses .noise under KLU, but takes the switch once the noise
* run is done. A reset would undo it.
* 1e15 ohm from every node to ground lets KLU's operating point converge on the extracted
* core at slow_cold, and adds nothing that this deck reads.
option klu rshunt=1e15

* Test power: the noise power, but at least 1 uW so that the low level still moves
* the detector by millivolts, far above the transient's numerical noise.
let test_power = noise_power
if test_power < 1u
  let test_power = 1u
end
set test_power = "$&test_power"
setplot ac1

* drive amplitude a watt delivered, with the LNA's output as the source
alter vrf acmag = 0
alter rinject = 50
alter vinject acmag = 1
ac lin 1 140g 140g
let per_watt = 0.5 * (re(v(xpix.rfout)) * re(i(l.xpix.xbal.lp)) + im(v(xpix.rfout)) * im(i(l.xpix.xbal.lp)))
alter vinject acmag = 0
let amplitude_high = sqrt($test_power / per_watt)
let amplitude_low = amplitude_high / sqrt(10)
alter vhigh dc = amplitude_high
alter vlow dc = amplitude_low
echo drive_amplitude_v = $&amplitude_high

save v(xpix.xcore.detp) v(xpix.xcore.detn) v(xpix.rfout) l.xpix.xbal.lp#branch
tran 0.25p 20n 0 0.25p
rusage tranpoints traniter trantime
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let vdetector = v(xpix.xcore.detn) - v(xpix.xcore.detp)
wrdata sqlaw_tran.txt vload iload vdetector
.endc
.end
