* codestep: VOP - VON and the supply after the largest gain-code step, each way, no RF

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Rrf rfin vss 50
Vpd pd vss 0
Xiref ref_out iref_source
Viref ref_out iref 0

* every gain pin through 200 ohm with a 100 ps edge at 3 us, from code 63 to 0 (down) or 0 to
* 63 (up); the stages' turn-off ends on the 1 Mohm that holds each loop's output stage off, so
* the run goes on to 10 us
.param step_up = 0
Vcode drive 0 PWL(0 {step_up > 0 ? 0 : vdd} 3u {step_up > 0 ? 0 : vdd} 3.0001u {step_up > 0 ? vdd : 0})
Rg0 drive gain0 200
Rg1 drive gain1 200
Rg2 drive gain2 200
Rg3 drive gain3 200
Rg4 drive gain4 200
Rg5 drive gain5 200

Xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd vss pixel
Cvop vop vss 1p
Cvon von vss 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(gain0) v(vop) v(von) i(vdd)
tran 2n 10u
let code_pin = v(gain0)
let v_out = v(vop) - v(von)
let i_vdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata codestep.txt code_pin v_out i_vdd
.endc
.end
