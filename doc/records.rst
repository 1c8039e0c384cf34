Recorded runs
=============

These runs are not part of CI. Each is a make target (``records/records.mk``) or a
``signoff sim`` command on ``records/records.toml`` or ``records/crossed.toml``, which include the
sign-off configuration and add the recorded benches, the mismatch rows that draw the offset row's
samples, and the crossed corners. Every figure below is from the schematic as it stood before
the LNA was matched at slow_hot, with the core's own detector emitter pin and the estimated
route L and R, unless its section says otherwise. The NEP and crossed-corner records were run
again on the final LNA. Make exits non-zero when a record can't be read, and a missed row is
printed as a figure, not hidden.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - Time here, one simulation at a time
   * - ``make nep-mismatch CORNER=tt``
     - resp, then ``records/nep_mismatch.sp`` on the 20 samples
     - 13 min 7 s
   * - ``make offset-parts``
     - ``records/offset_parts.sp`` on the 20 samples
     - 38 s
   * - ``make wake-mismatch``
     - wake, nominal and on the 20 samples
     - 4 min 40 s
   * - ``make resp-long``
     - ``records/resp_long.sp``, one 200 ns transient
     - 59 min 25 s
   * - ``make avalanche CORNER=fast_cold``
     - ``records/avalanche.sp``, one npn13G2 swept in VCE
     - a few seconds
   * - ``make pdown-nodes``
     - ``records/pdown_nodes.sp`` at 85 C
     - 25 s
   * - ``make crossed``
     - calib at cross_slow and cross_fast, then lna, headroom, wake and resp at the code that
       it picks, and pdown
     - about 25 min a corner
   * - ``make tempstep``
     - calib at 27 C at the fast and slow ends, then lna at 7 to 47 C, resp at 37 and 47 C
       and headroom at 7 and 17 C, all at the code found at 27 C
     - about 45 min an end
   * - ``make headroom-standin CORNER=fast_cold``
     - headroom with its stand-in at 130 GHz, at 150 GHz and turned by 90 degrees
     - about 10 min a run

``RECORDS_JOBS`` (default 2) sets how many samples or corners run side by side. The times above
are with ``RECORDS_JOBS=1`` beside up to seven simulations of other work.

Mismatch samples
----------------

The offset row draws 20 fixed-seed samples at tt: sample N runs with ``.option seed=N`` and the
kit's mismatch libraries (``signoff sim --samples 20``; ``--seed S`` moves the seeds to
10000 S + N). Each row of ``records/records.toml`` that carries ``samples = 20`` draws the same
samples for its own bench, at whatever corner it runs. The draw is the same: at tt every
sample's settled offset in the recorded benches equals the offset bench's ``vos_mv`` to the
printed digit.

The kit draws the area of every npn13G2 instance with a 10% sigma whatever its Nx, so an
array's spread falls only with its instance count.

NEP over mismatch (m8, C2)
--------------------------

``make nep-mismatch CORNER=tt`` runs resp at the corner for the nominal responsivity, then the
whole-chain 100 Hz ``.noise`` of ``records/nep_mismatch.sp`` on each sample with that
responsivity (``--at responsivity_mvw=``), and prints each sample's output noise, NEP and largest
shares, and every device's and instance group's share in the worst sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal responsivity (MV/W)
     - Nominal noise (nV/rtHz)
     - Nominal NEP (fW/rtHz)
     - NEP over the 20 samples (fW/rtHz)
     - Worst sample
   * - tt
     - 65.5
     - 45.6
     - 0.696
     - 0.704 to 2.50
     - 17 (offset -95.4 mV), 164 nV/rtHz
   * - slow_hot
     - 0.793
     - 58.3
     - 73.5
     - 74.0 to 221
     - 17 (offset -99.0 mV), 175 nV/rtHz

The slow_hot run is the same target with ``CORNER=slow_hot``. Its resp run missed the
responsivity and nep rows, and make stopped there, because the recipe then took a missed row for
an error. The recipe now carries on, and its two remaining steps were run by hand with the same
arguments. Each sample:

======  ============  ===========  =========  =================  ===============
Sample  Offset at tt  Noise at tt  NEP at tt  Noise at slow_hot  NEP at slow_hot
        (mV)          (nV/rtHz)    (fW/rtHz)  (nV/rtHz)          (fW/rtHz)
======  ============  ===========  =========  =================  ===============
1       -31.7         64.0         0.977      74.6               94.1
2       -31.8         67.5         1.030      78.0               98.4
3       -7.0          46.1         0.704      58.7               74.0
4       -56.4         100.5        1.533      110.8              139.8
5       61.1          110.4        1.685      121.1              152.7
6       10.9          53.0         0.809      65.2               82.3
7       -22.3         57.9         0.884      69.1               87.1
8       -39.2         76.4         1.166      86.7               109.4
9       -46.2         85.2         1.301      94.7               119.5
10      -50.0         97.3         1.486      108.0              136.2
11      12.3          48.8         0.745      61.1               77.1
12      -70.9         122.5        1.870      132.1              166.5
13      38.9          72.9         1.114      83.7               105.6
14      -24.3         56.0         0.854      67.3               84.9
15      -11.2         50.3         0.767      62.4               78.6
16      -38.1         73.2         1.117      82.7               104.3
17      -95.4         163.9        2.503      175.0              220.7
18      -0.8          46.3         0.707      59.1               74.5
19      -10.9         47.7         0.728      60.2               75.9
20      -7.0          46.6         0.711      59.2               74.6
======  ============  ===========  =========  =================  ===============

The extra noise comes from the reference current. In the worst sample at tt, the testbench's
IREF mirror (the two 40/2 um PMOS devices of ``benches/fixture.sp``) carries 89% of the output
noise power (109.5 and 109.2 nV/rtHz), the detector arrays 7%, and the pixel's own mirror
devices (``xn_det``, ``xn_ref``, ``xp_det``) 7 to 9 nV/rtHz each. At slow_hot the fixture's share
is 81%. A noise in IREF moves IBDET, and with it both detector pairs, by the same fraction, so
the output sees it in proportion to the sample's offset. Both corners give the same ratio, about
1.6 ppm/rtHz at 100 Hz (155 nV/rtHz over 95 mV at tt, 157 nV/rtHz over 99 mV at slow_hot), which
is the fixture's own relative noise. The fixture's part is 2.7 to 2.9 nV/rtHz for each mV of
DETP - DETN.

