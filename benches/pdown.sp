* pdown: pixel supply and reference current in power-down
.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* supply and ground
Vdd vdd 0 {vdd}
Vss vss 0 0

* antenna termination
Rrf rfin vss 50

* power-down, rising at 0.1 us
Vpd pd_drive vss PWL(0 0 0.1u 0 0.1001u {vdd})
Rpd pd_drive pd 200

* reference current, measured at the pin
Xiref ref_out iref_source
Viref ref_out iref 0

* gain code, all fingers selected first and then none, so that every bit's switches are
* seen in both states in power-down
.param pdown_code = 63
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={pdown_code}

xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd vss pixel

* readout load
Cvop vop vss 1p
Cvon von vss 1p

* The operating point at tt and 85 C stalled in the HBTs' self-heating ("timestep too small")
* once the LNA's coils were retuned, and again at code 0 once the code had six bits, where
* 1e15 ohm no longer helped. 1e13 ohm from every node to ground lets it converge. It adds at
* most 0.2 pA a node, about 0.1 nA in all, to the current read here.
.options method=gear reltol=1e-4 rshunt=1e13

.control
set num_threads=1
tran 1n 2.1u
let ipd = -i(vdd) + i(viref)
meas tran ipd_all find ipd at=2.1u
let ipd_all_na = ipd_all*1e9
echo "ipd_all_na = $&ipd_all_na"
set ipd_all = "$&ipd_all"

alterparam pdown_code = 0
reset
tran 1n 2.1u

* supply plus reference pin current, the larger of the two codes
let ipd = -i(vdd) + i(viref)
meas tran ipd_1 find ipd at=1.1u
meas tran ipd_2 find ipd at=2.1u
let ipd_none_na = ipd_2*1e9
echo "ipd_none_na = $&ipd_none_na"
if $ipd_all > ipd_2
  let ipd_2 = $ipd_all
end
meas tran vg_n find v(xpix.xcore.xbias_gate_n) at=2.1u
meas tran vg_pdet find v(xpix.xcore.xbias_gate_pdet) at=2.1u
meas tran vg_pline find v(xpix.xcore.xbias_gate_pline) at=2.1u
meas tran vg_pcas find v(xpix.xcore.xbias_gate_pcas) at=2.1u

let ipd_na = ipd_2*1e9
let ipd_1us_na = ipd_1*1e9
let vg_n_v = vg_n
let vg_pdet_v = vg_pdet
let vg_pline_v = vg_pline
let vg_pcas_v = vg_pcas
echo "ipd_na = $&ipd_na"
echo "ipd_1us_na = $&ipd_1us_na"
echo "vg_n_v = $&vg_n_v"
echo "vg_pdet_v = $&vg_pdet_v"
echo "vg_pline_v = $&vg_pline_v"
echo "vg_pcas_v = $&vg_pcas_v"
.endc
.end
