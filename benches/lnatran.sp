* lnatran: the LNA driven by a 140 GHz CW transient, against its .ac gain

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Xiref iref iref_source
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code}
Xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd 0 pixel
Cvop vop 0 1p
Cvon von 0 1p

* antenna: 10 pW available from 50 ohm, on from the start
* At -60 dBm the fast_cold LNA (49 dB) compresses by about 0.6 dB, which would hide
* the integration error that this bench looks for.
Bantenna src 0 v = v(level) * sin(2 * 3.14159265358979 * {carrier_tran} * time)
Vlevel level 0 dc 63.2456u
Vsmall src_ac src dc 0 ac 1
Rsource src_ac rfin 50

* the chain's integration method and step
.options method=trap
* KLU is about 30% faster a step on the extracted core, and this deck runs no .noise
* 1e15 ohm from every node to ground lets KLU's operating point converge on the extracted
* core at slow_cold, and adds nothing that this deck reads.
.options klu rshunt=1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 140g 140g
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let vsource = v(src_ac)
wrdata lnatran_ac.txt vload iload vsource

save v(xpix.rfout) l.xpix.xbal.lp#branch
tran 0.25p 2n 0 0.25p
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
wrdata lnatran_tran.txt vload iload
.endc
.end
