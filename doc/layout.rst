Core layout
===========

The core (detector, video amplifier and bias) is drawn by ``layout/core.py``, a short gdstk
script that places the kit's own device PCells (``SG13_dev`` in KLayout) and wires them. The
PCells are written once into ``build/layout/pcells.gds`` by ``layout/pcells.py``, which runs in
KLayout's Python, and the script reads them back. ``make layout`` writes
``build/gds/core.gds`` and the picture below.

.. image:: core_layout.png
   :width: 600

Floorplan
---------

Devices sit in rows. Every terminal drops a short Metal2 stub into a channel of Metal3 tracks
right above or below its row, and a net that appears in more than one channel has a Metal4
spine at the left edge. Spines that serve no common channel share a column, and a port's pin
sits at the foot of its spine, so the level above finds every bias and supply pin on one side.
The detector's own routes (INP, INN and the emitter return VSSDET) are the exception and are
described below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row (bottom up)
     - Contents
   * - nMOS
     - video loads ``xrlp``/``xrln`` and tails ``xrtp``/``xrtn`` (four series segments each),
       then the nMOS mirror ``xn_ref``, ``xn_det``, ``xn_line`` and ``xn_cas``,
       each beside its source resistor
   * - pMOS
     - detector loads ``xrdp``/``xrdn`` (two segments each, 150 um wide), then ``xp_det`` among
       ``xp_ibdet``, the 800 um ``xp_ibl1`` source, ``xp_line`` and ``xp_ibvid``, each beside
       its source resistor
   * - misc
     - the VCAS switch, the IREF switch, the power-down inverter and clamps, the video tail
       switch and its inverters, ``xrdeg``, the four 36 um MIM capacitors, the VCDET replica
       with its 1 pF bypass and pull-down, and for each gain bit its inverter, pass gate and
       off clamp followed by its three fingers of IBL2 to IBL4, each beside its source resistor
   * - video pair
     - two rows of eight Nx = 8 devices, with a dummy at each end, each row ending in a
       400 um half of each detector cascode
   * - detector
     - four rows of ten Nx = 1 devices with a dummy at each end, ``xrbias``, ``xcbias`` and the
       two collector capacitors ``xccolp``/``xccoln`` beside them

Fingers are up to 200 um tall in the nMOS row, as tall as the video resistors that share it,
and up to 175 um in the pMOS row, which keeps the core within its old area now that it holds
the gain fingers, the cascodes and the VCDET replica. The misc row is about 99 um tall, so its
gain fingers are cut into up to five fingers and its longer resistors into up to four pieces. The
reduced extraction merges each device's fingers again (Reduced extraction below). Resistors longer than a row are cut into series
segments of the schematic's width, and large MOS devices into parallel units. Sign-off's LVS merges both
back, so the schematic keeps its values. Every pMOS has its own well. Every MOS device has a
tie as tall as its fingers on its left, a well tie for a pMOS and a substrate tie for an nMOS,
and no device is more than 15 um wide, so every part of its active lies within the 20 um of the
kit's latch-up rules (LU.a and LU.b). The script refuses a wider device. Note that the kit's DRC
deck flags an N+ region under LU.b only when no part of it is within 20 um of a substrate tie,
so it passes a long device whose far end is out of reach.

Matching
--------

The detector's 40 devices form one array of four rows, ``P Q Q P`` with
``P = Q1 Q3 Q5 Q4 Q2 Q1 Q3 Q5 Q4 Q2`` and ``Q = Q2 Q4 Q5 Q3 Q1 Q2 Q4 Q5 Q3 Q1``. Each row maps
onto itself when mirrored with Q1 and Q2 (and Q3 and Q4) exchanged, and the four rows together
put the centroid of every device group (Q1, Q2, the dummy pair Q3/Q4 and Q5) at the middle of
the array. The video pair uses the same idea in two rows, ``P N N P P N N P`` over
``N P P N N P P N``. Each detector cascode is drawn as two 400 um halves of 80 fingers of 5 um,
``P N`` at the end of the lower video row and ``N P`` at the end of the upper one, so the two
share a centroid. Each half is five units of 16 fingers, each unit beside its own substrate
tie. Their mismatch moves only the collectors' voltage, not the pairs' current.
They sit in the video rows because DETP and DETN run there already. In the detector rows
their tracks moved the rows apart and took the input routes over 40 um (failure log).

