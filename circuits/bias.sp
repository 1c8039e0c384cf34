* bias: degenerated HV-MOS mirror tree, VCAS shunt reference and power-down switches

.subckt bias iref pd gain0 gain1 gain2 gain3 gain4 gain5 ibl1 ibl2 ibl3 ibl4 ibdet ibvid vcas vcdet vdd vss

* power-down inverter
xinv_p pd_b pd vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xinv_n pd_b pd vss vss sg13_hv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* IREF input switch
* A transmission gate is needed because the pin sits near 1.1 V, where an nMOS
* alone runs out of overdrive. The pMOS well is tied to the pin so that it turns
* off when the bench's mirror pulls the open pin up to its own supply.
xsw_ref_n iref pd_b gate_n vss sg13_hv_nmos w=40u l=0.5u as=11.6p ad=11.6p ps=80.58u pd=80.58u
xsw_ref_p gate_n pd iref iref sg13_hv_pmos w=80u l=0.5u as=23.2p ad=23.2p ps=160.6u pd=160.6u

* nMOS reference and outputs
* Every nMOS mirror device drops 0.33 V on its source resistor. The channel's own
* 1/f noise is near 0.7 ppm/rtHz at 100 Hz almost whatever the area, so only the
* degeneration (1 + gm R, about 6.5 here) brings IBDET under 0.2 ppm/rtHz. The pin
* then sits at 1.09 V at tt and 1.21 V at slow_cold.
xn_ref gate_n gate_n src_nref vss sg13_hv_nmos w=800u l=2.5u as=232p ad=232p ps=1601u pd=1601u  $ 100 uA, 0.125 uA/um, gm/ID 17 (tables/hv_gmid.csv)
xr_nref src_nref vss vss rppd w=10u l=126.9u  $ 3.3 kohm, 10 uA/um keeps its 1/f noise low
xn_det gate_pdet gate_n src_ndet vss sg13_hv_nmos w=800u l=2.5u as=232p ad=232p ps=1601u pd=1601u  $ 100 uA, same as xn_ref
xr_ndet src_ndet vss vss rppd w=10u l=126.9u  $ 3.3 kohm
xn_line gate_pline gate_n src_nline vss sg13_hv_nmos w=200u l=2.5u as=58p ad=58p ps=400.6u pd=400.6u  $ 25 uA, a quarter of xn_ref
xr_nline src_nline vss vss rppd w=10u l=507.7u  $ 13.2 kohm
xn_cas gate_pcas gate_n src_ncas vss sg13_hv_nmos w=200u l=2.5u as=58p ad=58p ps=400.6u pd=400.6u  $ 25 uA, a quarter of xn_ref
xr_ncas src_ncas vss vss rppd w=10u l=507.7u  $ 13.2 kohm

* IBDET chain
* IBDET has its own pMOS diode so that its mirror can take 0.45 V of
* degeneration. Wells are tied to the sources to avoid body effect on the drop.
xr_pdet vdd src_pdet vss rppd w=10u l=173.1u  $ 4.5 kohm, 0.45 V at 100 uA
xp_det gate_pdet gate_pdet src_pdet src_pdet sg13_hv_pmos w=800u l=2.5u as=232p ad=232p ps=1601u pd=1601u  $ 100 uA, 0.125 uA/um, gm/ID 11 (tables/hv_gmid.csv)
xr_ibdet vdd src_ibdet vss rppd w=10u l=34.62u  $ 0.9 kohm, xr_pdet over 5
xp_ibdet ibdet gate_pdet src_ibdet src_ibdet sg13_hv_pmos w=4000u l=2.5u as=1160p ad=1160p ps=8001u pd=8001u  $ 500 uA, five times xp_det

