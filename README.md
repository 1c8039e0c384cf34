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

RESULTS_TABLE

## Using it

The project needs the sign-off command `signoff` on PATH, ngspice 45 and the IHP SG13G2 PDK under
`$PDK_ROOT`, and Python 3.11 with pip. `signoff` is the project's sign-off: only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open
list in `signoff/pending`.

Sign-off of the pixel at every corner (the main job):

    make signoff

The tests, as CI runs them (unit tests of the measurement code, then the whole sign-off run):

    make test

Both commands install the Python packages that they need. While designing, one bench at one
corner runs with `make bench BENCH=lna CORNER=slow_hot`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: `lna`, `detector`, `video_amp`, `bias`, and the levels `core` and `pixel` |
| models/ | lumped coil and balun models, Q = 15 at 140 GHz |
| benches/ | ngspice testbenches and their post-processing entry point |
| ustpixel/ | the project's own measurement code (stability factor, noise figure, noise bandwidth, delivered power, settling) |
| tools/, tables/ | the device-table generator and its tables (npn13G2 gm/IC and fT, sg13_hv gm/ID) |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | design notes, the design-review table and the failure log |
| tests/ | unit tests; test inputs in tests/cases |
