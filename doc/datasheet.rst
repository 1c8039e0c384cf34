ustpixel-frontend datasheet
===========================

ustpixel-frontend is one pixel of a passive millimetre-wave imaging array in IHP SG13G2. It turns
the 140 GHz signal of a 50 ohm antenna into a differential video voltage that rises with the
received power, and it is meant to be tiled and read out by an integrating readout. A four-stage
npn13G2 cascode LNA feeds a lumped balun, a differential npn13G2 square-law detector with an
identical dummy pair as its reference, and a resistively loaded video amplifier of about 10 MHz.
A bias block takes its reference current from the readout and shuts the whole pixel off,
reference included, while PD is high. Stages 2 to 4 of the LNA run at a current that the
readout sets with a six-bit code, which its calibration picks for each die so that the LNA's
own noise cannot saturate the detector and the video amplifier. The pixel has no logic and no
clock.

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
   * - GAIN[5:0]
     - input
     - gain code of LNA stages 2 to 4, static VDD-level CMOS; code 63 is full gain, codes 0 to
       2 leave stages 2 to 4 off, and the calibration never picks a code under 11; ignored in
       power-down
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
   * - IREF noise at 100 Hz, relative to IREF
     -
     - 0.2
     - ppm/rtHz
   * - Load on each video output
     -
     - 1
     - pF
   * - Source impedance at RFIN
     - 50
     - 50
     - ohm
   * - Gain code, as the calibration picks it
     - 11
     - 63
     -
   * - Supply impedance from the readout's VDD to the pin, series
     -
     - 200 pH, 1 ohm
     -
   * - Die temperature change since the last calibration
     -
     - 20
     - C

IREF's noise passes to the output in proportion to the detector's mismatch, so a noisy
reference raises NEP on a mismatched die. The 0.2 ppm/rtHz keeps a 3 sigma die within about 10%
of the nominal NEP (doc/records.rst, NEP over mismatch). Dicke switching against a reference
load, faster than the corner of that noise, would remove it as it removes the detector's own
1/f noise. The reference load is later work and is not built yet.

Gain calibration
----------------

Each line of stages 2 to 4 carries the code times 6.45 uA from the bias block, 406 uA at code
63, and a loop holds each stage's current at its line's current times the ratio of two rppd
resistors, about 15.4 (6.3 mA at code 63), whatever the resistor corner and temperature. The
LNA's gain falls with the code,
and so does the noise power that the LNA puts on the balun, which moves VOP - VON although no
RF is applied. The readout picks the code for each die by this rule:

1. With the antenna at the die's temperature and PD low, set code 0 and read VOP - VON.
2. From code 63 downward, set each code and read VOP - VON again.
3. Keep the highest code at which VOP - VON has risen by at most V_cal = 100 mV over the
   reading at code 0, and never go under the floor code, 11.

