* lna: four npn13G2 cascode stages at 140 GHz
.subckt lna rfin rfout ibl1 ibl2 ibl3 ibl4 vcas vdd vss

* Every match is tuned at the two slow_hot corners together, where the cell's available gain
* is lowest (tables/npn13g2_cascode.csv). The kit's MIM corner moves each series capacitor by
* 10% between them, so the networks are judged by the lower of the two 140 GHz gains. The same
* networks give far more gain at fast_cold, where the cell alone is only potentially stable,
* and the gain code takes the fast dies down. Series capacitors of 7 um plates or more are the
* kit's cap_rfcmim. Smaller ones carry its plate and feed inductance as an estimated wire load.

* RF grounds
* Every RF ground is drawn as the kit's RF capacitor. A plate at 140 GHz is an inductor above
* its self-resonance, about 9 pH with its feed whatever its size, and a CB base rings with more
* than about 4 pH in series. Each CB base therefore has four plates and each emitter sixteen,
* each plate on its own feed. The emitter's sixteen give 4.8 pF at about 0.6 pH, and keep the
* emitter resistor that the current loop senses. Each CB base is fed from its stage's local
* supply rather than from VCAS, so the CB and CE devices share the supply's decoupling drop.
* Each array is one instance with m, which ngspice solves as that many plates in parallel with
* far fewer nodes. The plates carry no mismatch draw.

* Floorplan sketch for the wire loads
* The four stages sit in a row at about 150 um pitch with the input at one end. VDD enters
* at stage 1 and runs along the row on a 10 um TopMetal1 strap, about 60 pH and 0.17 ohm
* between taps. Each stage's tap feeds its local bypass through 3 ohm, which keeps loops
* through the shared strap from ringing. Each emitter array (about 64 x 64 um) is fed from
* the emitter by a Metal5 grid, about 0.5 pH to the array's middle.

* input match
Xc_in rfin in1 vss cap_rfcmim w=19.49u l=19.49u wfeed=2u $ 573 fF, DC block, part of the input match
Xl_b in1 b1 coil l=41.1p $ with Le, tunes the input near 50 ohm and Zopt at 140 GHz
Xl_e e1 es1 coil l=8.3p $ real part of Zin near 50 ohm at the NF-optimum current

* stage 1
Xq_ce1 x1 b1 e1 vss npn13G2 Nx=4 $ 3 mA, 12 mA/um2, least NF of Nx = 2, 3, 4 and 6 in our sweep
Xq_cb1 c1 cb1 x1 vss npn13G2 Nx=4 $ same size as the CE device
Xr_cas1 vloc1 cb1 vss rppd w=2u l=1.2u $ 190 ohm, isolates the CB base from its local supply but lets it settle in 0.15 ns
Xg_cb1 cb1 vss cb_ground
Xl_c1 c1 vloc1 coil l=41.6p $ resonates the collector and base 2 near 140 GHz
Xc_c1 c1 c1_plate cap_cmim w=3.69u l=3.69u $ 21 fF, completes the L match
Lw_c1 c1_plate b2 6.82p $ plate and feed of a 3.7 um plate, cap_rfcmim's formula
Xg_loc1 vloc1 vss supply_ground
Xr_dec1 vdd1 vloc1 vss rppd w=75u l=0.61u $ 3 ohm from the strap into the local bypass
Xr_e1a es1 es1_mid vss rppd w=15u l=0.61u
Xr_e1b es1_mid vss vss rppd w=15u l=0.61u $ two units, so the loop sets half of stage 2's current
Lw_e1 es1 es1_array 0.5p
Xg_e1 es1_array vss emitter_ground
Xbias1 ibl1 es1 fb1 vcas vss stage_bias
Xr_b1 fb1 b1 vss rppd w=0.5u l=4.55u $ 3 kohm, far above the base impedance

