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
tt,slow_hot,slow_cold,fast_cold``), and active power rose from 42.0 to 52.8 mW at tt (wake).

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
tt reads 0.05 dB at 8.7 uW). The detector stays within 1 dB up to about 20 uW, so fast_cold would
need some 8 dB less peak gain with slow_hot held at 25 dB or more. Three attempts, each a copy of
the LNA run by a scratch pattern search with ngspice .ac:

1. Every match tuned for the most gain at 140 GHz at slow_hot (the design as it stands): 27.8 dB
   at slow_hot, fast_cold peak 60.2 dB, 139 uW of noise.
2. The same search, now minimising the fast_cold gain integrated over 110 to 190 GHz with slow_hot
   held at 27.3 dB or more: the integral fell by 1.25 dB and the fast_cold peak to 58.7 dB. Each
   0.5 dB given up at slow_hot buys about 1.3 dB at fast_cold, so 8 dB would take slow_hot under
   25 dB.
3. A resistor in series with each cascode base bypass, to damp the cell where it is only
   potentially stable, on an earlier point of the search (27.9 dB at slow_hot, fast_cold peak
   60.8 dB): 4 ohm cost 2.0 dB at slow_hot and raised the fast_cold peak by 0.4 dB, 10 ohm cost
   5.3 dB and left the peak at 61.2 dB.

Bias that falls when cold can't serve, because slow_cold has the slow devices at the same
temperature. The spread is the kit's HBT corners (hbt_wcs and hbt_bcs) on four cells, so the row
``noise_compression`` stays open with its best figure, 3.9 dB.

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
