* stage_bias: LNA stage 2 current from its 400 uA line, four ways of setting it
* Each copy is one CE/CB cell with the CB base at VDD, as built, fed by an ideal 400 uA line.

Vdd vdd 0 {vdd}
.param lx4=1.5u

* as built: rsil reference diode against an rppd emitter resistor
Il0 vdd r0 400u
Xr_b0 r0 b0 0 rppd w=0.5u l=3.03u
Xce0 x0 b0 e0 0 npn13G2 Nx=4
Xcb0 c0 vdd x0 0 npn13G2 Nx=4
Vc0 vdd c0 0
Xq_r0 r0 r0 er0 0 npn13G2 Nx=1
Xr_r0 er0 0 0 rsil w=1u l=70u
Xr_e0 e0 0 0 rppd w=15u l=0.61u

* rppd reference of the emitter resistor's own width
Il1 vdd r1 400u
Xr_b1 r1 b1 0 rppd w=0.5u l=3.03u
Xce1 x1 b1 e1 0 npn13G2 Nx=4
Xcb1 c1 vdd x1 0 npn13G2 Nx=4
Vc1 vdd c1 0
Xq_r1 r1 r1 er1 0 npn13G2 Nx=1
Xr_r1 er1 0 0 rppd w=15u l=35u
Xr_e1 e1 0 0 rppd w=15u l=0.61u

* rppd reference against an rsil emitter resistor at 0.2 V
Il2 vdd r2 400u
Xr_b2 r2 b2 0 rppd w=0.5u l=3.03u
Xce2 x2 b2 e2 0 npn13G2 Nx=4
Xcb2 c2 vdd x2 0 npn13G2 Nx=4
Vc2 vdd c2 0
Xq_r2 r2 r2 er2 0 npn13G2 Nx=1
Xr_r2 er2 0 0 rppd w=1u l=3.1u
Xr_e2 e2 0 0 rsil w=10u l=42u

* equal-density npn sink in the emitter (Nx = 16 against the Nx = 1 reference)
Il3 vdd r3 400u
Xr_b3 r3 b3 0 rppd w=0.5u l=3.03u
Xce3 x3 b3 e3 0 npn13G2 Nx=4
Xcb3 c3 vdd x3 0 npn13G2 Nx=4
Vc3 vdd c3 0
Xr_x3 r3 m3 0 rppd w=0.5u l=1.2u
Xq_r3 m3 m3 er3 0 npn13G2 Nx=1
Xr_r3 er3 0 0 rppd w=0.5u l=0.7u
Xs3a e3 m3 sx3 0 npn13G2 Nx=8
Xs3b e3 m3 sx3 0 npn13G2 Nx=8
Xr_s3 sx3 0 0 rppd w=8u l=0.7u

* equal-density nMOS sink in the emitter, W ratio 15.25 to its diode
Il4 vdd r4 400u
Xr_b4 r4 b4 0 rppd w=0.5u l=3.03u
Xce4 x4 b4 e4 0 npn13G2 Nx=4
Xcb4 c4 vdd x4 0 npn13G2 Nx=4
Vc4 vdd c4 0
Xr_x4 r4 m4 0 rppd w=0.5u l={lx4}
Xm_d4 m4 m4 0 0 sg13_hv_nmos w=200u l=0.5u ng=20 as=29p ad=29p ps=221u pd=221u
Xm_s4 e4 m4 0 0 sg13_hv_nmos w=3050u l=0.5u ng=305 as=442p ad=442p ps=3660u pd=3660u

.control
set num_threads=1
op
let istage_ma0 = i(vc0) * 1e3
let istage_ma1 = i(vc1) * 1e3
let istage_ma2 = i(vc2) * 1e3
let istage_ma3 = i(vc3) * 1e3
let vce_ce_v0 = v(x0) - v(e0)
let vce_ce_v1 = v(x1) - v(e1)
let vce_ce_v2 = v(x2) - v(e2)
let vce_ce_v3 = v(x3) - v(e3)
let istage_ma4 = i(vc4) * 1e3
let vce_ce_v4 = v(x4) - v(e4)
let ve_v4 = v(e4)
echo istage_ma0 = $&istage_ma0
echo istage_ma1 = $&istage_ma1
echo istage_ma2 = $&istage_ma2
echo istage_ma3 = $&istage_ma3
echo vce_ce_v0 = $&vce_ce_v0
echo vce_ce_v1 = $&vce_ce_v1
echo vce_ce_v2 = $&vce_ce_v2
echo vce_ce_v3 = $&vce_ce_v3
echo istage_ma4 = $&istage_ma4
echo vce_ce_v4 = $&vce_ce_v4
echo ve_v4 = $&ve_v4
.endc
.end