The worst sample's NEP is 3.0 times nominal at slow_hot. That ratio does not depend on the LNA,
so a redesign that reaches the planned 25 fW/rtHz at slow_hot would still give about 75 fW/rtHz
on sample 17, above the 50 fW/rtHz row, unless the readout's IREF noise or the offset falls.
Without the fixture's part, sample 17 would be 1.3 times nominal. The readout's IREF noise at
100 Hz, times the 3 sigma offset, must therefore stay under the nominal output noise, which is
mostly the detector's and video amplifier's own and will change little with the LNA. With
58 nV/rtHz at slow_hot and the 117 mV expected 3 sigma offset (see Offset), 0.23 ppm/rtHz keeps
the 3 sigma die within 10% of nominal NEP, and 0.86 ppm/rtHz within twice nominal.

NEP over mismatch with the gain code and the cascodes (H4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make nep-mismatch CORNER=slow_hot`` on the design with the gain code and the detector
cascodes, extracted core: resp gives 2.653 MV/W and 57.52 nV/rtHz, so 21.68 fW/rtHz nominal.
Over the 20 samples the NEP runs from 21.7 to 73.6 fW/rtHz, and two samples are over the
50 fW/rtHz of the NEP row: sample 18 (offset -120.9 mV, 73.6 fW/rtHz, 3.39 times nominal) and
sample 7 (107.7 mV, 66.1 fW/rtHz). In sample 18 the testbench's IREF mirror (``xiref.xout``
and ``xiref.xdiode``, 125 nV/rtHz each) carries 82% of the output noise power. The NEP of each
sample rises with its offset, because the reference current's noise moves both detector
halves and only their mismatch turns it into output noise. On the design as signed off before
the gain code and the cascodes, the same target gave 21.2 to 49.8 fW/rtHz at 2.74 MV/W, the
worst being sample 18 again. Its offset has grown with the cascodes, and with it the share of
the reference's noise. The miss stands in
the open list. A quiet reference as the datasheet asks (0.2 ppm/rtHz at 100 Hz) removes most
of it.

NEP over mismatch on the LNA matched at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make nep-mismatch CORNER=slow_hot`` again, on the LNA matched at slow_hot, the retuned balun
and the extracted core: resp gives 4.251 MV/W and 57.35 nV/rtHz, so 13.49 fW/rtHz nominal (the
same responsivity as the CI run). Over the 20 samples the NEP runs from 13.5 to 36.2 fW/rtHz.
The worst is sample 11, 2.68 times nominal, with the testbench's IREF mirror carrying 76% of its
output noise power (``xiref.xout`` and ``xiref.xdiode``, 95 nV/rtHz each), and the detector
devices most of the rest. Every sample is under 50 fW/rtHz. The extracted netlist folds each of
Q1, Q2 and Q5 into one device with a single mismatch draw, so these samples spread more than the
drawn array would, and the figure is on the safe side.

Offset (R6, m11)
----------------

``make offset-parts`` runs ``records/offset_parts.sp`` on the offset row's samples. Each sample
is solved once as drawn, then one group after another is set back to its nominal devices
(npn13G2 area 1, rppd with no deviation drawn) and left there, so the parts add up to the
sample's offset exactly. What remains with every group nominal is the rest (bias block, LNA,
fixture and any systematic offset).

.. list-table::
   :header-rows: 1

   * - Part (mV at the output)
     - Mean
     - Sigma
     - 3 sigma
   * - Detector main pair Q1, Q2 (16 instances)
     - -4.07
     - 21.66
     - 65.0
   * - Detector dummy pair Q3, Q4 (16 instances)
     - -16.23
     - 28.44
     - 85.3
   * - Reference diode Q5
     - 0.00
     - 0.01
     - 0.0
   * - Detector loads RD
     - 0.02
     - 0.10
     - 0.3
   * - Video pair
     - -0.64
     - 2.52
     - 7.6
   * - Video loads
     - -0.01
     - 0.07
     - 0.2
   * - Video tails and degeneration
     - -0.01
     - 0.06
     - 0.2
   * - Rest
     - -0.05
     - 0.00
     - 0.0
   * - Whole offset
     - -21.00
     - 36.33
     - 109.0

The detector's main pair against its dummy carries 99.5% of the variance. Q5's draw moves both
pairs alike, so it shifts DETP and DETN together (the offset bench's ``detp_v`` spreads by
20.6 mV a sigma) and leaves 0.01 mV of offset. The row's figure is the mean
plus 3 sigma, 88 mV, and the mean minus 3 sigma is -130 mV. The largest offset is sample 17,
-95.4 mV.

The figures follow from the model card. Each pair's current spreads by 10% over the square root
of 16 instances, 2.5%, so with RD x I = 0.60 V and a video gain of 1.84 each pair gives
27.6 mV a sigma at the output and the two together 39.0 mV, against 35.8 mV from these 20
samples. A 3 sigma offset under 50 mV needs the detector's part under 16.5 mV a sigma, next to
the video pair's 2.5 mV:

.. list-table::
   :header-rows: 1

   * - Change, with no trim
     - Expected 3 sigma (mV)
     - Cost
   * - As drawn, 8 instances a half
     - 117 (88 as the row reads these 20 samples)
     - none
   * - 45 instances a half in the main and dummy pairs (38 scaled from these samples)
     - 50
     - 180 detector instances in place of 32, and 140 GHz transients about three times as
       costly a step. At 62.5 uA an instance the pairs draw 11.3 mA, which takes the active
       power to about 60.5 mW, past 60 mW. At 1 mA a pair the density falls to 0.18 mA/um2 and
       the junction capacitance at the input rises 5.6 times, so the balun and the responsivity
       change.
   * - Video gain 0.79 in place of 1.84
     - 50
     - Responsivity falls by the same factor, 2.3.
   * - Lower RD x I
     - in proportion
     - The detector's output falls in the same proportion, so offset over signal is unchanged.

