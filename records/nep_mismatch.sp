* nep_mismatch: 100 Hz output noise and NEP of one mismatch sample

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* the corner's nominal responsivity, from resp, given as --at responsivity_mvw=...
.param responsivity_mvw=0
Vresponsivity responsivity 0 {responsivity_mvw}

* resp's pixel, antenna port and loads
Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Xiref iref iref_source
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={gain_code}
Vrf src 0 dc 0 ac 1
Rsource src rfin 50
Xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd 0 pixel
Cvop vop 0 1p
Cvon von 0 1p

.control
set num_threads=1

* the sample's own offset, to tie it to the offset bench's draw
op
let vos = 1000 * (v(vop) - v(von))
let ddet = 1000 * (v(xpix.xcore.detp) - v(xpix.xcore.detn))
let responsivity_vw = 1e6 * v(responsivity)
echo "vos_mv = $&vos"
echo "ddet_mv = $&ddet"
set responsivity_vw = "$&responsivity_vw"

* whole chain at 100 Hz, each device's share printed once
noise v(vop, von) vrf lin 1 100 100 1
setplot noise1
let output_noise = onoise_spectrum
let vn100_nv = 1e9 * output_noise
echo "vn100_nv = $&vn100_nv"
print all

* NEP over the nominal responsivity
if $responsivity_vw > 0
  let nep_fw = 1e15 * output_noise / $responsivity_vw
  echo "nep_fw = $&nep_fw"
else
  echo "nep_fw = failed, no responsivity given"
end
.endc
.end
