* lna: four npn13G2 cascode stages at 140 GHz
.subckt lna rfin rfout ibl1 ibl2 ibl3 ibl4 vcas vdd vss

* Every match is tuned at slow_hot, where the cell's available gain is lowest
* (tables/npn13g2_cascode.csv). The same networks give about 20 dB more at fast_cold,
* where the cell alone is only potentially stable, so mu is checked at every corner.
* The interstage and output matches give up about 1.9 dB at slow_hot to halve the noise
* power that the LNA puts on the balun at fast_cold, which would otherwise compress the
* detector there.

* input match
Xc_in rfin in1 cap_cmim w=19.49u l=19.49u $ 573 fF, DC block, part of the input match
Xl_b in1 b1 coil l=44.1p $ with Le, tunes the input near 50 ohm and Zopt at 140 GHz
Xl_e e1 es1 coil l=11.3p $ real part of Zin near 50 ohm at the NF-optimum current

* stage 1
Xq_ce1 x1 b1 e1 vss npn13G2 Nx=4 $ 3 mA, 12 mA/um2, least NF of Nx = 2, 3, 4 and 6 in our sweep
Xq_cb1 c1 cb1 x1 vss npn13G2 Nx=4 $ same size as the CE device
Xr_e1 es1 vss vss rppd w=15u l=1.49u $ 30 ohm, sets 3 mA against the reference
Xc_e1 es1 vss cap_cmim w=57.4u l=57.4u $ 5 pF puts the RC corner at 1 to 2 GHz. At 1 pF the capacitive emitter gave mu < 0 near 30 GHz at fast_cold.
Xr_cas1 vcas cb1 vss rppd w=1u l=1.52u $ isolates this CB base from the shared vcas line
Xc_cas1 cb1 vss cap_cmim w=23.0u l=23.0u $ CB base bypass, about 1.4 ohm at 140 GHz
Xl_c1 c1 vdd coil l=37.1p $ resonates the collector and base 2 near 140 GHz
Xc_c1 c1 b2 cap_cmim w=3.70u l=3.70u $ 21 fF, completes the L match
Xc_dd1 vdd vss cap_cmim w=25.7u l=25.7u $ local supply bypass

* stage 1 bias
Xq_ref1 ibl1 ibl1 er1 vss npn13G2 Nx=1 $ smallest device, so 400 uA gives 6.3 mA/um2
Xr_ref1 er1 vss vss rsil w=1u l=47.3u $ about 330 ohm, 130 mV at tt. rsil rises with temperature and holds the stage current up when hot.
Xc_bl1 ibl1 vss cap_cmim w=11.5u l=11.5u $ filters reference noise
Xr_b1 ibl1 b1 vss rppd w=0.5u l=4.55u $ 3 kohm, far above the base impedance

* stage 2
Xq_ce2 x2 b2 e2 vss npn13G2 Nx=4 $ 6.1 mA, 24 mA/um2, within 0.1 dB of the cell's best MAG at slow_hot (tables/npn13g2_cascode.csv)
Xq_cb2 c2 cb2 x2 vss npn13G2 Nx=4 $ same size as the CE device
Xr_e2 e2 vss vss rppd w=15u l=0.61u $ 15 ohm, sets the stage current against the reference
Xc_e2 e2 vss cap_cmim w=57.4u l=57.4u $ 5 pF, same reason as stage 1
Xr_cas2 vcas cb2 vss rppd w=1u l=1.52u $ isolates this CB base from the shared vcas line
Xc_cas2 cb2 vss cap_cmim w=23.0u l=23.0u $ CB base bypass, about 1.4 ohm at 140 GHz
Xl_c2 c2 vdd coil l=39.7p $ resonates the collector and base 3 near 140 GHz
Xc_c2 c2 b3 cap_cmim w=3.30u l=3.30u $ 17 fF, completes the L match
Xc_dd2 vdd vss cap_cmim w=25.7u l=25.7u $ local supply bypass

* stage 2 bias
Xq_ref2 ibl2 ibl2 er2 vss npn13G2 Nx=1 $ smallest device, so 400 uA gives 6.3 mA/um2
Xr_ref2 er2 vss vss rsil w=1u l=70u $ about 490 ohm, 0.2 V at tt, for 6.1 mA in the stage. rsil rises with temperature and holds the stage current up when hot.
Xc_bl2 ibl2 vss cap_cmim w=11.5u l=11.5u $ filters reference noise
Xr_b2 ibl2 b2 vss rppd w=0.5u l=3.03u $ 2 kohm, far above the base impedance

