* pdown_nodes: every node of the pixel in power-down, to find what still moves after 1 us
.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* pdown's pixel, drive and loads
Vdd vdd 0 {vdd}
Vss vss 0 0
Rrf rfin vss 50
Vpd pd_drive vss PWL(0 0 0.1u 0 0.1001u {vdd})
Rpd pd_drive pd 200
Xiref ref_out iref_source
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code}
Viref ref_out iref 0
xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd vss pixel
Cvop vop vss 1p
Cvon von vss 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
save all
+ @n.xpix.xcore.xbias.xp_det.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_ibdet.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_line.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_ibl1.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_ibl2.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_ibl3.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_ibl4.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_ibvid.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_cas.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xp_vcas.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xinv_p.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xoff_pdet.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xoff_pline.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xbias.xoff_pcas.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xvid.xminv_p.nsg13_hv_pmos[ids]
+ @n.xpix.xcore.xvid.xmpullup.nsg13_hv_pmos[ids]
tran 1n 2.1u
let ipd = -i(vdd) + i(viref)
meas tran ipd_1 find ipd at=1.1u
meas tran ipd_2 find ipd at=2.1u
let ipd_1us_na = ipd_1 * 1e9
let ipd_na = ipd_2 * 1e9
echo "ipd_1us_na = $&ipd_1us_na"
echo "ipd_na = $&ipd_na"

