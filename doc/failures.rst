Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

Resistor noise at a shifted temperature
---------------------------------------

The first noise-figure bench held the 50 ohm source at 290 K with the resistor's ``temp`` instance
parameter. A one-resistor check (``Rs`` 50 ohm into 1 kohm, ``.noise`` at 140 GHz, plain ngspice 45)
gave 9.12e-10 V/rtHz where 290 K predicts 8.74e-10 V/rtHz, so ``temp`` does not set the noise
temperature that ngspice uses. ``dtemp`` gave 8.740e-10 V/rtHz, exactly the hand figure. The lna
bench now reads the simulation temperature from the source resistor and sets ``dtemp`` to
290 K minus it before the ``.noise`` run.

LNA gain spread over the corners
--------------------------------

The first-cut LNA gives 35.1 dB at tt but 19.3 dB at slow_hot and 49.3 dB at fast_cold
(``make signoff``, lna bench), a 30 dB spread where the plan expected 16 dB. A single cascode
cell of the LNA (Nx = 4, 4.5 mA) has a maximum available gain of 17.9 dB at tt and only 10.8 dB
at slow_hot, so each stage loses about 7 dB rather than the 2 dB that the fT-squared estimate
gives. VDD and VCAS moves change this by less than 1 dB, so headroom is not the cause.

We retuned every match at slow_hot with a pattern search over the coil and capacitor values
(ngspice .ac at 120 to 160 GHz, one corner a point) and raised stages 2 to 4 from 4.4 to 6.1 mA,
which the cascode table puts within 0.1 dB of the cell's best at slow_hot. The matches alone
brought slow_hot from 19.3 to 25.8 dB; the current added 2 dB. The lna bench now gives 27.8 dB at
slow_hot and 50.4 dB at fast_cold (``signoff sim signoff/ustpixel.toml lna --corner
tt,slow_hot,slow_cold,fast_cold``), and active power rose from 42.0 to 52.6 mW at tt (wake, CI run of the final design).

Most of the RF power lost in the balun
--------------------------------------

With lp = ls = 150 pH and the first 20-instance detector, only 14% of the power delivered to
the balun reached the detector pins (scratch AC run of the balun, input routes and detector).
The detector's differential input was 8.7 + j12.4 ohm with the estimated routes, far below
what a 150 pH secondary wants. A 40 pH secondary with the eight-instance detector now puts
59% of the power at the pins, and the input routes' 3.2 ohm take most of the rest.

Whole-chain transient too slow
------------------------------

The first whole-pixel chain transient (60 ns at 0.25 ps, 117 HBTs) took 11.8 minutes at tt
(``signoff sim signoff/ustpixel.toml chain --corner tt``),
against 8 minutes for one run. Most of a step is spent in the HBT models. The detector went
from 20 to 8 instances a half at a higher density (1 mA/um2, 500 uA on IBDET), which brought the
step to about 2 ms with RF on, and the chain now stops at 45 ns. resp no longer waits for the
video amplifier's 16 ns pole: it runs 30 ns, until the detector has settled, and takes the
video gain from a 100 kHz run.

LNA compression at fast_cold in the transient check
---------------------------------------------------

At -60 dBm the fast_cold LNA (49.3 dB) read 0.59 dB below .ac in the 2 ns CW transient
(``make signoff``, lnatran), while the other corners read 0.11 to 0.17 dB low. The difference
is compression at the last stage and in the detector, not the integration method. The lnatran
drive is now -80 dBm, where fast_cold reads 0.02 dB low.

Power-down current still falling at 2 us
----------------------------------------

