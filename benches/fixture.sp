* testbench fixture: the readout's reference current source

* 100 uA sourced into the pixel's IREF pin by a PMOS mirror on the readout's own supply
.subckt iref_source out
Vbench supply 0 {vdd}
Iref gate 0 100u
Xdiode gate gate supply supply sg13_hv_pmos w=40u l=2u as=11.6p ad=11.6p ps=80.58u pd=80.58u
Xout out gate supply supply sg13_hv_pmos w=40u l=2u as=11.6p ad=11.6p ps=80.58u pd=80.58u
.ends iref_source

* carrier of the 140 GHz transients
* The trapezoidal rule at a fixed 0.25 ps step answers a tone at f as the circuit does at
* tan(pi f h) / (pi h), 0.4% higher at 140 GHz, so every tank reads detuned. The transients
* drive at 139.43985 GHz, which the rule maps onto exactly 140 GHz (pre-warping).
.param carrier_tran = 139.43985g

* gain code of stages 2 to 4, as the readout's calibration sets it
* The sign-off corners' codes are a committed table, which the calib bench checks against
* the calibration rule at every corner. A deck knows its temperature and supply but not its
* corner's name, so the table is keyed by them. slow_hot and slow_hot_low_rc share both, and
* the rule gives both the same code, which calib checks at each of them. Any
* other condition gets code 0, stages 2 to 4 off, so that a run outside the table fails its
* gain instead of passing at a guessed code. A run sets its own code with gain_code >= 0
* (records runs at other temperatures, the crossed corners), and at_floor=1 gives the floor
* code, the lowest that the rule may return (where fast_cold's LNA gain reaches 26 dB), at
* which the wake and loop benches also run.
.param gain_code = -1
.param code_tt = 51 code_slow_hot = 63 code_slow_cold = 63 code_fast_cold = 14
.param code_floor = 11
.subckt gain_setting gain0 gain1 gain2 gain3 gain4 gain5 code=-1 at_floor=0
Bcode code 0 v = {at_floor} > 0 ? {code_floor} : {code} >= 0 ? {code} :
+ (abs(temper - 27) < 0.5 && abs({vdd} - 2.0) < 0.01) ? {code_tt} :
+ (abs(temper - 85) < 0.5 && abs({vdd} - 1.9) < 0.01) ? {code_slow_hot} :
+ (abs(temper + 20) < 0.5 && abs({vdd} - 1.9) < 0.01) ? {code_slow_cold} :
+ (abs(temper + 20) < 0.5 && abs({vdd} - 2.1) < 0.01) ? {code_fast_cold} : 0

* each bit at VDD level through 200 ohm, like PD
* The code node is a solved voltage, a hair either side of its integer, so each bit is taken
* half a code up. floor(63 - 1e-9) is 62 and would drop bit 0.
Bbit0 drive0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bbit1 drive1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bbit2 drive2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bbit3 drive3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bbit4 drive4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bbit5 drive5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Rbit0 drive0 gain0 200
Rbit1 drive1 gain1 200
Rbit2 drive2 gain2 200
Rbit3 drive3 gain3 200
Rbit4 drive4 gain4 200
Rbit5 drive5 gain5 200
.ends gain_setting
