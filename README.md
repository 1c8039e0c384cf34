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

The table comes from the whole sign-off run of CI on a clean clone (`make test`, commit 41c57ba),
with the core extracted from its layout (capacitance only) and the LNA, the balun and the coils
from their schematics and lumped models. The limits are the specification's, and rows marked
open stand in `signoff/pending` with their reason. `signoff run signoff/ustpixel.toml` ends
SIGNOFF OPEN, and `signoff run signoff/core.toml` ends SIGNOFF PASS.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| LNA transducer gain at 140 GHz (dB) | >= 25 | 43.8 | 27.6 | 38.5 | 49.4 | met |
| LNA noise figure at 140 GHz (dB) | <= 11 | 6.25 | 9.41 | 6.57 | 4.20 | met |
| Responsivity at -60 dBm (MV/W) | >= 1 | 345 | 4.25 | 102 | 1897 | met |
| NEP at 100 Hz (fW/rtHz) | <= 50 | 0.13 | 13.5 | 0.49 | 0.021 | met |
| Whole-chain output change at -60 dBm (mV) | >= 1 | 332 | 3.52 | 86.8 | 798 | met |
| Wake-up (ns) | <= 1000 | 436 | 460 | 452 | 413 | met |
| Power-down current at 85 C (nA) | <= 1000 | 11.8 | 5.2 | 5.2 | 32.4 | met |
| Active power at 2.0 V (mW) | <= 60 | 52.6 | | | | met |
| Least stability factor mu, 1 to 300 GHz | >= 1 | 1.0005 | 1.0006 | 1.0006 | 1.0004 | met |
| Least mu from 10 GHz | | 1.042 | 1.048 | 1.048 | 1.035 | |
| Core wake-up, core alone (ns) | <= 1000 | 436 | 460 | 452 | 413 | met |
| S11 at 140 GHz (dB, stretch) | <= -10 | -11.1 | -12.7 | -11.8 | -10.6 | met |
| Untrimmed offset, 3 sigma of 20 samples (mV, stretch) | <= 50 | 169 (88 schematic) | | | | missed |
| LNA noise into the balun, 1 to 300 GHz (uW) | | 8.14 | 0.37 | 1.99 | 136 | |
| Detector compression at that power (dB, own row) | <= 1 | 0.01 | | | 2.98 | open |
| LNA transient against .ac (dB, own row) | <= 0.2 | 0.36 | 0.20 | 0.08 | 0.90 | open |
| NETD from the model (K, stretch) | <= 1 | | | | | not built |
| Model against transistors on responsivity (%) | <= 15 | | | | | not built |

Every match of the LNA is tuned at slow_hot, where the cascode cell's available gain is lowest
(`tables/npn13g2_cascode.csv`), and stages 2 to 4 run at 6.1 mA. The same networks give 22 dB
more at fast_cold, where the gain peaks at 60.2 dB at 151 GHz. The LNA's own output noise then
puts 136 uW on the balun, and the detector compresses by 2.98 dB there (sqlaw), although no
transient carries that noise. Three recorded attempts (the failure log) have not closed that
row. Trading about 2 dB of slow_hot's 2.6 dB margin for less gain at fast_cold is the one lever
left, and it is not tried yet. The same slope at fast_cold makes the 2 ns LNA transient read
0.90 dB over .ac, because the trapezoidal rule at 0.25 ps moves the tanks about 0.4% low.

The detector and video amplifier give 7.42 kV/W per watt delivered to the balun at slow_hot and
14.3 kV/W at tt, with a video gain of 1.78 to 1.89 and a video bandwidth of 8.6 to 11.9 MHz. The
drawn detector inputs carry about 42 fF of wiring each, and the balun was retuned for it. The
detector's VCE reaches 1.54 V at fast_cold, over the kit's guaranteed BVCEO of 1.4 V (Recorded
runs, R5), which is still open in the design-review table.

The pixel has no logic: PD is a static level and no clock runs, so there is no RTL, flow or
slack row.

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

On the offset row's 20 samples at slow_hot, the worst corner, NEP runs from 13.5 to
36.2 fW/rtHz (`make nep-mismatch CORNER=slow_hot`, extracted core); the worst is sample 11,
2.68 times nominal. Most of its extra noise is the testbench's IREF mirror, which detector
mismatch turns into output noise, so the readout's reference current must be quiet: about
0.2 ppm/rtHz at 100 Hz keeps the 3 sigma die within 10% of nominal NEP.

### Crossed corners

lna, wake, pdown and resp were run once at two crossed corners (doc/records.rst): slow HBTs and
MOS at -20 C with low-resistance, low-capacitance passives, and fast ones at 85 C and 1.9 V with
high-resistance, high-capacitance passives. Every row of the specification holds at both. At
the fast crossing the LNA gives 54.4 dB and its own noise puts 61 uW on the balun, under half
of fast_cold's (sqlaw was not run there), and active power is 63.4 mW, over the 60 mW that the
specification states at typical only.

