* pixel: LNA, balun and core

.subckt pixel rfin vop von pd iref vdd vss

xlna rfin rfout ibl1 ibl2 ibl3 ibl4 vcas vdd vss lna

* estimated route from the last stage to the balun
Cw_rfout rfout vss 8f

* balun, primary returned to ground, centre tap biases the detector bases
* A small secondary, resonated by the detector's own input, puts about 60% of the
* power at the detector pins. The input routes' 40 pH and 3.2 ohm limit that share.
xbal rfout vss inp inn vbdet balun lp=237p ls=34.3p k=0.7

* detector routes inside the core
* Extraction gives their capacitance only, so their series L and R stand here, at the
* core's pins: about 40 um of Metal5 to each input array and a short emitter return,
* at 0.5 pH/um and 0.04 ohm/um.
Lw_inp inp inp_r 20p
Rw_inp inp_r inp_c 1.6
Lw_inn inn inn_r 20p
Rw_inn inn_r inn_c 1.6
Lw_emit vssdet vssdet_r 10p
Rw_emit vssdet_r vss 0.3

xcore inp_c inn_c vbdet vssdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd vdd vss core

.ends pixel