With the video tail switch open, the video pair's emitters floated, and the pair kept charging
their large node (the resistor tails' own capacitance) through its base-emitter junctions.
pdown read 237 nA at 1.1 us and 117 nA at 2.1 us at tt and 85 C. A pMOS now pulls the tail node
to VDD in power-down, gated by IBVID inverted twice, and the current is 19.6 nA at 1.1 us and
12.0 nA at 2.1 us (``signoff sim signoff/ustpixel.toml pdown --corner tt``). The two still
differ by more than 10%, so a smaller node is still discharging somewhere.

Detector compressed by the LNA's own noise at fast_cold
-------------------------------------------------------

Matching at slow_hot leaves the LNA's peak gain 32 dB higher at fast_cold (60.2 dB at 151 GHz
against 28.1 dB at 137 GHz), because the cell itself gains that much. Its output noise then puts
139 uW into the balun at fast_cold, and the sqlaw bench reads 3.9 dB of compression there, with
1.64 V on the detector outputs (``signoff sim signoff/ustpixel.toml sqlaw --corner fast_cold,tt``;
tt reads 0.05 dB at 8.7 uW). The first cut's -60 dBm record at fast_cold read about 1 dB at
82 uW, so fast_cold needs the noise power into the balun some 4 to 5 dB lower. Three attempts,
each a copy of the LNA run by a scratch pattern search with ngspice .ac:

1. Every match tuned for the most gain at 140 GHz at slow_hot (the design as it stands): 27.8 dB
   at slow_hot, fast_cold peak 60.2 dB, 139 uW of noise.
2. The same search, now minimising the fast_cold gain integrated over 110 to 190 GHz with slow_hot
   held at 27.3 dB or more: the integral fell by 1.25 dB and the fast_cold peak to 58.7 dB. If
   that rate held, about 2 dB more given up at slow_hot would bring fast_cold to 1 dB, leaving
   slow_hot near 25.7 dB with almost no margin. The search was not taken that far.
3. A resistor in series with each cascode base bypass, to damp the cell where it is only
   potentially stable, on an earlier point of the search (27.9 dB at slow_hot, fast_cold peak
   60.8 dB): 4 ohm cost 2.0 dB at slow_hot and raised the fast_cold peak by 0.4 dB, 10 ohm cost
   5.3 dB and left the peak at 61.2 dB.

Bias that falls when cold can't serve, because slow_cold has the slow devices at the same
temperature. The spread is the kit's HBT corners (hbt_wcs and hbt_bcs) on four cells. With the
balun retuned for the drawn core, CI read 2.98 dB at fast_cold, and 2.39 dB on the reduced
extraction at the pre-warped carrier (clean-clone CI run at commit be0d846).

4. Attempt 2's search taken to slow_hot at 25.8 dB, with the balun's windings in the search:
   the fast_cold integral fell by 3.0 dB, the noise into the balun from 135 to 71 uW, and sqlaw
   read 0.41 dB at fast_cold (``signoff sim signoff/ustpixel.toml sqlaw --corner fast_cold,tt``,
   reduced extraction). The design now takes these values (``records/attempts``), at the cost
   of slow_hot's margin, which is 0.7 dB, and of NETD at slow_hot, which rises from 0.70 to
   about 0.92 K.

sqlaw drove the detector 27,000 times too weakly
------------------------------------------------

The first sqlaw run at fast_cold delivered 0.71 nW where it asked for 19 uW, so it read no
compression at all. The .ac run that sizes the drive still had the antenna source's AC magnitude
at 1, so the LNA's amplified antenna signal swamped the injected one. The bench now zeroes it
first, as resp does, and echoes the drive amplitude.

Table point with no operating point
-----------------------------------

The cascode table's point at slow_hot, Nx = 8 and 5 mA found no DC solution. Every node went to
NaN, ngspice printed a short row and exited with status 0, and the error went to standard error,
which the generator did not read. A ``.nodeset`` on the cell's nodes fixed the point and left the
others unchanged (tt, Nx = 4, 25 mA/um2 reads 18.596 dB with and without it). The generator now
fails on anything on standard error and on a short row.

MIM top plates left open
------------------------

The first drawn core failed LVS on four of its six MIM capacitors (``signoff run
signoff/core.toml --only drc,lvs``): their top plates were on nets of their own, and DRC gave
TM1.b and MIM.e errors beside them. The kit's cmim PCell draws the TopMetal1 plate 0.36 um
inside the MIM at 36 um (0.3 um at 25.8 um, 0.18 um at 18 um), but 0.02 um outside it at
36.5 um, and our TopMetal1 tab started at the MIM's edge. The tab now overlaps the plate by
2 um.

