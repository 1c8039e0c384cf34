* pixel: LNA, balun and core

.subckt pixel rfin vop von pd iref vdd vss

xlna rfin rfout ibl1 ibl2 ibl3 ibl4 vcas vdd vss lna

* estimated route from the last stage to the balun
Cw_rfout rfout vss 8f

* balun, primary returned to ground, centre tap biases the detector bases
xbal rfout vss inp inn vbdet balun lp=150p ls=150p k=0.7

xcore inp inn vbdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd vdd vss core

.ends pixel