Only the instance count moves the offset against the signal. Lowering RD x I or the video gain
scales both alike, and larger Nx gains nothing because the model's draw does not depend on Nx.

Wake-up on the worst offset sample (m6)
---------------------------------------

``make wake-mismatch`` runs wake on the offset row's 20 samples at tt. Sample 17, the largest
offset (-95.4 mV), wakes in 629 ns, and its output's 1 mV settling sets that figure, against
616 ns nominal, where IBDET is the slowest branch and the output never leaves its band. Across
the samples wake-up spans 614 to 629 ns and the output's 1 mV time 0 to 629 ns, rising with the
offset (0 ns for sample 18 at -0.8 mV, 541 ns for sample 1 at -31.7 mV). The output sits at
0 mV while PD is high in every sample, so it always starts a whole offset away from its settled
value.

Responsivity from one 200 ns transient (F4)
-------------------------------------------

``make resp-long`` runs ``records/resp_long.sp``, which is resp with the transient held to
200 ns and the video outputs saved. Its post script takes the responsivity from VOP - VON over
190 to 200 ns, and resp's split figure (the detector's change over 25 to 30 ns times the 100 kHz
video gain) from the same run.

.. list-table::
   :header-rows: 1

   * - Figure at tt, -60 dBm
     - Value
   * - Responsivity, one 200 ns transient
     - 65.62 MV/W
   * - Responsivity, split as resp does it
     - 65.51 MV/W (resp itself: 65.51 MV/W)
   * - Split against the single transient
     - -0.18%
   * - Single transient, 170 to 180 ns against 190 to 200 ns
     - 0.001%
   * - Delivered power, both windows
     - 3478 nW
   * - DETN - DETP at 200 ns, and at 25 to 30 ns in resp
     - 36.20 mV and 36.04 mV
   * - Time points, transient time
     - 800,008 and 3553 s (59 min 25 s in all, 4.4 ms a step)

The split is within 2% at tt, because two small errors of opposite sign nearly cancel. The detector
has not quite settled at 30 ns (0.4% short of its 200 ns value), and the video amplifier's gain
for this 36 mV step is 0.24% below its 100 kHz small-signal gain. The run shared the machine
with up to seven other simulations. resp's 30 ns run took 723 s in the same period
(``make nep-mismatch CORNER=tt``). The same deck at cross_fast, where the video output moves by
half a volt, shows the split reading 6.1% high (see Crossed corners), so the split holds only
while the video amplifier stays in its small-signal range.

Detector VCE against breakdown (R5)
-----------------------------------

``signoff sim signoff/ustpixel.toml wake --corner fast_cold`` prints ``det_vce_v = 1.5476``
(DETP 1.548 V). The kit's SG13G2 Process Specification (Rev. 1.2) gives, in section 3.1
(npn13g2), BVCEO at least 1.4 V with a target of 1.6 V, extrapolated from the 0.3 to
0.75 mA/um2 part of the VCE(IC) characteristic (Attachment A, A.p), and BVCBO at least 3.8 V
with a target of 4.8 V at IE = 0 and 0.1 uA (A.q), both measured at 27 C (section 1.2). The kit
gives no figure for a base fed from a low impedance (BVCER or BVCES), which lies between the
two. Its npn13G2 model card states 1.6 V as the maximum collector-to-emitter voltage.

The detector's bases are fed from VBDET through the balun's centre tap (about 100 ohm and Q5),
so they are close to the low-impedance case and the pairs do not run away at BVCEO. Their base
current still reverses where (M - 1) beta reaches 1. ``make avalanche CORNER=fast_cold`` (and
``CORNER=tt``) holds one unit emitter at the detector's 62.5 uA with its base grounded and
sweeps VCE (``records/avalanche.sp``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Forward base current (nA)
     - (M - 1) beta at 1.5 V
     - (M - 1) beta at 1.55 V
     - Base current reverses at
   * - fast_cold
     - 28.3
     - 0.78
     - 1.08
     - 1.538 V
   * - tt
     - 78.3
     - 0.40
     - 0.56
     - 1.648 V

At fast_cold the detector runs 0.15 V above the guaranteed BVCEO at 27 C, and 0.01 V past the
point where the model's base current reverses there. That point moves from 1.648 V at tt to
1.538 V at fast_cold, mostly because the forward base current there is about a third as large
(28 against 78 nA), so fast_cold is the corner to judge. The plan's 1.5 V window stays the right target, where the
model's (M - 1) beta is 0.78, and the detector must come down by at least 0.05 V there.

Power-down current tail (F5)
----------------------------

``make pdown-nodes`` runs pdown with every node saved at 85 C (``records/pdown_nodes.sp``),
lists the nodes that move most between 1.1 and 2.1 us, prints the drain current of every pMOS
that hangs from VDD, and repeats the run with the IBDET gate clamp ``xoff_pdet`` ten times as
wide.

.. list-table::
   :header-rows: 1

   * - Run at tt, 85 C
     - At 1.1 us (nA)
     - At 2.1 us (nA)
   * - Pixel current, as drawn
     - 19.62
     - 12.05
   * - Pixel current, IBDET gate clamp ten times as wide
     - 12.81
     - 12.03
   * - ``xoff_pdet`` drain current, as drawn
     - 235.8
     - 1.0

The node is the IBDET mirror's pMOS gate net, ``gate_pdet`` (the gates of ``xp_det`` and
``xp_ibdet``, 4800 by 2.5 um of gate). The 4/0.5 um clamp pulls it to VDD, and it is the node
that moves most between 1.1 and 2.1 us, rising the last 0.58 mV. Most of the clamp's current
returns to VDD through the gate-source capacitance and ``xr_ibdet`` (``src_ibdet`` sits 0.19 mV
above VDD at 1.1 us and comes down with the gate), and the rest reaches ground. With the wider clamp the current at 1.1 us falls to within 0.8 nA of the one at
2.1 us. The next nodes in the list, the LNA cascodes' middle nodes, fall by 0.26 mV and draw
nothing from VDD. At the cross_slow corner's own -20 C the same tail is 7.47 nA at 1.1 us and
0.25 nA at 2.1 us (``signoff sim records/crossed.toml pdown --corner cross_slow --at temp=-20``).
The limit is 1000 nA, so no change is needed for the row. A wider clamp would also shorten the
row's 1.1 us figure if the 10% agreement of R4 must hold.