Well ties against nBuLay and latch-up rules
-------------------------------------------

The kit's ntap1 carries its own nBuLay, and the DRC deck also derives nBuLay from every well
(shrunk by 1.5 um, grown by 0.5 um). Where the two met they left slivers under 1 um, 54 to 86
NBL.a errors. The wells now reach 1.5 um past every tie, so the tie's nBuLay lies inside the
derived one. The first ties were 0.78 um squares at the foot of 40 um fingers, which left the
top of each pMOS finger 39 um from a tie (21 LU.a errors). The well ties are now as tall as the
fingers.

Detector input routes over 40 um
--------------------------------

With the video pair in the same rows as the detector array, each of the array's base channels
held ten nets, the rows sat 28 um apart and the input routes reached 42.2 um from their pins
(``python3 layout/core.py``). The video pair now has rows of its own, the detector's dummies
are tied to VSSDET, and Q5's base is strapped to its collector inside each device, which left
the routes at 32.5 um. With INP and INN balanced around the emitter return, on 1 um tracks with
1.2 um gaps, they are 37.0 um.

LNA bench without its second bias block
---------------------------------------

Once the core became one extracted cell, sign-off stopped supplying ``bias``, and the lna bench,
which biases its two-port copy of the LNA with a bias block of its own, failed with "unknown
subckt" (``signoff sim signoff/ustpixel.toml lna --corner tt``). The bench now includes
``circuits/bias.sp`` for that copy.

Extracted core too slow for the 140 GHz transients
--------------------------------------------------

The first drawn core had 40 um fingers, and every finger came out of extraction as a device of
its own: 300 MOS devices against the schematic's 47, and 1099 coupling capacitors. The chain
bench then ran past sign-off's 30 minute limit at tt (``signoff sim signoff/ustpixel.toml chain
--corner tt``). A 1 ns cut of the chain deck took 19 ms a step against 3.5 ms with the
schematic core, and merging the parallel fingers in a copy of the netlist brought it to 7 ms.
The fingers are now up to 200 um tall (79 MOS devices), each bias resistor sits beside its
transistor, and the chain takes 18.7 minutes at tt (6.2 ms a step, with about five other
simulations on the machine). The coupling capacitors still cost about a third of a step, and
KLU took a further quarter off in the same cut.

Responsivity lost to the detector inputs' wiring
------------------------------------------------

With 2 um input tracks 0.4 um from their neighbours, each detector input carried about 71 fF of
wiring, and resp at tt gave 6.30 kV/W for the detector and video per delivered watt and
10.95 MV/W in all, against 16.9 kV/W and 55.2 MV/W from the schematic core. The balun's
secondary resonates with the detector's own input, so the extra capacitance detunes it. 1 um
tracks with 1.2 um gaps cut the wiring to about 42 fF an input and gave 10.33 kV/W and
32.24 MV/W (``signoff sim signoff/ustpixel.toml resp --corner tt``), with the route
resistance up from 0.75 to 1.15 ohm. The balun is still tuned for the schematic core.

LNA transient reads high where the gain is steep
------------------------------------------------

With the LNA matched at slow_hot, lnatran read the 2 ns transient 0.90 dB over .ac at fast_cold
and 0.36 dB at tt (``signoff sim signoff/ustpixel.toml lnatran --corner
tt,slow_hot,slow_cold,fast_cold``, extracted core), where the first cut stayed within 0.2 dB.
At 0.125 ps the same bench reads 0.23 and 0.08 dB, so the error falls with the square of the
step. The trapezoidal rule at 0.25 ps (0.22 rad a step at 140 GHz) makes every L and C look
about 0.4% larger, which moves each tank 0.4% low, and at fast_cold 140 GHz now sits on the
rising side of the passband at about 1.3 dB/GHz. The whole-chain transient carries the same
error at those corners, while resp is not touched, because its drive enters after the LNA and
its LNA gain comes from .ac. Halving the step doubles every 140 GHz transient, past CI's time.

