* pixel: LNA, balun and core

.subckt pixel rfin vop von pd iref vdd vss

xlna rfin rfout ibl1 ibl2 ibl3 ibl4 vcas vdd vss lna

* estimated route from the last stage to the balun
Cw_rfout rfout vss 8f

* balun, primary returned to ground, centre tap biases the detector bases
* A small secondary, resonated by the detector's own input, puts about 60% of the
* power at the detector pins. The input routes' 40 pH and 3.2 ohm limit that share.
xbal rfout vss inp inn vbdet balun lp=276p ls=40p k=0.7

xcore inp inn vbdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd vdd vss core

.ends pixel
