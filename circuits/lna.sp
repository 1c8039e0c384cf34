* lna: four npn13G2 cascode stages at 140 GHz
.subckt lna rfin rfout ibl1 ibl2 ibl3 ibl4 vcas vdd vss

* Every match is tuned at the two slow_hot corners together, where the cell's available gain
* is lowest (tables/npn13g2_cascode.csv). The kit's MIM corner moves each series capacitor by
* 10% between them, so the networks are judged by the lower of the two 140 GHz gains and the
* passband's peak sits between them. The same networks give far more gain at fast_cold, where
* the cell alone is only potentially stable, so mu is checked at every corner, and the gain
* code takes the fast dies down. Series capacitors of 7 um plates or more are the kit's
* cap_rfcmim. Smaller ones carry its plate and feed inductance as an estimated wire load.

* Stage currents
* Each stage's current is its line current times the ratio of 13 rppd units (15 x 0.61 um) to
* the one unit of its emitter resistor (two in stage 1), held by a loop rather than a diode
* mirror. A mirror from a 6.3 mA/um2 reference into the 24 mA/um2 CE device leaves about 90 mV
* of VBE difference and the base-feed drop unscaled, so its current moved 13% over the resistor
* corner (records/attempts/stage_current_1.txt to _4.txt). The line flows through Xq_k and the
* 13 units. Xq_a and Xq_b, at equal density, compare that drop with the CE emitter's, and Xm_c drives
* the CE base until the two agree, so only the ratios of like resistors and of emitter areas set
* the current, and it stays flat over temperature. The loop runs from VCAS, which power-down
* takes to VSS. Its dominant pole is Xc_o, from the comparator's output to VCAS, which also holds
* Xm_c off while VCAS rises.

* input match
Xc_in rfin in1 vss cap_rfcmim w=19.49u l=19.49u wfeed=2u $ 573 fF, DC block, part of the input match
Xl_b in1 b1 coil l=41.1p $ with Le, tunes the input near 50 ohm and Zopt at 140 GHz
Xl_e e1 es1 coil l=8.3p $ real part of Zin near 50 ohm at the NF-optimum current

* stage 1
Xq_ce1 x1 b1 e1 vss npn13G2 Nx=4 $ 3 mA, 12 mA/um2, least NF of Nx = 2, 3, 4 and 6 in our sweep
Xq_cb1 c1 cb1 x1 vss npn13G2 Nx=4 $ same size as the CE device
Xr_e1_1 es1 es1_1 vss rppd w=15u l=0.61u
Xr_e1_2 es1_1 vss vss rppd w=15u l=0.61u $ two units, 30 ohm, so the set resistor gives half the current
Xc_e1 es1 vss cap_cmim w=57.4u l=57.4u $ 5 pF, RC corner at 1 to 2 GHz. At 1 pF the capacitive emitter gave mu < 0 near 30 GHz at fast_cold.
Xr_cas1 vcas cb1 vss rppd w=1u l=1.52u $ isolates this CB base from the shared vcas line
Xc_cas1 cb1 vss cap_cmim w=23.0u l=23.0u $ CB base bypass, about 1.4 ohm at 140 GHz
Xl_c1 c1 vdd coil l=43.1p $ resonates the collector and base 2 near 140 GHz
Xc_c1 c1 c1_plate cap_cmim w=3.69u l=3.69u $ 21 fF, completes the L match
Lw_c1 c1_plate b2 6.82p $ plate and feed of a 3.7 um plate, cap_rfcmim's formula
Xc_dd1 vdd vss cap_cmim w=25.7u l=25.7u $ local supply bypass

