* pixel: LNA, balun and core

* balun windings, also used by the wake benches that build the pixel from its blocks
.param balun_lp=174p balun_ls=13.3p

.subckt pixel rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd vss

xlna rfin rfout ibl1 ibl2 ibl3 ibl4 vcas vdd vss lna

* estimated route from the last stage to the balun
Cw_rfout rfout vss 8f

* balun, primary returned to ground, centre tap biases the detector bases
* A small secondary is resonated by the detector's own input and the 42 fF of drawn wiring
* on each input.
xbal rfout vss inp inn vbdet balun lp={balun_lp} ls={balun_ls} k=0.7

xroutes inp inn vss inp_c inn_c vssdet core_routes

xcore inp_c inn_c vbdet vssdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd gain0 gain1 gain2 gain3 gain4 gain5 vdd vss core

.ends pixel

* detector routes inside the drawn core
* Extraction gives their capacitance only, so their series L and R stand here, at the core's
* pins. Each input runs up to 35.2 um of 2 um Metal4 from its pin to the farthest of the
* array's four rows, then up to 77 um of 1 um Metal3 along each row. With every piece weighted
* by the square of its share of the current, at 0.5 pH/um and 0.088 ohm a square, that is
* about 8.5 pH and 1.13 ohm an input and 4.3 pH and 0.38 ohm for the emitter return, which
* has a spine on each side of the array (figures printed by layout/core.py).
.subckt core_routes inp inn return inp_c inn_c vssdet
Lw_inp inp inp_r 8.5p
Rw_inp inp_r inp_c 1.13
Lw_inn inn inn_r 8.3p
Rw_inn inn_r inn_c 1.11
Lw_emit vssdet vssdet_r 4.3p
Rw_emit vssdet_r return 0.38
.ends core_routes