* drain current of every pMOS that hangs from VDD
meas tran xp_det_1 find @n.xpix.xcore.xbias.xp_det.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_det_2 find @n.xpix.xcore.xbias.xp_det.nsg13_hv_pmos[ids] at=2.1u
let xp_det_na = xp_det_2 * 1e9
let xp_det_1us_na = xp_det_1 * 1e9
echo "xp_det_ids_na = $&xp_det_na"
echo "xp_det_ids_1us_na = $&xp_det_1us_na"
meas tran xp_ibdet_1 find @n.xpix.xcore.xbias.xp_ibdet.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_ibdet_2 find @n.xpix.xcore.xbias.xp_ibdet.nsg13_hv_pmos[ids] at=2.1u
let xp_ibdet_na = xp_ibdet_2 * 1e9
let xp_ibdet_1us_na = xp_ibdet_1 * 1e9
echo "xp_ibdet_ids_na = $&xp_ibdet_na"
echo "xp_ibdet_ids_1us_na = $&xp_ibdet_1us_na"
meas tran xp_line_1 find @n.xpix.xcore.xbias.xp_line.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_line_2 find @n.xpix.xcore.xbias.xp_line.nsg13_hv_pmos[ids] at=2.1u
let xp_line_na = xp_line_2 * 1e9
let xp_line_1us_na = xp_line_1 * 1e9
echo "xp_line_ids_na = $&xp_line_na"
echo "xp_line_ids_1us_na = $&xp_line_1us_na"
meas tran xp_ibl1_1 find @n.xpix.xcore.xbias.xp_ibl1.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_ibl1_2 find @n.xpix.xcore.xbias.xp_ibl1.nsg13_hv_pmos[ids] at=2.1u
let xp_ibl1_na = xp_ibl1_2 * 1e9
let xp_ibl1_1us_na = xp_ibl1_1 * 1e9
echo "xp_ibl1_ids_na = $&xp_ibl1_na"
echo "xp_ibl1_ids_1us_na = $&xp_ibl1_1us_na"
meas tran xp_ibl2_1 find @n.xpix.xcore.xbias.xp_ibl2.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_ibl2_2 find @n.xpix.xcore.xbias.xp_ibl2.nsg13_hv_pmos[ids] at=2.1u
let xp_ibl2_na = xp_ibl2_2 * 1e9
let xp_ibl2_1us_na = xp_ibl2_1 * 1e9
echo "xp_ibl2_ids_na = $&xp_ibl2_na"
echo "xp_ibl2_ids_1us_na = $&xp_ibl2_1us_na"
meas tran xp_ibl3_1 find @n.xpix.xcore.xbias.xp_ibl3.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_ibl3_2 find @n.xpix.xcore.xbias.xp_ibl3.nsg13_hv_pmos[ids] at=2.1u
let xp_ibl3_na = xp_ibl3_2 * 1e9
let xp_ibl3_1us_na = xp_ibl3_1 * 1e9
echo "xp_ibl3_ids_na = $&xp_ibl3_na"
echo "xp_ibl3_ids_1us_na = $&xp_ibl3_1us_na"
meas tran xp_ibl4_1 find @n.xpix.xcore.xbias.xp_ibl4.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_ibl4_2 find @n.xpix.xcore.xbias.xp_ibl4.nsg13_hv_pmos[ids] at=2.1u
let xp_ibl4_na = xp_ibl4_2 * 1e9
let xp_ibl4_1us_na = xp_ibl4_1 * 1e9
echo "xp_ibl4_ids_na = $&xp_ibl4_na"
echo "xp_ibl4_ids_1us_na = $&xp_ibl4_1us_na"
meas tran xp_ibvid_1 find @n.xpix.xcore.xbias.xp_ibvid.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_ibvid_2 find @n.xpix.xcore.xbias.xp_ibvid.nsg13_hv_pmos[ids] at=2.1u
let xp_ibvid_na = xp_ibvid_2 * 1e9
let xp_ibvid_1us_na = xp_ibvid_1 * 1e9
echo "xp_ibvid_ids_na = $&xp_ibvid_na"
echo "xp_ibvid_ids_1us_na = $&xp_ibvid_1us_na"
meas tran xp_cas_1 find @n.xpix.xcore.xbias.xp_cas.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_cas_2 find @n.xpix.xcore.xbias.xp_cas.nsg13_hv_pmos[ids] at=2.1u
let xp_cas_na = xp_cas_2 * 1e9
let xp_cas_1us_na = xp_cas_1 * 1e9
echo "xp_cas_ids_na = $&xp_cas_na"
echo "xp_cas_ids_1us_na = $&xp_cas_1us_na"
meas tran xp_vcas_1 find @n.xpix.xcore.xbias.xp_vcas.nsg13_hv_pmos[ids] at=1.1u
meas tran xp_vcas_2 find @n.xpix.xcore.xbias.xp_vcas.nsg13_hv_pmos[ids] at=2.1u
let xp_vcas_na = xp_vcas_2 * 1e9
let xp_vcas_1us_na = xp_vcas_1 * 1e9
echo "xp_vcas_ids_na = $&xp_vcas_na"
echo "xp_vcas_ids_1us_na = $&xp_vcas_1us_na"
meas tran xinv_p_1 find @n.xpix.xcore.xbias.xinv_p.nsg13_hv_pmos[ids] at=1.1u
meas tran xinv_p_2 find @n.xpix.xcore.xbias.xinv_p.nsg13_hv_pmos[ids] at=2.1u
let xinv_p_na = xinv_p_2 * 1e9
let xinv_p_1us_na = xinv_p_1 * 1e9
echo "xinv_p_ids_na = $&xinv_p_na"
echo "xinv_p_ids_1us_na = $&xinv_p_1us_na"
meas tran xoff_pdet_1 find @n.xpix.xcore.xbias.xoff_pdet.nsg13_hv_pmos[ids] at=1.1u
meas tran xoff_pdet_2 find @n.xpix.xcore.xbias.xoff_pdet.nsg13_hv_pmos[ids] at=2.1u
let xoff_pdet_na = xoff_pdet_2 * 1e9
let xoff_pdet_1us_na = xoff_pdet_1 * 1e9
echo "xoff_pdet_ids_na = $&xoff_pdet_na"
echo "xoff_pdet_ids_1us_na = $&xoff_pdet_1us_na"
meas tran xoff_pline_1 find @n.xpix.xcore.xbias.xoff_pline.nsg13_hv_pmos[ids] at=1.1u
meas tran xoff_pline_2 find @n.xpix.xcore.xbias.xoff_pline.nsg13_hv_pmos[ids] at=2.1u
let xoff_pline_na = xoff_pline_2 * 1e9
let xoff_pline_1us_na = xoff_pline_1 * 1e9
echo "xoff_pline_ids_na = $&xoff_pline_na"
echo "xoff_pline_ids_1us_na = $&xoff_pline_1us_na"
meas tran xoff_pcas_1 find @n.xpix.xcore.xbias.xoff_pcas.nsg13_hv_pmos[ids] at=1.1u
meas tran xoff_pcas_2 find @n.xpix.xcore.xbias.xoff_pcas.nsg13_hv_pmos[ids] at=2.1u
let xoff_pcas_na = xoff_pcas_2 * 1e9
let xoff_pcas_1us_na = xoff_pcas_1 * 1e9
echo "xoff_pcas_ids_na = $&xoff_pcas_na"
echo "xoff_pcas_ids_1us_na = $&xoff_pcas_1us_na"
meas tran xminv_p_1 find @n.xpix.xcore.xvid.xminv_p.nsg13_hv_pmos[ids] at=1.1u
meas tran xminv_p_2 find @n.xpix.xcore.xvid.xminv_p.nsg13_hv_pmos[ids] at=2.1u
let xminv_p_na = xminv_p_2 * 1e9
let xminv_p_1us_na = xminv_p_1 * 1e9
echo "xminv_p_ids_na = $&xminv_p_na"
echo "xminv_p_ids_1us_na = $&xminv_p_1us_na"
meas tran xmpullup_1 find @n.xpix.xcore.xvid.xmpullup.nsg13_hv_pmos[ids] at=1.1u
meas tran xmpullup_2 find @n.xpix.xcore.xvid.xmpullup.nsg13_hv_pmos[ids] at=2.1u
let xmpullup_na = xmpullup_2 * 1e9
let xmpullup_1us_na = xmpullup_1 * 1e9
echo "xmpullup_ids_na = $&xmpullup_na"
echo "xmpullup_ids_1us_na = $&xmpullup_1us_na"

* every node at 1.1 and 2.1 us, read by the post script
linearize
set filetype=ascii
write pdown_nodes.raw

* The same with the IBDET gate clamp ten times as wide. If the gate net is what still
* moves, the current at 1.1 us falls towards the one at 2.1 us.
alter n.xpix.xcore.xbias.xoff_pdet.nsg13_hv_pmos mult = 10
tran 1n 2.1u
let ipd = -i(vdd) + i(viref)
meas tran clamp_ipd_1 find ipd at=1.1u
meas tran clamp_ipd_2 find ipd at=2.1u
let clamp_ipd_1us_na = clamp_ipd_1 * 1e9
let clamp_ipd_na = clamp_ipd_2 * 1e9
echo "wide_clamp_ipd_1us_na = $&clamp_ipd_1us_na"
echo "wide_clamp_ipd_na = $&clamp_ipd_na"
.endc
.end