Headroom stand-in moved and turned (L4)
---------------------------------------

On the extracted core, with the bench's 10 ns segments and the gain fixture as committed,
``make headroom-standin CORNER=fast_cold`` reads 0.282 dB with the stand-in at 130 GHz, 0.276 dB
at 150 GHz and 0.284 dB with the 130 GHz stand-in turned by 90 degrees. The reading moves by
0.008 dB at most, so it judges the detector and video headroom, not the stand-in. The
schematic runs below came first, on 6 ns segments, before the core was redrawn.


The headroom bench must read the same wherever its stand-in sits, within about 10 GHz of the
carrier, and whatever its phase. The runs below are on the schematic core at fast_cold, 6 ns
segments, with two runs side by side (``signoff sim signoff/ustpixel.toml headroom --corner
fast_cold --schematic``, with ``--at standin_ghz=150`` or ``--at standin_phase=90``).

.. list-table::
   :header-rows: 1

   * - Stand-in
     - ``headroom_db``
     - ``signal_pdel_nw`` from rest, on the stand-in
     - ``standin_pdel_nw``
     - ``ddet_rest_mv``, ``ddet_with_mv``
   * - 130 GHz
     - 0.616
     - 146.97, 139.09
     - 2102
     - 2.268, 1.968
   * - 130 GHz, 90 degrees
     - 0.615
     - 146.97, 139.08
     - 2102
     - 2.268, 1.974
   * - 150 GHz
     - 0.407
     - 146.97, 147.29
     - 2151
     - 2.268, 2.076

The phase does not move the reading. The carrier does, through the LNA. Without the drawn
wiring the schematic's passband peaks near 158 GHz at fast_cold, where 130 GHz has about 35 dB
less gain, so the 130 GHz stand-in needs 10.9 mV at the antenna (about -35 dBm) against 0.40 mV
at 150 GHz, and it compresses the LNA: the signal delivers 5.4% less on it. Taken per watt
delivered, the detector sees the same change in both runs (0.38 and 0.39 dB). On the
extracted core the gain at 133 and 147 GHz is within 5 dB of the peak at fast_cold, so the
carrier should matter far less there.

Crossed corners, first-cut LNA (dry run)
----------------------------------------

``records/crossed.toml`` adds two corners to the sign-off configuration. In cross_slow the
transistors are slow (ss, hbt wcs) at -20 C and 1.9 V, with bcs resistors and capacitors. In
cross_fast they are fast (ff, hbt bcs) at 85 C and 1.9 V, with wcs resistors and capacitors.
``make crossed`` runs lna, wake, pdown and resp at both (14 min 52 s with one simulation at a
time). The pd_current row holds pdown at 85 C at every corner, so cross_slow's pdown also ran
at 85 C, and once more at its own -20 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - cross_slow
     - cross_fast
   * - LNA gain at 140 GHz (dB)
     - >= 25
     - 26.54
     - 43.36
   * - LNA gain at 133 and 147 GHz (dB), peak
     -
     - 25.90 and 25.47, 26.60 at 138 GHz
     - 42.29 and 42.51, 43.36 at 140 GHz
   * - LNA noise figure (dB)
     - <= 11
     - 6.76
     - 5.76
   * - S11 at 140 GHz (dB, stretch)
     - <= -10
     - -14.32
     - -14.39
   * - Least mu, 1 to 300 GHz
     - >= 1
     - 1.0001 at 1 GHz
     - 1.0001 at 1 GHz
   * - CE and CB VCE of the LNA stages (V)
     -
     - 0.715 to 0.717, 1.111 to 1.127
     - 0.815 to 0.819, 0.952 to 0.975
   * - Responsivity at -60 dBm (MV/W)
     - >= 1
     - 6.72
     - 493.4
   * - Power delivered to the balun (nW), DETN - DETP (mV)
     -
     - 452, 3.66
     - 23084, 295.1
   * - NEP at 100 Hz (fW/rtHz)
     - <= 50
     - 6.52
     - 0.092
   * - Video gain, video bandwidth (MHz)
     -
     - 1.842, 11.8
     - 1.783, 8.75
   * - Wake-up (ns), slowest branch
     - <= 1000
     - 621, IBDET
     - 615, IBDET
   * - Active power (mW)
     - (tt only)
     - 32.9
     - 49.0
   * - Detector VCE (V), video tail headroom (V)
     - 0.45 to 1.5
     - 1.368, 0.615
     - 1.230, 0.637
   * - Power-down current at 85 C, 1.1 and 2.1 us (nA)
     - <= 1000
     - 16.1, 5.35
     - 39.8, 32.9
   * - Power-down current at -20 C, 1.1 and 2.1 us (nA)
     -
     - 7.47, 0.25
     -

Every row holds at both crossed corners on the current schematic. What falls short is not a
row. At cross_fast the LNA's 43.4 dB puts 23 uW on the balun at -60 dBm, past the 20 uW at which
the detector was sized for 10% square-law error. resp at -70 dBm there
(``signoff sim records/crossed.toml resp --corner cross_fast --at prf_dbm=-70``) gives
511.9 MV/W at 2.22 uW delivered, so the -60 dBm figure is compressed by 3.6%. resp's split
figure puts the video output change at 526 mV, past the video amplifier's +-0.45 V linear range.
One 200 ns transient there
(``signoff sim records/crossed.toml resplong --corner cross_fast``, 50 min 42 s) gives
465.1 MV/W and a video output change of 496 mV. The video amplifier's gain for this 296 mV step
is 1.677, 5.9% under its 100 kHz gain of 1.783, so resp's split figure (493.4 MV/W) reads 6.1%
high at this corner, outside the 2% that F4 asks for. Detector and video amplifier together put
the -60 dBm output 9.1% under the -70 dBm responsivity. The row still holds with a wide margin.
The whole-chain bench (``signoff sim records/crossed.toml chain --corner cross_fast``,
10 min 43 s) reads 412 mV, 17% under the settled 496 mV, because its 45 ns run ends about two
video time constants (18 ns here) after the drive.