* stage 3
Xq_ce3 x3 b3 e3 vss npn13G2 Nx=4 $ 6.1 mA, 24 mA/um2, within 0.1 dB of the cell's best MAG at slow_hot (tables/npn13g2_cascode.csv)
Xq_cb3 c3 cb3 x3 vss npn13G2 Nx=4 $ same size as the CE device
Xr_e3 e3 vss vss rppd w=15u l=0.61u $ 15 ohm, sets the stage current against the reference
Xc_e3 e3 vss cap_cmim w=57.4u l=57.4u $ 5 pF, same reason as stage 1
Xr_cas3 vcas cb3 vss rppd w=1u l=1.52u $ isolates this CB base from the shared vcas line
Xc_cas3 cb3 vss cap_cmim w=23.0u l=23.0u $ CB base bypass, about 1.4 ohm at 140 GHz
Xl_c3 c3 vdd coil l=40.9p $ resonates the collector and base 4 near 140 GHz
Xc_c3 c3 b4 cap_cmim w=3.82u l=3.82u $ 23 fF, completes the L match
Xc_dd3 vdd vss cap_cmim w=25.7u l=25.7u $ local supply bypass

* stage 3 bias
Xq_ref3 ibl3 ibl3 er3 vss npn13G2 Nx=1 $ smallest device, so 400 uA gives 6.3 mA/um2
Xr_ref3 er3 vss vss rsil w=1u l=70u $ about 490 ohm, 0.2 V at tt, for 6.1 mA in the stage. rsil rises with temperature and holds the stage current up when hot.
Xc_bl3 ibl3 vss cap_cmim w=11.5u l=11.5u $ filters reference noise
Xr_b3 ibl3 b3 vss rppd w=0.5u l=3.03u $ 2 kohm, far above the base impedance

* stage 4
Xq_ce4 x4 b4 e4 vss npn13G2 Nx=4 $ 6.1 mA, 24 mA/um2, within 0.1 dB of the cell's best MAG at slow_hot (tables/npn13g2_cascode.csv)
Xq_cb4 c4 cb4 x4 vss npn13G2 Nx=4 $ same size as the CE device
Xr_e4 e4 vss vss rppd w=15u l=0.61u $ 15 ohm, sets the stage current against the reference
Xc_e4 e4 vss cap_cmim w=57.4u l=57.4u $ 5 pF, same reason as stage 1
Xr_cas4 vcas cb4 vss rppd w=1u l=1.52u $ isolates this CB base from the shared vcas line
Xc_cas4 cb4 vss cap_cmim w=23.0u l=23.0u $ CB base bypass, about 1.4 ohm at 140 GHz
Xl_c4 c4 vdd coil l=66.0p $ with lp and ls, matches into the balun
Xc_c4 c4 rfout cap_cmim w=12.07u l=12.07u $ 221 fF, completes the L match
Xc_dd4 vdd vss cap_cmim w=25.7u l=25.7u $ local supply bypass

* stage 4 bias
Xq_ref4 ibl4 ibl4 er4 vss npn13G2 Nx=1 $ smallest device, so 400 uA gives 6.3 mA/um2
Xr_ref4 er4 vss vss rsil w=1u l=70u $ about 490 ohm, 0.2 V at tt, for 6.1 mA in the stage. rsil rises with temperature and holds the stage current up when hot.
Xc_bl4 ibl4 vss cap_cmim w=11.5u l=11.5u $ filters reference noise
Xr_b4 ibl4 b4 vss rppd w=0.5u l=3.03u $ 2 kohm, far above the base impedance

* estimated wire loads
Cw_rfin rfin vss 5f
Cw_b1 b1 vss 3f
Cw_e1 e1 vss 2f
Cw_x1 x1 vss 2f
Cw_c1 c1 vss 4f
Cw_cb1 cb1 vss 2f
Cw_b2 b2 vss 3f
Cw_x2 x2 vss 2f
Cw_c2 c2 vss 4f
Cw_cb2 cb2 vss 2f
Cw_b3 b3 vss 3f
Cw_x3 x3 vss 2f
Cw_c3 c3 vss 4f
Cw_cb3 cb3 vss 2f
Cw_b4 b4 vss 3f
Cw_x4 x4 vss 2f
Cw_c4 c4 vss 4f
Cw_cb4 cb4 vss 2f

.ends lna