* IBL and IBVID chain
* 0.3 V of degeneration leaves IBVID 0.3 V of drain headroom at 1.3 V and 1.9 V.
* IBL noise has no budget, so this chain uses short devices to wake faster.
xr_pline vdd src_pline vss rppd w=4u l=184.6u  $ 12 kohm, 0.3 V at 25 uA
xp_line gate_pline gate_pline src_pline src_pline sg13_hv_pmos w=50u l=0.5u as=14.5p ad=14.5p ps=100.6u pd=100.6u  $ 25 uA, gm/ID 13 (tables/hv_gmid.csv), short and small to keep the gate net light
xr_ibl1 vdd src_ibl1 vss rppd w=4u l=11.54u  $ 750 ohm, a sixteenth of xr_pline
xp_ibl1 ibl1 gate_pline src_ibl1 src_ibl1 sg13_hv_pmos w=800u l=0.5u as=232p ad=232p ps=1601u pd=1601u  $ 400 uA, 16 times xp_line
xr_ibvid vdd src_ibvid vss rppd w=4u l=92.31u  $ 6 kohm, half of xr_pline
xp_ibvid ibvid gate_pline src_ibvid src_ibvid sg13_hv_pmos w=100u l=0.5u as=29p ad=29p ps=200.6u pd=200.6u  $ 50 uA, twice xp_line

* gain setting of stages 2 to 4
* We take a static six-bit code on VDD-level pins rather than a second reference current.
* The code only connects mirror fingers to gate_pline, so every gate net still charges from
* the 25 uA of xp_line whatever the setting, and the wake-up does not slow at low settings.
* A reference current of the readout's own would charge its gate net at its own, lower level.
* Each line carries code x 6.45 uA, 406 uA at code 63, and code 0 turns stages 2 to 4 off for
* the readout's calibration baseline. Every finger drops 0.3 V on its source resistor, as
* xp_line does. A step of 6.45 uA keeps the LNA's gain steps within 3 dB down to the lowest
* code that the calibration may pick. In power-down gate_pline is clamped to VDD, so every
* finger is off whatever the code.

* bit 0, finger weight 1
xinv_g0_p gain0_b gain0 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinv_g0_n gain0_b gain0 vss vss sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpass_g0_n gate_pline gain0 gate_g0 vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpass_g0_p gate_g0 gain0_b gate_pline vdd sg13_hv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xoff_g0 gate_g0 gain0 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ holds an unselected finger off
xr_ibl2_0 vdd src_ibl2_0 vss rppd w=2u l=357.6u  $ 46.5 kohm, 1 x 6.45 uA
xp_ibl2_0 ibl2 gate_g0 src_ibl2_0 src_ibl2_0 sg13_hv_pmos w=12.9u l=0.5u as=3.741p ad=3.741p ps=26.38u pd=26.38u
xr_ibl3_0 vdd src_ibl3_0 vss rppd w=2u l=357.6u
xp_ibl3_0 ibl3 gate_g0 src_ibl3_0 src_ibl3_0 sg13_hv_pmos w=12.9u l=0.5u as=3.741p ad=3.741p ps=26.38u pd=26.38u
xr_ibl4_0 vdd src_ibl4_0 vss rppd w=2u l=357.6u
xp_ibl4_0 ibl4 gate_g0 src_ibl4_0 src_ibl4_0 sg13_hv_pmos w=12.9u l=0.5u as=3.741p ad=3.741p ps=26.38u pd=26.38u

* bit 1, finger weight 2
xinv_g1_p gain1_b gain1 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinv_g1_n gain1_b gain1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpass_g1_n gate_pline gain1 gate_g1 vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpass_g1_p gate_g1 gain1_b gate_pline vdd sg13_hv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xoff_g1 gate_g1 gain1 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ holds an unselected finger off
xr_ibl2_1 vdd src_ibl2_1 vss rppd w=2u l=178.8u  $ 23.25 kohm, 2 x 6.45 uA
xp_ibl2_1 ibl2 gate_g1 src_ibl2_1 src_ibl2_1 sg13_hv_pmos w=25.8u l=0.5u as=7.482p ad=7.482p ps=52.18u pd=52.18u
xr_ibl3_1 vdd src_ibl3_1 vss rppd w=2u l=178.8u
xp_ibl3_1 ibl3 gate_g1 src_ibl3_1 src_ibl3_1 sg13_hv_pmos w=25.8u l=0.5u as=7.482p ad=7.482p ps=52.18u pd=52.18u
xr_ibl4_1 vdd src_ibl4_1 vss rppd w=2u l=178.8u
xp_ibl4_1 ibl4 gate_g1 src_ibl4_1 src_ibl4_1 sg13_hv_pmos w=25.8u l=0.5u as=7.482p ad=7.482p ps=52.18u pd=52.18u