At a fixed step the trapezoidal rule is the bilinear transform, which answers a tone at f as
the circuit does at tan(pi f h) / (pi h), 140.56 GHz for 140 GHz at 0.25 ps. Every 140 GHz
transient now drives at 139.43985 GHz, which the rule maps onto exactly 140 GHz
(``carrier_tran`` in ``benches/fixture.sp``), and the same bench reads 0.022 dB at tt and
0.004 dB at fast_cold (``signoff sim signoff/ustpixel.toml lnatran --corner tt,fast_cold``,
reduced extraction). The step stays at 0.25 ps.

Recorded target stopped at a missed row
---------------------------------------

``make nep-mismatch CORNER=slow_hot`` stopped after its resp run on the first-cut LNA, because
``signoff sim`` exits 1 when a row is missed. A record must go on and print the miss, so the
target's simulation steps may now fail, and its summary step fails on any missing sample or
figure instead.

Two resonators can't carry the LNA at the carrier
-------------------------------------------------

The model's first LNA was two parallel RLC sections, fitted in dB to the gain within 20 dB of
its peak. On the lna bench's .ac data (``signoff sim signoff/ustpixel.toml lna --corner
tt,slow_hot,slow_cold,fast_cold``, extracted core) it read 0.50 dB high at tt and 0.64 dB low at
fast_cold at 140 GHz, 12 to 16% of power, which alone would use most of the 15% that the model
may differ by. Weighting the fit towards 140 GHz made the rest of the band worse (2.7 dB at tt).
The LNA has four tuned stages, and four sections fit the same data within 0.02 dB everywhere in
the top 20 dB, so the model has four.

Tight tolerances in the detector transient
------------------------------------------

The model bench's first detector transient ran with reltol 1e-5 and vntol 1e-8, for the
sub-millivolt low level. On the schematic core at tt it had not finished after 19 minutes and
was stopped. With reltol 1e-4 and vntol 1e-7 the same 24 ns took 710 s on the extracted core at
slow_hot (``signoff sim signoff/ustpixel.toml model --corner slow_hot``), with exactly the
96,008 points that the 0.25 ps step sets, and the low level there moves the detector by 0.23 mV.

Self-mixing noise taken through the detector's DC level
-------------------------------------------------------

The model first scaled its self-mixing noise by the detector's output for the LNA noise power,
r P / (1 + c P). The power's fluctuations pass through the law's slope instead, r / (1 + c P)^2,
so under compression the first form overstates them. At fast_cold, where the LNA puts 136 uW on
the balun, the radiometric part of NETD read 0.153 K against 0.101 K from the radiometer
equation, and 0.116 K with the slope (same run as the model bench at fast_cold).

Schematic core runs of the datasheet
------------------------------------

The schematic column of the datasheet comes from one run of resp, chain, wake, pdown and offset
with ``--schematic`` (``records/datasheet.mk``). wake and pdown gave no value at any corner,
because they probe the extracted core's net names (``xcore.xvid_emitp``), which the schematic
does not have. resp at slow_hot stopped at the first step of its transient with "Timestep too
small" at the LNA's first CE device, after "The temperature limiting function received NaN",
while the extracted core runs there. Neither is mended, and the datasheet reads not run in
those cells.

Merged MOS fingers slowed the wake-up
-------------------------------------

The first reduced netlist summed each device's fingers into one finger (``ng=1``), and
core_wake at tt read 569.0 ns against 436.1 ns on Magic's netlist. The model takes its width a
finger from ``w / ng``, so a 4 mm finger is not the drawn 200 um ones. With ``ng`` set to the
number of fingers the reduced netlist reads 436.6 ns
(``signoff sim signoff/core.toml core_wake --corner tt``).

Magic's extraction looked for the reduced netlist
-------------------------------------------------

With ``extracted`` set, ``signoff extract`` checks that file before it writes Magic's netlist,
and on a clean build it stopped with "there is no file build/extracted/core_reduced.spice". The
path now comes from ``core_extracted`` in ``[vars]``, and ``make layout`` and the layout fault
run the extraction with it emptied.

