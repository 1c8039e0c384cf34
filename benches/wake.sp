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
Viref ref_out iref 0

xpix rfin vop von pd iref vdd vss pixel

* readout load
Cvop vop vss 1p
Cvon von vss 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
save all
+ @n.xpix.xcore.xbias.xp_ibl1.nsg13_hv_pmos[ids] @n.xpix.xcore.xbias.xp_ibl2.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_ibl3.nsg13_hv_pmos[ids] @n.xpix.xcore.xbias.xp_ibl4.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_ibdet.nsg13_hv_pmos[ids] @n.xpix.xcore.xbias.xp_ibvid.nsg13_hv_pmos[ids]
tran 2n 5u

* settling vectors
let pd = v(pd)
let i_ibl1 = @n.xpix.xcore.xbias.xp_ibl1.nsg13_hv_pmos[ids]
let i_ibl2 = @n.xpix.xcore.xbias.xp_ibl2.nsg13_hv_pmos[ids]
let i_ibl3 = @n.xpix.xcore.xbias.xp_ibl3.nsg13_hv_pmos[ids]
let i_ibl4 = @n.xpix.xcore.xbias.xp_ibl4.nsg13_hv_pmos[ids]
let i_ibdet = @n.xpix.xcore.xbias.xp_ibdet.nsg13_hv_pmos[ids]
let i_ibvid = @n.xpix.xcore.xbias.xp_ibvid.nsg13_hv_pmos[ids]
let i_vdd = -i(vdd)
let v_vcas = v(xpix.vcas)
let v_out = v(vop) - v(von)
set wr_singlescale
set wr_vecnames
wrdata wake_settle.txt pd i_ibl1 i_ibl2 i_ibl3 i_ibl4 i_ibdet i_ibvid i_vdd v_vcas v_out

* settled power from VDD and the reference pin
let power = v(vdd)*(-i(vdd)) + v(iref)*i(viref)
meas tran power_avg avg power from=4.5u to=5u
let power_mw = power_avg*1e3

* settled DC window
* The video tails are resistors, so each tail's headroom is its emitter voltage.
meas tran detp find v(xpix.xcore.detp) at=5u
meas tran det_emitter find v(xpix.vssdet) at=5u
meas tran tail_p find v(xpix.xcore.xvid.emitp) at=5u
meas tran tail_n find v(xpix.xcore.xvid.emitn) at=5u
let det_vce_v = detp - det_emitter
let detp_v = detp
let tail_p_margin_v = tail_p
let tail_n_margin_v = tail_n

* settled branch currents, as a check that every probe is live
meas tran ibl1 find i_ibl1 at=5u
meas tran ibl2 find i_ibl2 at=5u
meas tran ibl3 find i_ibl3 at=5u
meas tran ibl4 find i_ibl4 at=5u
meas tran ibdet find i_ibdet at=5u
meas tran ibvid find i_ibvid at=5u
meas tran vcas find v_vcas at=5u
let ibl1_ua = ibl1*1e6
let ibl2_ua = ibl2*1e6
let ibl3_ua = ibl3*1e6
let ibl4_ua = ibl4*1e6
let ibdet_ua = ibdet*1e6
let ibvid_ua = ibvid*1e6
let vcas_v = vcas

echo "power_mw = $&power_mw"
echo "det_vce_v = $&det_vce_v"
echo "detp_v = $&detp_v"
echo "tail_p_margin_v = $&tail_p_margin_v"
echo "tail_n_margin_v = $&tail_n_margin_v"
echo "ibl1_ua = $&ibl1_ua"
echo "ibl2_ua = $&ibl2_ua"
echo "ibl3_ua = $&ibl3_ua"
echo "ibl4_ua = $&ibl4_ua"
echo "ibdet_ua = $&ibdet_ua"
echo "ibvid_ua = $&ibvid_ua"
echo "vcas_v = $&vcas_v"
.endc
.end
