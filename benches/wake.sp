* wake: settling after power-down with no RF
.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* supply and ground
Vdd vdd 0 {vdd}
Vss vss 0 0

* antenna termination, no RF
Rrf rfin vss 50

* power-down held for 2 us, released at 2 us
Vpd pd_drive vss PWL(0 {vdd} 2u {vdd} 2.0001u 0)
Rpd pd_drive pd 200

* reference current, measured at the pin
Xiref ref_out iref_source
* the corner's code, or the floor code
.param wake_floor = 0
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code} at_floor={wake_floor}
Viref ref_out iref 0

* The pixel is built here from its blocks as in circuits/pixel.sp, with a 0 V ammeter on
* every line that the core feeds, because device probes don't survive extraction. The balun
* copy gives the detector bases their DC path, and its tuning has no bearing on the wake-up.
xlna rfin rfout lna_ibl1 lna_ibl2 lna_ibl3 lna_ibl4 vcas vdd vss lna
Vibl1 ibl1 lna_ibl1 0
Vibl2 ibl2 lna_ibl2 0
Vibl3 ibl3 lna_ibl3 0
Vibl4 ibl4 lna_ibl4 0
Cw_rfout rfout vss 8f
xbal rfout vss inp inn vbdet balun lp={balun_lp} ls={balun_ls} k=0.7
xroutes inp inn det_return inp_c inn_c vssdet core_routes
Vdet det_return vss 0
Vcore vdd core_vdd 0
xcore inp_c inn_c vbdet vssdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd gain0 gain1 gain2 gain3 gain4 gain5 core_vdd vss core

* readout load
Cvop vop vss 1p
Cvon von vss 1p

* The power-down operating point at slow_cold stalled in the HBTs' self-heating ("timestep
* too small") once the LNA's stages had their current loops. 1e15 ohm from every node to
* ground lets it converge and adds at most a few fA a node to the currents read here.
.options method=gear reltol=1e-4 rshunt=1e15

.control
set num_threads=1
* the floor code first, then the corner's own, which the figures below read
foreach at_floor 1 0
  alterparam wake_floor = $at_floor
  reset
  save v(pd) v(vdd) v(iref) v(vcas) v(vop) v(von) v(vssdet) v(xcore.detp) v(xcore.xdet_colp) v(xcore.xdet_coln)
  + v(xcore.xvid_emitp) v(xcore.xvid_emitn) v(xcore.vcdet)
  + i(vdd) i(viref) i(vibl1) i(vibl2) i(vibl3) i(vibl4) i(vdet) i(vcore)
  + i(l.xlna.xl_c1.l1) i(l.xlna.xl_c2.l1) i(l.xlna.xl_c3.l1) i(l.xlna.xl_c4.l1)
  tran 2n 5u

  * settling vectors
  * VDET carries the detector's current (IBDET and both pairs), VCORE the video amplifier
  * and the bias tree.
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
  let i_vdd = -i(vdd)
  let v_vcas = v(vcas)
  let v_out = v(vop) - v(von)
  set wr_singlescale
  set wr_vecnames
  wrdata wake_settle_{$at_floor}.txt pd i_ibl1 i_ibl2 i_ibl3 i_ibl4 i_det i_core i_vdd i_stage1 i_stage2 i_stage3 i_stage4 v_vcas v_out
end

* settled power from VDD and the reference pin
let power = v(vdd)*(-i(vdd)) + v(iref)*i(viref)
meas tran power_avg avg power from=4.5u to=5u
let power_mw = power_avg*1e3

* settled DC window
* The detector's VCE is the higher of the two pairs' collectors over the emitter return.
* The video tails are resistors, so each tail's headroom is its emitter voltage.
meas tran detp find v(xcore.detp) at=5u
meas tran colp find v(xcore.xdet_colp) at=5u
meas tran coln find v(xcore.xdet_coln) at=5u
meas tran det_emitter find v(vssdet) at=5u
meas tran vcdet find v(xcore.vcdet) at=5u
meas tran tail_p find v(xcore.xvid_emitp) at=5u
meas tran tail_n find v(xcore.xvid_emitn) at=5u
let det_vce_v = (colp + coln + abs(colp - coln)) / 2 - det_emitter
let casc_vds_v = detp - colp
let vcdet_v = vcdet
let detp_v = detp
let tail_p_margin_v = tail_p
let tail_n_margin_v = tail_n

* settled line currents
meas tran ibl1 find i_ibl1 at=5u
meas tran ibl2 find i_ibl2 at=5u
meas tran ibl3 find i_ibl3 at=5u
meas tran ibl4 find i_ibl4 at=5u
meas tran idet find i_det at=5u
meas tran icore find i_core at=5u
meas tran vcas find v_vcas at=5u
let ibl1_ua = ibl1*1e6
let ibl2_ua = ibl2*1e6
let ibl3_ua = ibl3*1e6
let ibl4_ua = ibl4*1e6
let idet_ma = idet*1e3
let icore_ma = icore*1e3
let vcas_v = vcas

echo "power_mw = $&power_mw"
echo "det_vce_v = $&det_vce_v"
echo "casc_vds_v = $&casc_vds_v"
echo "vcdet_v = $&vcdet_v"
echo "detp_v = $&detp_v"
echo "tail_p_margin_v = $&tail_p_margin_v"
echo "tail_n_margin_v = $&tail_n_margin_v"
echo "ibl1_ua = $&ibl1_ua"
echo "ibl2_ua = $&ibl2_ua"
echo "ibl3_ua = $&ibl3_ua"
echo "ibl4_ua = $&ibl4_ua"
echo "idet_ma = $&idet_ma"
echo "icore_ma = $&icore_ma"
echo "vcas_v = $&vcas_v"
.endc
.end