``xp_det`` is drawn as two 400 um halves among the ten 400 um units of ``xp_ibdet`` in the order
``I I I D I I I I D I I I``, so both sit on one centroid. The nMOS reference ``xn_ref`` and
``xn_det`` are split the same way and placed ``R D D R``. The detector loads are segmented
``P N N P`` and the video loads and tails ``P N N P P N N P``.

Detector routes
---------------

INP and INN each have a 2 um Metal4 spine just outside the detector array, one on each side,
with the pin halfway up it. From the spine a 1 um Metal3 track runs along the base channel of
every row. The two spines and their pins are mirror images. Inside the array the emitter return
runs between the two input tracks, and INP and INN swap sides in the two inner rows, so that
each input sees the same neighbours over the whole array. The input tracks keep 1.2 um from
their neighbours, three times the usual gap. VSSDET has a spine on each side, outside the input
spines, with its pin on the left one. The detector's dummies are tied to VSSDET, and no
substrate tie touches it.

The inputs' wiring capacitance matters more than their resistance. The balun's secondary
resonates with the detector's own input, so every femtofarad of wiring detunes it. With 2 um
tracks at the usual 0.4 um gap each input carried about 71 fF, and the detector and video gave
6.30 kV/W per delivered watt at tt. The narrow, spaced tracks carry about 42 fF and give
10.33 kV/W (resp bench, extracted core). The first-cut schematic core, with estimated routes
and no wiring capacitance, gave 16.9 kV/W. The balun and the LNA's last match were then retuned
with this wiring in place (primary 237 pH, secondary 16 pH), and CI's run of the final design
gives 14.3 kV/W at tt and 7.42 kV/W at slow_hot.