* stage 1 current loop
Xr_set1_1 src1 set1_1 vss rppd w=15u l=0.61u
Xr_set1_2 set1_1 set1_2 vss rppd w=15u l=0.61u
Xr_set1_3 set1_2 set1_3 vss rppd w=15u l=0.61u
Xr_set1_4 set1_3 set1_4 vss rppd w=15u l=0.61u
Xr_set1_5 set1_4 set1_5 vss rppd w=15u l=0.61u
Xr_set1_6 set1_5 set1_6 vss rppd w=15u l=0.61u
Xr_set1_7 set1_6 set1_7 vss rppd w=15u l=0.61u
Xr_set1_8 set1_7 set1_8 vss rppd w=15u l=0.61u
Xr_set1_9 set1_8 set1_9 vss rppd w=15u l=0.61u
Xr_set1_10 set1_9 set1_10 vss rppd w=15u l=0.61u
Xr_set1_11 set1_10 set1_11 vss rppd w=15u l=0.61u
Xr_set1_12 set1_11 set1_12 vss rppd w=15u l=0.61u
Xr_set1_13 set1_12 vss vss rppd w=15u l=0.61u
Xq_k1 ibl1 ibl1 src1 vss npn13G2 Nx=10 $ carries the line
Xq_a1a ca1 ibl1 src1 vss npn13G2 Nx=1 $ a fifth of the line in two instances, which halves their mismatch
Xq_a1b ca1 ibl1 src1 vss npn13G2 Nx=1
Xq_b1a o1 ibl1 es1 vss npn13G2 Nx=1 $ senses the CE emitter
Xq_b1b o1 ibl1 es1 vss npn13G2 Nx=1
Xm_a1 ca1 ca1 vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xm_b1 o1 ca1 vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xr_up1 vcas o1 vss rhigh w=0.5u l=368u $ 1 Mohm, holds Xm_c off at code 0, when the comparator has no current
Xc_o1 vcas oz1 cap_cmim w=44.7u l=44.7u $ 3 pF, the loop's dominant pole
Xr_z1 oz1 o1 vss rppd w=0.5u l=5.5u $ 3 kohm, a zero, which took a line step's overshoot at fast_cold from about 45% to under 30%
Xm_c1 fb1 o1 vcas vcas sg13_hv_pmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xr_pd1 fb1 vss vss rppd w=0.5u l=192u $ 100 kohm, gives Xm_c a load at every code
Xc_bl1 fb1 vss cap_cmim w=11.5u l=11.5u $ filters the base feed
Xr_b1 fb1 b1 vss rppd w=0.5u l=4.55u $ 3 kohm, far above the base impedance

* stage 2
Xq_ce2 x2 b2 e2 vss npn13G2 Nx=4 $ 6.3 mA, 25 mA/um2 at code 31, within 0.1 dB of the cell's best MAG at slow_hot (tables/npn13g2_cascode.csv)
Xq_cb2 c2 cb2 x2 vss npn13G2 Nx=4 $ same size as the CE device
Xr_e2 e2 vss vss rppd w=15u l=0.61u $ one unit, 15 ohm
Xc_e2 e2 vss cap_cmim w=57.4u l=57.4u $ 5 pF, RC corner at 1 to 2 GHz. At 1 pF the capacitive emitter gave mu < 0 near 30 GHz at fast_cold.
Xr_cas2 vcas cb2 vss rppd w=1u l=1.52u $ isolates this CB base from the shared vcas line
Xc_cas2 cb2 vss cap_cmim w=23.0u l=23.0u $ CB base bypass, about 1.4 ohm at 140 GHz
Xl_c2 c2 vdd coil l=42.7p $ resonates the collector and base 3 near 140 GHz
Xc_c2 c2 c2_plate cap_cmim w=3.41u l=3.41u $ 18 fF, completes the L match
Lw_c2 c2_plate b3 6.70p $ plate and feed of a 3.4 um plate, cap_rfcmim's formula
Xc_dd2 vdd vss cap_cmim w=25.7u l=25.7u $ local supply bypass

* stage 2 current loop
Xr_set2_1 src2 set2_1 vss rppd w=15u l=0.61u
Xr_set2_2 set2_1 set2_2 vss rppd w=15u l=0.61u
Xr_set2_3 set2_2 set2_3 vss rppd w=15u l=0.61u
Xr_set2_4 set2_3 set2_4 vss rppd w=15u l=0.61u
Xr_set2_5 set2_4 set2_5 vss rppd w=15u l=0.61u
Xr_set2_6 set2_5 set2_6 vss rppd w=15u l=0.61u
Xr_set2_7 set2_6 set2_7 vss rppd w=15u l=0.61u
Xr_set2_8 set2_7 set2_8 vss rppd w=15u l=0.61u
Xr_set2_9 set2_8 set2_9 vss rppd w=15u l=0.61u
Xr_set2_10 set2_9 set2_10 vss rppd w=15u l=0.61u
Xr_set2_11 set2_10 set2_11 vss rppd w=15u l=0.61u
Xr_set2_12 set2_11 set2_12 vss rppd w=15u l=0.61u
Xr_set2_13 set2_12 vss vss rppd w=15u l=0.61u
Xq_k2 ibl2 ibl2 src2 vss npn13G2 Nx=10 $ carries the line
Xq_a2a ca2 ibl2 src2 vss npn13G2 Nx=1 $ a fifth of the line in two instances, which halves their mismatch
Xq_a2b ca2 ibl2 src2 vss npn13G2 Nx=1
Xq_b2a o2 ibl2 e2 vss npn13G2 Nx=1 $ senses the CE emitter
Xq_b2b o2 ibl2 e2 vss npn13G2 Nx=1
Xm_a2 ca2 ca2 vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xm_b2 o2 ca2 vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xr_up2 vcas o2 vss rhigh w=0.5u l=368u $ 1 Mohm, holds Xm_c off at code 0, when the comparator has no current
Xc_o2 vcas oz2 cap_cmim w=44.7u l=44.7u $ 3 pF, the loop's dominant pole
Xr_z2 oz2 o2 vss rppd w=0.5u l=5.5u $ 3 kohm, a zero, which took a line step's overshoot at fast_cold from about 45% to under 30%
Xm_c2 fb2 o2 vcas vcas sg13_hv_pmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xr_pd2 fb2 vss vss rppd w=0.5u l=192u $ 100 kohm, gives Xm_c a load at every code
Xc_bl2 fb2 vss cap_cmim w=11.5u l=11.5u $ filters the base feed
Xr_b2 fb2 b2 vss rppd w=0.5u l=3.03u $ 2 kohm, far above the base impedance

