* loopstep: each LNA stage-current loop's answer to a 4 uA step on its line, no RF

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Rrf rfin vss 50
Vpd pd vss 0
Xiref iref iref_source
* the corner's code, or the floor code, where the lines carry the least current
.param loop_floor = 0
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code} at_floor={loop_floor}

* the pixel from its blocks, as in circuits/pixel.sp, so that each line can take its step
xlna rfin rfout lna_ibl1 lna_ibl2 lna_ibl3 lna_ibl4 vcas vdd vss lna
Vibl1 ibl1 lna_ibl1 0
Vibl2 ibl2 lna_ibl2 0
Vibl3 ibl3 lna_ibl3 0
Vibl4 ibl4 lna_ibl4 0
Cw_rfout rfout vss 8f
xbal rfout vss inp inn vbdet balun lp={balun_lp} ls={balun_ls} k=0.7
xroutes inp inn vss inp_c inn_c vssdet core_routes
xcore inp_c inn_c vbdet vssdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd gain0 gain1 gain2 gain3 gain4 gain5 vdd vss core
Cvop vop vss 1p
Cvon von vss 1p

* 4 uA more into every line at 2 us, with a 1 ns edge
Istep1 vss lna_ibl1 pwl(0 0 2u 0 2.001u 4u)
Istep2 vss lna_ibl2 pwl(0 0 2u 0 2.001u 4u)
Istep3 vss lna_ibl3 pwl(0 0 2u 0 2.001u 4u)
Istep4 vss lna_ibl4 pwl(0 0 2u 0 2.001u 4u)

.options method=gear reltol=1e-4

.control
set num_threads=1
* the floor code first, then the corner's own
foreach at_floor 1 0
  alterparam loop_floor = $at_floor
  reset
  save i(l.xlna.xl_c1.l1) i(l.xlna.xl_c2.l1) i(l.xlna.xl_c3.l1) i(l.xlna.xl_c4.l1)
  tran 0.2n 3u 1.5u
  let i_stage1 = -i(l.xlna.xl_c1.l1)
  let i_stage2 = -i(l.xlna.xl_c2.l1)
  let i_stage3 = -i(l.xlna.xl_c3.l1)
  let i_stage4 = -i(l.xlna.xl_c4.l1)
  set wr_singlescale
  set wr_vecnames
  wrdata loopstep_{$at_floor}.txt i_stage1 i_stage2 i_stage3 i_stage4
end
.endc
.end
