* core: detector, video amplifier and bias, with estimated wire loads until drawn

.subckt core inp inn vbdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd vdd vss

* estimated input routes to the detector array
* About 40 um of Metal5 from the balun to the scattered instances of each half,
* at 0.5 pH/um and 0.04 ohm/um, plus its capacitance to substrate.
Lw_inp inp inp_r 20p
Rw_inp inp_r inp_d 1.6
Cw_inp inp_d vss 6f
Lw_inn inn inn_r 20p
Rw_inn inn_r inn_d 1.6
Cw_inn inn_d vss 6f

* estimated shared emitter route of the detector array
Lw_emit vss_det vss_det_r 10p
Rw_emit vss_det_r vss 0.3
Cw_vbdet vbdet vss 8f

xdet inp_d inn_d vbdet detp detn ibdet vdd vss_det detector

* estimated video and bias routes
Cw_detp detp vss 10f
Cw_detn detn vss 10f
Cw_vop vop vss 15f
Cw_von von vss 15f
Cw_ibdet ibdet vss 10f
Cw_ibvid ibvid vss 10f

* RF pulls DETP down, so DETN drives the non-inverting input and VOP rises with RF
xvid detn detp vop von ibvid vdd vss video_amp

xbias iref pd ibl1 ibl2 ibl3 ibl4 ibdet ibvid vcas vdd vss bias

.ends core
