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
from ⟦RUN⟧, with the core extracted from its layout (capacitance only, our reduction of Magic's
netlist) and the LNA, the balun and the coils from their schematics and lumped models. Every
figure is taken at the gain code that the calibration rule picks at its corner: 31 at tt,
slow_hot and slow_cold, and 12 at fast_cold. Rows marked (model) come from the Verilog-A model.
The limits are the specification's, and rows marked own are the project's own rows. Every row is
met except the offset stretch row, which gates nothing and stands in `signoff/pending` with the
later work that is not built yet. ⟦VERDICT⟧

⟦TABLE⟧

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
with the same step from rest. The two agree within ⟦HEADMAX⟧ dB at every corner (own row
`chain_headroom`, at most 1 dB).

### Detector cascode

Each detector half has an sg13_hv nMOS cascode (800 um by 0.5 um) between its pair's joined
collectors and DETP or DETN. Its gate line, VCDET, comes from a replica in the bias block, a
20 um device at the cascodes' density on 24 kohm, fed 25 uA from the VCAS mirror, bypassed by
1 pF and pulled to VSS in power-down. The pairs' VCE at rest is ⟦VCE⟧ V over the corners, under
the 1.4 V that the kit guarantees for BVCEO (SG13G2 Process Specification, section 3.1), and at
the largest detected power (the noise stand-in and -60 dBm) the least detector VCE is ⟦VCELOAD⟧ V
and the least cascode VDS ⟦VDS⟧ V. The cascodes put ⟦CASCN⟧ nV/rtHz of the ⟦VN⟧ nV/rtHz at the
output at 100 Hz at slow_hot, and responsivity there is ⟦RESPSH⟧ MV/W against 2.74 MV/W without
them, because the pairs now run at 0.6 V of VCE.

The pixel has no logic: PD and GAIN[4:0] are static levels and no clock runs, so there is no
RTL, flow or slack row.

### Model and NETD

`models/ustpixel.va` is a Verilog-A model of the whole pixel, compiled by OpenVAF in the build
and loaded through the configuration's osdi list (doc/model.rst). Its LNA is four resonators,
its detector a square law with compression, and it carries the video amplifier's pole and its
measured compression, the white and 1/f video noise, the LNA noise mixing with itself in the
detector, and the wake-up from PD. The model bench (`benches/model.py`) fits it at each corner to its own transistor
runs, then compares its responsivity at -60 dBm with the transistors' and computes NETD. The
model agrees within 0.92% at every corner. With the video compression it reads 6.3% under the
transistors at fast_cold, where -60 dBm alone already compresses the video stage by 5%
(doc/model.rst, Video compression). NETD is 0.92 K at slow_hot, 0.86 K of it from the
video-band noise, and 0.09 to 0.17 K at the other corners, where the LNA's noise dominates.

The second planted circuit fault copies the last stage's 66.0 pH into the second stage's
collector coil. Sign-off catches it at lna_gain (21.9 dB at slow_hot), and the model follows it:
its lowest fitted resonance moves from 130.6 to 114.3 GHz and its responsivity at slow_hot from
2.73 to 1.13 MV/W (`make fault-model CORNER=slow_hot`, doc/records.rst).

### Drawn core

The core (detector, video amplifier and bias) is drawn by a gdstk script from the kit's PCells
(doc/layout.rst). It is 990 x 728 um (0.72 mm2), mostly the detector and video resistors, which
are wide for their 1/f noise. `signoff run signoff/core.toml` passes whole: zero DRC errors, an
LVS match, its planted layout fault caught, and the locked wake-up row of the core alone met on
the extracted netlist.

![core layout](doc/core_layout.png)

### Mismatch

The untrimmed 3 sigma offset reads 116 mV on the reduced extracted core (`signoff sim
signoff/ustpixel.toml offset --corner tt --samples 20`) and 88 mV on the schematic (the same with
`--schematic`). Magic's netlist folds each of Q1, Q2 and Q5 into one Nx = 8 device, which draws
one mismatch sample where the drawn array draws eight, and read 169 mV (the table's figure, from
CI's run). Our reduction writes them back as drawn (doc/layout.rst, Reduced extraction). Twenty
samples give a 3 sigma figure to about 16%, and the two netlists draw their samples in a different
order. On the schematic the main pair against the dummy carries 99.5% of the offset variance. With
the kit's 10% area sigma for every npn13G2 instance, about 45 instances a detector half would
bring the 3 sigma offset under 50 mV, at 11 mA more in the pairs (Recorded runs, Offset).

On the offset row's 20 samples at slow_hot, the worst corner, NEP runs from 21.2 to
49.8 fW/rtHz (`make nep-mismatch CORNER=slow_hot`, reduced extraction, the LNA as signed off);
the worst is sample 18, 2.36 times nominal and just under the 50 fW/rtHz row. 75% of its output
noise is the testbench's IREF mirror, which detector mismatch turns into output noise, so the
readout's reference current must be quiet: about 0.2 ppm/rtHz at 100 Hz keeps the 3 sigma die
within 10% of nominal NEP (datasheet, Operating conditions).

### Crossed corners

lna, wake, pdown and resp were run once at two crossed corners (doc/records.rst): slow HBTs and
MOS at -20 C with low-resistance, low-capacitance passives, and fast ones at 85 C and 1.9 V with
high-resistance, high-capacitance passives. Every row of the specification held at both, on
the LNA before it gave up gain at slow_hot. At the fast crossing that LNA gave 54.4 dB and its
own noise put 61 uW on the balun (sqlaw was not run there), and active power is 63.4 mW, over
the 60 mW that the specification states at typical only. On the LNA as signed off, the lna bench
alone was run again there (`signoff sim records/crossed.toml lna --corner
cross_slow,cross_fast`): 29.0 and 49.2 dB, NF 7.7 and 6.1 dB, and 35 uW of noise on the balun
at the fast crossing.

### Sign-off run time

CI's whole run on a clean clone of the design as signed off (commit 861c92d) took 23 min 56 s on
8 cores, within the 30 minutes aimed at, and ended SIGNOFF PASS for both configurations. Sign-off simulates our reduced extraction
of the core (doc/layout.rst), every 140 GHz transient runs under KLU, and resp, sqlaw and the
model bench stop their detector transients at 14 to 20 ns and extrapolate the final value
(doc/benches.rst, Run cost). The
longest single run is chain at fast_cold, about 15 minutes of transient.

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
`make fault-model`), and doc/records.rst gives what each printed. `make -j2 plots` runs the datasheet curves of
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