* bit 2, finger weight 4
xinv_g2_p gain2_b gain2 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinv_g2_n gain2_b gain2 vss vss sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpass_g2_n gate_pline gain2 gate_g2 vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpass_g2_p gate_g2 gain2_b gate_pline vdd sg13_hv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xoff_g2 gate_g2 gain2 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ holds an unselected finger off
xr_ibl2_2 vdd src_ibl2_2 vss rppd w=2u l=89.4u  $ 11.62 kohm, 4 x 6.45 uA
xp_ibl2_2 ibl2 gate_g2 src_ibl2_2 src_ibl2_2 sg13_hv_pmos w=51.6u l=0.5u as=14.96p ad=14.96p ps=103.78u pd=103.78u
xr_ibl3_2 vdd src_ibl3_2 vss rppd w=2u l=89.4u
xp_ibl3_2 ibl3 gate_g2 src_ibl3_2 src_ibl3_2 sg13_hv_pmos w=51.6u l=0.5u as=14.96p ad=14.96p ps=103.78u pd=103.78u
xr_ibl4_2 vdd src_ibl4_2 vss rppd w=2u l=89.4u
xp_ibl4_2 ibl4 gate_g2 src_ibl4_2 src_ibl4_2 sg13_hv_pmos w=51.6u l=0.5u as=14.96p ad=14.96p ps=103.78u pd=103.78u

* bit 3, finger weight 8
xinv_g3_p gain3_b gain3 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinv_g3_n gain3_b gain3 vss vss sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpass_g3_n gate_pline gain3 gate_g3 vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpass_g3_p gate_g3 gain3_b gate_pline vdd sg13_hv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xoff_g3 gate_g3 gain3 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ holds an unselected finger off
xr_ibl2_3 vdd src_ibl2_3 vss rppd w=2u l=44.7u  $ 5.812 kohm, 8 x 6.45 uA
xp_ibl2_3 ibl2 gate_g3 src_ibl2_3 src_ibl2_3 sg13_hv_pmos w=103.2u l=0.5u as=29.93p ad=29.93p ps=206.98u pd=206.98u
xr_ibl3_3 vdd src_ibl3_3 vss rppd w=2u l=44.7u
xp_ibl3_3 ibl3 gate_g3 src_ibl3_3 src_ibl3_3 sg13_hv_pmos w=103.2u l=0.5u as=29.93p ad=29.93p ps=206.98u pd=206.98u
xr_ibl4_3 vdd src_ibl4_3 vss rppd w=2u l=44.7u
xp_ibl4_3 ibl4 gate_g3 src_ibl4_3 src_ibl4_3 sg13_hv_pmos w=103.2u l=0.5u as=29.93p ad=29.93p ps=206.98u pd=206.98u

* bit 4, finger weight 16
xinv_g4_p gain4_b gain4 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinv_g4_n gain4_b gain4 vss vss sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpass_g4_n gate_pline gain4 gate_g4 vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpass_g4_p gate_g4 gain4_b gate_pline vdd sg13_hv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xoff_g4 gate_g4 gain4 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ holds an unselected finger off
xr_ibl2_4 vdd src_ibl2_4 vss rppd w=2u l=22.35u  $ 2.906 kohm, 16 x 6.45 uA
xp_ibl2_4 ibl2 gate_g4 src_ibl2_4 src_ibl2_4 sg13_hv_pmos w=206.4u l=0.5u as=59.86p ad=59.86p ps=413.38u pd=413.38u
xr_ibl3_4 vdd src_ibl3_4 vss rppd w=2u l=22.35u
xp_ibl3_4 ibl3 gate_g4 src_ibl3_4 src_ibl3_4 sg13_hv_pmos w=206.4u l=0.5u as=59.86p ad=59.86p ps=413.38u pd=413.38u
xr_ibl4_4 vdd src_ibl4_4 vss rppd w=2u l=22.35u
xp_ibl4_4 ibl4 gate_g4 src_ibl4_4 src_ibl4_4 sg13_hv_pmos w=206.4u l=0.5u as=59.86p ad=59.86p ps=413.38u pd=413.38u