* stage 3
Xq_ce3 x3 b3 e3 vss npn13G2 Nx=4 $ 6.3 mA, 25 mA/um2 at code 31, within 0.1 dB of the cell's best MAG at slow_hot (tables/npn13g2_cascode.csv)
Xq_cb3 c3 cb3 x3 vss npn13G2 Nx=4 $ same size as the CE device
Xr_e3 e3 vss vss rppd w=15u l=0.61u $ one unit, 15 ohm
Xc_e3 e3 vss cap_cmim w=57.4u l=57.4u $ 5 pF, RC corner at 1 to 2 GHz. At 1 pF the capacitive emitter gave mu < 0 near 30 GHz at fast_cold.
Xr_cas3 vcas cb3 vss rppd w=1u l=1.52u $ isolates this CB base from the shared vcas line
Xc_cas3 cb3 vss cap_cmim w=23.0u l=23.0u $ CB base bypass, about 1.4 ohm at 140 GHz
Xl_c3 c3 vdd coil l=40.9p $ resonates the collector and base 4 near 140 GHz
Xc_c3 c3 c3_plate cap_cmim w=3.69u l=3.69u $ 21 fF, completes the L match
Lw_c3 c3_plate b4 6.82p $ plate and feed of a 3.7 um plate, cap_rfcmim's formula
Xc_dd3 vdd vss cap_cmim w=25.7u l=25.7u $ local supply bypass

* stage 3 current loop
Xr_set3_1 src3 set3_1 vss rppd w=15u l=0.61u
Xr_set3_2 set3_1 set3_2 vss rppd w=15u l=0.61u
Xr_set3_3 set3_2 set3_3 vss rppd w=15u l=0.61u
Xr_set3_4 set3_3 set3_4 vss rppd w=15u l=0.61u
Xr_set3_5 set3_4 set3_5 vss rppd w=15u l=0.61u
Xr_set3_6 set3_5 set3_6 vss rppd w=15u l=0.61u
Xr_set3_7 set3_6 set3_7 vss rppd w=15u l=0.61u
Xr_set3_8 set3_7 set3_8 vss rppd w=15u l=0.61u
Xr_set3_9 set3_8 set3_9 vss rppd w=15u l=0.61u
Xr_set3_10 set3_9 set3_10 vss rppd w=15u l=0.61u
Xr_set3_11 set3_10 set3_11 vss rppd w=15u l=0.61u
Xr_set3_12 set3_11 set3_12 vss rppd w=15u l=0.61u
Xr_set3_13 set3_12 vss vss rppd w=15u l=0.61u
Xq_k3 ibl3 ibl3 src3 vss npn13G2 Nx=10 $ carries the line
Xq_a3a ca3 ibl3 src3 vss npn13G2 Nx=1 $ a fifth of the line in two instances, which halves their mismatch
Xq_a3b ca3 ibl3 src3 vss npn13G2 Nx=1
Xq_b3a o3 ibl3 e3 vss npn13G2 Nx=1 $ senses the CE emitter
Xq_b3b o3 ibl3 e3 vss npn13G2 Nx=1
Xm_a3 ca3 ca3 vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xm_b3 o3 ca3 vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xr_up3 vcas o3 vss rhigh w=0.5u l=368u $ 1 Mohm, holds Xm_c off at code 0, when the comparator has no current
Xc_o3 vcas oz3 cap_cmim w=44.7u l=44.7u $ 3 pF, the loop's dominant pole
Xr_z3 oz3 o3 vss rppd w=0.5u l=5.5u $ 3 kohm, a zero, which took a line step's overshoot at fast_cold from about 45% to under 30%
Xm_c3 fb3 o3 vcas vcas sg13_hv_pmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xr_pd3 fb3 vss vss rppd w=0.5u l=192u $ 100 kohm, gives Xm_c a load at every code
Xc_bl3 fb3 vss cap_cmim w=11.5u l=11.5u $ filters the base feed
Xr_b3 fb3 b3 vss rppd w=0.5u l=3.03u $ 2 kohm, far above the base impedance

