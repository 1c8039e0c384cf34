* noise_spectrum: whole-chain output noise from 1 Hz to 100 MHz, video response and LNA gain

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* resp's pixel, antenna port, loads and video test current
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
Ivideo xpix.xcore.detp xpix.xcore.detn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op

* LNA transducer gain into the balun, to tie the run to resp's at the same corner
ac lin 1 140g 140g
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let vsource = v(src)
wrdata noise_spectrum_ac.txt vload iload vsource

* VOP - VON noise density over the video band
noise v(vop, von) vrf dec 20 1 100meg
setplot noise1
let output_noise = onoise_spectrum
wrdata noise_spectrum_noise.txt output_noise

* video response from a current into the detector outputs, as resp measures its gain,
* so that NEP at each frequency uses the responsivity at that frequency
alter vrf acmag = 0
alter ivideo acmag = 1u
ac dec 20 1 100meg
let vvideo_out = v(vop) - v(von)
wrdata noise_spectrum_video.txt vvideo_out
.endc
.end