The power-down current differs by 17% between 1.1 and 2.1 us at cross_fast, and threefold at cross_slow at 85 C, against R4's 10% (see Power-down
current tail). The least mu again sits at 1 GHz, as F3 describes. cross_slow's LNA gain
keeps 1.5 dB over its row.

Crossed corners, LNA matched at slow_hot
----------------------------------------

The same benches on the LNA matched at slow_hot, with the schematic core and the balun as it
stood before its retune for the drawn wiring
(``signoff sim build/crossed.toml lna wake pdown resp --corner cross_slow,cross_fast``, with
``records/crossed.toml`` copied to build/, run once on 8 cores):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - cross_slow
     - cross_fast
   * - LNA gain at 140 GHz (dB), peak
     - >= 25
     - 33.6, 35.0 at 145 GHz
     - 54.4, 54.9 at 142 GHz
   * - LNA noise figure (dB)
     - <= 11
     - 6.95
     - 5.76
   * - S11 at 140 GHz (dB, stretch)
     - <= -10
     - -11.5
     - -11.0
   * - Least mu from 10 GHz
     - >= 1
     - 1.061
     - 1.078
   * - LNA output noise into the balun (uW)
     -
     - 1.03
     - 61.2
   * - Responsivity at -60 dBm (MV/W)
     - >= 1
     - 34.7
     - 1955
   * - Power delivered to the balun (uW), DETN - DETP (mV)
     -
     - 2.29, 18.8
     - 370, 1468
   * - NEP at 100 Hz (fW/rtHz)
     - <= 50
     - 1.26
     - 0.023
   * - Wake-up (ns)
     - <= 1000
     - 621
     - 615
   * - Active power (mW)
     - (tt only)
     - 40.2
     - 63.4
   * - Power-down current at 85 C, 1.1 and 2.1 us (nA)
     - <= 1000
     - 16.1, 5.36
     - 39.8, 32.9

Every row of the specification holds at both corners. Two things fall short that are not
judged there. At cross_fast the LNA gives 54.4 dB, so -60 dBm puts 370 uW on the balun and
drives the detector outputs 1.47 V apart, far past square law, and the LNA's own noise puts
61 uW on the balun, three times the 20 uW for which the plan sized the detector (sqlaw was not
run at this corner). This is the concern of the noise_compression row at fast_cold, which
was open when this ran, met here at a hot
corner because the fast HBTs and the high-capacitance passives tune the LNA onto 140 GHz. Active power at cross_fast is 63.4 mW, over
the 60 mW that the specification states at typical and 2.0 V only. That is 33.4 mA from the
1.9 V supply against 26.4 mA at tt; the run did not split it by block. The power-down clamp on the IBDET gate was widened after this run
(see Power-down current tail), so its 1.1 and 2.1 us figures here are the old clamp's.

NEP over mismatch on the LNA as signed off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make nep-mismatch CORNER=slow_hot RECORDS_JOBS=2`` at commit f6f6633, after the LNA gave up
1.9 dB at slow_hot, on the reduced extraction, which writes Q1, Q2 and Q5 back as their eight
drawn instances each: resp gives 2.738 MV/W and 57.84 nV/rtHz, so 21.13 fW/rtHz nominal. Over
the 20 samples NEP runs from 21.2 to 49.8 fW/rtHz. The worst is sample 18 (offset -72.1 mV),
2.36 times nominal, with the testbench's IREF mirror carrying 75% of its output noise power
(``xiref.xout`` and ``xiref.xdiode``, 83 nV/rtHz each). Every sample is under 50 fW/rtHz, the
worst by 0.4%, so the readout's IREF noise limit in the datasheet matters.

Model under the LNA coil fault
------------------------------