* stage 2
Xq_ce2 x2 b2 e2 vss npn13G2 Nx=4 $ 6.3 mA, 25 mA/um2 at full code, within 0.1 dB of the cell's best MAG at slow_hot (tables/npn13g2_cascode.csv)
Xr_e2 e2 vss vss rppd w=15u l=0.61u $ one unit, 15 ohm
Lw_e2 e2 e2_array 0.5p
Xg_e2 e2_array vss emitter_ground
Xq_cb2 c2 cb2 x2 vss npn13G2 Nx=4 $ same size as the CE device
Xr_cas2 vloc2 cb2 vss rppd w=2u l=1.2u
Xg_cb2 cb2 vss cb_ground
Xl_c2 c2 vloc2 coil l=41.3p $ resonates the collector and base 3 near 140 GHz
Xc_c2 c2 c2_plate cap_cmim w=3.41u l=3.41u $ 18 fF, completes the L match
Lw_c2 c2_plate b3 6.70p $ plate and feed of a 3.4 um plate, cap_rfcmim's formula
Xg_loc2 vloc2 vss supply_ground
Xr_dec2 vdd2 vloc2 vss rppd w=75u l=0.61u
Xbias2 ibl2 e2 fb2 vcas vss stage_bias
Xr_b2 fb2 b2 vss rppd w=0.5u l=3.03u $ 2 kohm, far above the base impedance

* stage 3
Xq_ce3 x3 b3 e3 vss npn13G2 Nx=4 $ as stage 2
Xr_e3 e3 vss vss rppd w=15u l=0.61u
Lw_e3 e3 e3_array 0.5p
Xg_e3 e3_array vss emitter_ground
Xq_cb3 c3 cb3 x3 vss npn13G2 Nx=4
Xr_cas3 vloc3 cb3 vss rppd w=2u l=1.2u
Xg_cb3 cb3 vss cb_ground
Xl_c3 c3 vloc3 coil l=39.6p $ resonates the collector and base 4 near 140 GHz
Xc_c3 c3 c3_plate cap_cmim w=3.69u l=3.69u $ 21 fF, completes the L match
Lw_c3 c3_plate b4 6.82p $ plate and feed of a 3.7 um plate, cap_rfcmim's formula
Xg_loc3 vloc3 vss supply_ground
Xr_dec3 vdd3 vloc3 vss rppd w=75u l=0.61u
Xbias3 ibl3 e3 fb3 vcas vss stage_bias
Xr_b3 fb3 b3 vss rppd w=0.5u l=3.03u

* stage 4
Xq_ce4 x4 b4 e4 vss npn13G2 Nx=4 $ as stage 2
Xr_e4 e4 vss vss rppd w=15u l=0.61u
Lw_e4 e4 e4_array 0.5p
Xg_e4 e4_array vss emitter_ground
Xq_cb4 c4 cb4 x4 vss npn13G2 Nx=4
Xr_cas4 vloc4 cb4 vss rppd w=2u l=1.2u
Xg_cb4 cb4 vss cb_ground
Xl_c4 c4 vloc4 coil l=53.1p $ with lp and ls, matches into the balun
Xc_c4 c4 rfout vss cap_rfcmim w=11.23u l=11.23u wfeed=2u $ 191 fF, completes the L match
Xg_loc4 vloc4 vss supply_ground
Xr_dec4 vdd4 vloc4 vss rppd w=75u l=0.61u
Xbias4 ibl4 e4 fb4 vcas vss stage_bias
Xr_b4 fb4 b4 vss rppd w=0.5u l=3.03u

* VDD strap between the stage taps
Lw_vdd1 vdd vdd1_r 5p
Rw_vdd1 vdd1_r vdd1 0.02
Lw_vdd2 vdd1 vdd2_r 60p
Rw_vdd2 vdd2_r vdd2 0.17
Lw_vdd3 vdd2 vdd3_r 60p
Rw_vdd3 vdd3_r vdd3 0.17
Lw_vdd4 vdd3 vdd4_r 60p
Rw_vdd4 vdd4_r vdd4 0.17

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

* CB base ground: four 11.5 um plates (0.2 pF each), each on its own 11.5 um feed
.subckt cb_ground node vss
Xc_plate node vss vss cap_rfcmim w=11.5u l=11.5u wfeed=11.5u m=4
.ends cb_ground

