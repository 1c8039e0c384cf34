* bias: degenerated HV-MOS mirror tree, VCAS shunt reference and power-down switches

.subckt bias iref pd ibl1 ibl2 ibl3 ibl4 ibdet ibvid vcas vcdet vdd vss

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
xn_shunt vcas_b gate_n src_nshunt vss sg13_hv_nmos w=160u l=2.5u as=46.4p ad=46.4p ps=320.6u pd=320.6u  $ 20 uA, a fifth of xn_ref
xr_nshunt src_nshunt vss vss rppd w=10u l=634.6u  $ 16.5 kohm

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
xr_ibl2 vdd src_ibl2 vss rppd w=4u l=11.54u  $ 750 ohm
xp_ibl2 ibl2 gate_pline src_ibl2 src_ibl2 sg13_hv_pmos w=800u l=0.5u as=232p ad=232p ps=1601u pd=1601u  $ 400 uA
xr_ibl3 vdd src_ibl3 vss rppd w=4u l=11.54u  $ 750 ohm
xp_ibl3 ibl3 gate_pline src_ibl3 src_ibl3 sg13_hv_pmos w=800u l=0.5u as=232p ad=232p ps=1601u pd=1601u  $ 400 uA
xr_ibl4 vdd src_ibl4 vss rppd w=4u l=11.54u  $ 750 ohm
xp_ibl4 ibl4 gate_pline src_ibl4 src_ibl4 sg13_hv_pmos w=800u l=0.5u as=232p ad=232p ps=1601u pd=1601u  $ 400 uA
xr_ibvid vdd src_ibvid vss rppd w=4u l=92.31u  $ 6 kohm, half of xr_pline
xp_ibvid ibvid gate_pline src_ibvid src_ibvid sg13_hv_pmos w=100u l=0.5u as=29p ad=29p ps=200.6u pd=200.6u  $ 50 uA, twice xp_line

* VCAS
* A shunt npn holds VCAS at its own VBE plus the drop on xr_vcas, and a pMOS
* source feeds it 150 uA. The shunt runs at a lower density than the LNA's
* devices, so its VBE is about 0.1 V lower (0.77 V at tt). We drop 0.95 V on the
* resistor to put VCAS at 1.70 V, the LNA's VBE plus 0.85 V. The source has no
* degeneration because VCAS comes within 0.1 V of VDD at slow_cold.
* xc_vcas bypasses the resistor so that the shunt loop has one pole, at VCAS.
xp_cas gate_pcas gate_pcas vdd vdd sg13_hv_pmos w=60u l=1u as=17.4p ad=17.4p ps=120.6u pd=120.6u  $ 25 uA, wide for a low saturation voltage
xp_vcas vcas gate_pcas vdd vdd sg13_hv_pmos w=360u l=1u as=104.4p ad=104.4p ps=720.6u pd=720.6u  $ 150 uA, 80 uA load plus shunt and resistor
xr_vcas vcas vcas_b vss rppd w=1u l=182.7u  $ 47.5 kohm, 0.95 V at 20 uA
xc_vcas vcas vcas_b cap_cmim w=25.8u l=25.8u  $ 1 pF, ten times the base node
xq_vcas vcas vcas_b vss vss npn13G2 Nx=1  $ shunt, takes what the load leaves of 130 uA

* VCDET
* A one-finger replica of the detector cascodes, at their current density, sits on
* 24 kohm. The cascodes then hold their sources at 25 uA x 24 kohm, about 0.6 V, with
* body effect and VGS matched. VCDET reaches 1.58 V at slow_cold, which leaves too
* little for a degenerated source, and the feed is a finger of the undegenerated
* VCAS mirror instead.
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
