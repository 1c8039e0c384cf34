* video_amp: resistively loaded npn13G2 pair with split degeneration

.subckt video_amp inp inn outp outn ibvid vdd vss

* input pair
* Eight Nx=8 instances a side, about 2.3 uA per emitter. The base 1/f noise that
* the pair drives into RD falls with emitter count, so the devices are oversized.
xqp_01 outn inp emitp vss npn13G2 Nx=8
xqp_02 outn inp emitp vss npn13G2 Nx=8
xqp_03 outn inp emitp vss npn13G2 Nx=8
xqp_04 outn inp emitp vss npn13G2 Nx=8
xqp_05 outn inp emitp vss npn13G2 Nx=8
xqp_06 outn inp emitp vss npn13G2 Nx=8
xqp_07 outn inp emitp vss npn13G2 Nx=8
xqp_08 outn inp emitp vss npn13G2 Nx=8

xqn_01 outp inn emitn vss npn13G2 Nx=8
xqn_02 outp inn emitn vss npn13G2 Nx=8
xqn_03 outp inn emitn vss npn13G2 Nx=8
xqn_04 outp inn emitn vss npn13G2 Nx=8
xqn_05 outp inn emitn vss npn13G2 Nx=8
xqn_06 outp inn emitn vss npn13G2 Nx=8
xqn_07 outp inn emitn vss npn13G2 Nx=8
xqn_08 outp inn emitn vss npn13G2 Nx=8

* degeneration
* 5.6 kohm, in parallel with the tails, keeps the gain within 3% up to +-0.45 V at
* tt. Slow_cold drops the tails to 0.1 mA a side and compresses 8% there.
xrdeg emitp emitn vss rppd w=2u l=42.8u

* loads
* 3.5 kohm for a gain of 1.84. At 44 um width (3.4 uA/um) their 1/f noise stays low.
xrlp vdd outp vss rppd w=44u l=600u
xrln vdd outn vss rppd w=44u l=600u

* bandwidth
* 1.9 pF with the 1 pF readout and the loads' own capacitance gives 10 MHz
xclp outp vss cap_cmim w=36u l=36u
xcln outn vss cap_cmim w=36u l=36u

* tails
* Resistor tails are used instead of nMOS sources, whose 1/f noise would reach the
* output undivided. The one switch sees only common-mode current, so its noise
* cancels. It opens when the bias pulls IBVID low in power-down. About 4.7 kohm
* sets 0.15 mA a side from the 0.73 V emitters at tt.
xrtp emitp tailcom vss rppd w=44u l=790u
xrtn emitn tailcom vss rppd w=44u l=790u
xmsw tailcom ibvid vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=23.2p ad=23.2p ps=160.58u pd=160.58u

* power-down pull-up
* With the switch open, the pair's emitters would float and keep charging through
* the devices for tens of microseconds. In power-down we pull the tail node to VDD,
* so every VBE is zero. The gate signal is IBVID inverted twice, because IBVID is
* the only control that reaches this block.
xmsense sense ibvid vss vss sg13_hv_nmos w=5u l=1u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xrsense vdd sense vss rppd w=0.5u l=192u
xminv_p release sense vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xminv_n release sense vss vss sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpullup tailcom release vdd vdd sg13_hv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* IBVID load
* 50 uA puts the switch gate near 1.05 V at tt, inside the line's 0.4 to 1.3 V
xmref ibvid ibvid vss vss sg13_hv_nmos w=5u l=1u as=1.45p ad=1.45p ps=10.58u pd=10.58u

.ends video_amp
