# ustpixel-frontend

ustpixel-frontend is a duty-cycled D-band total-power radiometer pixel in IHP SG13G2, meant to be
tiled into a passive millimetre-wave imaging array. It turns a 140 GHz antenna signal into a
differential video voltage. A four-stage npn13G2 cascode LNA amplifies the antenna signal, a
lumped balun makes it differential, and an npn13G2 square-law detector turns its power into a
rise in collector current. An identical dummy pair with no RF gives the reference, and a
resistively loaded differential pair buffers the difference onto the video outputs. A
current-mirror bias block feeds every block from the IREF pin and shuts the whole pixel off,
IREF included, while PD is high. Stages 2 to 4 of the LNA run at a current that the readout
sets with a six-bit code on GAIN[5:0], which its calibration picks for each die, so that the
LNA's own noise never saturates the detector and the video amplifier. A loop in each LNA stage
holds its current at its line's current times a ratio of like resistors, so that the LNA keeps
its gain over the kit's resistor and MIM corners as well as over its transistor corners. An
nMOS cascode on each detector half keeps the detector's HBTs under the kit's guaranteed BVCEO.

```
          +------------------------LNA (4 x cascode)----------------------+     +-------------core--------------+
 RFIN --->| Lb,Le  CE/CB --L,C-- CE/CB --L,C-- CE/CB --L,C-- CE/CB --+----|---->| balun -> detector --DETP--> video |---> VOP
 50 ohm   |   ^IBL1         ^IBL2         ^IBL3         ^IBL4  VCAS  |    |     | (Q=15)   dummy    --DETN--> amp   |---> VON
          +---|-------------|-------------|-------------|-------|----+    |     |  cascodes ^VCDET ^IBDET  ^IBVID |
              +-------------+-------------+-------------+-------+---------+-----+--- bias <- IREF, PD, GAIN[5:0] ---+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | antenna, 50 ohm single-ended, 140 GHz |
| VOP, VON | output | differential video voltage, rising with RF power; the readout loads each with 1 pF |
| PD | input | power-down, active high, VDD-level CMOS |
| IREF | input | 100 uA reference current sourced into the pin by the readout; opened in power-down |
| GAIN[5:0] | input | gain code of LNA stages 2 to 4, static VDD-level CMOS: code 63 is full gain, codes 0 to 2 leave stages 2 to 4 off, and the readout's calibration never picks a code under 11; ignored in power-down |
| VDD | supply | 1.9 to 2.1 V |
| VSS | ground | substrate and ground |

## Results

The datasheet (doc/datasheet.rst) gives the pixel's characteristics over the corners, its gain
calibration, power-down and wake-up, its offset, NETD and its main curves. The table below comes
from CI's whole run on a clean clone with an empty HOME at commit 2d4cd72 (`bash .ci/run`), with
the core extracted from its layout (capacitance only, our reduction of Magic's netlist) and the
LNA, the balun and the coils from their schematics and lumped models. The LNA's RF grounds are
drawn as the kit's RF capacitor. There are five corners: tt (2.0 V, 27 C), slow_hot (ss, slow
HBTs, high-resistance and high-capacitance passives, 1.9 V, 85 C), slow_hot_low_rc (the same
transistors with low-resistance, low-capacitance passives), slow_cold (as slow_hot at -20 C) and
fast_cold (ff, fast HBTs, low passives, 2.1 V, -20 C). Every figure is taken at the gain code
that the calibration rule picks at its corner. Rows marked (model) come from the Verilog-A model.
The limits are the specification's, and rows marked own are the project's own rows. Every row is met except the offset stretch row, which gates nothing.
It stands in `signoff/pending` with the later work that is not built yet and the records that
were not run again on this design. The wake-up reads the same at the corner's code and at the
floor code.

| Figure | Limit | tt | slow_hot | slow_hot_low_rc | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Gain code picked by the calibration rule (own row: against the table) | | 51 | 63 | 63 | 63 | 14 | met |
| Rise of VOP - VON from the LNA's own noise at that code (mV) | <= 100 | 99.4 | 3.4 | 2.3 | 35.1 | 84.8 | |
| LNA transducer gain at 140 GHz (dB) | >= 25 | 45.0 | 28.2 | 28.4 | 39.7 | 33.9 | met |
| Peak of the LNA gain (GHz) | | 142 | 136 | 139 | 138 | 151 | |
| LNA gain at the floor code, 11 (dB) | | 20.3 | 4.5 | 0.4 | 19.5 | 28.2 | |
| Largest gain step from the floor code up (dB, own row) | <= 3 | 2.28 | 2.21 | 2.71 | 1.82 | 2.18 | met |
| LNA stage 2 to 4 current (mA) | | 5.04 | 6.53 | 6.61 | 6.22 | 1.36 | |
| Stage 2 CE and CB VCE (V) | | 1.01, 0.88 | 0.88, 0.88 | 0.89, 0.88 | 0.81, 0.94 | 1.21, 0.86 | |
| LNA noise figure at 140 GHz (dB) | <= 11 | 5.97 | 9.11 | 9.15 | 6.35 | 4.13 | met |
| Responsivity at -60 dBm (MV/W) | >= 1 | 437 | 4.8 | 4.04 | 132 | 64 | met |
| Detector-and-video responsivity per delivered watt (kV/W) | | 13.77 | 7.18 | 5.87 | 14.21 | 25.96 | |
| NEP at 100 Hz (fW/rtHz) | <= 50 | 0.1 | 12.0 | 13.2 | 0.37 | 0.6 | met |
| Whole-chain output change at -60 dBm (mV) | >= 1 | 426 | 4.82 | 4.01 | 132 | 63.6 | met |
| Wake-up, the slower of the corner's code and the floor code, 11 (ns) | <= 1000 | 433 | 523 | 501 | 447 | 408 | met |
| Power-down current at 85 C, codes 63 and 0 (nA) | <= 1000 | 24.1 | 9.2 | 12.5 | 9.2 | 55.2 | met |
| Active power at 2.0 V (mW) | <= 60 | 46.4 | | | | | met |
| Least stability factor mu, 1 to 300 GHz | >= 1 | 1.0011 | 1.0013 | 1.0009 | 1.0013 | 1.0009 | met |
| Least mu from 10 GHz, at the table's code and at code 63 | | 1.129, 1.130 | 1.133, 1.133 | 1.118, 1.118 | 1.136, 1.136 | 1.118, 1.125 | |
| Late over early ringing after a kick, RF nodes, worst of three codes (own row) | <= 2e-3 | 1.3e-06 | 4.3e-06 | 3.1e-06 | 3.1e-05 | 2.1e-07 | met |
| Supply and VCAS settling after a kick, index (own row) | <= 1 | 0.24 | 0.22 | 0.08 | 0.65 | 0.08 | met |
| Overshoot of a stage current after a step on its line, both codes (%, own row) | <= 40 | 6.3 | 0.0 | 0.0 | 7.2 | 14.3 | met |
| Model against transistors on responsivity (%, model) | <= 15 | 2.59 | 0.49 | 0.25 | 1.01 | 0.62 | met |
| NETD, 3.125 ms (K, model, stretch) | <= 1 | 0.161 | 0.562 | 0.763 | 0.162 | 0.095 | met |
| Untrimmed offset, 3 sigma of 20 samples (mV, stretch) | <= 50 | 106.2 | | | | | missed |
| S11 at 140 GHz (dB, stretch) | <= -10 | -11.6 | -13.4 | -13.0 | -12.4 | -11.1 | met |
| LNA noise into the balun, 1 to 300 GHz (uW) | | 7.09 | 0.46 | 0.38 | 2.53 | 3.43 | |
| Headroom under that noise, -60 dBm at VOP - VON (dB, own row) | <= 1 | 0.16 | 0.42 | 0.004 | 0.03 | 0.70 | met |
| Detector VCE at rest (V, own row) | <= 1.4 | 0.61 | 0.66 | 0.55 | 0.65 | 0.55 | met |
| Detector VCE and cascode VDS at the largest detected power (V, own rows) | >= 0.4 | 0.55, 0.57 | 0.66, 0.60 | 0.55, 0.82 | 0.63, 0.54 | 0.54, 0.96 | met |
| Detector compression at the noise power (dB, own row) | <= 1 | -0.00 | | | | -0.01 | met |
| LNA transient against .ac (dB, own row) | <= 0.2 | 0.021 | 0.058 | 0.058 | 0.047 | 0.001 | met |
| Core wake-up, core alone (ns, four corners) | <= 1000 | 433 | 523 | | 447 | 408 | met |

The core wake-up row is judged in the core's own configuration, at its four corners; the figures
above are that run's (`signoff run signoff/core.toml`, same commit, SIGNOFF PASS).

### The passive corners

The kit's resistor, MIM and HBT corners are separate process modules, and the LNA's gain at
140 GHz once followed both passive corners by about 3 dB each. Three things now hold it.

Each LNA stage's current is its line current times the ratio of 13 rppd units to the one unit
of its emitter resistor, held by a loop. The line's drop on the 13 units and the emitter's drop
are compared by an equal-density npn pair, and a pMOS drives the CE base until they agree, so
only like resistors and emitter areas set the current. Over the resistor corner the loop alone
moves it 0.7% (6.54 against 6.59 mA at 85 C with ideal 406 uA lines, doc/records.rst), and in the
lna bench, with each corner's own bias block, stages 2 to 4 carry 6.53 and 6.61 mA at the two
slow_hot corners (1.2%). It is flat over temperature. A diode mirror, as before, moved 13%, because the 90 mV of VBE between
its 6.3 mA/um2 reference and the 24 mA/um2 CE device does not scale with the sheet resistance
(records/attempts/stage_current_1.txt to _4.txt). The loop is one subcircuit, instantiated per
stage. It runs from VCAS, so power-down takes it off, and the own row `bias_loop_overshoot` shows
its stability at every corner, at the corner's code and at the floor code. Each comparator also
takes a Widlar copy of its line, 5 to 12 uA from code 1 up and nothing at code 0, so that its slew
hardly falls with the code and a die at the floor code wakes as fast as one at code 63.

VCAS sits at VDD through one pMOS switch and feeds the loops. The CB bases are fed from their
stages' local supplies, a 3 ohm decoupling drop under VDD, through 190 ohm. The generator that
once set them at a VBE plus a drop on rppd took 0.1 V of VCE from every CE device at the low
resistance corner, which was most of the loss there (doc/failures.rst).

The matches were searched at slow_hot and slow_hot_low_rc together, whose MIM capacitors differ
by 20%, by the lower of the two 140 GHz gains, with NF at both, S11 at tt and fast_cold and mu
at all four corners held. The passband's peak now sits at 135 and 138 GHz at the two slow_hot
corners, astride 140 GHz. Series capacitors of 7 um plates or more are the kit's cap_rfcmim,
and the three smaller coupling capacitors carry its plate and feed inductance (6.7 to 6.8 pH) as
estimated wire loads. The 1.9 dB that the matches had given up for fast_cold's noise came back
with this search, since the gain code now bounds that noise.

### RF grounds and stability

Every RF ground of the LNA is drawn as the kit's RF capacitor, cap_rfcmim, each plate on its own
feed. A plate at 140 GHz is an inductor above its self-resonance, about 9 pH with its feed, so
each CB base has four 11.5 um plates, each emitter's 5 pF is sixteen 14 um plates (about 0.6 pH,
fed through a 0.5 pH grid as a wire load) and each stage's local supply has four 14 um plates.
The VDD strap between the stage taps carries 60 pH and 0.17 ohm as wire loads, from a floorplan
sketch in `circuits/lna.sp`, and each tap feeds its local bypass through 3 ohm. The matches were
retuned on these grounds. A direct emitter ground with the current sensed on the supply feed was
built first and dropped, because its loop could not be made both stable at fast_cold and quick at
slow_hot (records/attempts/rf_grounds_1.txt to _4.txt, doc/failures.rst).

The two-port mu, the locked stability row, assumes that the LNA has no pole of its own in the
right half-plane, so a resonance inside it or a loop through the supply can oscillate while mu
reads 1.001. The kick bench therefore strikes every collector and CB base, stage 2's emitter and
VCAS with 1 mA for 2 ps, with no RF and the pixel fed through 200 pH and 1 ohm of supply grid, at
the table's code, code 63 (where the readout's rule starts) and the floor code. Two own rows
judge it at every corner: the LNA's output, CB bases and a collector must ring at most 2e-3 of
their early ringing 2.4 ns later (a decay time under 0.39 ns), and VCAS and the supplies must be
falling or under 1e-4. The lna bench prints mu at code 63 too. The datasheet states the grid as
the supply impedance that the pixel tolerates.

![kick at fast_cold](doc/plots/kick_fast_cold.png)

### Gain calibration

The same networks give far more gain at the fast corners, where the LNA's own output noise would
otherwise saturate the detector and the video amplifier. No transient carries that noise, so
every transient row would pass on a detector at rest, but in silicon such a die would sit in the
clip.

Stages 2 to 4 therefore take a current that the readout sets. Each of their bias lines is a
mirror of six binary-weighted pMOS fingers, switched onto the common mirror gate by the code
pins, so a line carries the code times 6.45 uA (406 uA at code 63) and every gate net still
charges from the 25 uA of the mirror's own diode at every code. Stage 1 stays on IREF at its
NF-optimum density. Codes 0 to 2 leave stages 2 to 4 off. The readout calibrates each die with
the antenna at the die's temperature: it reads VOP - VON at code 0, then picks the highest code at
which VOP - VON has risen by at most 100 mV over that reading, and never goes under the floor
code, 11, where fast_cold's 140 GHz gain first reaches 26 dB. Slow dies keep code 63, a typical
die comes down to code 51 and a fast cold die to code 14, where its noise puts 3.27 uW on
the balun and the LNA still gives 33.9 dB at 140 GHz. The benches apply a committed code table
(`benches/fixture.sp`), and the calib bench checks it against the rule at every corner, with the
rise computed as the noise power into the balun (.noise at every code) times the
detector-and-video responsivity per delivered watt (a 14 ns transient). The sixth bit halves the
steps of the five-bit code: from the floor code up the gain steps by at most 2.71 dB a code at
every corner, where the five-bit code stepped by 3.8 dB from code 6 to 7 at fast_cold.

The headroom bench puts a 130 GHz tone on the balun at the LNA's noise power, as a stand-in
for the noise that no transient carries, and compares the -60 dBm step at VOP - VON on top of it
with the same step from rest. The two agree within 0.70 dB at every corner (own row
`chain_headroom`, at most 1 dB).

### Detector cascode

Each detector half has an sg13_hv nMOS cascode (800 um by 0.5 um) between its pair's joined
collectors and DETP or DETN. Its gate line, VCDET, comes from a replica in the bias block, a
20 um device at the cascodes' density on 24 kohm, fed 25 uA from the ``xp_cas`` mirror, bypassed by
1 pF and pulled to VSS in power-down. The pairs' VCE at rest is 0.55 to 0.66 V over the corners,
under the 1.4 V that the kit guarantees for BVCEO (SG13G2 Process Specification, section 3.1), and
at the largest detected power (the noise stand-in and -60 dBm) the least detector VCE is 0.54 V
and the least cascode VDS 0.55 V. The cascodes put 1.9 to 2.8 nV/rtHz of the 39 to 57 nV/rtHz at
the output at 100 Hz.

The pixel has no logic: PD and GAIN[5:0] are static levels and no clock runs, so there is no
RTL, flow or slack row.

### Model and NETD

`models/ustpixel.va` is a Verilog-A model of the whole pixel, compiled by OpenVAF in the build
and loaded through the configuration's osdi list (doc/model.rst). Its LNA is four resonators,
its detector a square law with compression, and it carries the video amplifier's pole and its
measured clipping, the white and 1/f video noise, the LNA noise mixing with itself in the
detector, and the wake-up from PD. The model bench (`benches/model.py`) fits it at each corner,
at the corner's calibrated code, to its own transistor runs, then compares its responsivity at
-60 dBm with the transistors' and computes NETD. The model agrees within 2.6% at every corner.
NETD is 0.56 K at slow_hot and 0.76 K at slow_hot_low_rc, where the video-band noise dominates,
and 0.10 to 0.16 K at the other corners.

The planted circuit faults are the IREF switch's pMOS driven on the wrong phase (caught at
pd_current), the collector coils of the second and last stages with each other's values (caught
at lna_gain, and the model follows it: `make fault-model CORNER=slow_hot`, doc/records.rst, last
recorded on the design before the drawn RF grounds), gain bit 3's fingers wired to bit 4's pass
gate in the schematic and the drawn core alike (caught at lna_gain at fast_cold's code 14, which
has bit 3 set and bit 4 clear), and the LNA's four local bypasses tied to the VDD strap without
their decoupling resistors (caught at the own row `lna_ringing`, 0.098 at fast_cold in a
`signoff sim` run of the patched tree). The slip first meant for the ringing row, one CB base's
bypass drawn as a single plate, does not make this LNA ring (doc/failures.rst).

### Drawn core

The core (detector, video amplifier and bias, with the gain fingers, the cascodes and the VCDET
replica) is drawn by a gdstk script from the kit's PCells (doc/layout.rst). It is
953.8 x 704.2 um (0.672 mm2), 4% less than before the VCAS generator gave way to a switch, and
about 59% of the 1.14 mm2 that a pixel tiling at half a wavelength has for the core, the LNA, the
balun and the antenna. `signoff run signoff/core.toml` passes whole: zero DRC errors, an LVS
match, its planted layout fault caught, and the locked wake-up row of the core alone met on the
extracted netlist at both the corner's code and the floor code. Every MOS device has a tie as
tall as its fingers and is at most 15 um wide, so every part of its active lies within the 20 um
of the kit's latch-up rules. The kit's DRC deck checks that distance only for a whole region,
and the layout script refuses a wider device (doc/layout.rst).

![core layout](doc/core_layout.png)

### Mismatch

The untrimmed 3 sigma offset over the offset row's 20 samples reads 106.2 mV at its far end on
the reduced extracted core (CI's run at commit 2d4cd72), against the 50 mV stretch row, and
stands in the open list. On the schematic the main pair against the dummy carries 99.5% of the
offset variance, and about 45 instances a detector half would bring it under 50 mV, at 11 mA
more in the pairs (Recorded runs, Offset).

NEP over the same samples was last recorded on the design before this revision: at slow_hot it
ran from 21.7 to 73.6 fW/rtHz (`make nep-mismatch CORNER=slow_hot`), and samples 18 and 7 were
over the 50 fW/rtHz of the NEP row. 82% of sample 18's output noise was the testbench's IREF
mirror, which detector mismatch turns into output noise, so the readout's reference current must
be quiet: the datasheet holds it to 0.2 ppm/rtHz at 100 Hz. The record was not run again on this
design, whose nominal NEP at slow_hot is 13.1 fW/rtHz against 21.7, and it stands in the open
list.

### Crossed corners and temperature

`make crossed` calibrates each crossed corner first and runs lna, headroom, wake, resp and
pdown at the code found (doc/records.rst, LNA on drawn RF grounds). Slow HBTs and MOS at -20 C
with low-resistance, low-capacitance passives keep code 63 and give 38.7 dB; fast ones at 85 C
and 1.9 V with high-resistance, high-capacitance passives come down to code 28 and 43.5 dB, with
6.2 uW of noise on the balun. Every specification row holds at both. One own row misses at the
fast crossing: the detector cascodes keep 0.382 V of VDS under the noise stand-in and -60 dBm,
against 0.4 V, and the item stands in the open list (cross-fast-cascode-vds).

The temperature step and the passive corners below were recorded on the five-bit design before
the LNA's RF grounds were drawn, and were not run again.
`make tempstep TEMPSTEP_ENDS=slow` calibrates the slow process end at 27 C and runs it 10 and
20 C either side: it keeps code 31, loses 0.11 dB of LNA gain a degree with its stage currents
within 1.5%, and keeps its headroom within 0.50 dB. The fast end was last run on the design
before this revision (code 15 at 27 C, headroom within 0.24 dB cooled by 20 C), so the readout's
20 C recalibration step rests on that run (datasheet, Gain calibration).

`make passive-corners` runs lna and resp at slow_hot's transistors with each passive corner
alone and with typical passives: the gain at 140 GHz stays within 27.9 to 28.3 dB, where the
design before this revision gave 22.6 to 23.4 dB.

### Sign-off run time

CI's whole run on a clean clone with an empty HOME (commit 2d4cd72) passed its 274 unit tests and
ended SIGNOFF PASS for both configurations in 65 min 50 s on 8 cores, with nothing else running.
It took 451 CPU-minutes (user plus sys from `time`), more than twice the 208 of the design before
the drawn RF grounds, and over the 120 CPU-minutes and 30 minutes aimed at, so a 2-core machine
would need about 226 minutes. The item stands in `signoff/pending` (ci-time). The 140 GHz
transients are most of it: headroom took 12 to 19 minutes a corner, chain 9 to 16, the model
bench 12 to 13, calib 9 to 13 (64 codes) and sqlaw 10, all of them on the larger netlist of the
LNA's drawn grounds and loops. Sign-off simulates our reduced
extraction of the core (doc/layout.rst), every 140 GHz transient runs under KLU after its .noise
runs, and resp, sqlaw, calib, headroom, chain and the model bench stop their transients at 14 to
30 ns and extrapolate the final value (doc/benches.rst, Run cost).

## Using it

The project needs the sign-off command `signoff` on PATH, ngspice 45, OpenVAF and the IHP SG13G2
PDK under `$PDK_ROOT`, and Python 3.11 with pip. `signoff` is the project's sign-off: only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open
list in `signoff/pending`.

Sign-off of the pixel and of the drawn core at every corner (the main job), which first draws
the core into `build/gds/core.gds` and then runs `signoff run` on each configuration in
`signoff/`:

    make signoff

The tests, as CI runs them (unit tests of the measurement code, then the whole sign-off run):

    make test

Both commands install the Python packages that they need. Runs too long for CI are make
targets in `records/records.mk` (`make nep-mismatch CORNER=slow_hot`, `make offset-parts`,
`make wake-mismatch`, `make resp-long`, `make avalanche`, `make pdown-nodes`, `make crossed`,
`make tempstep`, `make headroom-standin CORNER=fast_cold`, `make fault-model`, `make codestep`,
`make noise-centre`, `make stage-bias`, `make passive-corners`), and
doc/records.rst gives what each printed. `make -j2 plots` runs the datasheet curves of
`records/plots.mk` into `doc/plots/` (about 80 minutes here, most of it six resp runs, which are kept
for later runs while nothing that they read has changed). `make layout` draws the core alone
and prints its size and detector routes. While designing, one bench at one corner runs with
`make bench BENCH=lna CORNER=slow_hot` (add `CONFIG=signoff/core.toml` for the core's own
bench).

The datasheet's tables (doc/datasheet_tables.rst) are written by `make datasheet` from the
values of two runs. The extracted columns are read from the last `make signoff`, and the
schematic columns from one `signoff sim --schematic` run of resp, chain, wake, pdown and
offset at every corner, which the target makes (20 to 30 minutes at two simulations). The
target fails while `make signoff` has not been run, and `make datasheet DATASHEET_EXTRACTED=`
writes the tables with the extracted columns as not run.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: `lna`, `detector`, `video_amp`, `bias`, and the levels `core` and `pixel` |
| models/ | lumped coil and balun models, Q = 15 at 140 GHz, and the Verilog-A model of the pixel |
| benches/ | ngspice testbenches, their post-processing entry point, and the model bench |
| ustpixel/ | the project's own measurement code (stability factor, noise figure, noise bandwidth, delivered power, settling), the model's fits and NETD |
| tools/, tables/ | the device-table generator and its tables (npn13G2 gm/IC and fT, the cascode cell's MAG, MSG and k at 140 GHz, sg13_hv gm/ID), and the datasheet's table, plot and model-curve scripts |
| layout/ | the core's layout script (gdstk), the step that writes the kit's PCells, the reduced extraction and the picture script |
| signoff/ | the sign-off configurations (`ustpixel` for the pixel, `core` for the drawn core), the locked limits and the open list |
| records/ | recorded runs outside CI: their benches, configurations, make targets, and the recorded attempts at open rows |
| doc/ | the datasheet and its plots, the model, the core's layout, the testbenches, the design-review table, the failure log and the recorded runs |
| tests/ | unit tests; test inputs in tests/cases |
