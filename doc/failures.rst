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