Power-down operating point stalled after the LNA retune
--------------------------------------------------------

With the LNA's coils and the balun retuned (attempt 4 at noise compression), the clean-clone CI
run at commit c6e6970 failed: pdown at tt and 85 C stopped with "Transient op failed, timestep
too small", after ngspice reported a singular matrix at the RD midpoints and "The temperature
limiting function received NaN" from the HBTs' self-heating. The circuit at DC had changed only
by the coils' series resistance, which scales with L, so the operating point had been near
failing before. ``gminsteps`` with ``noopiter``, and source stepping, still failed. A 1e15 ohm
shunt from every node to ground (``rshunt``) converges and reads 11.891 nA, as before
(``signoff sim signoff/ustpixel.toml pdown --corner tt --at temp=85``).

Reduced netlist read as a schematic
-----------------------------------

Once sign-off simulated the reduced extraction, the datasheet generator refused the first
clean-clone run ("core simulated both extracted and schematic"), and the noise plot's caption
called the core schematic. Both read every ``* core`` heading in ``cells.spice``, and the
reduced netlist's own first line, ``* core, reduced by layout/extraction.py``, follows
sign-off's ``* core, extracted by the project``. Both now take sign-off's heading, the first
for each cell, with a unit test each way in ``tests/test_plots.py``.

Calibration load conductance negative at the lowest codes
---------------------------------------------------------

The first calib runs on the extracted core stopped with "noise power: negative noise density or
load conductance" (``signoff sim signoff/ustpixel.toml calib --corner fast_cold,tt``). At codes 0
and 1 the balun primary's V and I under the antenna's drive gave Re(I/V) down to -0.03 S below
20 GHz. With stages 2 to 4 off, stage 1 still reaches the detector through the IBL1 line and the
core's coupling, so the primary is no longer driven from its input alone. The load conductance
now comes from one .ac run driven at the balun's input, and every code's noise uses it.

Gain code bit 0 dropped by the fixture
--------------------------------------

The first fixture took each bit as floor(code / 2^k) - 2 floor(code / 2^(k+1)) of its solved code
node. At slow_cold the node solved to a hair under 31, floor gave 30, and GAIN0 sat at 7 uV
while the other pins were at VDD (a scratch op of the pixel, ``build/scratch/kluop.sp``). The
bit also flipped between Newton iterations, which made KLU's operating point fail there. Each
bit is now taken half a code up, and the calib post-processing rounds the table code it reads
within 0.001.

KLU operating point at slow_cold
--------------------------------

calib and headroom on the extracted core stopped at slow_cold with "Transient op failed,
timestep too small" on the first analysis after ``option klu``, with singular-matrix warnings at
``xbias_src_ibdet`` and a reference diode's emitter. The sparse solver converged on the same
circuit, and KLU converged at the other corners and on the schematic core. More gmin and
source steps did not help. A 1e15 ohm shunt from every node to ground (``rshunt``, as pdown
already had) converges, so every bench that switches to KLU sets it with the switch.

Cascodes in the detector rows pushed the input routes over 40 um
----------------------------------------------------------------

Drawn at the end of each detector row, the cascodes added their drain, gate and source tracks
to every row's channels, the rows moved apart, and ``python3 layout/core.py`` reported the INP
and INN routes at 44.0 um, over the 40 um that the balun's tuning allows, with the core at
988.4 x 746.2 um. They now sit at the end of the two video rows, crossed so that both share a
centroid, where DETP and DETN already run. The routes are 35.2 um.

Core taller than before
-----------------------

With the gain fingers, the cascodes and the VCDET replica, the core first came out at
990.0 x 733.9 um (0.7266 mm2), over the 0.7207 mm2 that it had. The gain-code nets first also
landed on both sides of the misc row, so each took a spine column, and the core was 1014 x
751 um. Every net but the code pins now lands on one side, and the pMOS row's fingers and
resistor pieces were cut from 200 to at most 175 um, which gives 990.0 x 706.6 um (0.6995 mm2).
Cutting the nMOS row as well made it 1131 um wide, because its 44 um wide video resistors
then needed more pieces.