* bit 5, finger weight 32
xinv_g5_p gain5_b gain5 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinv_g5_n gain5_b gain5 vss vss sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpass_g5_n gate_pline gain5 gate_g5 vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpass_g5_p gate_g5 gain5_b gate_pline vdd sg13_hv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xoff_g5 gate_g5 gain5 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ holds an unselected finger off
xr_ibl2_5 vdd src_ibl2_5 vss rppd w=2u l=11.18u  $ 1.453 kohm, 32 x 6.45 uA
xp_ibl2_5 ibl2 gate_g5 src_ibl2_5 src_ibl2_5 sg13_hv_pmos w=412.8u l=0.5u as=119.7p ad=119.7p ps=826.18u pd=826.18u
xr_ibl3_5 vdd src_ibl3_5 vss rppd w=2u l=11.18u
xp_ibl3_5 ibl3 gate_g5 src_ibl3_5 src_ibl3_5 sg13_hv_pmos w=412.8u l=0.5u as=119.7p ad=119.7p ps=826.18u pd=826.18u
xr_ibl4_5 vdd src_ibl4_5 vss rppd w=2u l=11.18u
xp_ibl4_5 ibl4 gate_g5 src_ibl4_5 src_ibl4_5 sg13_hv_pmos w=412.8u l=0.5u as=119.7p ad=119.7p ps=826.18u pd=826.18u

* VCAS
* The cascode bases sit at VDD through one switch. Any drop that a resistor set would follow
* the kit's resistor corner, and the CE devices would lose about 0.1 V of VCE at the low end,
* about 0.4 dB a stage at slow_hot. VCAS also feeds the LNA's stage-current loops, so that
* power-down takes them off with it.
xp_vcas vcas pd vdd vdd sg13_hv_pmos w=200u l=0.5u as=58p ad=58p ps=400.6u pd=400.6u  $ about 20 ohm on, 10 mV at the 0.5 mA of the CB bases and the current loops
xp_cas gate_pcas gate_pcas vdd vdd sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.6u pd=120.6u  $ 25 uA diode of the VCDET feed

* VCDET
* A one-finger replica of the detector cascodes, at their current density, sits on
* 24 kohm. The cascodes then hold their sources at 25 uA x 24 kohm, about 0.6 V, with
* body effect and VGS matched. VCDET reaches 1.58 V at slow_cold, which leaves too
* little for a degenerated source, and the feed is a finger of the undegenerated
* xp_cas mirror instead.
xp_cdet vcdet gate_pcas vdd vdd sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.6u pd=120.6u  $ 25 uA, same as xp_cas
xn_cdet vcdet vcdet src_cdet vss sg13_hv_nmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u  $ a fortieth of each 800 um cascode
xr_cdet src_cdet vss vss rppd w=2u l=184.6u  $ 24 kohm
xc_cdet vcdet vss cap_cmim w=25.8u l=25.8u  $ 1 pF

* power-down gate clamps
xoff_pdet gate_pdet pd_b vdd vdd sg13_hv_pmos w=40u l=0.5u as=11.6p ad=11.6p ps=80.58u pd=80.58u  $ 4 um left this large gate net still falling at 2 us
xoff_pline gate_pline pd_b vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff_pcas gate_pcas pd_b vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff_nref gate_n pd vss vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* power-down line pull-downs
xoff_ibl1 ibl1 pd vss vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff_ibl2 ibl2 pd vss vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff_ibl3 ibl3 pd vss vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff_ibl4 ibl4 pd vss vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff_ibdet ibdet pd vss vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff_ibvid ibvid pd vss vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff_vcas vcas pd vss vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff_vcdet vcdet pd vss vss sg13_hv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u

.ends bias
