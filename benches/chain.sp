* chain: the whole pixel, -60 dBm CW at 140 GHz switched on at 4 ns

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

* antenna: 1 nW available from 50 ohm, 2 ns envelope
Bantenna src 0 v = 632.456u * sin(2 * 3.14159265358979 * {carrier_tran} * time) * min(max((time - 4n) / 2n, 0), 1)
Rsource src rfin 50

* trapezoidal at 0.25 ps: gear damps the tanks and reads low at 140 GHz
.options method=trap
* KLU is about 30% faster a step on the extracted core, and this deck runs no .noise
* 1e15 ohm from every node to ground lets KLU's operating point converge on the extracted
* core at slow_cold, and adds nothing that this deck reads.
.options klu rshunt=1e15
.save v(vop) v(von)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The video pole (16 ns) would take the output past 45 ns to settle, so the run stops at
* 26 ns and post.py extrapolates the final value from three windows 5 ns apart.
tran 0.25p 26n 0 0.25p
rusage tranpoints traniter trantime
let vout = v(vop) - v(von)
wrdata chain_tran.txt vout
.endc
.end
