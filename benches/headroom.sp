* headroom: the whole chain's response to -60 dBm on top of the LNA's own noise power

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* stand-in carrier, its phase in degrees, and the length of each transient segment
* The stand-in is driven at its own pre-warped carrier (129.551065 GHz for 130 GHz), as
* fixture.sp does for 140 GHz.
.param standin_ghz = 130
.param standin_phase = 0
.param segment = 10n
.param standin_tran = {atan(3.14159265358979 * standin_ghz * 1e9 * 0.25e-12) / (3.14159265358979 * 0.25e-12)}

Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Xiref iref iref_source
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code}
Xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd 0 pixel
Cvop vop 0 1p
Cvon von 0 1p

* antenna: the -60 dBm signal (1 nW available) and the noise stand-in in one 50 ohm source
* The stand-in goes in at the antenna, so that the LNA shapes it and any compression of the
* LNA under its own noise is in the reading, and the LNA's output sees the balun alone, as in
* silicon. A second source at the balun input would leave 50 ohm across it.
* The signal runs through the first two segments and the stand-in from the second on.
Vrf ac_drive 0 dc 0 ac 1
Vsignal signal_amplitude 0 dc 632.456u
Vstandin standin_amplitude 0 dc 0
Bantenna src ac_drive v = v(signal_amplitude) * sin(2 * 3.14159265358979 * {carrier_tran} * time)
+ * (min(max(time / 1n, 0), 1) - min(max((time - 2 * {segment}) / 1n, 0), 1))
+ + v(standin_amplitude) * sin(2 * 3.14159265358979 * {standin_tran} * time + {standin_phase} * 3.14159265358979 / 180)
+ * min(max((time - {segment}) / 1n, 0), 1)
Rsource src rfin 50

* detector outputs forced to the transient's final values for the video reading
* The video amplifier is quasi-static in the video band, so an operating point with DETP
* and DETN held at each state's extrapolated values gives VOP - VON on the transistors,
* clipping included, without waiting out its 16 ns pole. We force voltages rather than
* solve for currents into the two nodes, which gives the same state in one sweep. The
* resistors stay open (1 Tohm) until then.
Vstate state 0 dc 0
Vdetp0 detp0 0 dc 0
Vdetp1 detp1 0 dc 0
Vdetp2 detp2 0 dc 0
Vdetp3 detp3 0 dc 0
Vdetn0 detn0 0 dc 0
Vdetn1 detn1 0 dc 0
Vdetn2 detn2 0 dc 0
Vdetn3 detn3 0 dc 0
Bforcep forcep 0 v = v(state) < 0.5 ? v(detp0) : v(state) < 1.5 ? v(detp1) : v(state) < 2.5 ? v(detp2) : v(detp3)
Bforcen forcen 0 v = v(state) < 0.5 ? v(detn0) : v(state) < 1.5 ? v(detn1) : v(state) < 2.5 ? v(detn2) : v(detn3)
Rforcep forcep xpix.xcore.detp 1e12
Rforcen forcen xpix.xcore.detn 1e12

* timing, read by the control block
Vcarrier carrier 0 dc {carrier_tran}
Vsegment segment_length 0 dc {segment}
Vstandin_ghz standin_frequency 0 dc {standin_ghz}
Vstandin_tran standin_drive 0 dc {standin_tran}

* trapezoidal at 0.25 ps: gear damps the tanks and reads low at 140 GHz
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
ac lin 60 1g 300g
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
wrdata headroom_ac.txt vload iload
let conductance = real(iload / vload)
noise v(xpix.rfout) vrf lin 60 1g 300g
setplot noise1
let output_noise = onoise_spectrum
wrdata headroom_noise.txt output_noise
let density = output_noise ^ 2 * ac1.conductance
let points = length(density)
let spacing = 299e9 / (points - 1)
let noise_power = (mean(density) * points - (density[0] + density[points - 1]) / 2) * spacing
let noise_pdel_nw = noise_power * 1e9
echo noise_power_deck_nw = $&noise_pdel_nw

* KLU from here on: ngspice refuses .noise under KLU, but takes the switch once the noise
* run is done. A reset would undo it.
* 1e15 ohm from every node to ground lets KLU's operating point converge on the extracted
* core at slow_cold, and adds nothing that this deck reads.
option klu rshunt=1e15

