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
gives. VDD and VCAS moves change this by less than 1 dB, so headroom is not the cause. The fix
belongs to the corner work: stage currents that rise with temperature, retuned tanks, or a
fifth stage. The rows lna_gain, responsivity, nep and function stay open until then.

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