* local supply ground: the collector coil's return, four 14 um plates (0.3 pF each)
.subckt supply_ground node vss
Xc_plate node vss vss cap_rfcmim w=14u l=14u wfeed=14u m=4
.ends supply_ground

* emitter ground: sixteen 14 um plates (0.3 pF each), each on its own 14 um feed
.subckt emitter_ground node vss
Xc_plate node vss vss cap_rfcmim w=14u l=14u wfeed=14u m=16
.ends emitter_ground

* Stage current loop
* Each stage's current is its line current times the ratio of 13 rppd units (15 x 0.61 um) to
* the one unit of its emitter resistor (two in stage 1). The line flows through Xq_k and the 13
* units. Xq_a and Xq_b, at equal density, compare that drop with the emitter's, and Xm_c drives
* the CE base until the two agree, so only the ratios of like resistors and of emitter areas set
* the current, and it stays flat over temperature and the resistor corner. The loop runs from
* VCAS, which power-down takes to VSS. Its dominant pole is Xc_o, from the comparator's output
* to VCAS, which also holds Xm_c off while VCAS rises.
.subckt stage_bias line emitter fb vcas vss
Xq_k line line source vss npn13G2 Nx=10 $ carries the line
Xr_set1 source set1 vss rppd w=15u l=0.61u
Xr_set2 set1 set2 vss rppd w=15u l=0.61u
Xr_set3 set2 set3 vss rppd w=15u l=0.61u
Xr_set4 set3 set4 vss rppd w=15u l=0.61u
Xr_set5 set4 set5 vss rppd w=15u l=0.61u
Xr_set6 set5 set6 vss rppd w=15u l=0.61u
Xr_set7 set6 set7 vss rppd w=15u l=0.61u
Xr_set8 set7 set8 vss rppd w=15u l=0.61u
Xr_set9 set8 set9 vss rppd w=15u l=0.61u
Xr_set10 set9 set10 vss rppd w=15u l=0.61u
Xr_set11 set10 set11 vss rppd w=15u l=0.61u
Xr_set12 set11 set12 vss rppd w=15u l=0.61u
Xr_set13 set12 vss vss rppd w=15u l=0.61u

* comparator
Xq_a1 reference line source vss npn13G2 Nx=1 $ a fifth of the line in two instances, which halves their mismatch
Xq_a2 reference line source vss npn13G2 Nx=1
Xq_b1 out line emitter vss npn13G2 Nx=1 $ senses the CE emitter
Xq_b2 out line emitter vss npn13G2 Nx=1
Xm_a reference reference vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xm_b out reference vcas vcas sg13_hv_pmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* slew current
* A Widlar copy of the line on each side gives the pair 5 to 12 uA more from code 1 up,
* nearly whatever the code, so that the loop slews as fast at the floor code as at the top,
* and nothing at code 0. It flows through the 13 units and the emitter unit alike, which
* adds 12 such currents to the stage's.
Xq_wa reference line widlar_a vss npn13G2 Nx=1
Xr_wa widlar_a source vss rppd w=0.5u l=26.6u $ 14 kohm
Xq_wb out line widlar_b vss npn13G2 Nx=1
Xr_wb widlar_b emitter vss rppd w=0.5u l=26.6u

* base drive
Xr_up vcas out vss rhigh w=0.5u l=368u $ 1 Mohm, holds Xm_c off at code 0, when the comparator has no current
Xc_o vcas out_zero cap_cmim w=44.7u l=44.7u $ 3 pF, the loop's dominant pole
Xr_z out_zero out vss rppd w=0.5u l=5.5u $ 3 kohm, a zero, which took a line step's overshoot at fast_cold from about 45% to under 30%
Xm_c fb out vcas vcas sg13_hv_pmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xr_pd fb vss vss rppd w=0.5u l=192u $ 100 kohm, gives Xm_c a load at every code
Xc_bl fb vss cap_cmim w=11.5u l=11.5u $ filters the base feed
.ends stage_bias
