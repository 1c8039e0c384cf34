* kick: the LNA struck at its inner nodes with no RF, at the table, top and floor codes

.include circuits/pixel.sp
.include circuits/core.sp
.include benches/fixture.sp

* Supply through 200 pH and 1 ohm of grid, the supply impedance that the pixel must tolerate,
* so that loops through the local VDD bypasses and the shared rail can ring too
Vdd supply 0 {vdd}
Lgrid supply grid 200p
Rgrid grid vdd 1
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Xiref iref iref_source
Rsource rfin 0 50
Xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd 0 pixel
Cvop vop 0 1p
Cvon von 0 1p

* gain bits, set for each code in the control block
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

* the table's code and the floor code, each on a spare fixture
Xtable table0 table1 table2 table3 table4 table5 gain_setting code={gain_code}
Xfloor floor0 floor1 floor2 floor3 floor4 floor5 gain_setting at_floor=1

* strikes of 1 mA for 2 ps, 20 ps in, a few mV at an RF node and far above the transient's tolerance
Ikick_c1 0 xpix.xlna.c1 pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)
Ikick_c2 0 xpix.xlna.c2 pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)
Ikick_c3 0 xpix.xlna.c3 pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)
Ikick_c4 0 xpix.xlna.c4 pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)
Ikick_cb1 0 xpix.xlna.cb1 pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)
Ikick_cb2 0 xpix.xlna.cb2 pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)
Ikick_cb3 0 xpix.xlna.cb3 pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)
Ikick_cb4 0 xpix.xlna.cb4 pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)
Ikick_e2 0 xpix.xlna.e2 pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)
Ikick_vcas 0 xpix.vcas pwl(0 0 20p 0 21p 1m 23p 1m 24p 0)

* KLU is about 30% faster a step on the extracted core, and this deck runs no .noise
* 1e15 ohm from every node to ground lets KLU's operating point converge on the extracted
* core at slow_cold, and adds nothing that this deck reads.
* At the default reltol the Newton error leaves nV bursts on the settled supply, which ring
* the grid at 8 GHz and read as 2.5e-4 of VDD's early ringing at slow_hot, so it is 1e-4.
.options method=trap klu rshunt=1e15 reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A CB base's early ringing can be a tenth of a uV, so the data keep 15 digits. At 10 digits
* one step of rounding read as 1e-3 of it at slow_hot.
set numdgt=15

* codes
op
let table_code = floor(v(xtable.code) + 0.5)
let floor_code = floor(v(xfloor.code) + 0.5)
let supply = v(supply)
echo table_code = $&table_code
echo top_code = 63
echo floor_code = $&floor_code
set table_code = "$&table_code"
set floor_code = "$&floor_code"
set supply = "$&supply"

save v(xpix.rfout) v(xpix.xlna.cb1) v(xpix.xlna.cb2) v(xpix.xlna.cb3) v(xpix.xlna.cb4) v(xpix.xlna.c2)
+ v(xpix.vcas) v(xpix.xlna.vloc2) v(vdd)

* The codes run from the lowest up, so a code that two roles share sits next to itself
* and runs once. Its data file is named by the code.
* Each run ends 20 ps past the late window. Its last step is a short one, after which the
* trapezoidal rule throws VCAS off by up to 1 uV for that one point.
set previous = -1
foreach code $floor_code $table_code 63
  if $code <> $previous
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
    tran 0.25p 3.02n 0 0.25p
    let rfout = v(xpix.rfout)
    let cb1 = v(xpix.xlna.cb1)
    let cb2 = v(xpix.xlna.cb2)
    let cb3 = v(xpix.xlna.cb3)
    let cb4 = v(xpix.xlna.cb4)
    let c2 = v(xpix.xlna.c2)
    let vcas = v(xpix.vcas)
    let vloc2 = v(xpix.xlna.vloc2)
    let vdd = v(vdd)
    wrdata kick_code{$code}.txt rfout cb1 cb2 cb3 cb4 c2 vcas vloc2 vdd
  end
  set previous = $code
end
.endc
.end