The planted LNA fault as it then stood (the last stage's 66.0 pH copied
into the second stage's collector coil) is caught by sign-off at lna_gain, which never runs the
model under it. ``make fault-model CORNER=slow_hot`` applies the patch to a copy of the tree at
commit f6f6633, draws and extracts its core, and runs the model bench there. Against the same
bench on the design in the clean-clone CI run at commit c6e6970 (the same circuit), the fault
moves the model's figures so:

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - With the fault
   * - LNA gain at 140 GHz, fitted (dB)
     - 25.71
     - 21.90
   * - Lowest fitted resonance, ``f_one`` (GHz)
     - 130.6
     - 114.3
   * - Model responsivity at -60 dBm (MV/W)
     - 2.73
     - 1.13
   * - NETD from the model (K)
     - 0.92
     - 1.34
   * - Model against transistors (%)
     - 0.37
     - 0.19

The model follows the fault, since it is fitted to the faulted LNA, and still agrees with the
transistors. NETD at slow_hot goes over its 1 K stretch row, and the noise bandwidth widens from
29.7 to 35.6 GHz.

Crossed corners at their calibrated codes (L2, L3)
--------------------------------------------------

``make crossed`` on the design with the gain code and the detector cascodes, extracted core.
The crossed corners share their temperature and supply with slow_cold and slow_hot, so the
code table would give them code 31. Each is calibrated first, and its benches run at the code
that the rule picks there.

.. list-table::
   :header-rows: 1

   * - Figure
     - cross_slow
     - cross_fast
   * - Code picked by calib, rise there (mV), rise one code up (mV)
     - 31, 8.1, none
     - 14, 80.1, 105.7
   * - LNA gain at 140 GHz (dB), NF (dB)
     - 29.1, 7.69
     - 37.8, 6.29
   * - LNA noise on the balun (uW)
     - 0.73
     - 5.00
   * - Responsivity (MV/W), NEP (fW/rtHz)
     - 9.33, 4.62
     - 92.6, 0.49
   * - Headroom (dB), least detector VCE and cascode VDS under load (V)
     - 0.51, 0.54, 0.83
     - 0.07, 0.65, 0.49
   * - Wake-up (ns), active power (mW), detector VCE at rest (V)
     - 437.0, 40.3, 0.54
     - 441.1, 32.4, 0.67
   * - Power-down current at 85 C (nA)
     - 11.97
     - 41.45

Every row holds at both. The fast die at 85 C, which any law of temperature would have left at
49 dB with 35 uW of noise on the balun (L3), comes down to 37.8 dB and 5.0 uW. Its cascode VDS
under load, 0.49 V, is the thinnest margin of the window: a hot fast die drops the most over
RD. At cross_slow the headroom reads 0.51 dB, the response on the stand-in being the larger
one, with the detector 9.3 mV from rest.

Temperature step after calibration (N1)
---------------------------------------

``make tempstep`` calibrates each process end at 27 C and runs the benches 10 and 20 C either
side at the code found there: lna at every temperature, resp warming, headroom cooling.
Extracted core, ``records/tempstep.toml``.

The fast end (ff, bcs passives and HBTs, 2.1 V) calibrates to code 15, where the rise is
93.3 mV (114.6 mV at code 16) with 5.11 uW of noise on the balun.

.. list-table::
   :header-rows: 1

   * - Fast end at code 15
     - 7 C
     - 17 C
     - 27 C
     - 37 C
     - 47 C
   * - LNA gain at 140 GHz (dB)
     - 33.1
     - 32.5
     - 31.9
     - 31.3
     - 30.7
   * - LNA noise on the balun (uW)
     - 6.75
     - 5.84
     - 5.06
     - 4.39
     - 3.81
   * - Headroom (dB)
     - 0.235
     - 0.209
     -
     -
     -
   * - Responsivity (MV/W), NEP (fW/rtHz)
     -
     -
     -
     - 22.9, 1.75
     - 18.7, 2.16

The slow end (ss, wcs, 1.9 V) calibrates to code 31, the top, where the rise is 8.0 mV.

.. list-table::
   :header-rows: 1

   * - Slow end at code 31
     - 7 C
     - 17 C
     - 27 C
     - 37 C
     - 47 C
   * - LNA gain at 140 GHz (dB)
     - 33.3
     - 32.4
     - 31.5
     - 30.6
     - 29.6
   * - LNA noise on the balun (uW)
     - 1.05
     - 0.91
     - 0.79
     - 0.68
     - 0.59
   * - Headroom (dB)
     - 0.588
     - 0.680
     -
     -
     -
   * - Responsivity (MV/W), NEP (fW/rtHz)
     -
     -
     -
     - 10.8, 4.94
     - 8.1, 6.65

Over 20 C either side the gain moves by about 0.06 dB a degree, and the noise power on the balun
by a third. The slow end's headroom (0.59 and 0.68 dB) is the larger of the two, and its sign
is expansion: the -60 dBm step reads 15 to 17% larger on the noise than from rest, as an
exponential junction's rectified current grows faster than the power once the drive is a few
millivolts. It stays under the 1 dB row. Cooled 20 C, the fast die's rise would be about 140 mV, over the 100 mV that the rule
allows, but its headroom is still 0.24 dB, and warmed 20 C it keeps 30.7 dB of LNA gain. The
datasheet therefore asks the readout to calibrate again after 20 C, the step that these runs
cover. A larger step was not run. The reviewers' case of a fast die calibrated at 85 C and cooled
to -20 C (about 10 dB more gain) lies outside it.


Stage currents over the resistor corner (Q1)
--------------------------------------------

``make stage-bias`` runs one stage-2 cell, fed by an ideal 400 uA line with its CB base at VDD,
biased four ways side by side (``records/stage_bias.sp``), at slow_hot's and slow_cold's
transistors with each resistor corner. Copy 0 is the diode mirror as it was, 1 to 4 the
attempts recorded in ``records/attempts/stage_current_1.txt`` to ``_4.txt`` (lx4 = 1.5 um for
copy 4). Currents in mA, from ``signoff sim records/passives.toml stagebias`` at commit 927e2dc:

.. list-table::
   :header-rows: 1

   * - Copy
     - slow_hot
     - slow_hot_low_rc
     - Spread at 85 C
     - slow_cold
     - slow_cold_low_rc
     - Spread at -20 C
     - tt
   * - 0, rsil diode mirror
     - 6.20
     - 5.36
     - 13.5%
     - 5.72
     - 4.87
     - 14.8%
     - 6.45
   * - 1, rppd diode mirror
     - 6.36
     - 5.86
     - 7.8%
     - 7.66
     - 6.97
     - 9.0%
     - 7.86
   * - 2, rppd against rsil
     - 5.60
     - 5.65
     - 0.9%
     - 7.75
     - 7.76
     - 0.2%
     - 7.42
   * - 3, npn sink
     - 5.48
     - 5.41
     - 1.3%
     - 5.89
     - 5.88
     - 0.2%
     - 5.93
   * - 4, nMOS sink
     - 4.89
     - 4.76
     - 2.8%
     - 4.89
     - 4.75
     - 2.9%
     - 4.92

Copies 2 and 3 hold the resistor corner, but copy 2 turns the temperature law over (tt would
draw a third more than slow_hot) and copy 3 needs 0.3 to 0.4 V under the CE device (CE VCE 0.66 V
at slow_hot and 0.53 V at slow_cold, against 0.92 and 0.86 V for copy 0). The design takes a
loop instead (circuits/lna.sp), whose currents the lna bench prints at every corner: 6.30 mA at
slow_hot and 6.34 mA at slow_hot_low_rc for stages 2 to 4, 0.6% apart, and 6.06 mA at slow_cold
(work-tree run at commit 927e2dc).

Gain-code step (G3)
-------------------

``make codestep`` steps every gain pin at 3 us, from code 31 to 0 and from 0 to 31, with no RF,
through 200 ohm and 100 ps edges, at the five sign-off corners (``records/codestep.sp``, on the circuits of commit 06a1e05). A transient carries no noise, so VOP - VON does not see the LNA's
gain there; in silicon the output follows the stage currents through the noise power that they
set, so the supply current's settling is the figure to read. Times in ns after the pins' edge:

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - slow_hot
     - slow_hot_low_rc
     - slow_cold
     - fast_cold
   * - 0 to 31, supply within 1%
     - 240
     - 266
     - 255
     - 252
     - 222
   * - 0 to 31, VOP - VON within 1 mV
     - 141
     - 138
     - 131
     - 154
     - 136
   * - 31 to 0, supply within 1%
     - 507
     - 1492
     - 688
     - 731
     - 138

Going up, each stage's loop follows its line as fast as at wake-up. Going down to code 0, each
loop's comparator loses its current with the line, and the pMOS that drives the CE base is
turned off only by the 1 Mohm pull-up on its 3 pF output, which is slowest at slow_hot. The
noise-driven part of VOP - VON was not mapped from these currents (the calibration mode's P1
mapping is not built); the datasheet asks the readout to wait 2 us after setting code 0.

Passive corners (V1)
--------------------

``make passive-corners`` runs lna and resp with slow_hot's transistors (ss, hbt wcs, 1.9 V,
85 C) and the kit's passive corners taken apart, and with slow_cold's transistors and the
low-resistance, low-capacitance passives (``records/passives.toml``, circuits of commit
06a1e05). Each at code 31, which the table gives at those temperatures and supplies:

.. list-table::
   :header-rows: 1

   * - Condition
     - res, cap
     - Stage 2 current (mA)
     - LNA gain at 140 GHz (dB)
     - Peak (GHz)
     - NF (dB)
     - Detector and video (kV/W)
     - Responsivity (MV/W)
     - NEP (fW/rtHz)
   * - slow_hot_typ_rc
     - typ, typ
     - 6.32
     - 28.27
     - 136
     - 9.13
     - 6.54
     - 4.38
     - 12.6
   * - slow_hot_low_r
     - bcs, wcs
     - 6.34
     - 27.92
     - 135
     - 9.15
     - 5.87
     - 3.64
     - 14.6
   * - slow_hot_low_c
     - wcs, bcs
     - 6.30
     - 28.08
     - 138
     - 9.15
     - 7.18
     - 4.62
     - 12.4
   * - slow_cold_low_rc
     - bcs, bcs
     - 6.06
     - 38.70
     - 140
     - 6.41
     - 11.7
     - 86.5
     - 0.50

The review's runs of the design before this revision gave 23.4 dB with typical passives, 23.1
dB with res bcs alone and 22.6 dB with cap bcs alone. Each passive corner now moves the gain
by at most 0.35 dB. The low-resistance corner alone, with the high-capacitance MIM, gives the
least responsivity and the most NEP of all these runs (3.64 MV/W, 14.6 fW/rtHz), under the
detector's smaller load (5.87 kV/W), which the LNA's gain carries. It is within the plan's
2.5 MV/W and 25 fW/rtHz.

Responsivity at the noise centre (G2)
-------------------------------------

``make noise-centre`` runs calib at fast_cold as CI does, takes the power-weighted centre of the
LNA noise that it puts on the balun at the code picked, and runs calib again with its 1 uW test
tone at that frequency, pre-warped for the 0.25 ps step (circuits of commit 06a1e05).

.. list-table::
   :header-rows: 1

   * - Test tone
     - Detector and video (kV/W)
     - Code picked
     - Rise at that code (mV)
   * - 140 GHz, as in CI
     - 25.97
     - 7
     - 72.0
   * - 150.8 GHz, the noise centre at code 7
     - 22.75
     - 7
     - 63.1

The balun and detector convert 12% less per delivered watt at the noise's centre than at
140 GHz, so the table's rise, taken at 140 GHz, is the higher of the two and the code is the
same. The step to code 8 (127.4 mV at 140 GHz) would read about 112 mV at the noise centre,
still over the 100 mV of the rule.

Temperature step on the five-corner design (N1, slow end)
---------------------------------------------------------

``make tempstep TEMPSTEP_ENDS=slow``: the slow process end (ss, wcs passives and HBTs, 1.9 V)
calibrated at 27 C and run 10 and 20 C either side at that code, on the circuits of commit
06a1e05. It calibrates to code 31, where the rise is 12.1 mV with 1.18 uW of noise on the
balun. The fast end was not run again.

.. list-table::
   :header-rows: 1

   * - Slow end at code 31
     - 7 C
     - 17 C
     - 27 C
     - 37 C
     - 47 C
   * - Stage 2 to 4 current (mA)
     - 6.10
     - 6.12
     - 6.15
     - 6.17
     - 6.19
   * - LNA gain at 140 GHz (dB)
     - 36.2
     - 35.1
     - 34.1
     - 33.0
     - 31.9
   * - LNA noise on the balun (uW)
     - 1.63
     - 1.38
     - 1.17
     - 1.00
     - 0.85
   * - Headroom (dB)
     - 0.18
     - 0.50
     -
     -
     -
   * - Responsivity (MV/W), NEP (fW/rtHz)
     -
     -
     -
     - 19.2, 2.76
     - 14.1, 3.83

The stage currents move 1.5% over the 40 C, so the gain's fall of 0.11 dB a degree comes from
the devices alone. The slow
die keeps code 31 at every temperature, and its headroom stays well under the 1 dB row.

Crossed corners on the five-corner design (L2, L3, Q2)
------------------------------------------------------

``make crossed`` on the design with the stage-current loops (circuits of commit 06a1e05,
extracted core). Each crossed corner is calibrated first, and its benches run at the code
that the rule picks there.

.. list-table::
   :header-rows: 1

   * - Figure
     - cross_slow
     - cross_fast
   * - Code picked by calib, rise there (mV), rise one code up (mV)
     - 31, 22.1, none
     - 14, 92.0, 115.0
   * - LNA gain at 140 GHz (dB), NF (dB), peak (GHz)
     - 38.7, 6.41, 140
     - 44.2, 5.73, 142
   * - LNA noise on the balun (uW)
     - 1.95
     - 5.65
   * - Responsivity (MV/W), NEP (fW/rtHz)
     - 86.5, 0.50
     - 406, 0.11
   * - Headroom (dB), least detector VCE and cascode VDS under load (V)
     - 0.07, 0.53, 0.79
     - 0.20, 0.61, 0.36
   * - Wake-up (ns), active power (mW), detector VCE at rest (V)
     - 430.6, 50.2, 0.54
     - 434.7, 29.7, 0.67
   * - Power-down current at 85 C (nA)
     - 11.98
     - 42.50