The script prints each route from its pin to the farthest row, the longest track along a row,
and an estimate of the series L and R. That estimate weights every piece of spine and track by
the square of its share of the current, at 0.5 pH/um and 0.088 ohm a square (Metal3 and Metal4
of the kit's typical stack), so it gives the loss and stored energy of the current spread over
the array. It exits non-zero when a route from its pin to the farthest row is over 40 um.

.. list-table::
   :header-rows: 1

   * - Route
     - Pin to farthest row
     - Longest row track
     - Estimate
     - Extracted capacitance
   * - INP
     - 35.2 um
     - 76.6 um
     - 8.5 pH, 1.13 ohm
     - 42.4 fF
   * - INN
     - 35.2 um
     - 75.5 um
     - 8.3 pH, 1.11 ohm
     - 40.0 fF
   * - VSSDET
     - 32.5 um
     - 152.1 um
     - 4.3 pH, 0.38 ohm
     - 146 fF

Extraction gives capacitance only, so ``core_routes`` in ``circuits/pixel.sp`` carries the
estimated L and R at the core's pins in every bench. The capacitances are summed from Magic's
netlist of the current layout (``make layout``). The inputs' capacitance differs by 2 fF,
mostly because VBDET comes in from the spine column on the left and runs beside INP for longer
than beside INN (6.6 fF against 3.6 fF).

Mirror gate net
---------------

The nMOS mirror gate (``gate_n``) charges from the 100 uA of IREF when PD falls, and it carries
about 20 pF of gate (5400 um2 of thick-oxide gate). Its wiring is one Metal3 track in the channel above the nMOS row, over every
mirror gate from ``xn_ref`` to ``xn_cas``, and a Metal4 spine at the left edge that climbs
past the pMOS row to the IREF switch and the clamp ``xoff_nref`` in the misc row. Extraction
puts 0.96 pF of wiring on it, about a twentieth of its gate load.

Reduced extraction
------------------

Sign-off simulates our own netlist of the core (``extracted`` in both configurations), which
``layout/extraction.py`` writes to ``build/extracted/core_reduced.spice`` from Magic's netlist.
Magic's netlist has a device for every MOS finger and a capacitor for every pair of nets that
see each other, and it folds each of Q1, Q2 and Q5 into one Nx = 8 device. The script makes
four changes:

- Parallel MOS fingers with the same gate, bulk, length and source and drain nets become one
  device, with their widths, junction areas and perimeters summed (483 fingers to 85 devices). ``ng`` is
  set to the number of fingers, so the model still sees the drawn finger width (see Figures).
- Coupling under 1 fF goes to VSS on both sides, and every net pair keeps one capacitor (1369
  capacitors to 501). INP and INN keep all their coupling, because the balun's secondary
  resonates with the detector's input.
- Q1, Q2 and Q5 are written back as the eight Nx = 1 instances that the layout draws, so each
  draws its own mismatch. The units are read from the detector's row patterns in
  ``layout/core.py``. The detector's dummies stay folded, because they carry no current.
- Devices with every terminal on one net are dropped (the four video dummies on VSS).

Sign-off checks that the netlist matches the schematic and holds at least half of Magic's
capacitance. The script keeps 33.68 pF of Magic's 33.48 pF (``make layout``). ``make layout`` runs Magic's
extraction with ``core_extracted`` emptied, because the check would otherwise look for the
reduced netlist before it is written.

Building and checking
---------------------

``make layout`` draws the core and prints its size and routes. ``signoff run signoff/core.toml``
checks it: the kit's KLayout DRC deck, LVS by Magic and netgen against ``circuits/core.sp`` and
its blocks, extraction, and the locked wake-up row on the extracted netlist at every corner.
The ``core_wake`` bench drives the core alone, with the whole LNA as the load of IBL1 to IBL4 and
VCAS, the balun's secondary as the detector bases' DC path, and 0 V ammeters in every line.

The configuration holds one planted fault, ``well_tie_on_vdd``, in which every pMOS well tie
lands on VDD. LVS catches it.

Figures
-------

The core is 953.8 x 704.2 um (0.672 mm2). It was 990.0 x 706.6 um before the VCAS generator
(its shunt npn, resistor, capacitor, pMOS source and nMOS line) gave way to one 200 um pMOS
switch from VDD, and the sixth gain bit added 1.6 x 0.8 um, since its devices fit in the misc
row, which is narrower than the pMOS row. It holds 115 MOS devices, 68 npn13G2 (12 of them
dummies), 70 rppd segments and 8 MIM capacitors as drawn, and extraction adds 33.5 pF of wiring
capacitance in 1369 capacitors (``make layout``).

CI's whole run on a clean clone at commit 2d4cd72 ended ``signoff run signoff/core.toml`` in
SIGNOFF PASS: zero DRC errors, an LVS match, the fault caught by LVS, and the wake-up row on the
extracted netlist at every corner, the slower of the corner's gain code and the floor code
(code 11). The floor code is the slower at tt and slow_hot, and the two agree within 0.1 ns at
the other corners.

.. list-table::
   :header-rows: 1

   * - Core wake-up, extracted (ns)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``core_wake.wakeup_ns`` (limit 1000)
     - 433.4
     - 523.2
     - 446.6
     - 407.6
   * - ``core_wake.wakeup_code_ns``, at the corner's code
     - 431.4
     - 454.7
     - 446.6
     - 407.6

The core's own configuration keeps the four corners of its locked limits. The wake-up rows of
the pixel judge the fifth.

The schematic core in the same bench gave 617.5 ns at tt on the design before the stage-current loops
(``signoff sim signoff/core.toml core_wake --corner tt --schematic``). Most of the difference is
the finger width that the MOS model sees. The schematic gives each mirror device as one finger
(``w=800u`` with the default ``ng=1``), while the layout draws fingers of up to 200 um. The
reduced netlist with merged fingers but ``ng=1`` gave 569.0 ns at tt, and with ``ng`` set to the
number of fingers 436.6 ns, against 436.1 ns from Magic's netlist
(``signoff sim signoff/core.toml core_wake --corner tt -D core_extracted=NETLIST``, where an
empty NETLIST selects Magic's). Grounding the small coupling alone gave 436.1 ns.

The pixel's own benches with the extracted core are in the README's results.
