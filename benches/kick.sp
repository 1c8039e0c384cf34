* kick: the LNA with no RF, struck by a short current pulse at every stage's collector

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* Supply through 200 pH and 1 ohm of grid, so that loops through the local VDD bypasses
* can ring too
Vdd supply 0 {vdd}
Lgrid supply grid 200p
Rgrid grid vdd 1
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Xiref iref iref_source
Xgain gain0 gain1 gain2 gain3 gain4 gain_setting code={gain_code}
Rsource rfin 0 50
Xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 vdd 0 pixel
Cvop vop 0 1p
Cvon von 0 1p

* 100 uA for 2 ps into each collector and the shared VCAS line, 20 ps after start
Ikick1 0 xpix.xlna.c1 pwl(0 0 20p 0 21p 100u 23p 100u 24p 0)
Ikick2 0 xpix.xlna.c2 pwl(0 0 20p 0 21p 100u 23p 100u 24p 0)
Ikick3 0 xpix.xlna.c3 pwl(0 0 20p 0 21p 100u 23p 100u 24p 0)
Ikick4 0 xpix.xlna.c4 pwl(0 0 20p 0 21p 100u 23p 100u 24p 0)
Ikickc 0 xpix.vcas pwl(0 0 20p 0 21p 100u 23p 100u 24p 0)

* KLU is about 30% faster a step on the extracted core, and this deck runs no .noise
* 1e15 ohm from every node to ground lets KLU's operating point converge on the extracted
* core at slow_cold, and adds nothing that this deck reads.
.options method=trap klu rshunt=1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpix.rfout) v(xpix.xlna.c1) v(xpix.vcas) v(vdd)
tran 0.25p 3n 0 0.25p
let rfout = v(xpix.rfout)
let c1 = v(xpix.xlna.c1)
let vcas = v(xpix.vcas)
let vdd = v(vdd)
wrdata kick_tran.txt rfout c1 vcas vdd
.endc
.end
