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

The table comes from the whole sign-off run (`make test`, as CI runs it on a clean clone) of
the first-cut schematic, with no layout. Every figure is from the schematic. The limits are the specification's, and rows
marked open stand in `signoff/pending` with their reason.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| LNA transducer gain at 140 GHz (dB) | >= 25 | 35.1 | 19.3 | 28.6 | 49.3 | open |
| LNA noise figure at 140 GHz (dB) | <= 11 | 6.17 | 9.54 | 6.58 | 4.09 | met |
| Responsivity at -60 dBm (MV/W) | >= 1 | 55.2 | 0.68 | 11.4 | 2332 | open |
| NEP at 100 Hz (fW/rtHz) | <= 50 | 0.83 | 85.7 | 4.39 | 0.017 | open |
| Whole-chain output change at -60 dBm (mV) | >= 1 | 48.7 | 0.56 | 9.60 | 800 | met at tt, open elsewhere |
| Wake-up (ns) | <= 1000 | 616 | 632 | 609 | 604 | met |
| Power-down current at 85 C (nA) | <= 1000 | 12.0 | 5.4 | 5.4 | 35.2 | met |
| Active power at 2.0 V (mW) | <= 60 | 42.0 | | | | met |
| Least stability factor mu, 1 to 300 GHz | >= 1 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | met |
| S11 at 140 GHz (dB, stretch) | <= -10 | -14.2 | -15.4 | -14.6 | -13.1 | met |
| Untrimmed offset, 3 sigma of 20 samples (mV, stretch) | <= 50 | 88 | | | | missed |
| NETD from the model (K, stretch) | <= 1 | | | | | not built |
| Model against transistors on responsivity (%) | <= 15 | | | | | not built |

The LNA was tuned at tt, and its gain spreads by 30 dB over the corners. That spread is the
main open problem of this first cut. At slow_hot it takes the responsivity, NEP and
whole-chain rows below their limits. At fast_cold it puts 82 uW on the detector at -60 dBm,
far past square law. The detector and video amplifier give 16.9 kV/W per watt delivered to
the balun at tt (8.1 at slow_hot, 27.6 at fast_cold), with a video gain of 1.84 and a video
bandwidth of 10.1 MHz. The pixel draws 21 mA at tt.

### Drawn core

The core (detector, video amplifier and bias) is now drawn and extracted (doc/layout.rst), and
`signoff/ustpixel.toml` simulates it as extracted, with capacitance only. Its own
configuration, `signoff/core.toml`, passed whole (`signoff run signoff/core.toml`, SIGNOFF
PASS in 2 min): zero DRC errors, an LVS match, its planted layout fault caught, and the locked
wake-up row of the core alone met on the extracted netlist at 412 to 459 ns over the corners.

Every bench of `signoff/ustpixel.toml` was run once at tt with the extracted core
(`signoff sim signoff/ustpixel.toml BENCH --corner tt`), the LNA and balun from their
schematics. lnatran was also run at the other corners.

| Figure at tt | Limit | First-cut schematic | Extracted core |
|---|---|---|---|
| LNA transducer gain at 140 GHz (dB) | >= 25 | 35.1 | 34.9 (peak at 133 GHz) |
| LNA noise figure (dB) | <= 11 | 6.17 | 6.17 |
| Detector and video per delivered watt (kV/W) | | 16.9 | 10.3 |
| Responsivity at -60 dBm (MV/W) | >= 1 | 55.2 | 32.2 |
| NEP at 100 Hz (fW/rtHz) | <= 50 | 0.83 | 1.41 |
| Video gain, bandwidth | | 1.84, 10.1 MHz | 1.84, 10.1 MHz |
| Whole-chain output change at -60 dBm (mV) | >= 1 | 48.7 | 28.0 |
| Wake-up (ns) | <= 1000 | 616 | 436 |
| Power-down current at 85 C (nA) | <= 1000 | 12.0 | 11.8 |
| Active power at 2.0 V (mW) | <= 60 | 42.0 | 41.8 |
| LNA transient against .ac (dB) | <= 0.2 | | 0.188 (0.228 at slow_hot, open) |
| Untrimmed offset, 3 sigma of 20 samples (mV, stretch) | <= 50 | 88 | 169 |

The drawn core gives 39% less per delivered watt than the schematic core. Most of that is the
detector inputs' wiring (about 42 fF an input), which detunes the balun, still tuned for the
schematic core: with 71 fF an input the same bench gave 6.30 kV/W. The
offset on the extracted core is likely overstated: sign-off's extracted netlist folds each of
Q1, Q2 and Q5, eight Nx = 1 instances as drawn, into one Nx = 8 device, so each draws a single
mismatch sample where the drawn array has eight. chain and resp now spend 21 and 15
minutes in their transients at tt on a busy machine, against 7 and 5 minutes with the
schematic core, so both benches have a 60 minute limit.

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

Both commands install the Python packages that they need. `make layout` draws the core alone
and prints its size and detector routes. While designing, one bench at one corner runs with
`make bench BENCH=lna CORNER=slow_hot` (add `CONFIG=signoff/core.toml` for the core's own
bench).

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
| doc/ | design notes, the core's layout, the design-review table and the failure log |
| tests/ | unit tests; test inputs in tests/cases |