Three-finger pMOS units off the grid
------------------------------------

With the IBDET mirror's 400 um units drawn as three fingers, each finger was 133.333 um, the
PCell and its well tie snapped differently, and LVS found the pMOS wells shorted to IBDET
(``make layout``). Four fingers of 100 um each pass DRC and LVS.

Detector HBTs folded after the collector net was renamed
--------------------------------------------------------

With the cascodes in, the pairs' collectors are the detector's own nets ``colp`` and ``coln``,
which the extraction names ``xdet_colp`` and ``xdet_coln``. The reduction still looked the main
pair up by ``detp`` and left Q1 and Q2 folded as one Nx = 8 device each (44 HBTs in the reduced
netlist against 58). It now maps the two names, and its unit test looks them up.

Headroom reading off at slow_hot
--------------------------------

The first headroom bench used three 6 ns segments with windows 2 to 5.5 ns into each. On the
extracted core it read 0.78 dB at slow_hot, where the -60 dBm step moves the detector by only
1.5 mV and the stand-in by about as much: the step on the stand-in read 19% larger than from
rest, while a square law adds the two powers. A slower mode of the detector from the segment
before was still settling. With 10 ns segments and sqlaw's windows the same run reads 0.21 dB
at slow_hot and 0.28 dB at fast_cold (``signoff sim signoff/ustpixel.toml headroom --corner
slow_hot,fast_cold``, before the fixture's bit 0 was mended).

Video reading after the headroom transient
------------------------------------------

The headroom bench reads VOP - VON by forcing DETP and DETN to each state's settled values in a
DC sweep. Run straight after the transient, the sweep landed the video amplifier on a wrong
state, with VOP - VON following DETP at a gain near -1 (schematic runs at tt). A ``reset``
before the sweep mends it, and the forcing values are set after it, because the reset also
drops every ``alter``.

Model noise taken at two operating points
-----------------------------------------

Once the model's video stage clipped, the first model bench run at fast_cold stopped with
"NETD: the noise without self-mixing exceeds the whole noise". The clean instance's noise was
taken at rest, the whole noise with the LNA's noise power in the clip. Both are now taken at
the same operating point, an ``altermod`` to a huge ``b_noise`` removing only the self-mixing
term.

First gain-code fault failed lna instead of its row
---------------------------------------------------

The first planted fault for the gain code drove every finger's off clamp from the inverted bit.
At code 31 each clamp then fought its pass gate and pulled the whole pMOS line mirror towards
VDD, and the LNA's gain collapsed so far that lna's post-processing stopped with "noise
bandwidth needs a rising sweep", which sign-off rightly counts as no catch (first whole run in
the work tree). The fault became the widest gain finger keyed in at a tenth of its width, in
the schematic and the drawn core alike, which lna_gain caught at slow_hot with a value
(23.5 dB), until the LNA was retuned for five corners (Gain-code fault no longer caught).

Whole-chain figure read before the video output had settled
-----------------------------------------------------------

chain read the output 40 to 45 ns into its run, about two and a half video poles after the step,
and gave 2.244 mV at slow_hot where resp's responsivity gives 2.653 mV. It now stops at 26 ns and
extrapolates the final value from three windows, which reads 2.667 mV there (Testbenches).

Cascode bases that followed the resistor corner
-----------------------------------------------

At slow_hot's transistors with the kit's low-resistance corner, the LNA lost 2.6 dB of gain at
140 GHz (lna bench, 25.76 dB at slow_hot against 23.14 dB with res bcs alone, core extracted).
Restoring the stage currents by hand gave back only 0.3 dB. The rest came from VCAS, which sat
at a VBE plus 20 uA on 47.5 kohm of rppd, so that 10% less sheet resistance took 95 mV from every
CE device's VCE (0.74 V down to 0.62 V). The CB bases now sit at VDD through one pMOS switch. A
one-cell study at slow_hot gave the cell's best available gain with VCAS 0.05 to 0.1 V under
VDD and only 0.04 dB less at VDD, so no drop was kept. That change alone took the gain at
slow_hot to 26.45 dB and at slow_hot_low_rc from 19.9 to 22.0 dB, before the matches were
touched.

