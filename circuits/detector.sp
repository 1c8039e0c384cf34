* detector: npn13G2 square-law pair, dummy pair and reference diode

.subckt detector inp inn vbdet detp detn ibdet vssdet vdd vss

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
xq1_01 detp inp vssdet vss npn13G2 Nx=1
xq1_02 detp inp vssdet vss npn13G2 Nx=1
xq1_03 detp inp vssdet vss npn13G2 Nx=1
xq1_04 detp inp vssdet vss npn13G2 Nx=1
xq1_05 detp inp vssdet vss npn13G2 Nx=1
xq1_06 detp inp vssdet vss npn13G2 Nx=1
xq1_07 detp inp vssdet vss npn13G2 Nx=1
xq1_08 detp inp vssdet vss npn13G2 Nx=1

xq2_01 detp inn vssdet vss npn13G2 Nx=1
xq2_02 detp inn vssdet vss npn13G2 Nx=1
xq2_03 detp inn vssdet vss npn13G2 Nx=1
xq2_04 detp inn vssdet vss npn13G2 Nx=1
xq2_05 detp inn vssdet vss npn13G2 Nx=1
xq2_06 detp inn vssdet vss npn13G2 Nx=1
xq2_07 detp inn vssdet vss npn13G2 Nx=1
xq2_08 detp inn vssdet vss npn13G2 Nx=1

* dummy pair Q3 Q4
xq3_01 detn vbdet vssdet vss npn13G2 Nx=1
xq3_02 detn vbdet vssdet vss npn13G2 Nx=1
xq3_03 detn vbdet vssdet vss npn13G2 Nx=1
xq3_04 detn vbdet vssdet vss npn13G2 Nx=1
xq3_05 detn vbdet vssdet vss npn13G2 Nx=1
xq3_06 detn vbdet vssdet vss npn13G2 Nx=1
xq3_07 detn vbdet vssdet vss npn13G2 Nx=1
xq3_08 detn vbdet vssdet vss npn13G2 Nx=1

xq4_01 detn vbdet vssdet vss npn13G2 Nx=1
xq4_02 detn vbdet vssdet vss npn13G2 Nx=1
xq4_03 detn vbdet vssdet vss npn13G2 Nx=1
xq4_04 detn vbdet vssdet vss npn13G2 Nx=1
xq4_05 detn vbdet vssdet vss npn13G2 Nx=1
xq4_06 detn vbdet vssdet vss npn13G2 Nx=1
xq4_07 detn vbdet vssdet vss npn13G2 Nx=1
xq4_08 detn vbdet vssdet vss npn13G2 Nx=1

* loads
* RD x 1 mA is 0.60 V at tt, the top of the window, because bcs rppd is 10% low
* and fast_cold still leaves the pairs at VCE = 1.55 V. At 150 um rppd carries
* 6.6 uA/um, which keeps its 1/f noise under the pairs' shot noise.
xrdp vdd detp vss rppd w=150u l=349u
xrdn vdd detn vss rppd w=150u l=349u

* RF filter
* 2 pF with the loads' own capacitance, a node pole of 2.9 ns at tt
xcdp detp vss cap_cmim w=36.5u l=36.5u
xcdn detn vss cap_cmim w=36.5u l=36.5u

.ends detector
