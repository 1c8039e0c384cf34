# ustpixel-frontend

ustpixel-frontend is a duty-cycled D-band total-power radiometer pixel in IHP SG13G2, meant to be
tiled into a passive millimetre-wave imaging array. It turns a 140 GHz antenna signal into a
differential video voltage. A four-stage npn13G2 cascode LNA amplifies the antenna signal, a
lumped balun makes it differential, and an npn13G2 square-law detector turns its power into a
rise in collector current. An identical dummy pair with no RF gives the reference, and a
resistively loaded differential pair buffers the difference onto the video outputs. A
current-mirror bias block feeds every block from the IREF pin and shuts the whole pixel off,
IREF included, while PD is high. Stages 2 to 4 of the LNA run at a current that the readout
sets with a five-bit code on GAIN[4:0], which its calibration picks for each die, so that the
LNA's own noise never saturates the detector and the video amplifier. An nMOS cascode on each
detector half keeps the detector's HBTs under the kit's guaranteed BVCEO.

```
          +------------------------LNA (4 x cascode)----------------------+     +-------------core--------------+
 RFIN --->| Lb,Le  CE/CB --L,C-- CE/CB --L,C-- CE/CB --L,C-- CE/CB --+----|---->| balun -> detector --DETP--> video |---> VOP
 50 ohm   |   ^IBL1         ^IBL2         ^IBL3         ^IBL4  VCAS  |    |     | (Q=15)   dummy    --DETN--> amp   |---> VON
          +---|-------------|-------------|-------------|-------|----+    |     |  cascodes ^VCDET ^IBDET  ^IBVID |
              +-------------+-------------+-------------+-------+---------+-----+--- bias <- IREF, PD, GAIN[4:0] ---+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | antenna, 50 ohm single-ended, 140 GHz |
| VOP, VON | output | differential video voltage, rising with RF power; the readout loads each with 1 pF |
| PD | input | power-down, active high, VDD-level CMOS |
| IREF | input | 100 uA reference current sourced into the pin by the readout; opened in power-down |
| GAIN[4:0] | input | gain code of LNA stages 2 to 4, static VDD-level CMOS: code 31 is full gain, code 0 turns stages 2 to 4 off; ignored in power-down |
| VDD | supply | 1.9 to 2.1 V |
| VSS | ground | substrate and ground |

## Results

The datasheet (doc/datasheet.rst) gives the pixel's characteristics over the corners, its gain
calibration, power-down and wake-up, its offset, NETD and its main curves. The table below comes
from the whole sign-off run of CI on a clean clone (`make test`, commit bbd2d54), with the
core extracted from its layout (capacitance only, our reduction of Magic's netlist) and the LNA, the balun and the coils from their schematics and lumped models. Every
figure is taken at the gain code that the calibration rule picks at its corner: 31 at tt,
slow_hot and slow_cold, and 12 at fast_cold. Rows marked (model) come from the Verilog-A model.
The limits are the specification's, and rows marked own are the project's own rows. Every row is
met except the offset stretch row, which gates nothing. It stands in `signoff/pending` with NEP
over the mismatch samples (Mismatch, below) and the later work that is not built yet.
`signoff run signoff/ustpixel.toml` and `signoff run signoff/core.toml` both end SIGNOFF PASS.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| Gain code picked by the calibration rule (own row: against the table) | | 31 | 31 | 31 | 12 | met |
| Rise of VOP - VON from the LNA's own noise at that code (mV) | <= 100 | 74.0 | 2.3 | 20.8 | 91.8 | |
| LNA transducer gain at 140 GHz (dB) | >= 25 | 39.2 | 25.8 | 35.6 | 29.8 | met |
| LNA gain at code 31 (dB) | | 39.2 | 25.8 | 35.6 | 45.1 | |
| Largest gain step from code 10 (dB, own row) | <= 3 | 2.56 | 2.49 | 2.13 | 2.54 | met |
| LNA noise figure at 140 GHz (dB) | <= 11 | 6.72 | 9.95 | 6.99 | 5.04 | met |
| Responsivity at -60 dBm (MV/W) | >= 1 | 113 | 2.65 | 50.4 | 24.6 | met |
| NEP at 100 Hz (fW/rtHz) | <= 50 | 0.40 | 21.7 | 0.98 | 1.57 | met |
| Whole-chain output change at -60 dBm (mV) | >= 1 | 113 | 2.67 | 50.6 | 24.7 | met |
| Wake-up, the slower of the corner's code and code 12 (ns) | <= 1000 | 438 | 461 | 454 | 414 | met |
| Power-down current at 85 C, codes 31 and 0 (nA) | <= 1000 | 23.7 | 8.7 | 8.7 | 53.6 | met |
| Active power at 2.0 V (mW) | <= 60 | 53.0 | | | | met |
| Least stability factor mu, 1 to 300 GHz | >= 1 | 1.0008 | 1.0009 | 1.0009 | 1.0006 | met |
| Least mu from 10 GHz | | 1.057 | 1.065 | 1.065 | 1.049 | |
| Core wake-up, core alone (ns) | <= 1000 | 438 | 461 | 454 | 414 | met |
| Model against transistors on responsivity (%, model) | <= 15 | 0.22 | 0.36 | 0.05 | 0.38 | met |
| NETD, 3.125 ms (K, model, stretch) | <= 1 | 0.150 | 0.952 | 0.166 | 0.091 | met |
| S11 at 140 GHz (dB, stretch) | <= -10 | -11.3 | -12.4 | -11.5 | -11.1 | met |
| Untrimmed offset, 3 sigma of 20 samples (mV, stretch) | <= 50 | 127.5 (110 schematic) | | | | missed |
| LNA noise into the balun, 1 to 300 GHz (uW) | | 5.42 | 0.33 | 1.53 | 3.75 | |
| Headroom under that noise, -60 dBm at VOP - VON (dB, own row) | <= 1 | 0.09 | 0.21 | 0.36 | 0.28 | met |
| Detector VCE at rest (V, own row) | <= 1.4 | 0.61 | 0.66 | 0.65 | 0.55 | met |
| Detector VCE and cascode VDS at the largest detected power (V, own rows) | >= 0.4 | 0.58, 0.72 | 0.66, 0.60 | 0.64, 0.59 | 0.54, 0.96 | met |
| Detector compression at the noise power (dB, own row) | <= 1 | -0.03 | | | -0.01 | met |
| LNA transient against .ac (dB, own row) | <= 0.2 | 0.023 | 0.043 | 0.030 | 0.003 | met |

### Gain calibration

Every match of the LNA is tuned at slow_hot, where the cascode cell's available gain is lowest
(`tables/npn13g2_cascode.csv`). The same networks give about 19 dB more at fast_cold, where the
LNA's own output noise would put 71 uW on the balun at full current and move DETN - DETP by about
1 V, 2.3 times the video amplifier's linear input. No transient carries that noise, so every
transient row passed on a detector at rest, but in silicon such a die would sit saturated.

Stages 2 to 4 therefore take a current that the readout sets. Each of their bias lines is a
mirror of five binary-weighted pMOS fingers, switched onto the common mirror gate by the code
pins, so a line carries the code times 12.9 uA (400 uA at code 31, which gives the stages as
signed off) and every gate net still charges from the 25 uA of the mirror's own diode at every
code. Stage 1 stays on IREF at its NF-optimum density. The readout calibrates each die with the
antenna at the die's temperature: it reads VOP - VON at code 0, then picks the highest code at
which VOP - VON has risen by at most 100 mV over that reading. Slow dies keep code 31, and a fast
cold die comes down to code 12, where its noise puts 3.6 uW on the balun and the LNA still gives
29.8 dB at 140 GHz. The benches apply a committed code table (`benches/fixture.sp`), and the
calib bench checks it against the rule at every corner, with the rise computed as the noise power
into the balun (.noise at every code) times the detector-and-video responsivity per delivered
watt (a 14 ns transient). The gain steps by at most 2.6 dB a code from code 10 up.

The headroom bench puts a 130 GHz tone on the balun at the LNA's noise power, as a stand-in
for the noise that no transient carries, and compares the -60 dBm step at VOP - VON on top of it
with the same step from rest. The two agree within 0.36 dB at every corner (own row
`chain_headroom`, at most 1 dB).

### Detector cascode

Each detector half has an sg13_hv nMOS cascode (800 um by 0.5 um) between its pair's joined
collectors and DETP or DETN. Its gate line, VCDET, comes from a replica in the bias block, a
20 um device at the cascodes' density on 24 kohm, fed 25 uA from the ``xp_cas`` mirror, bypassed by
1 pF and pulled to VSS in power-down. The pairs' VCE at rest is 0.55 to 0.66 V over the corners, under
the 1.4 V that the kit guarantees for BVCEO (SG13G2 Process Specification, section 3.1), and at
the largest detected power (the noise stand-in and -60 dBm) the least detector VCE is 0.54 V
and the least cascode VDS 0.59 V. The cascodes put 2.3 nV/rtHz of the 57.5 nV/rtHz at the
output at 100 Hz at slow_hot, and responsivity there is 2.65 MV/W against 2.74 MV/W without
them, because the pairs now run at 0.6 V of VCE.

The pixel has no logic: PD and GAIN[4:0] are static levels and no clock runs, so there is no
RTL, flow or slack row.

### Model and NETD

`models/ustpixel.va` is a Verilog-A model of the whole pixel, compiled by OpenVAF in the build
and loaded through the configuration's osdi list (doc/model.rst). Its LNA is four resonators,
its detector a square law with compression, and it carries the video amplifier's pole and its
measured clipping, the white and 1/f video noise, the LNA noise mixing with itself in the
detector, and the wake-up from PD. The model bench (`benches/model.py`) fits it at each corner,
at the corner's calibrated code, to its own transistor runs, then compares its responsivity at
-60 dBm with the transistors' and computes NETD. The model agrees within 0.38% at every
corner. NETD is 0.95 K at slow_hot, 0.89 K of it from the video-band noise, and 0.09 to 0.17 K at
the other corners, where the LNA's noise dominates. At fast_cold's code 12 the LNA's noise moves
the model's output by 97 mV, on the gradual part of its compression, and the -60 dBm response
on top of it is within 0.3 dB of the one from rest. At code 31 the same noise would have held
its video stage in the clip (doc/model.rst).

The planted circuit faults are the IREF switch's pMOS driven on the wrong phase (caught at
pd_current), the last stage's 66.0 pH copied into the second stage's collector coil (caught at
lna_gain, and the model follows it: `make fault-model CORNER=slow_hot`, doc/records.rst), and
the widest gain finger keyed in at a tenth of its width in the schematic and the drawn core
alike (caught at lna_gain, 23.5 dB at slow_hot).

### Drawn core

The core (detector, video amplifier and bias, with the gain fingers, the cascodes and the VCDET
replica) is drawn by a gdstk script from the kit's PCells (doc/layout.rst). It is
990 x 706.6 um (0.700 mm2), 3% less than before the new devices went in, and about 61% of the
1.14 mm2 that a pixel tiling at half a wavelength has for the core, the LNA, the balun and the
antenna. `signoff run signoff/core.toml` passes whole: zero DRC errors, an LVS match, its planted
layout fault caught, and the locked wake-up row of the core alone met on the extracted netlist
at both the corner's code and the table's lowest.

![core layout](doc/core_layout.png)

### Mismatch

The untrimmed 3 sigma offset over the offset row's 20 samples reads 127.5 at its far end (124.6 mV about a 2.9 mV mean) mV on the
reduced extracted core, against the 50 mV stretch row, and stands in the open list. On the
schematic the main pair against the dummy carries 99.5% of the offset variance, and about 45
instances a detector half would bring it under 50 mV, at 11 mA more in the pairs (Recorded
runs, Offset).

On the same samples at slow_hot, the worst corner, NEP runs from 21.7 to 73.6 fW/rtHz
(`make nep-mismatch CORNER=slow_hot`), and samples 18 and 7 are over the 50 fW/rtHz of the NEP
row. 82% of sample 18's output noise is the testbench's IREF mirror, which detector mismatch
turns into output noise, so the readout's reference current must be quiet: the datasheet holds
it to 0.2 ppm/rtHz at 100 Hz. The miss stands in the open list.

### Crossed corners and temperature

`make crossed` calibrates each crossed corner first and runs lna, headroom, wake, resp and
pdown at the code found (doc/records.rst). Slow HBTs and MOS at -20 C with low-resistance,
low-capacitance passives keep code 31 and give 29.1 dB; fast ones at 85 C and 1.9 V with
high-resistance, high-capacitance passives come down to code 14 and 37.8 dB, with 5.0 uW of
noise on the balun where a law of temperature would have left 35 uW. Every row holds at both,
and the thinnest margin is the cascode VDS under load at the fast crossing, 0.49 V.

`make tempstep` calibrates the fast and slow process ends at 27 C and runs them 10 and 20 C
either side: the fast die keeps its headroom within 0.24 dB cooled by 20 C and 30.7 dB of LNA
gain warmed by 20 C, so the readout must calibrate again after 20 C (datasheet, Gain
calibration). A larger step was not run.

### Sign-off run time

CI's whole run on a clean clone (commit ba5a284, the same design and figures as bbd2d54) took
29 min 14 s on 8 cores with nothing else on the machine and ended SIGNOFF PASS for both
configurations, which sign off side by side. A second run, of commit a3d4633, also ended
SIGNOFF PASS for both and took 30 min 57 s, so the run sits right at the 30 minutes aimed at
and the aim stands in `signoff/pending` (ci-time). Sign-off simulates our reduced extraction of
the core (doc/layout.rst), every 140 GHz transient runs under KLU after its .noise runs, and
resp, sqlaw, calib, headroom, chain and the model bench stop their transients at 14 to 30 ns
and extrapolate the final value (doc/benches.rst, Run cost). The longest single runs are
headroom (9 to 12 minutes) and chain and the model bench (7 to 9 minutes each). The project's
own rows start after the specification's, so calib and sqlaw end the run alone.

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
`make tempstep`, `make headroom-standin CORNER=fast_cold`, `make fault-model`), and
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
