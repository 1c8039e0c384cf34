ustpixel-frontend datasheet
===========================

ustpixel-frontend is one pixel of a passive millimetre-wave imaging array in IHP SG13G2. It turns
the 140 GHz signal of a 50 ohm antenna into a differential video voltage that rises with the
received power, and it is meant to be tiled and read out by an integrating readout. A four-stage
npn13G2 cascode LNA feeds a lumped balun, a differential npn13G2 square-law detector with an
identical dummy pair as its reference, and a resistively loaded video amplifier of about 10 MHz.
A bias block takes its reference current from the readout and shuts the whole pixel off,
reference included, while PD is high. The pixel has no logic and no clock.

The LNA, the balun and the coils are lumped models with a Q of 15 and are simulated from their
schematics. The core (detector, video amplifier and bias) is drawn and simulated as extracted
from its layout (doc/layout.rst). A Verilog-A model of the whole pixel (doc/model.rst) carries
what the transistor runs can't, the LNA noise's self-mixing in the detector, and gives NETD.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - antenna, 50 ohm single-ended, 140 GHz
   * - VOP, VON
     - output
     - differential video voltage, VOP - VON rising with RF power; each may be loaded with 1 pF
   * - PD
     - input
     - power-down, active high, VDD-level CMOS
   * - IREF
     - input
     - 100 uA reference current sourced into the pin by the readout, opened in power-down
   * - VDD
     - supply
     - 1.9 to 2.1 V
   * - VSS
     - ground
     - substrate and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 1.9
     - 2.1
     - V
   * - Temperature
     - -20
     - 85
     - C
   * - IREF, from a source with at least 1 V of compliance
     - 100
     - 100
     - uA
   * - Load on each video output
     -
     - 1
     - pF
   * - Source impedance at RFIN
     - 50
     - 50
     - ohm

Every figure below was simulated at four corners of process, supply and temperature: tt (2.0 V,
27 C), slow_hot (ss, wcs passives and HBTs, 1.9 V, 85 C), slow_cold (the same at -20 C) and
fast_cold (ff, bcs, 2.1 V, -20 C). slow_hot is the worst corner for gain, responsivity and NEP,
and fast_cold gives the most gain.

.. include:: datasheet_tables.rst

SUMMARY_PLACEHOLDER