The rule needs no knowledge of the corner. A slow die stays at code 63, where the LNA gives its
most gain, and a fast cold die comes down until its noise power on the balun is a few uW. The
floor code, 11, is where fast_cold's 140 GHz gain first reaches 26 dB, and a die faster than
fast_cold stops there. Every figure of this datasheet is given at the code that the rule picks at
its corner (calib bench, CI's whole run on a clean clone at commit 2d4cd72):

.. list-table:: Calibrated code at each corner
   :header-rows: 1

   * - Corner
     - Code
     - Rise at that code (mV)
     - Rise one code up (mV)
     - LNA noise on the balun (uW)
     - LNA gain at 140 GHz (dB)
     - Gain at code 63 (dB)
   * - tt
     - 51
     - 99.4
     - 102.7
     - 7.15
     - 45.0
     - 46.7
   * - slow_hot
     - 63
     - 3.4
     -
     - 0.47
     - 28.2
     - 28.2
   * - slow_hot_low_rc
     - 63
     - 2.3
     -
     - 0.39
     - 28.4
     - 28.4
   * - slow_cold
     - 63
     - 35.1
     -
     - 2.46
     - 39.7
     - 39.7
   * - fast_cold
     - 14
     - 84.8
     - 115.0
     - 3.27
     - 33.9
     - 55.3

From the floor code up the code steps the gain by at most 2.71 dB at every corner. Codes 0 to 2
leave stages 2 to 4 off, and codes under 11 are never picked.
A code found at one temperature holds only near it, because the LNA's gain rises as the die
cools. The readout must calibrate again whenever the die has moved 20 C from the temperature
of its last calibration, the step that the recorded runs cover (doc/records.rst, Temperature
step). Those runs were made on the five-bit design before the LNA's RF grounds were drawn and were
not run again. A slow die stayed at its top code at every temperature.

After a code change the stage currents settle first, and VOP - VON follows them through the
noise that they raise. From code 0 to 31 the supply current is within 1% of its settled value
221 to 266 ns after the code pins' edge. From code 31 to 0 it takes 138 ns at fast_cold and up to
1.49 us at slow_hot, because each stage's loop is then held off only by a 1 Mohm pull-up on its
3 pF output (``make codestep``, doc/records.rst, Gain-code step). These figures are from the
five-bit design before the LNA's RF grounds were drawn and were not run again. The readout should
wait 2 us after setting code 0 for its baseline reading, and 0.5 us after any other code change.

The calibration also sets how much room the pixel keeps for the signal. The headroom bench
applies a 130 GHz tone that delivers the LNA's noise power to the balun, as a stand-in for the
noise, and compares the output step of a -60 dBm signal on top of it with the same step from
rest:

.. list-table:: Headroom under the LNA's own noise
   :header-rows: 1

   * - Corner
     - Noise power on the balun (uW)
     - -60 dBm step from rest (mV)
     - Same step on the noise (mV)
     - Difference (dB, at most 1)
     - Detector VCE, least (V)
     - Cascode VDS, least (V)
   * - tt
     - 7.08
     - 421.2
     - 406.3
     - 0.16
     - 0.55
     - 0.57
   * - slow_hot
     - 0.46
     - 4.73
     - 4.30
     - 0.42
     - 0.66
     - 0.60
   * - slow_hot_low_rc
     - 0.38
     - 3.98
     - 3.98
     - 0.004
     - 0.55
     - 0.82
   * - slow_cold
     - 2.53
     - 129.4
     - 128.5
     - 0.03
     - 0.63
     - 0.54
   * - fast_cold
     - 3.43
     - 62.9
     - 53.5
     - 0.70
     - 0.54
     - 0.96

Every figure below was simulated at five corners of process, supply and temperature: tt
(2.0 V, 27 C), slow_hot (ss, high-resistance and high-capacitance passives, slow HBTs, 1.9 V,
85 C), slow_hot_low_rc (the same transistors with low-resistance, low-capacitance passives),
slow_cold (as slow_hot at -20 C) and fast_cold (ff, fast HBTs, low passives, 2.1 V, -20 C).
slow_hot_low_rc is the worst corner for responsivity and NEP, slow_hot for gain, and fast_cold
gives the most gain at code 63.

.. include:: datasheet_tables.rst

Power-down and wake-up
----------------------

While PD is high, every mirror gate of the bias block is clamped, every branch line, VCAS and
VCDET is pulled low, which also takes the LNA's stage-current loops off, the gain code is
ignored, and the IREF input is opened, so the pixel draws 9.2 to 55.2 nA at 85 C, IREF
included, with every code bit high or low (CI's whole run at commit 2d4cd72). When PD falls,
VCAS, the mirror tree, VCDET, the LNA's current loops and bases, the detector and the video
amplifier come up in turn. Every bias current, each LNA stage's current included, is within 1%
of its settled value and the video output within 1 mV 408 to 523 ns after the edge, at the
corner's code and at the floor code, 11, alike. Each stage's loop takes a Widlar copy of
its line as well, so it slews nearly as fast at the floor code as at the top. The detector's
emitter return is the last to settle. The readout may start integrating 0.6 us after PD
falls. On the offset row's worst sample the output band sets the wake-up, at 629 ns
(doc/records.rst, on the schematic before the LNA was matched at slow_hot; not run again since).

Offset
------

The output offset is untrimmed. Its 3 sigma spread over 20 fixed-seed mismatch samples reaches
106.2 mV on the extracted core (CI's run at commit 2d4cd72), so it misses the 50 mV stretch
row. Nearly all of it is the mismatch of the main detector pair against its dummy, whose
npn13G2 instances the kit draws with a 10% area sigma. The readout must take the offset out,
for example by storing the dark output of each pixel.

NETD
----

NETD comes from the Verilog-A model, whose parameters the model bench fits to the transistors
at each corner, with an integration time of 3.125 ms (doc/model.rst gives the formula and its
reference). Its two parts add in quadrature: the LNA noise mixing with itself in the detector,
and the video-band noise of the detector, its loads and the video amplifier, divided by the LNA
gain ahead of them. The run is CI's whole run on a clean clone at commit 2d4cd72, with each
corner at its calibrated code. NETD does not yet carry the LNA's gain noise, which follows in a
later revision.

.. list-table:: NETD from the model, 3.125 ms
   :header-rows: 1

   * - Corner
     - NETD (K)
     - Radiometric part (K)
     - Video-noise part (K)
     - Tsys (K)
     - Noise bandwidth (GHz)
     - Model NEP at 160 Hz (fW/rtHz)
   * - tt
     - 0.161
     - 0.161
     - 0.007
     - 1182
     - 19.2
     - 2.4
   * - slow_hot
     - 0.562
     - 0.284
     - 0.485
     - 2413
     - 23.3
     - 12.7
   * - slow_hot_low_rc
     - 0.763
     - 0.303
     - 0.701
     - 2569
     - 23.1
     - 12.9
   * - slow_cold
     - 0.162
     - 0.160
     - 0.021
     - 1272
     - 21.0
     - 2.75
   * - fast_cold
     - 0.095
     - 0.095
     - 0.004
     - 758
     - 20.0
     - 13.8

At the two slow_hot corners the LNA's 28 dB leaves the video-band noise as the larger part, and
slow_hot_low_rc is the worst, because its detector load is 10% smaller. At the other corners
the LNA's gain makes the pixel radiometer-limited. The model NEP includes the self-mixing noise,
which the transistor NEP row leaves out, so it is above the row's figures at tt, slow_cold and
fast_cold.

Curves
------

The curves were made by the make targets in ``records/plots.mk``, with the core's reduced
extraction and the pre-warped carrier. The LNA gain and kick curves are from this design (work
tree at commit daa88fd). The wake-up and calibration curves are from the five-bit design before
the LNA's RF grounds were drawn (the work-tree run at commit 927e2dc), and the noise and power
curves are older still, from the design signed off before the gain code and the detector
cascodes. Those were not made again. Each names its command at its foot.

.. figure:: plots/lna_gain.png

   LNA transducer gain into the balun and detector at the five corners, each at its calibrated
   code (``make plot-lna``). The matches are tuned at the two slow_hot corners together, whose
   peaks sit at 136 and 139 GHz, and fast_cold, at code 14, peaks at 151 GHz.

.. figure:: plots/kick_fast_cold.png

   The LNA struck at every collector and CB base, stage 2's emitter and VCAS with no RF, at
   fast_cold through the 200 pH and 1 ohm supply grid, at the floor code, the table's code and
   code 63 (``make plot-kick``). The shaded windows are those that the ringing rows compare.

.. figure:: plots/calib_code.png

   The calibration at the five corners (``make plot-calib``): the rise of VOP - VON over code 0
   from the LNA's own noise, with the 100 mV limit, and the LNA gain at 140 GHz against the
   code. The circles mark the code that the rule picks.

.. figure:: plots/power_tt.png

   Video output against input power at tt, transistors and the Verilog-A model
   (``make plot-power``). The model's compression is fitted between -70 and -60 dBm and
   extrapolated above. At tt the detector hardly compresses, and the two agree within a few
   percent up to -50 dBm, where the video amplifier has left its linear range and the
   transistor point is resp's split figure rather than a real output.

.. figure:: plots/noise_nep.png

   Output noise density and NEP against video frequency at the four corners of the design before
   the gain code (``make plot-noise``), without self-mixing.

.. figure:: plots/wake_tt.png

   Wake-up at tt with no RF: bias line currents and the video output after PD falls
   (``make plot-wake``).

.. figure:: core_layout.png

   The drawn core, 953.8 x 704.2 um (0.672 mm2): the detector array, its IBDET mirror and
   reference, the loads and the detector cascodes are common-centroid (doc/layout.rst). A pixel
   that tiles at half a wavelength (1.07 mm at 140 GHz) has about 1.14 mm2 for the core, the LNA,
   the balun and the antenna, so the core takes about 59% of it.