Stage-current loop oscillating at fast_cold
-------------------------------------------

The first loop that holds each LNA stage's current had a 1 pF Miller capacitor across its pMOS
output device. In a one-stage transient at fast_cold (ideal line current ramped over 300 ns,
then stepped by 1%) the stage current went into a relaxation oscillation between 0 and 23 mA,
because the comparator's 10 uA could not slew the capacitor against an output device that VCAS
had turned fully on. Larger Miller capacitors made it worse. The dominant pole moved to a
capacitor from the comparator's output to VCAS, which also holds the output device off as VCAS
rises, and a 3 kohm resistor in series with it adds a zero. The same step then overshoots by at
most 27% at fast_cold and the current settles within 40 ns of the line.

Input match traded for gain
---------------------------

The first search of the matches for the two slow_hot corners (gain at 140 GHz at both, NF and
S11 at those two corners only) took Le from 11.3 to 3.8 pH. The LNA gained 1.2 dB there, but the
pixel's S11 read -9.2 dB at tt and -7.5 dB at fast_cold, so the stretch row, met until then, would
have missed. The second search held S11 at tt and fast_cold and mu at every corner it ran,
which brought Le back to 8.3 pH and S11 to -10.4 dB at fast_cold.

Gain-code fault no longer caught
--------------------------------

The planted fault that keyed the widest gain finger in at a tenth of its width took the stages'
current at code 31 to about 54%, which cost 23.5 dB at slow_hot on the design before this
revision. On the retuned LNA with its stage-current loops, slow_hot kept 25.9 dB under it
(work-tree run at commit 927e2dc, faults), so lna_gain no longer caught it and sign-off failed
the fault. A tenth-width finger on bit 2 instead left fast_cold at 25.8 dB, because the finger's
source resistor, not its width, sets most of its current. The fault is now bit 2's fingers wired
to bit 3's pass gate, which leaves fast_cold's code 7 with 3 units a line and 6.2 dB of LNA gain
(``signoff sim`` lna on the patched tree).

Power-down operating point at slow_cold
---------------------------------------

With the stage-current loops in the LNA, the wake bench's operating point in power-down at
slow_cold stalled in the HBTs' self-heating ("timestep too small", work-tree run at commit
927e2dc), and the wake-up and det_vce rows had no value there. The same 1e15 ohm shunt that pdown
already carries mends it (wake-up 446.6 ns at slow_cold), and core_wake takes it too.

Coil fault caught by 0.02 dB
----------------------------

With the LNA retuned for five corners, the planted fault that copied the last stage's coil value
(56.0 pH) into the second stage's line left slow_hot at 24.98 dB (work-tree run at commit 927e2dc,
faults): sign-off caught it, but by 0.02 dB, so any later change to the matches could have let it
through. The fault is now the two coils' values swapped between their lines, which detunes the
second stage low and the output match high and leaves 21.8 dB at slow_hot (``signoff sim`` lna
on the patched tree).

Stage currents sensed on the supply feed
----------------------------------------

The first LNA on drawn RF grounds took every CE emitter straight to the ground mesh and sensed
each stage's current on a one-unit rppd resistor between its VDD tap and its local bypass, with
a common-gate pMOS pair comparing that drop with the line's drop on 13 units from the same tap
(``records/attempts/rf_grounds_1.txt`` to ``_4.txt``). Its RF side worked (27.7 and 28.2 dB at
the two slow_hot corners), but its loop did not. The pair's first 20 x 2 um devices sat at 1.5 V
of VSG and put their npn sinks into saturation (4.75 mA for 6.2 mA). Without source degeneration
stage 1 oscillated at fast_cold, 17.8 mA peak to peak, because the undegenerated CE device gives
the loop three to five times the old loop's gain and its base is current-driven, so the gain
follows beta. With degeneration the pair's offset from its mirrors' unequal drain voltages was 9
mV, and the stage current moved 1.3% over the resistor corner. A clamp that held the comparator's
output near Xm_c's threshold made the wake-up fast but left stages 2 to 4 at 11 mA at code 0 at
fast_cold, and without it the wake bench took 1373 ns at slow_hot's floor code, over the 1 us
row (``signoff sim`` wake, work-tree run). We went back to the emitter resistor and the landed
loop, and drew each emitter's 5 pF as sixteen 14 um plates (about 0.6 pH), which gave 28.2 and
28.4 dB at the two slow_hot corners (``signoff sim`` lna, work-tree run).

