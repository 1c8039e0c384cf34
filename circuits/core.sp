* core: detector, video amplifier and bias (the drawn block)

* The detector's emitters and its centre-tap bypass return on their own pin, VSSDET,
* so that the level above can carry that route's inductance and resistance.
.subckt core inp inn vbdet vssdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd gain0 gain1 gain2 gain3 gain4 gain5 vdd vss

xdet inp inn vbdet detp detn ibdet vcdet vssdet vdd vss detector

* RF pulls DETP down, so DETN drives the non-inverting input and VOP rises with RF
xvid detn detp vop von ibvid vdd vss video_amp

xbias iref pd gain0 gain1 gain2 gain3 gain4 gain5 ibl1 ibl2 ibl3 ibl4 ibdet ibvid vcas vcdet vdd vss bias

.ends core
