* lna: gain into the balun and detector, noise figure, input match and two-port stability

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp
* the bias block of the two-port copy, from its schematic, since the core comes drawn
.include circuits/bias.sp

* pixel, driven from a 50 ohm antenna port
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

* LNA two-port between 50 ohm ports, biased by a bias block of its own
Vp1 rfin2 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout2 0 dc 0 ac 0 portnum 2 z0 50
Xlna2 rfin2 rfout2 ibl1b ibl2b ibl3b ibl4b vcasb vdd 0 lna
Xbias2 iref2 0 gain0 gain1 gain2 gain3 gain4 gain5 ibl1b ibl2b ibl3b ibl4b ibdetb ibvidb vcasb vcdetb vdd 0 bias
Xiref2 iref2 iref_source
Rdetb ibdetb 0 4k
Rvidb ibvidb 0 10k

* a second copy at the top code, where the readout's calibration starts
Vp3 rfin3 0 dc 0 ac 0 portnum 3 z0 50
Vp4 rfout3 0 dc 0 ac 0 portnum 4 z0 50
Xgain3 gain3_0 gain3_1 gain3_2 gain3_3 gain3_4 gain3_5 gain_setting code=63
Xlna3 rfin3 rfout3 ibl1c ibl2c ibl3c ibl4c vcasc vdd 0 lna
Xbias3 iref3 0 gain3_0 gain3_1 gain3_2 gain3_3 gain3_4 gain3_5 ibl1c ibl2c ibl3c ibl4c ibdetc ibvidc vcasc vcdetc vdd 0 bias
Xiref3 iref3 iref_source
Rdetc ibdetc 0 4k
Rvidc ibvidc 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 300 1g 300g
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let vin = v(rfin)
let vsource = v(src)
wrdata lna_ac.txt vload iload vin vsource

sp lin 300 1g 300g
wrdata lna_sp.txt S_1_1 S_1_2 S_2_1 S_2_2
wrdata lna_sp_top.txt S_3_3 S_3_4 S_4_3 S_4_4

* cascode headroom
op
foreach stage 1 2 3 4
  let vce_ce = v(xpix.xlna.x$stage) - v(xpix.xlna.e$stage)
  let vce_cb = v(xpix.xlna.c$stage) - v(xpix.xlna.x$stage)
  echo vce_ce_v$stage = $&vce_ce
  echo vce_cb_v$stage = $&vce_cb
end

* stage currents, from VDD through each collector coil
let istage_1 = -i(l.xpix.xlna.xl_c1.l1) * 1e3
let istage_2 = -i(l.xpix.xlna.xl_c2.l1) * 1e3
let istage_3 = -i(l.xpix.xlna.xl_c3.l1) * 1e3
let istage_4 = -i(l.xpix.xlna.xl_c4.l1) * 1e3
echo istage_ma1 = $&istage_1
echo istage_ma2 = $&istage_2
echo istage_ma3 = $&istage_3
echo istage_ma4 = $&istage_4

* NF is referred to a 290 K source whatever the corner's temperature
* The source's temperature reads -273.15 until an analysis has run, so the op above
* must come first; post.py refuses a value outside -40 to 125 C.
let tsim = @rsource[temp]
echo source_temp_c = $&tsim
alter rsource dtemp = 16.85 - tsim

* input noise at 140 GHz for NF, output noise into the balun for the detector's operating point
noise v(xpix.rfout) vrf lin 300 1g 300g
setplot noise1
let input_noise = inoise_spectrum
let output_noise = onoise_spectrum
wrdata lna_noise.txt input_noise output_noise
.endc
.end