* stand-in amplitude at the antenna for the noise power into the balun
let standin_hz = @vstandin_ghz[dc] * 1e9
set standin_hz = "$&standin_hz"
ac lin 1 $standin_hz $standin_hz
let per_volt = 0.5 * (re(v(xpix.rfout)) * re(i(l.xpix.xbal.lp)) + im(v(xpix.rfout)) * im(i(l.xpix.xbal.lp)))
let standin_amplitude = sqrt(noise1.noise_power / per_volt)
echo standin_amplitude_v = $&standin_amplitude
let standin_tran_hz = @vstandin_tran[dc]
echo standin_tran_hz = $&standin_tran_hz
alter vstandin dc = standin_amplitude

save v(xpix.xcore.detp) v(xpix.xcore.detn) v(xpix.xcore.xdet_colp) v(xpix.xcore.xdet_coln) v(xpix.vssdet)
+ v(xpix.rfout) l.xpix.xbal.lp#branch v(vop) v(von)
let stop = 3 * @vsegment[dc]
set stop = "$&stop"
tran 0.25p $stop 0 0.25p
rusage tranpoints traniter trantime
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let detp = v(xpix.xcore.detp)
let detn = v(xpix.xcore.detn)
let colp = v(xpix.xcore.xdet_colp)
let coln = v(xpix.xcore.xdet_coln)
let vssdet = v(xpix.vssdet)
wrdata headroom_tran.txt vload iload detp detn colp coln vssdet

* final value of each node in each segment
* Aitken's rule on three window means 2 ns apart, each over whole carrier periods, as
* post.py does it. post.py checks that the two agree.
* meas keeps seven digits of its result, a microvolt of a node at 1.27 V, which moves the
* ratio of two 0.1 mV steps by about 1%, so each node is read as its change from rest.
let segment = @vsegment[dc]
let window = floor(1n * @vcarrier[dc]) / @vcarrier[dc]
let rest_detp = detp[0]
let rest_detn = detn[0]
let finals = vector(8)
let finals[0] = rest_detp
let finals[1] = rest_detn
let change_detp = detp - rest_detp
let change_detn = detn - rest_detn
let index = 1
while index < 4
  let column = 0
  foreach node detp detn
    let first = (index - 1) * segment + 4.5n
    let second = first + 2n
    let third = first + 4n
    let first_end = first + window
    let second_end = second + window
    let third_end = third + window
    meas tran mean_first avg change_$node from=$&first to=$&first_end
    meas tran mean_second avg change_$node from=$&second to=$&second_end
    meas tran mean_third avg change_$node from=$&third to=$&third_end
    let final = mean_third
    if mean_second ne mean_first
      let ratio = (mean_third - mean_second) / (mean_second - mean_first)
      if ratio > 0
        if ratio < 0.8
          let final = mean_third + (mean_third - mean_second) * ratio / (1 - ratio)
        end
      end
    end
    let finals[2 * index + column] = final + rest_$node
    unlet mean_first mean_second mean_third
    let column = column + 1
  end
  let index = index + 1
end

* VOP - VON at the four detector states: rest, signal, stand-in and signal, stand-in
* A dc sweep straight after the transient lands the video amplifier on a wrong state here
* (VOP - VON follows DETP with a gain near -1), so the circuit is reset first. That also
* drops KLU and every alter, so the forcing values are set after it.
reset
alter vsignal dc = 0
alter vstandin dc = 0
alter vdetp0 dc = finals[0]
alter vdetn0 dc = finals[1]
alter vdetp1 dc = finals[2]
alter vdetn1 dc = finals[3]
alter vdetp2 dc = finals[4]
alter vdetn2 dc = finals[5]
alter vdetp3 dc = finals[6]
alter vdetn3 dc = finals[7]
alter rforcep = 1m
alter rforcen = 1m
dc vstate 0 3 1
let detp = v(xpix.xcore.detp)
let detn = v(xpix.xcore.detn)
let vout = v(vop) - v(von)
wrdata headroom_video.txt detp detn vout
.endc
.end