### Datasheet curves

The curves below come from `make -j2 plots` (records/plots.mk), with the core extracted from its
layout and the LNA and balun from their schematics. Each names in its caption the command that
made its data.

![LNA gain](doc/plots/lna_gain.png)

The LNA's transducer gain into the balun peaks at 138 GHz at slow_hot (27.8 dB) and at 151 GHz at
fast_cold (60.2 dB). At 140 GHz it runs from 27.6 dB (slow_hot) to 49.4 dB (fast_cold).

![Output noise and NEP](doc/plots/noise_nep.png)

The output noise density of VOP - VON comes from one `.noise` run of the whole chain from 1 Hz to
100 MHz (`records/noise_spectrum.sp`), and NEP divides it by resp's responsivity at -60 dBm from
a run at the same corner, scaled by the video response at each frequency. The plot refuses a
pair of runs whose LNA gain differs by more than 0.01 dB or whose 100 Hz noise differs by more
than 1%. The output noise is flat at 36 to 44 nV/rtHz from a few kHz to the video amplifier's
pole, and its 1/f part reaches the flat level at 18 Hz (fast_cold) to 79 Hz (slow_hot). At
slow_hot NEP is 13.5 fW/rtHz at 100 Hz and 10.2 fW/rtHz at 1 MHz, and it rises past 50 fW/rtHz
below about 3.3 Hz.

![Wake-up](doc/plots/wake_tt.png)

After the PD falling edge IBL1 to IBL4 are within 1% at 352 to 354 ns and the core's supply at
401 ns. The detector's emitter return, which carries IBDET and the pair currents it sets, comes
last and sets the 436 ns wake-up at tt. IBDET and IBVID don't leave the drawn core, so the
detector return and the core's supply stand in for them. The output dips to -11.6 mV on the way
and settles at the extracted core's 9.0 mV offset.

![Video output against input power](doc/plots/power_tt.png)

The transistor points are resp's split figure at tt (detector change times its low-frequency
video gain), one run at each of -70, -60 and -50 dBm. They are plotted against the delivered
power over the LNA's .ac gain, which is 0.1 to 0.95 dB above the nominal level because the
detector's input changes with the drive. The responsivity falls from 350 MV/W at -70 dBm to
345 MV/W at -60 dBm and 192 MV/W at -50 dBm, where the 2.4 V point lies far past the video
amplifier's linear range and no real output would reach it. The points are also written to
`build/plots/power_tt.csv`, and a model's curve is added with `--curve LABEL=CSV` (columns
`pin_dbm` and `dv_mv`).

### Sign-off run time

CI's whole run on a clean clone took 46 min 28 s on 8 cores, over the 30 minutes aimed at: the
core's configuration 2 min, the pixel's spec check 44 min. With Magic's extracted core every
140 GHz step cost two to three times what the schematic core cost, and chain, resp and sqlaw
each spent 16 to 24 minutes in their transients. Sign-off now simulates our reduced extraction
of the core, and resp and sqlaw switch to KLU after their .noise run. That took resp's transient
at tt from 1549 s to 529 s in single runs on a busy machine (doc/benches.rst, Run cost). The
whole run has not been timed since, so this stands open in `signoff/pending` (ci-time).

## Using it

The project needs the sign-off command `signoff` on PATH, ngspice 45 and the IHP SG13G2 PDK under
`$PDK_ROOT`, and Python 3.11 with pip. `signoff` is the project's sign-off: only a run whose last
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
`make wake-mismatch`, `make resp-long`, `make avalanche`, `make pdown-nodes`, `make crossed`),
and doc/records.rst gives what each printed. `make -j2 plots` runs the datasheet curves of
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
| models/ | lumped coil and balun models, Q = 15 at 140 GHz |
| benches/ | ngspice testbenches and their post-processing entry point |
| ustpixel/ | the project's own measurement code (stability factor, noise figure, noise bandwidth, delivered power, settling) |
| tools/, tables/ | the device-table generator and its tables (npn13G2 gm/IC and fT, the cascode cell's MAG, MSG and k at 140 GHz, sg13_hv gm/ID) |
| layout/ | the core's layout script (gdstk), the step that writes the kit's PCells, and the picture script |
| signoff/ | the sign-off configurations (`ustpixel` for the pixel, `core` for the drawn core), the locked limits and the open list |
| records/ | recorded runs outside CI: their benches, configurations, make targets, and the recorded attempts at open rows |
| doc/ | design notes, the core's layout, the design-review table, the failure log and the recorded runs |
| tests/ | unit tests; test inputs in tests/cases |
