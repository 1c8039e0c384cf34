* core_wake: the drawn core waking from power-down, each bias line loaded by its LNA stage, no RF
.include circuits/lna.sp
.include models/passives.lib
.include circuits/pixel.sp
.include benches/fixture.sp

* supply and ground
Vdd vdd 0 {vdd}
Vss vss 0 0

* power-down held for 2 us, released at 2 us
Vpd pd_drive vss PWL(0 {vdd} 2u {vdd} 2.0001u 0)
Rpd pd_drive pd 200
Xiref iref iref_source
* the corner's code, or the floor code
.param wake_floor = 0
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code} at_floor={wake_floor}

* the whole LNA as the load of IBL1 to IBL4 and VCAS, its input terminated
Rrf rfin vss 50
xlna rfin rfout lna_ibl1 lna_ibl2 lna_ibl3 lna_ibl4 vcas vdd vss lna
Vibl1 ibl1 lna_ibl1 0
Vibl2 ibl2 lna_ibl2 0
Vibl3 ibl3 lna_ibl3 0
Vibl4 ibl4 lna_ibl4 0

* The balun's secondary is the detector bases' DC path to VBDET. Its tuning has no
* bearing on the wake-up.
xbal rfout vss inp inn vbdet balun lp={balun_lp} ls={balun_ls} k=0.7
xroutes inp inn det_return inp_c inn_c vssdet core_routes
Vdet det_return vss 0

* the core on its own supply ammeter
Vcore vdd core_vdd 0
xcore inp_c inn_c vbdet vssdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd gain0 gain1 gain2 gain3 gain4 gain5 core_vdd vss core

* readout load
Cvop vop vss 1p
Cvon von vss 1p

* The same 1e15 ohm from every node to ground as wake, whose power-down operating point at
* slow_cold stalled in the HBTs' self-heating once the LNA's stages had their current loops.
* It adds at most a few fA a node to the currents read here.
.options method=gear reltol=1e-4 rshunt=1e15

.control
set num_threads=1
* the floor code first, then the corner's own
foreach at_floor 1 0
  alterparam wake_floor = $at_floor
  reset
  save v(pd) v(vcas) v(vop) v(von) i(vibl1) i(vibl2) i(vibl3) i(vibl4) i(vdet) i(vcore)
  + i(l.xlna.xl_c1.l1) i(l.xlna.xl_c2.l1) i(l.xlna.xl_c3.l1) i(l.xlna.xl_c4.l1)
  tran 2n 5u

  * The detector's current (IBDET and both pairs) returns through VDET, and the core's
  * supply current carries the video amplifier and the bias tree.
  let pd = v(pd)
  let i_ibl1 = i(vibl1)
  let i_ibl2 = i(vibl2)
  let i_ibl3 = i(vibl3)
  let i_ibl4 = i(vibl4)
  let i_det = i(vdet)
  let i_core = i(vcore)
  * each LNA stage's own current, which its loop settles after the line
  let i_stage1 = i(l.xlna.xl_c1.l1)
  let i_stage2 = i(l.xlna.xl_c2.l1)
  let i_stage3 = i(l.xlna.xl_c3.l1)
  let i_stage4 = i(l.xlna.xl_c4.l1)
  let v_vcas = v(vcas)
  let v_out = v(vop) - v(von)
  set wr_singlescale
  set wr_vecnames
  wrdata core_wake_settle_{$at_floor}.txt pd i_ibl1 i_ibl2 i_ibl3 i_ibl4 i_det i_core i_stage1 i_stage2 i_stage3 i_stage4 v_vcas v_out
end
.endc
.end
