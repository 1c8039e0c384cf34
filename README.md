# ustpixel-frontend

ustpixel-frontend is a duty-cycled D-band total-power radiometer pixel in IHP SG13G2, meant to be
tiled into a passive millimetre-wave imaging array. It turns a 140 GHz antenna signal into a
differential video voltage. A four-stage npn13G2 cascode LNA amplifies the antenna signal, a
lumped balun makes it differential, and an npn13G2 square-law detector turns its power into a
rise in collector current. An identical dummy pair with no RF gives the reference, and a
resistively loaded differential pair buffers the difference onto the video outputs. A
current-mirror bias block feeds every block from the IREF pin and shuts the whole pixel off,
IREF included, while PD is high.

```
          +------------------------LNA (4 x cascode)----------------------+     +-------------core--------------+
 RFIN --->| Lb,Le  CE/CB --L,C-- CE/CB --L,C-- CE/CB --L,C-- CE/CB --+----|---->| balun -> detector --DETP--> video |---> VOP
 50 ohm   |   ^IBL1         ^IBL2         ^IBL3         ^IBL4  VCAS  |    |     | (Q=15)   dummy    --DETN--> amp   |---> VON
          +---|-------------|-------------|-------------|-------|----+    |     |            ^IBDET          ^IBVID |
              +-------------+-------------+-------------+-------+---------+-----+------ bias <- IREF, PD -----------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | antenna, 50 ohm single-ended, 140 GHz |
| VOP, VON | output | differential video voltage, rising with RF power; the readout loads each with 1 pF |
| PD | input | power-down, active high, VDD-level CMOS |
| IREF | input | 100 uA reference current sourced into the pin by the readout; opened in power-down |
| VDD | supply | 1.9 to 2.1 V |
| VSS | ground | substrate and ground |

## Results

The datasheet (doc/datasheet.rst) gives the pixel's characteristics over the corners, its
power-down and wake-up, its offset, NETD and its main curves. The table below comes from the
whole sign-off run of CI on a clean clone (`make test`, commit d058721), with the core extracted
from its layout (capacitance only, our reduction of Magic's netlist) and the LNA, the balun and
the coils from their schematics and lumped models. Rows marked (model) come from the Verilog-A
model. The limits are the specification's, and rows marked open stand in `signoff/pending` with
their reason. Every row is met except the offset stretch row, which gates nothing, and
`signoff/pending` is empty: `signoff run signoff/ustpixel.toml` and `signoff run
signoff/core.toml` both end SIGNOFF PASS.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| LNA transducer gain at 140 GHz (dB) | >= 25 | 39.1 | 25.7 | 35.5 | 45.0 | met |
| LNA noise figure at 140 GHz (dB) | <= 11 | 6.72 | 9.95 | 6.99 | 4.57 | met |
| Responsivity at -60 dBm (MV/W) | >= 1 | 115 | 2.74 | 50.6 | 835 | met |
| NEP at 100 Hz (fW/rtHz) | <= 50 | 0.39 | 21.1 | 0.98 | 0.047 | met |
| Whole-chain output change at -60 dBm (mV) | >= 1 | 104 | 2.35 | 43.9 | 711 | met |
| Wake-up (ns) | <= 1000 | 437 | 460 | 452 | 413 | met |
| Power-down current at 85 C (nA) | <= 1000 | 11.9 | 5.3 | 5.3 | 32.5 | met |
| Active power at 2.0 V (mW) | <= 60 | 52.6 | | | | met |
| Least stability factor mu, 1 to 300 GHz | >= 1 | 1.0008 | 1.0009 | 1.0009 | 1.0006 | met |
| Least mu from 10 GHz | | 1.057 | 1.065 | 1.065 | 1.049 | |
| Core wake-up, core alone (ns) | <= 1000 | 437 | 460 | 452 | 413 | met |
| Model against transistors on responsivity (%, model) | <= 15 | 0.04 | 0.37 | 0.03 | 0.92 | met |
| NETD, 3.125 ms (K, model, stretch) | <= 1 | 0.149 | 0.919 | 0.166 | 0.094 | met |
| S11 at 140 GHz (dB, stretch) | <= -10 | -11.3 | -12.4 | -11.5 | -11.0 | met |
| Untrimmed offset, 3 sigma of 20 samples (mV, stretch) | <= 50 | 116 (88 schematic) | | | | missed |
| LNA noise into the balun, 1 to 300 GHz (uW) | | 5.33 | 0.32 | 1.51 | 70.8 | |
| Detector compression at that power (dB, own row) | <= 1 | -0.01 | | | 0.41 | met |
| LNA transient against .ac (dB, own row) | <= 0.2 | 0.022 | 0.043 | 0.029 | 0.001 | met |

Every match of the LNA is tuned at slow_hot, where the cascode cell's available gain is lowest
(`tables/npn13g2_cascode.csv`), and stages 2 to 4 run at 6.1 mA. The same networks give about
19 dB more at fast_cold, where the gain peaks at 56.0 dB at 156 GHz, and the LNA's own output
noise puts 71 uW on the balun there, although no transient carries that noise. The interstage
and output matches and the balun give up 1.9 dB at slow_hot to halve that noise power, so that
the detector stays within 0.41 dB of square law under it (sqlaw, records/attempts). That leaves
slow_hot 0.7 dB above its 25 dB row. Every 140 GHz transient drives at a carrier pre-warped for
the trapezoidal rule, 139.44 GHz, which the rule at 0.25 ps answers as the circuit does at
140 GHz, so the 2 ns LNA transient reads within 0.05 dB of .ac at every corner (0.87 dB high at
fast_cold before).

The detector and video amplifier give 7.33 kV/W per watt delivered to the balun at slow_hot and
14.3 kV/W at tt, with a video gain of 1.78 to 1.89 and a video bandwidth of 8.6 to 11.8 MHz. The
drawn detector inputs carry about 42 fF of wiring each, and the balun is tuned for it. As
signed off, the detector's VCE reaches 1.54 V at fast_cold, over the kit's guaranteed BVCEO of
1.4 V (Recorded runs, R5).

Each detector half now has an sg13_hv nMOS cascode (800/0.5 um) between its pair's joined
collectors and DETP or DETN. Its gate line, VCDET, comes from a one-finger replica on 24 kohm in
the bias block, fed 25 uA from the VCAS mirror and pulled to VSS in power-down. On the schematic
the pairs' VCE at rest is 0.54 V at fast_cold and at most 0.65 V elsewhere, and at 20 uW
delivered to the balun the least VCE is 0.48 V (fast_cold) and the least cascode VDS 0.49 V
(slow_cold). The drawn core and its extraction predate the cascodes, so sign-off refuses the
core's benches until the layout is redrawn, and the table above is still the design as signed off.

The pixel has no logic: PD is a static level and no clock runs, so there is no RTL, flow or
slack row.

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
