* detector: npn13G2 square-law pair, dummy pair and reference diode

.subckt detector inp inn vbdet detp detn ibdet vcdet vssdet vdd vss

* reference diode Q5
* Eight unit emitters share the 500 uA, so every detector emitter runs at 62.5 uA
* (1 mA/um2, VBE 0.78 V and gm/IC 35/V in tables/npn13g2_gm_ic.csv). Responsivity
* per delivered watt rises with density in our sweep, and eight instances a half keep
* the 140 GHz transients affordable.
xq5_01 ibdet ibdet vssdet vss npn13G2 Nx=1
xq5_02 ibdet ibdet vssdet vss npn13G2 Nx=1
xq5_03 ibdet ibdet vssdet vss npn13G2 Nx=1
xq5_04 ibdet ibdet vssdet vss npn13G2 Nx=1
xq5_05 ibdet ibdet vssdet vss npn13G2 Nx=1
xq5_06 ibdet ibdet vssdet vss npn13G2 Nx=1
xq5_07 ibdet ibdet vssdet vss npn13G2 Nx=1
xq5_08 ibdet ibdet vssdet vss npn13G2 Nx=1

* centre tap feed
* About 100 ohm carries the pairs' base current to VBDET, and the MIM is the RF
* ground of the centre tap.
xrbias ibdet vbdet vss rppd w=2u l=0.8u
xcbias vbdet vssdet cap_cmim w=18u l=18u

* main pair Q1 Q2
* Eight unit emitters a half at Q5's density, 0.5 mA. The 1 mA pair keeps the
* square-law error under 10% at 20 uW delivered.
xq1_01 colp inp vssdet vss npn13G2 Nx=1
xq1_02 colp inp vssdet vss npn13G2 Nx=1
xq1_03 colp inp vssdet vss npn13G2 Nx=1
xq1_04 colp inp vssdet vss npn13G2 Nx=1
xq1_05 colp inp vssdet vss npn13G2 Nx=1
xq1_06 colp inp vssdet vss npn13G2 Nx=1
xq1_07 colp inp vssdet vss npn13G2 Nx=1
xq1_08 colp inp vssdet vss npn13G2 Nx=1

xq2_01 colp inn vssdet vss npn13G2 Nx=1
xq2_02 colp inn vssdet vss npn13G2 Nx=1
xq2_03 colp inn vssdet vss npn13G2 Nx=1
xq2_04 colp inn vssdet vss npn13G2 Nx=1
xq2_05 colp inn vssdet vss npn13G2 Nx=1
xq2_06 colp inn vssdet vss npn13G2 Nx=1
xq2_07 colp inn vssdet vss npn13G2 Nx=1
xq2_08 colp inn vssdet vss npn13G2 Nx=1

* dummy pair Q3 Q4
xq3_01 coln vbdet vssdet vss npn13G2 Nx=1
xq3_02 coln vbdet vssdet vss npn13G2 Nx=1
xq3_03 coln vbdet vssdet vss npn13G2 Nx=1
xq3_04 coln vbdet vssdet vss npn13G2 Nx=1
xq3_05 coln vbdet vssdet vss npn13G2 Nx=1
xq3_06 coln vbdet vssdet vss npn13G2 Nx=1
xq3_07 coln vbdet vssdet vss npn13G2 Nx=1
xq3_08 coln vbdet vssdet vss npn13G2 Nx=1

xq4_01 coln vbdet vssdet vss npn13G2 Nx=1
xq4_02 coln vbdet vssdet vss npn13G2 Nx=1
xq4_03 coln vbdet vssdet vss npn13G2 Nx=1
xq4_04 coln vbdet vssdet vss npn13G2 Nx=1
xq4_05 coln vbdet vssdet vss npn13G2 Nx=1
xq4_06 coln vbdet vssdet vss npn13G2 Nx=1
xq4_07 coln vbdet vssdet vss npn13G2 Nx=1
xq4_08 coln vbdet vssdet vss npn13G2 Nx=1

* cascodes
* The cascodes hold each pair's joined collectors at 0.54 to 0.65 V over the corners,
* well under the kit's guaranteed BVCEO of 1.4 V (SG13G2 Process Specification,
* section 3.1), whatever VDD and RD do. We use nMOS because the gate takes no current,
* and the channel noise reaches DETP divided by 1 + gm ro of the pair. At 800 um the
* VGS stays low enough that VCDET is 0.3 V under VDD at slow_cold. The replica in the
* bias block is a 20 um device at the same density. Each is drawn as 160 fingers of 5 um,
* in two halves crossed between the video rows.
xmcasc_p detp vcdet colp vss sg13_hv_nmos w=800u l=0.5u ng=160 as=155p ad=152p ps=882u pd=861u
xmcasc_n detn vcdet coln vss sg13_hv_nmos w=800u l=0.5u ng=160 as=155p ad=152p ps=882u pd=861u

* collector RF return
* About 0.5 pF returns the pairs' 140 GHz and harmonic currents to the emitters,
* which keeps them out of the cascode and its gate line.
xccolp colp vssdet cap_cmim w=18u l=18u
xccoln coln vssdet cap_cmim w=18u l=18u

* loads
* RD x 1 mA is 0.60 V at tt. At 150 um rppd carries 6.6 uA/um, which keeps its
* 1/f noise under the pairs' shot noise.
xrdp vdd detp vss rppd w=150u l=349u
xrdn vdd detn vss rppd w=150u l=349u

* RF filter
* 2 pF with the loads' own capacitance, a node pole of 2.9 ns at tt
xcdp detp vss cap_cmim w=36.5u l=36.5u
xcdn detn vss cap_cmim w=36.5u l=36.5u

.ends detector