* stage 4
Xq_ce4 x4 b4 e4 vss npn13G2 Nx=4 $ 6.3 mA, 25 mA/um2 at code 31, within 0.1 dB of the cell's best MAG at slow_hot (tables/npn13g2_cascode.csv)
Xq_cb4 c4 cb4 x4 vss npn13G2 Nx=4 $ same size as the CE device
Xr_e4 e4 vss vss rppd w=15u l=0.61u $ one unit, 15 ohm
Xc_e4 e4 vss cap_cmim w=57.4u l=57.4u $ 5 pF, RC corner at 1 to 2 GHz. At 1 pF the capacitive emitter gave mu < 0 near 30 GHz at fast_cold.
Xr_cas4 vcas cb4 vss rppd w=1u l=1.52u $ isolates this CB base from the shared vcas line
Xc_cas4 cb4 vss cap_cmim w=23.0u l=23.0u $ CB base bypass, about 1.4 ohm at 140 GHz
Xl_c4 c4 vdd coil l=56.0p $ with lp and ls, matches into the balun
Xc_c4 c4 rfout vss cap_rfcmim w=11.23u l=11.23u wfeed=2u $ 191 fF, completes the L match
Xc_dd4 vdd vss cap_cmim w=25.7u l=25.7u $ local supply bypass

* stage 4 current loop
Xr_set4_1 src4 set4_1 vss rppd w=15u l=0.61u
Xr_set4_2 set4_1 set4_2 vss rppd w=15u l=0.61u
Xr_set4_3 set4_2 set4_3 vss rppd w=15u l=0.61u
Xr_set4_4 set4_3 set4_4 vss rppd w=15u l=0.61u
Xr_set4_5 set4_4 set4_5 vss rppd w=15u l=0.61u
Xr_set4_6 set4_5 set4_6 vss rppd w=15u l=0.61u
Xr_set4_7 set4_6 set4_7 vss rppd w=15u l=0.61u
Xr_set4_8 set4_7 set4_8 vss rppd w=15u l=0.61u
Xr_set4_9 set4_8 set4_9 vss rppd w=15u l=0.61u
Xr_set4_10 set4_9 set4_10 vss rppd w=15u l=0.61u
Xr_set4_11 set4_10 set4_11 vss rppd w=15u l=0.61u
Xr_set4_12 set4_11 set4_12 vss rppd w=15u l=0.61u
Xr_set4_13 set4_12 vss vss rppd w=15u l=0.61u
Xq_k4 ibl4 ibl4 src4 vss npn13G2 Nx=10 $ carries the line
Xq_a4a ca4 ibl4 src4 vss npn13G2 Nx=1 $ a fifth of the line in two instances, which halves their mismatch
Xq_a4b ca4 ibl4 src4 vss npn13G2 Nx=1
Xq_b4a o4 ibl4 e4 vss npn13G2 Nx=1 $ senses the CE emitter
Xq_b4b o4 ibl4 e4 vss npn13G2 Nx=1
Xm_a4 ca4 ca4 vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xm_b4 o4 ca4 vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xr_up4 vcas o4 vss rhigh w=0.5u l=368u $ 1 Mohm, holds Xm_c off at code 0, when the comparator has no current
Xc_o4 vcas oz4 cap_cmim w=44.7u l=44.7u $ 3 pF, the loop's dominant pole
Xr_z4 oz4 o4 vss rppd w=0.5u l=5.5u $ 3 kohm, a zero, which took a line step's overshoot at fast_cold from about 45% to under 30%
Xm_c4 fb4 o4 vcas vcas sg13_hv_pmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xr_pd4 fb4 vss vss rppd w=0.5u l=192u $ 100 kohm, gives Xm_c a load at every code
Xc_bl4 fb4 vss cap_cmim w=11.5u l=11.5u $ filters the base feed
Xr_b4 fb4 b4 vss rppd w=0.5u l=3.03u $ 2 kohm, far above the base impedance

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
