* calib: the readout's gain calibration at this corner, against the committed code table

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Xiref iref iref_source
Vrf src 0 dc 0 ac 1
Rsource src rfin 50
Xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd 0 pixel
Cvop vop 0 1p
Cvon von 0 1p

* the code under trial, driven like the fixture's, and the table's code and the floor code
* on spare fixtures
Vbit0 drive0 0 0
Vbit1 drive1 0 0
Vbit2 drive2 0 0
Vbit3 drive3 0 0
Vbit4 drive4 0 0
Vbit5 drive5 0 0
Rbit0 drive0 gain0 200
Rbit1 drive1 gain1 200
Rbit2 drive2 gain2 200
Rbit3 drive3 gain3 200
Rbit4 drive4 gain4 200
Rbit5 drive5 gain5 200
Xtable table0 table1 table2 table3 table4 table5 gain_setting code={gain_code}
Xfloor floor0 floor1 floor2 floor3 floor4 floor5 gain_setting at_floor=1

* differential test current into the detector outputs, for the video gain at 10 kHz
Ivideo xpix.xcore.detp xpix.xcore.detn dc 0 ac 0

* 1 uW at 140 GHz into the balun for the responsivity, open during the noise runs
Vamplitude amplitude 0 dc 0
Binject drive 0 v = v(amplitude) * sin(2 * 3.14159265358979 * {carrier_tran} * time) * min(time / 2n, 1)
Vinject drive inject dc 0 ac 0
Rinject inject xpix.rfout 1e9

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let table_code = v(xtable.code)
echo table_code = $&table_code
set table_code = "$&table_code"
let floor_code = v(xfloor.code)
echo floor_code = $&floor_code
let supply = v(vdd)
set supply = "$&supply"

* the balun's load conductance, driven from its own input alone
* With stages 2 to 4 nearly off, stage 1 still reaches the detector through the IBL1 line, so
* the primary's V and I under the antenna's drive no longer give the load at low codes.
alter vrf acmag = 0
alter rinject = 50
alter vinject acmag = 1
ac lin 60 5g 300g
let conductance = real(i(l.xpix.xbal.lp) / v(xpix.rfout))
set loadplot = $curplot
alter vinject acmag = 0
alter rinject = 1e9
alter vrf acmag = 1

* The antenna sits at the die's temperature during calibration, so the source keeps the
* circuit temperature here, unlike the 290 K source of the lna and sqlaw benches.
* Every code from the top down, each as one .ac and one .noise run on a 5 GHz grid, which
* holds 140 GHz for the gain step.
foreach code 63 62 61 60 59 58 57 56 55 54 53 52 51 50 49 48 47 46 45 44 43 42 41 40 39 38 37 36 35 34 33 32 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit4 = floor($code / 16) - 2 * floor($code / 32)
  let bit5 = floor($code / 32)
  alter vbit0 dc = $supply * bit0
  alter vbit1 dc = $supply * bit1
  alter vbit2 dc = $supply * bit2
  alter vbit3 dc = $supply * bit3
  alter vbit4 dc = $supply * bit4
  alter vbit5 dc = $supply * bit5
  ac lin 60 5g 300g
  let vload = v(xpix.rfout)
  let iload = i(l.xpix.xbal.lp)
  let vsource = v(src)
  set acplot = $curplot
  noise v(xpix.rfout) vrf lin 60 5g 300g
  setplot previous
  let vload = {$acplot}.vload
  let iload = {$acplot}.iload
  let vsource = {$acplot}.vsource
  let conductance = {$loadplot}.conductance
  let output_noise = onoise_spectrum
  wrdata calib_noise_{$code}.txt output_noise conductance vload iload vsource
end

* responsivity per delivered watt at the table's code
let table_value = $table_code
let bit0 = table_value - 2 * floor(table_value / 2)
let bit1 = floor(table_value / 2) - 2 * floor(table_value / 4)
let bit2 = floor(table_value / 4) - 2 * floor(table_value / 8)
let bit3 = floor(table_value / 8) - 2 * floor(table_value / 16)
let bit4 = floor(table_value / 16) - 2 * floor(table_value / 32)
let bit5 = floor(table_value / 32)
alter vbit0 dc = $supply * bit0
alter vbit1 dc = $supply * bit1
alter vbit2 dc = $supply * bit2
alter vbit3 dc = $supply * bit3
alter vbit4 dc = $supply * bit4
alter vbit5 dc = $supply * bit5

* KLU from here on: ngspice refuses .noise under KLU, but takes the switch once the noise
* runs are done. 1e15 ohm from every node to ground lets KLU's operating point converge on
* the extracted core at slow_cold.
option klu rshunt=1e15
alter vrf acmag = 0
alter ivideo acmag = 1u
ac lin 1 10k 10k
let vvideo_in = v(xpix.xcore.detn) - v(xpix.xcore.detp)
let vvideo_out = v(vop) - v(von)
wrdata calib_video.txt vvideo_in vvideo_out
alter ivideo acmag = 0

alter rinject = 50
alter vinject acmag = 1
ac lin 1 140g 140g
let per_volt = 0.5 * (re(v(xpix.rfout)) * re(i(l.xpix.xbal.lp)) + im(v(xpix.rfout)) * im(i(l.xpix.xbal.lp)))
let amplitude_v = sqrt(1u / per_volt)
alter vinject acmag = 0
alter vamplitude dc = amplitude_v

save v(xpix.xcore.detp) v(xpix.xcore.detn) v(xpix.rfout) l.xpix.xbal.lp#branch
tran 0.25p 14n 0 0.25p
rusage tranpoints traniter trantime
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let vdetector = v(xpix.xcore.detn) - v(xpix.xcore.detp)
wrdata calib_tran.txt vload iload vdetector
.endc
.end