Both crossed corners calibrate inside the codes from 10 up, where the gain steps by at most
1.96 dB, so Q2 needs no finer steps there. One own row misses at cross_fast: the cascode VDS
under load is 0.36 V against the 0.4 V of ``cascode_vds``. The retuned LNA gives that hot,
fast die 44.2 dB at its code, 6.4 dB more than before, partly because the noise that the rule
bounds now sits in a narrower band (21 against 27 GHz of noise bandwidth at fast_cold). The -60 dBm test signal then delivers 25.7 uW and pulls DETP down
by 0.22 V on top of the noise. The HBTs keep 0.61 V, and the cascode is still on the edge of
saturation, but the window is thinner than the row asks. It stands in the open list
(``cross-fast-cascode-vds``).

Model under the LNA coil fault, five-corner design
--------------------------------------------------

``make fault-model CORNER=slow_hot`` on the tree at commit 7189232 with today's patch
(``tests/faults/lna_coils_swapped.patch``: the second stage's coil at the last stage's 56.0 pH,
and the last stage's at the second's 42.7 pH), against the model bench at slow_hot in the
work-tree run at commit 927e2dc (the same circuits):

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - With the fault
   * - LNA gain at 140 GHz, fitted (dB)
     - 27.87
     - 21.83
   * - Lowest fitted resonance, ``f_one`` (GHz)
     - 133.1
     - 120.7
   * - Model responsivity at -60 dBm (MV/W)
     - 4.40
     - 1.09
   * - Noise bandwidth (GHz)
     - 23.6
     - 33.7
   * - NETD from the model (K)
     - 0.546
     - 1.548
   * - Model against transistors (%)
     - 0.49
     - 0.37

The model follows the fault and still agrees with the transistors, and NETD goes over its 1 K
stretch row. Sign-off catches the fault at lna_gain (21.8 dB at slow_hot). The copy of the last
stage's value into the second stage alone, the patch before, gave 24.98 dB there and was caught
by only 0.02 dB (doc/failures.rst).

LNA on drawn RF grounds (W1, Y1, Y4)
------------------------------------

Four attempts were made at the LNA on drawn RF grounds, each recorded with its figures in
``records/attempts/rf_grounds_1.txt`` to ``_4.txt``. They were run while designing with
``signoff sim`` (lna, kick) and with short benches of the LNA alone (its loops stepped with ideal
lines and an ideal VCAS edge, and its stage currents against the line at ten codes), which are
not kept. The first three grounded the CE emitters directly and sensed each stage's current on
its supply feed. Their RF side reached 27.7 and 28.2 dB at the two slow_hot corners, but the loop
either rang at fast_cold, held the stages on at code 0, or took 1373 ns to wake at slow_hot's floor
code (doc/failures.rst). The design kept is the fourth: the landed emitter-resistor loop as one
subcircuit with a Widlar slew current, and each emitter's 5 pF as sixteen 14 um plates.

The same short benches, on the design kept, gave these (work-tree runs, schematic LNA alone):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_hot_low_rc
     - slow_cold
     - fast_cold
   * - Stage 2 to 4 current at 406 uA a line (mA)
     -
     - 6.543
     - 6.590
     - 6.314
     - 6.304
   * - Largest overshoot after a 1% step of a 400 uA line, stages 1 and 3 (%)
     - 13.5
     - 0
     -
     - 15.1
     - 28.0
   * - 1% settling from the VCAS edge at 58 uA a line (ns)
     - 371
     - 502
     -
     - 353
     - 273

The stage current moves 0.72% between the two slow_hot corners at the top code, against the
0.6% of the landed loop, because the Widlar current (about 12 uA at the top code, 12 times over
in the stage) follows the resistor corner. Codes 0 to 2 leave stages 2 to 4 off at every corner.

``make crossed`` was run again on this LNA (work tree at commit daa88fd, electrically the same
as b9d0b68). cross_slow keeps code 63 and gives 38.7 dB, 85.8 MV/W, NEP 0.50 fW/rtHz, wake-up
431 ns, headroom within 0.06 dB and 0.79 V of cascode VDS. cross_fast comes down to code 28, where
its noise puts 6.2 uW on the balun, and gives 43.5 dB, 345 MV/W, NEP 0.13 fW/rtHz, wake-up 445 ns,
headroom within 0.21 dB and 43.7 nA in power-down. Every specification row holds at both. The
detector cascodes keep 0.382 V of VDS at cross_fast under the noise stand-in and -60 dBm, under
the 0.4 V of ``cascode_vds`` (0.36 V on the LNA before), and that item stays in the open list.
The largest gain step from the floor code up is 2.07 dB at cross_slow and 2.54 dB at cross_fast.
On the core with its substrate ties as tall as the nMOS fingers (work tree at commit df84df1),
lna and resp were run again at both crossed corners at the codes above (``signoff sim
records/crossed.toml lna resp --corner cross_slow --at gain_code=63``, and cross_fast at code
28). They give the same figures: 38.7 dB, 85.8 MV/W and 0.50 fW/rtHz at cross_slow, 43.5 dB,
345 MV/W and 0.13 fW/rtHz at cross_fast, where -60 dBm delivers 22.8 uW to the balun and moves
the video output by 353 mV. calib, headroom, wake and pdown were not run again there, so the
cascode VDS item rests on the run above.
The temperature step (``make tempstep``) was not run on this LNA. The planted slip first meant for the ringing rows, one CB base's bypass drawn as a
single 23 um plate, was run on patched copies (``signoff sim`` kick): 2.6e-6 at tt with its widest
feed, 2.5e-7 at tt's code 63 on the kit's default 2 um feed, a simulator crash at fast_cold's
code 63 on that feed, and 1.1e-6 at tt with the bypass left out. The four local bypasses tied to
the VDD strap without their decoupling resistors read 0.017 at tt and 0.098 at fast_cold, and
that slip is the planted fault.