CB base feed from the local supply
----------------------------------

Feeding each CB base from its local supply through 70 ohm, so that the base settled quickly after
a kick, cost 0.4 to 0.7 dB at the slow_hot corners, because the local supply carries the collector
coil's return current and the low feed let it onto the base. With 190 ohm and four 14 um plates
on the local supply (2.4 pH against 5.8 pH for two 20 um plates) the gain came back.

Kick below the transient's tolerance
------------------------------------

The kick bench's first strikes (100 uA for 2 ps) moved a CB base by a few tens of microvolts. The
late windows of a decaying LNA then sat at the transient's own noise, about 1e-7 V, and read
3.1e-3 of the early ringing at a collector and 1.7e-4 at VCAS, where the rows allow 2e-3 and
1e-4 (``signoff sim`` kick at fast_cold and slow_hot, work-tree runs). The strikes are now 1 mA
for 2 ps, a few millivolts at an RF node, and the same LNA reads 8e-5 and passes the supply row
at slow_hot.

Planted ringing fault not caught
--------------------------------

The slip planned for the ringing rows, one CB base's bypass drawn as a single 23 um plate, is
absorbed by this LNA: 2.6e-6 at tt with its widest feed and 2.5e-7 at tt's code 63 with the kit's
default 2 um feed, and leaving the bypass out altogether read 1.1e-6 (``signoff sim`` kick on
patched copies). On the narrow feed at fast_cold the simulator crashed at code 63 instead of
giving a figure. The planted fault is now the slip that Y1 met: the four local bypasses tied to
the VDD strap by metal in place of their 3 ohm decoupling resistors, which reads 0.017 at tt and
0.098 at fast_cold (``signoff sim`` kick on the patched tree).

nMOS out of reach of a substrate tie
------------------------------------

The kit's latch-up rule LU.b asks that every part of an N+ region outside an NWell lie within
20 um of a substrate tie. The nMOS devices had one 0.78 um tie at the foot of their fingers, and
each detector cascode half was one piece of 80 fingers, 70.7 um wide. Read part by part, the
rule left twelve regions out of reach: the nMOS mirrors' 200 um fingers above 20 um, the far
parts of the IREF switch's 40 um nMOS and the video pair's 80 um tail device, and the far 34 to
52 um of each cascode half (KLayout, the rule's 20 um grown from every tie on the drawn core).
Sign-off's DRC passed, because the kit's deck flags a region only when no part of it is within
20 um. Every nMOS tie is now as tall as its fingers, each cascode half is five units of 16
fingers with a tie beside each, and the layout script refuses any MOS device wider than 15 um.

Headroom deck's extrapolation off its post-processing
-----------------------------------------------------

The headroom deck forces DETP and DETN to each state's final value, which it extrapolates from
three window means by the same rule as ``post.py``, and the post-processing refuses a forced
value more than 50 uV off its own. At slow_cold, in CI's run at commit b747706, DETN rose by
0.28 mV in the first segment with a ratio of 0.805 between its steps, just over the rule's 0.8,
so the post-processing took the last window. The deck read 0.799 and extrapolated, 0.488 mV
higher, and the bench gave no figure. ngspice's ``meas`` keeps seven digits of its result, a
microvolt of a node at 1.27 V, and that moved the ratio. The deck now reads each window as the
node's change from rest, which keeps its means to well under a microvolt.
