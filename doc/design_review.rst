Design review
=============

The plan was reviewed before design work by reviewers who took no part in it. They worked cases
through it by hand and reported faults with a failing case (R1 to R8 serious, m1 to m11 minor).
A second reading of the plan added C1 to C3. The table keeps each finding, the fix we took, and
the test or run that covers it. "CI" means a row or test that every landing runs. "Recorded"
means a run whose command and figures are given here and in the Testbenches note (Recorded
runs) or in Recorded runs (``doc/records.rst``). Figures come from the schematic (first cut)
unless a row says otherwise.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - LNA gain falls at slow_hot (lower fT, tanks detuned low) and rises at fast_cold, so a
       30 dB typical design misses 25 dB at slow_hot.
     - serious
     - Size at slow_hot first and centre the passband between the extremes. The first cut
       was tuned at tt; every match is now tuned at slow_hot (F1), and the matches give up
       1.9 dB there to hold the detector in square law at fast_cold (F2).
     - CI: lna at every corner. The spread is far wider than the plan's 16 dB: 25.7 dB at
       slow_hot and 45.0 dB at fast_cold (clean-clone CI run at commit d058721), so the row
       ``lna_gain`` is met with 0.7 dB to spare.
   * - R2
     - The detector's current responsivity is 5 to 10 A/W, not 1 A/W, so -60 dBm plus the
       LNA gain drives the detector out of square law at fast_cold.
     - serious
     - Pair current 1 mA, set by linearity; video gain 1.84.
     - resp takes the drive level as ``prf_dbm`` (default -60). Recorded at tt: 55.23 MV/W
       at -60 dBm and 55.41 MV/W at -70 dBm. At fast_cold the LNA's 49 dB puts 82 uW on the
       detector at -60 dBm, far past square law (Testbenches, Recorded runs), so the corner work
       must bring that gain down first.
   * - R3
     - rppd 1/f noise (kfn = 4.6e-11) in a narrow RD exceeds the pairs' shot noise.
     - serious
     - RD 150 um wide (6.6 uA/um), video loads 44 um wide.
     - CI: ``tests/test_resistor_noise.py`` (one rppd, 100 uA, 100 Hz, against the kit card's
       formula). resp prints every resistor's share of the 100 Hz output noise once
       (``vn100_*_nv``).
   * - R4
     - Mirror gates float after PD rises and the tree conducts for microseconds; pulling the
       video bases low draws current through RD; a bench IREF mirror on the pixel's VDD
       hides the reference current.
     - serious
     - Every mirror gate is clamped to its rail and every line pulled low in power-down. The
       testbench mirror has its own supply, and both pins are measured.
     - CI: pdown starts active, raises PD at 0.1 us and prints ``ipd_1us_na`` and
       ``ipd_na`` (1.1 and 2.1 us) and the clamped gate voltages; wake holds PD high for
       2 us first. The video pair's floating emitters first gave 237 and 117 nA; a
       pull-up on the tail node in power-down brought this to 19.6 and 12.0 nA at tt and
       85 C. The node still falling was the IBDET mirror's pMOS gate (``make pdown-nodes``,
       Recorded runs), whose 4 um clamp is now 40 um: 11.8 nA at both times on the extracted
       core (``signoff sim signoff/ustpixel.toml pdown --corner tt``). Met.
   * - R5
     - With RD x I = 0.5 V the detector VCE nears BVCEO at fast_cold; at slow_cold an npn
       tail under DC-carrying degeneration saturates.
     - serious
     - RD x I = 0.60 V at tt; split degeneration with no DC; resistor tails (see C3).
     - CI: wake prints ``det_vce_v``, ``detp_v`` and each tail's headroom
       (``tail_p_margin_v``, ``tail_n_margin_v``). Before the cascode, the detector VCE reached 1.55 V at
       fast_cold, above the 1.5 V target, because bcs rppd lowers RD by 10%. Recorded
       (``make avalanche``): the kit's process specification (section 3.1) guarantees BVCEO of
       1.4 V and BVCBO of 3.8 V at 27 C and gives no figure for a low-impedance base, and the
       model's base current reverses at 1.538 V at fast_cold, 0.01 V under the detector's VCE.
       Closed by H1: an nMOS cascode on each detector half, judged by the own rows ``det_vce``,
       ``det_vce_loaded`` and ``cascode_vds`` at every corner.
   * - R6
     - Two instances a detector half give 55 mV of DETP - DETN sigma, and a video gain of 6
       saturates the 3 sigma die.
     - serious
     - Eight separate instances a half, eight for Q5 and for each video device; video gain
       1.84, linear to +-0.45 V within 3% at tt.
     - CI: offset prints ``vos_mv``, ``ddet_mv``, ``detp_v`` and ``vid_gain`` for each of
       its 20 fixed-seed samples. Recorded (``make offset-parts``, ``make wake-mismatch``): the
       main pair against the dummy carries 99.5% of the offset variance, and about 45
       instances a half would bring the 3 sigma offset under 50 mV.
   * - R7
     - Gear at 0.25 ps damps the tanks and reads 1.5 to 2.5 dB low at 140 GHz.
     - serious
     - Trapezoidal integration at 0.25 ps for every 140 GHz transient, driven at a carrier
       pre-warped to 139.43985 GHz, which the trapezoidal rule maps onto exactly 140 GHz.
     - CI: row ``lna_transient`` (bench lnatran), a 2 ns CW transient of the LNA into the
       balun and detector against .ac, within 0.2 dB at every corner. Without the pre-warp
       the LNA matched at slow_hot read 0.87 dB high at fast_cold, where 140 GHz sits on a
       steep slope (clean-clone CI run at commit 6d8ad29); with it, 0.022, 0.043, 0.029 and
       0.001 dB at tt, slow_hot, slow_cold and fast_cold (clean-clone CI run at commit
       d058721).
   * - R8
     - At 0.5 to 1.3 ms a step, long carrier transients break the 8 minute and 30 minute
       budgets.
     - serious
     - Eight instances a detector half, KLU in every 140 GHz transient (after the .noise run
       where a deck has one). resp, sqlaw, calib and the model bench take the detector's final
       value from three windows of its exponential approach, so they run 14 to 20 ns, and
       chain now extrapolates the video output from three windows and stops at 26 ns instead
       of 45 ns. Sign-off simulates the project's reduced extraction of the core, with merged
       fingers and small coupling capacitors grounded.
     - CI: the whole clean-clone runs at commits ba5a284 and a3d4633 took 29 min 14 s and
       30 min 57 s on 8 cores, with the two configurations side by side (Testbenches, Run cost).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - m1
     - VCAS = VBE + 0.75 V leaves the CE device at 0.65 V at slow_cold.
     - VCAS = VBE + 0.85 V, made by a shunt npn and a resistor drop.
     - CI: lna prints each stage's CE and CB VCE (``vce_ce_v1`` to ``vce_cb_v4``) at
       every corner.
   * - m2
     - The lag chain settles to 1% in about 0.58 us, not the sum of its time constants.
     - Settling budget 0.7 us at the worst corner.
     - CI: wake prints each branch's 1% time (``t_ibl1_ns`` and so on) and the video
       output's 1 mV time.
   * - m3
     - A 10 ns detector-node pole and the 10 MHz video pole give 7.8 MHz.
     - Detector node pole below 4 ns (2 pF filter).
     - CI: resp prints ``video_bw_mhz`` from a current into the detector outputs, so the
       detector node's pole is inside it (10.1 MHz at tt).
   * - m4
     - With DC-blocked ports, mu tends to 1/abs(S22) near 1 GHz.
     - Bench prints the frequency of the minimum.
     - CI: lna prints ``mu_min_freq_ghz``. The least mu sits at 1 GHz at every corner.
   * - m5
     - The two-port mu can't see a loop through a shared VCAS, IBL or VDD bypass.
     - Each CB base has its own bypass and series resistor.
     - Recorded: bench kick strikes every collector and VCAS with 100 uA for 2 ps, with the
       supply behind 200 pH and 1 ohm, and prints the late swing (2.5 to 3 ns) over the early one
       (0.1 to 0.6 ns) at RFOUT, C1, VCAS and VDD. No row uses it, so ``signoff run`` leaves it
       out. ``signoff sim signoff/ustpixel.toml kick
       --corner tt,slow_hot,slow_cold,fast_cold``: every ratio is below 0.08 (fast_cold: 1.6e-8
       at RFOUT, 0.008 at VDD), so nothing grows.
   * - m6
     - With no mismatch the video output stays near 0 V, so the 1 mV half of the wake-up
       row is met trivially.
     -
     - Recorded (``make wake-mismatch``): sample 17, the worst offset (-95.4 mV), wakes in
       629 ns, set by the output's 1 mV band, against 616 ns nominal.
   * - m7
     - The model's fit 10 dB below -60 dBm moves the output by 0.1 to 0.25 mV.
     - One transient that steps from a tenth of the -60 dBm level's delivered power to all of
       it, with reltol 1e-4 and vntol 1e-7 (1e-5 and 1e-8 were too slow, failure log). Each
       level's final value is extrapolated from three windows 2 ns apart.
     - CI: the model bench prints what the extrapolation added at each level
       (``det_low_settle_pct``, ``det_high_settle_pct``, 3.6 to 9.7%) and the LNA fit's worst
       residue (at most 0.052 dB), and holds ``model_agreement`` at every corner: 0.04, 0.37,
       0.03 and 0.92% at tt, slow_hot, slow_cold and fast_cold (clean-clone CI run at commit
       d058721, core extracted). Before the LNA gave up gain at fast_cold, the balun took 27%
       more power there than the small-signal drive predicted, which the model's linear input
       can't follow, and the model read 4.4% high.
   * - m8
     - VBDET base 1/f noise leaks differentially through main and dummy mismatch.
     -
     - Recorded (``make nep-mismatch``, see C2).
   * - m9
     - NETD of 1 K needs NEP below 16 fW/rtHz at the worst corner.
     - NETD budget restated.
     - CI: the model bench prints ``netd_k`` and its radiometric and video-noise parts at every
       corner: 0.149, 0.919, 0.166 and 0.094 K at tt, slow_hot, slow_cold and fast_cold (same
       run as m7). At slow_hot the video-noise part is 0.86 K and the radiometric part
       0.32 K, so the 1 K stretch row holds with little to spare.
   * - m10
     - A 50 ohm source's available power reads up to 1.25 dB off the power delivered to a
       balun tuned to the LNA.
     - Delivered power is 1/2 Re{V I*} at the balun's input.
     - CI: resp prints ``pdel_nw`` from the transient's own voltage and current at the
       balun primary.
   * - m11
     - Q5's mismatch moves RD x I by 57 mV a sigma.
     - Q5 from eight instances.
     - CI: offset prints ``detp_v`` for each sample.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - C1
     - C-only extraction drops the inductance and resistance of the 140 GHz wiring to
       scattered detector instances, which detunes the balun.
     - Series L and R on both detector inputs and on the shared emitter route in core.sp
       (20 pH and 1.6 ohm an input, 10 pH and 0.3 ohm for the emitters), from about 40 um
       of route. The input routes must stay under 40 um when the array is placed.
     - CI: every bench, the extracted core's included, takes them from ``core_routes`` in
       the pixel, now sized from the drawn routes (8.7 pH and 1.15 ohm an input, 3.8 pH and
       0.33 ohm for the emitters). ``make layout`` fails when a route from its pin to the
       farthest row of the array is over 40 um (37.0 um drawn).
   * - C2
     - IBDET noise moves main and dummy together, so a nominal .noise run hides it, while
       mismatch converts it into output noise.
     - IBDET mirrors degenerated by 0.45 V, 0.18 ppm/rtHz at 100 Hz with a noiseless IREF.
     - Recorded (``make nep-mismatch CORNER=slow_hot``, the LNA as signed off, reduced
       extraction): NEP 21.1 fW/rtHz nominal and 21.2 to 49.8 fW/rtHz over the offset row's 20
       samples, the worst (sample 18) 2.36 times nominal, with the testbench's IREF mirror
       carrying 75% of its output noise. The readout's IREF noise passes straight through in proportion to the
       offset, so the datasheet must hold it to about 0.2 ppm/rtHz at 100 Hz.
   * - C3
     - Split nMOS tails put their 1/f noise straight into the differential output.
     - Resistor tails with one common power-down switch, whose noise is common mode.
     - Shown by a scratch .noise run: nMOS tails gave 1.8 uV/rtHz at the output, the
       resistor tails 7 nV each. CI: resp prints each resistor's share.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, with a one-cell study of the cascode beside it.
Its findings F1 to F7 follow. Each figure names its run, and says where the core was extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - F1
     - The cascode cell's available gain at 140 GHz falls about 8 dB from tt to slow_hot, and the
       tt-tuned matches gave 19.3 dB at slow_hot.
     - The table generator writes the cell's MAG or MSG, k and abs(Delta) against density and
       Nx at tt, slow_hot and fast_cold (``tables/npn13g2_cascode.csv``). Every match was tuned
       at slow_hot, with the peak at 137 GHz there, and stages 2 to 4 now run at 6.1 mA
       (24 mA/um2, within 0.1 dB of the table's best at slow_hot).
     - CI: lna at every corner. The clean-clone CI run at commit d058721 gave 39.1, 25.7, 35.5
       and 45.0 dB at tt, slow_hot, slow_cold and fast_cold, with the core extracted, after the
       matches gave up 1.9 dB at slow_hot for F2. Met, with 0.7 dB to spare.
   * - F2
     - The LNA's own output noise sets the detector's operating point, which no transient sees.
     - The lna bench prints the output noise power into the balun over 1 to 300 GHz
       (``noise_pdel_nw``). The sqlaw bench drives the balun at that power (at least 1 uW) and
       at a tenth of it in one transient and prints the compression, held to 1 dB by the row
       ``noise_compression``.
     - CI: sqlaw at tt and fast_cold, where the noise power is highest (the lna bench prints it
       at every corner). After the fourth recorded attempt (``records/attempts``, failure log)
       the interstage and output matches and the balun give up 1.9 dB at slow_hot and halve
       the noise power at fast_cold, 71 uW. The clean-clone CI run at commit d058721 gave
       -0.01 dB at tt and 0.41 dB at fast_cold (79 uW delivered). Met. The model carries the
       same compression in its noisy runs, which NETD uses.
   * - F3
     - The stability row's minimum sits at 1 GHz, where the DC blocks set mu.
     - lna also prints the least mu from 10 to 300 GHz (``mu_band_min``) and its frequency.
       m5 is built as the kick bench.
     - CI: lna. ``mu_band_min`` is 1.035 to 1.048 over the four corners (same run as F1).
   * - F4
     - resp takes the detector's factor from a 30 ns transient and the video gain from .ac,
       where the row asks for one transient of at most 200 ns.
     - The split stays in CI. A 200 ns transient of detector and video is recorded against it.
       resp now stops at 14 ns and extrapolates the detector's final value from three windows
       2 ns apart; on the 30 ns transients of the run before, that reads within 0.13% of the
       25 to 30 ns mean at tt, slow_hot and slow_cold, and 0.9% at fast_cold.
     - Recorded (``make resp-long``, first-cut LNA): 65.62 MV/W against the split's
       65.51 MV/W at tt, 0.18% apart. At cross_fast the split reads 6.1% high, because the
       video amplifier's gain for that 496 mV step is 5.9% under its small-signal gain.
   * - F5
     - Power-down current still falls between 1.1 and 2.1 us.
     - The node is the IBDET mirror's pMOS gate net, which its 4 um clamp pulled up slowly
       (``make pdown-nodes``). The clamp is now 40 um.
     - CI: pdown. 11.8 nA at 1.1 and at 2.1 us at tt and 85 C, extracted core (see R4).
   * - F6
     - About 200 ns pass after PD falls before any current rises, and drawn wiring adds to the
       large nMOS gate net.
     - The layout keeps that net short (Core layout), and the core's own wake-up row is judged
       on the extracted netlist.
     - CI: ``core_wake`` in the core's configuration.
   * - F7
     - The lna bench read the source temperature before any analysis had run, which reads
       -273.15, so the source sat at 590 K.
     - The bench reads it after its operating point and prints it, and post.py refuses a value
       outside -40 to 125 C.
     - CI: lna prints ``source_temp_c`` (27, 85, -20 and -20 C in the run of F1), and a unit
       test feeds it -273.15.

Review of the signed-off design
-------------------------------

The signed-off design was read as netlists, layout picture, plots and logs. Its findings H1 to H7
follow, with the fix that the gain control, the detector cascode and their benches brought.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - H1
     - R5 was still open. The detector's VCE was 1.547 V at fast_cold, over the kit's guaranteed
       BVCEO of 1.4 V.
     - An sg13_hv nMOS cascode (800 um by 0.5 um) on each detector half, its gate on VCDET
       from a replica in the bias block. The replica is a 20 um device at the cascodes'
       density on 24 kohm, fed 25 uA from the VCAS mirror, so it holds the pairs' collectors
       at about 0.6 V whatever VDD and RD do. VCDET is bypassed by 1 pF and pulled to VSS in
       power-down.
     - CI: own row ``det_vce`` (wake prints the larger collector over the emitter return, at
       most 1.4 V at every corner): 0.61, 0.66, 0.65 and 0.55 V at tt, slow_hot, slow_cold and fast_cold, CI's clean-clone run at commit bbd2d54. The headroom bench prints the same VCE and the
       cascodes' VDS at the largest detected power, own rows ``det_vce_loaded`` and
       ``cascode_vds`` (at least 0.4 V): VCE 0.54 V at least (fast_cold) and VDS 0.59 V at least (slow_cold), same run. Met.
   * - H2
     - lna_gain was 0.72 dB over its row at slow_hot, and more devices on stage 1's cascode node
       would take it.
     - slow_hot keeps the networks and the full stage current: its code is 31, the top
       setting, which gives today's stages. Nothing was added to the LNA's RF path. The
       reference cell of the calibration mode is later work.
     - CI: lna at every corner, at each corner's code: 25.76 dB at slow_hot at code 31, 0.76 dB over the row, and 29.83 dB at fast_cold at code 12 (CI's clean-clone run at commit bbd2d54). Met.
   * - H3
     - The offset stretch row missed and was not on the open list.
     - It is listed in ``signoff/pending`` under ``offset-stretch-row``, with its figure.
     - CI prints the open list first. The row reads 127.5 mV at 3 sigma on the extracted core (CI's clean-clone run at commit bbd2d54), against 50 mV.
   * - H4
     - On the worst of the 20 mismatch samples NEP at slow_hot was 49.8 fW/rtHz, 0.4% under its
       row, mostly the testbench's IREF mirror noise.
     - Recorded again after the cascode. The datasheet holds the readout's IREF noise to
       0.2 ppm/rtHz at 100 Hz, and says that Dicke switching faster than that noise's
       corner removes it.
     - Recorded (``make nep-mismatch CORNER=slow_hot``): nominal 21.7 fW/rtHz, 21.7 to 73.6 fW/rtHz over the 20 samples. Samples 18 (73.6) and 7 (66.1) are over the 50 fW/rtHz of the NEP row, and the testbench's IREF mirror carries 82% of sample 18's output noise. Listed in the open list (``nep-mismatch-record``). The nominal row is met
   * - H5
     - At slow_hot the main and dummy pairs give most of the output noise, and the detector's
       size is set by fast_cold's linearity.
     - None beyond the gain control, which now takes fast dies down instead of the detector
       being sized for them. The cascodes must add little.
     - CI: resp prints each resistor's share and the two cascodes' together
       (``vn100_cascode_nv``): 2.3 to 2.8 nV/rtHz of 39 to 58 nV/rtHz at the output (CI's clean-clone run at commit bbd2d54).
   * - H6
     - The core is 990 x 728 um with a third of its box empty, and the pixel pitch leaves
       about 1.14 mm2 for core, LNA, balun and antenna.
     - The gain fingers and the VCDET replica went into the short misc row, the cascodes
       into the video rows, and the pMOS row was cut from 200 to 175 um fingers and resistor
       pieces. The core is now 990 x 706.6 um (0.700 mm2), 3% smaller.
     - CI: ``core.area_um2`` in both configurations (699,460 um2).
   * - H7
     - At fast_cold the LNA's own noise put 70.8 uW on the balun and moved DETN - DETP by 1.04 V,
       2.3 times the video amplifier's linear input, so the pixel would sit saturated in
       silicon although every transient row passed.
     - Stages 2 to 4 take a five-bit gain code that the readout sets by its calibration rule
       (doc/datasheet.rst, Gain calibration), and the model's video stage carries the
       amplifier's measured clipping.
     - CI: own row ``chain_headroom``, the whole chain's response at VOP - VON to -60 dBm on a
       130 GHz stand-in for the LNA's noise power, against the same from rest, within 1 dB at
       every corner: 0.09, 0.21, 0.36 and 0.28 dB at tt, slow_hot, slow_cold and fast_cold (CI's clean-clone run at commit bbd2d54). Met.

Review of the calibration mode
------------------------------

One reviewer worked the calibration mode and the detector cascode by hand. K1, K2 and m1 belong
to the calibration mode, which is not built yet. K3 and K4 are built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - K1
     - Isolation through one idle CE device is only 9 to 13 dB.
     - Two whole cascode cells joined at Lc1.
     - Open: the calibration mode is not built (``reference-load-switch`` in the open list).
   * - K2
     - A second CE collector on stage 1's cascode node costs 0.5 dB of gain and about 0.6 dB
       of NF at slow_hot.
     - Each CE keeps its own CB.
     - Open, as K1.
   * - K3
     - An HBT cascode's base current noise reaches DETP whole, taking NEP at slow_hot from 21
       to about 33 fW/rtHz.
     - The cascode is an sg13_hv nMOS, whose gate takes no current.
     - CI: resp prints the cascodes' share of the 100 Hz output noise (``vn100_cascode_nv``):
       2.3 nV/rtHz of 57.5 nV/rtHz at slow_hot, 0.16% of the noise power (CI's clean-clone run at commit bbd2d54). Met.
   * - K4
     - No fixed cascode bias holds the 1 V swing that the LNA's noise puts on the detector at
       fast_cold.
     - The gain control brings the largest detected power down first, and the window is
       judged from rest to that power.
     - CI: rows ``det_vce_loaded`` and ``cascode_vds`` (see H1).
   * - m1
     - The CPU basis was the idle run.
     - New benches are timed, and the whole run is timed in CI.
     - CI: the whole clean-clone runs at commits ba5a284 and a3d4633 took 29 min 14 s and
       30 min 57 s on 8 cores, at the 30 minutes aimed at. The new benches were timed in them
       (Testbenches, Run cost). Open: ``ci-time`` in the open list.

Review of gain over temperature
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - L1
     - No law of temperature tells a fast die from a slow one, and cutting stages 2 to 4 to take
       fast_cold down 9 dB takes slow_cold to 20 to 23 dB.
     - No temperature law: the readout sets the code from what it measures.
     - CI: calib at every corner prints the code that the rule picks, and the row
       ``gain_table`` holds the committed table to it. Every bench runs at the table's code.
       The rule picks 31 at tt, slow_hot and slow_cold and 12 at fast_cold, which is the table (CI's clean-clone run at commit bbd2d54). Met
   * - L2
     - A VBE/R law gives the resistor corner 7 to 14 times leverage.
     - No temperature law.
     - Recorded (``make crossed``): cross_slow (slow HBTs cold, low-resistance passives) calibrates to code 31 and gives 29.1 dB of LNA gain, 9.33 MV/W and 4.6 fW/rtHz. Every row holds (Recorded runs, Crossed corners at their calibrated codes)
   * - L3
     - A fast die at 85 C keeps its gain under any law that holds 85 C.
     - The calibration brings every die to the same rise, whatever its temperature.
     - Recorded (``make crossed``, the headroom bench at both crossed corners at the code that
       calib picks there): cross_fast calibrates to code 14, where its noise puts 5.0 uW on the balun instead of 35 uW, with 37.8 dB of LNA gain. Headroom 0.07 dB, least detector VCE 0.65 V and cascode VDS 0.49 V under load. Every row holds
   * - L4
     - A CW stand-in at the signal's own carrier adds coherently, so a 1 dB row would judge
       phase.
     - The stand-in runs at 130 GHz, pre-warped to 129.551065 GHz, with its own amplitude,
       and each tone's delivered power is read by a lock-in at its own carrier.
     - Recorded (``make headroom-standin CORNER=fast_cold``): on the extracted core 0.282 dB at 130 GHz, 0.276 dB at 150 GHz and 0.284 dB turned by 90 degrees (Recorded runs, Headroom stand-in moved and turned)

Review of the gain control
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - N1
     - A code holds only near the temperature where it was found.
     - The datasheet states the step after which the readout calibrates again.
     - Recorded (``make tempstep``): a fast die calibrated at 27 C (code 15) keeps its headroom within 0.24 dB cooled to 7 C and 30.7 dB of LNA gain warmed to 47 C. A slow die stays at code 31. The datasheet asks for a new calibration after 20 C, the step run (Recorded runs, Temperature step after calibration)
   * - N2
     - A mirror tree whose gate nets charge from the setting's own current wakes as its
       inverse, and a rule run in a powered-down bench sees no noise.
     - The code only connects fingers to gate_pline, which xp_line's 25 uA charges at every
       code. The wake benches run at the corner's code and at the table's lowest code.
     - CI: wake and core_wake print ``wakeup_code_ns`` and ``wakeup_lowest_ns``, and the rows
       take the larger: 437.6, 461.4, 453.8 and 413.5 ns at the corners' codes and 437.4, 461.3, 453.7 and 413.5 ns at code 12 (CI's clean-clone run at commit bbd2d54). Met
   * - N3
     - The readout sees only VOP - VON, and a threshold from tt stops a fast_cold die 2.7 dB
       early.
     - The rule is stated in video volts: the highest code at which VOP - VON rises by at
       most 100 mV over code 0.
     - CI: calib computes the rise as the noise power into the balun (.noise at every code)
       times the detector-and-video responsivity per delivered watt (a 14 ns transient), and
       prints the code, the rise there and one code up: rises of 74.0, 2.3, 20.8 and 91.8 mV at the picked codes, and 134.0 mV at fast_cold's code 13 (CI's clean-clone run at commit bbd2d54)
   * - N4
     - A search inside every bench costs about 13 minutes of wall time, and KLU breaks .noise.
     - A committed code table in ``benches/fixture.sp``, which calib checks at every corner.
       KLU is switched on only after the noise runs.
     - CI: row ``gain_table`` (see L1), whole run timed (see m1).

Review of the gain-control landing
----------------------------------

The landing of the gain code, its calibration rule, the headroom row and the detector cascode
was read as netlists, benches, plots and logs. G1 to G5 follow. "Work-tree run" below is the whole
sign-off run of the work tree at commit 927e2dc (``make signoff``, core extracted).

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - G1
     - The passband moved 19 GHz over the corners, and the matches still gave up 1.9 dB at
       slow_hot for a fast_cold noise that the gain code now bounds, leaving 0.76 dB on
       lna_gain.
     - The matches were searched again for the two slow_hot corners together, with S11 and mu
       held at tt and fast_cold (see Q3), which returned the 1.9 dB.
     - CI: lna at every corner. 27.87 dB at slow_hot and 28.14 dB at slow_hot_low_rc, 35.58 dB
       at fast_cold's code 7, peaks at 135, 138, 140, 136 and 150 GHz at slow_hot,
       slow_hot_low_rc, tt, slow_cold and fast_cold (work-tree run). The rule lands on code 7
       at fast_cold, under code 10: see Q2. Met, with Q2's gap below.
   * - G2
     - calib takes the responsivity per delivered watt at 140 GHz, while fast_cold's noise sits
       elsewhere in the band.
     - Recorded: the same calibration with the responsivity taken at the noise's centre.
     - Recorded (``make noise-centre``, Recorded runs, Responsivity at the noise centre): the
       noise at fast_cold's code 7 is centred at 150.8 GHz, where the detector and video give
       22.75 kV/W against 25.97 at 140 GHz. The rule picks code 7 either way (rise 63.1 against
       72.0 mV). Closed.
   * - G3
     - The datasheet gave no settling time after a gain-code change.
     - Recorded: VOP - VON and the supply after the largest code step, each way.
     - Recorded (``make codestep``, Recorded runs, Gain-code step): from code 0 to 31 the
       supply is within 1% after 222 to 266 ns, from 31 to 0 after 138 ns at fast_cold and up to
       1.49 us at slow_hot. The datasheet asks the readout to wait 2 us after setting code 0.
       The noise-driven part of VOP - VON was not mapped (P1's mapping is later work).
   * - G4
     - The review table's row R5 still said that a detector cascode was to be done.
     - R5 points at H1 and the ``det_vce`` rows.
     - This table, row R5.
   * - G5
     - NEP over mismatch at slow_hot reached 73.6 fW/rtHz on one sample, the reference current's
       noise turned into output noise by the detector's offset.
     - Dicke operation with the calibration mode, later work.
     - Open: the calibration mode is not built (``reference-load-switch`` and
       ``nep-mismatch-record`` in the open list).

Review at conditions outside the sign-off corners
-------------------------------------------------

The four sign-off corners moved the passives with the HBTs. Runs of the landed design at
conditions that mix the kit's process modules found the slow end resting on one stack of
passives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - V1
     - Slow HBTs at 85 C and 1.9 V with the low-resistance, low-capacitance passives gave
       19.9 dB of LNA gain, NF 11.1 dB, 0.56 MV/W and 94 fW/rtHz, so four binding rows failed.
     - A fifth sign-off corner, slow_hot_low_rc. Stage currents held by a loop against rppd
       units (Q1), the cascode bases at VDD (doc/failures.rst, Cascode bases that followed the
       resistor corner), and matches searched at both slow_hot corners with the kit's RF
       capacitor model (Q3, Q4).
     - CI: every row at five corners. At slow_hot_low_rc: 28.14 dB, NF 9.17 dB, 3.83 MV/W,
       13.9 fW/rtHz, headroom 0.58 dB, NETD 0.76 K (work-tree run). Recorded
       (``make passive-corners``): each passive corner alone at slow_hot's transistors, and
       slow_cold's transistors with low passives (Recorded runs, Passive corners). Met.

Review of the passive-corner plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - Q1
     - The stage current is (I_line R_ref - dVBE - I_B R_b) / R_e, and dVBE and the base-feed
       drop do not scale with sheet resistance: rppd for rsil still moves 7%, and without rsil's
       temperature coefficient tt would draw about 62 mW.
     - Four mirrors were tried and recorded (records/attempts/stage_current_1.txt to _4.txt).
       Each stage now takes its line's drop on 13 rppd units and holds its emitter's drop on
       one unit equal to it, by an equal-density npn comparator and a pMOS driving the CE
       base, all from VCAS. The current is flat over temperature, and tt's code (25) sets its
       power.
     - CI: lna prints each stage's current: stages 2 to 4 at 6.30 mA at slow_hot and 6.34 mA at
       slow_hot_low_rc (0.6%), stage 1 at 3.11 and 3.13 mA; active power 45.3 mW at tt
       (work-tree run). Own row ``bias_loop_overshoot`` (at most 40%): 13.6% at fast_cold,
       the worst. Recorded (``make stage-bias``): the four mirrors over the resistor corner.
       Met.
   * - Q2
     - Returning gain lowers the fast dies' codes, possibly under the range that gain_step
       covers, where a code step is larger.
     - fast_cold now lands on code 7. The row ``gain_step`` covers the steps from code 10 up,
       and from the code that the rule picks where that is lower.
     - CI: 2.80 dB from code 7 to 8 at fast_cold, at most 1.74 dB from code 10 up at every
       corner (work-tree run). The step from 6 to 7 is 3.78 dB at fast_cold. No finer steps were
       built (a sixth, half-weight bit): the step from the code picked to the next is at most
       2.80 dB at every corner, and the crossed corners calibrate to codes 31 and 14, inside
       the range from 10 (``make crossed``, Recorded runs, Crossed corners on the five-corner
       design). Met.
   * - Q3
     - The detector-and-video factor falls with RD at low resistance, and MIM's bcs corner
       lowers and moves the peak; candidates must be judged at both MIM ends.
     - The LNA carries the detector's part: the networks were judged by the lower 140 GHz gain
       of slow_hot and slow_hot_low_rc, with budgets of 26 and 26.5 dB.
     - CI: 7.18 and 5.87 kV/W at the two corners, 4.40 and 3.83 MV/W, NEP 13.1 and
       13.9 fW/rtHz (work-tree run). Met.
   * - Q4
     - The series capacitors were the ideal cap_cmim; with cap_rfcmim the 221 fF output
       capacitor self-resonates at 117 GHz and slow_hot's peak moves 5 GHz.
     - The input and output capacitors (19.5 and 11.2 um plates) are cap_rfcmim, and the
       three 18 to 21 fF coupling capacitors, under the model's 7 um range, carry its plate
       and feed inductance, 6.7 to 6.8 pH, as wire loads. The matches were searched on that.
       The emitter, CB-base and supply bypasses stay cap_cmim. One plate of cap_rfcmim on a CB
       base gave the stage regenerative gain in a trial run, so the bypasses' drawn form needs
       its own study with the LNA's layout.
     - CI: lna at every corner on that netlist. The bypasses are now drawn as cap_rfcmim too
       (W1), and the matches were searched again on them. Met.

Review of the calibration mode on the built pixel
-------------------------------------------------

P1 to P5 belong to the calibration mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - P1
     - Switching a mirror output's gate at a CAL edge would drop every line for tens of ns, and
       the noise-driven part of VOP - VON needs every line within 0.2%.
     - Steer at the drain, make-before-break; map line currents through calib's table.
     - Open: ``reference-load-switch``.
   * - P2
     - The idle cell's capacitance at Lc1 costs 0.5 to 1.2 dB at slow_hot.
     - Retune with the idle cell in place. This revision returned 1.9 dB at slow_hot
       (27.87 dB), which is the margin that the idle cell will take from.
     - Open: ``reference-load-switch``.
   * - P3
     - The receiver's noise does not cancel in Dicke operation; path mismatch leaves a residue
       in kelvin that drifts with temperature.
     - Budget the path match in kelvin, a per-pixel weight, Dicke NETD in the model.
     - Open: ``reference-load-switch``.
   * - P4
     - An idle line's 1% band never closes, so the wake rows would fail with CAL high.
     - Judge an idle line by an absolute band.
     - Open: ``reference-load-switch``.
   * - P5
     - With CAL high the reference state's noise power differs from the antenna state's.
     - Hold it within 0.5 dB of the antenna state's, scaled by T_die / 290 K.
     - Open: ``reference-load-switch``.

Review of the passive-corner landing
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - W1
     - Every LNA bypass was the ideal cap_cmim. Drawn as cap_rfcmim, one 23 um plate on each CB
       base made the LNA oscillate after a kick at tt and fast_cold, and the emitters' 5 pF as a
       2 x 2 array cost 1.35 to 2.8 dB. The lna bench's VDD was ideal.
     - Every RF ground is now the kit's RF capacitor in its drawn form: four 11.5 um plates on
       each CB base, sixteen 14 um plates on each emitter (4.8 pF at about 0.6 pH, with a 0.5 pH
       feed grid as a wire load), four 14 um plates on each stage's local supply, each plate on
       its own feed. The VDD strap between stage taps carries 60 pH and 0.17 ohm, and each tap
       feeds its local bypass through 3 ohm. The CB bases are fed from the local supply through
       190 ohm. The loop and each array are one subcircuit, instantiated per stage. A direct
       emitter ground with the current sensed on the supply feed was built and dropped
       (``records/attempts/rf_grounds_1.txt`` to ``_4.txt``).
     - CI: lna at every corner, kick at every corner (own rows ``lna_ringing`` and
       ``lna_supply_settling``). Met; figures in the README's results.
   * - W2
     - The two-port mu cannot see an internal oscillation, and the kick bench had no row.
     - The kick bench strikes every collector and CB base, stage 2's emitter and VCAS through
       the bench's 200 pH and 1 ohm supply grid at the table code, code 63 and the floor code,
       and its own rows judge the RF nodes' late ringing (each window's slow settling taken out)
       and the supply nodes' settling. The locked mu row is unchanged.
     - CI: kick at every corner. The slip first planned for it, one CB base's bypass drawn as a
       single plate, is absorbed by this LNA (2.6e-6 at tt), so the planted fault is the local
       bypasses tied to the VDD strap without their decoupling resistors (0.098 at fast_cold).
       Met.
   * - W3
     - The LNA's gain noise is not counted.
     - Belongs to the gain-noise work, which follows this revision.
     - Open (``lna-gain-fluctuation``).
   * - W4
     - At a held-out die the rule picked a code whose step to the next was 3.7 dB.
     - A sixth gain bit (GAIN[5:0], code x 6.45 uA a line) and a floor code, 11, the lowest
       that the rule may return, where fast_cold's 140 GHz gain reaches 26 dB. ``gain_step``
       covers every step from the floor code up.
     - CI: calib at every corner. Met.
   * - W5
     - CI's whole run took 208 CPU-minutes.
     - Belongs to the gain-noise and run-time work, which follows this revision.
     - Open (``ci-time``).

Review of the RF-grounds and gain-noise plan
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by, and status
   * - Y1
     - Stability was judged only at the table code; fast_cold oscillated at code 31 through the
       bench's supply grid.
     - The kick bench runs the table code, code 63 and the floor code through the 200 pH and
       1 ohm grid, which the datasheet states as the supply impedance the pixel tolerates. Each
       tap is decoupled by 3 ohm. The lna bench prints mu at code 63 as well
       (``mu_top_min``).
     - CI: kick and lna at every corner (``lna_ringing`` at most 3.5e-5, mu at code 63 at least
       1.0009, CI's run at commit b9d0b68). The decoupling drop is about 20 mV at slow_hot's
       6.5 mA, and stage 2's CE and CB devices keep 0.88 and 0.88 V of VCE there at 1.9 V. Met.
   * - Y3
     - A tenth of the early swing passes a ringing with Q near 460, and a collector's swing
       carries the supply's slow settling.
     - RF nodes at most 2e-3 of their early ringing after each window's slow settling is taken
       out (a decay time under about 0.39 ns); VCAS and the supplies falling or under 1e-4.
       The kicks are 1 mA for 2 ps, so that every early swing stands far above the transient's
       tolerance.
     - CI: ``lna_ringing``, ``lna_supply_settling``. Met.
   * - Y4
     - Codes under 7 woke slowly, because each loop slewed from a current that falls with the
       code.
     - Each loop's comparator takes a Widlar copy of its line, 5 to 12 uA from code 1 up and
       nothing at code 0, so its slew hardly falls with the code. wake, core_wake and loopstep
       run at the floor code as well as the corner's code.
     - CI: wake, core_wake, loopstep at both codes. Met.

Findings of this revision's own runs
------------------------------------

Runs of this revision outside CI, and figures that its benches print and no row judges, gave
these. Each stands in the open list.

.. list-table::
   :header-rows: 1

   * - Id
     - Case
     - Status
   * - X1
     - At cross_fast (ff, fast HBTs, high passives, 1.9 V, 85 C), calibrated to code 28 of the
       six-bit code on the LNA on drawn RF grounds, the detector cascodes keep 0.382 V of VDS
       under the noise stand-in and -60 dBm (0.36 V before), under the 0.4 V of
       ``cascode_vds``; the sign-off corners keep 0.55 V or more (``make crossed``).
     - Open (``cross-fast-cascode-vds``).
   * - X2
     - slow_hot's transistors with the low-resistance corner alone and high-capacitance MIM
       give the least responsivity and the most NEP of every run, 3.64 MV/W and
       14.6 fW/rtHz, against 3.83 and 13.9 at slow_hot_low_rc (``make passive-corners``).
     - Within the specification and the plan's budgets; recorded.
   * - X3
     - The stage-current loops and the lines carry low-frequency noise into the LNA's gain,
       which a total-power reading turns into output noise in proportion to the LNA's own
       noise rise (up to 98 mV at tt's code); .noise does not see it.
     - Open, and W3 takes it up (``lna-gain-fluctuation``).
   * - X4
     - The LNA's emitter, CB-base and supply bypasses were the ideal cap_cmim at 140 GHz.
     - Drawn as the kit's RF capacitor (W1).
   * - X5
     - At tt's code 51 the -60 dBm test signal moves the video input by 0.29 V on the noise
       stand-in, two thirds of the video amplifier's linear 0.45 V (headroom bench,
       ``video_in_high_mv``, CI's run at commit b9d0b68); the headroom row still holds (0.16 dB).
     - Within the rows; recorded here. A stronger input at a fast corner reaches the video
       amplifier's limit before the detector's.
   * - X6
     - The CE devices sit at up to 1.21 V of VCE at fast_cold (2.1 V) and 1.01 V at tt, against
       the kit's 1.4 V BVCEO; the CB devices keep 0.86 to 0.94 V (lna bench, ``vce_ce_v2`` and
       ``vce_cb_v2``, CI's run at commit b9d0b68).
     - Under BVCEO with 0.19 V to spare at the highest supply; the LNA's RF swing at -60 dBm and
       its own noise is a few millivolts. Recorded here.
   * - X7
     - Stages 2 to 4 carry 6.53 mA at slow_hot and 6.61 mA at slow_hot_low_rc at code 63 (lna
       bench, ``istage_ma2``, CI's run at commit b9d0b68), 1.2% apart, against 0.6% before the
       loops took their Widlar slew current. With ideal lines the loop alone moves 0.7%.
     - Within the gain budget (28.25 and 28.37 dB); no row judges it. Recorded here.
   * - X8
     - Read part by part, the kit's latch-up rule LU.b (every part of an N+ region outside an
       NWell within 20 um of a substrate tie) left twelve nMOS regions of the drawn core out of
       reach: the nMOS mirrors' 200 um fingers, the IREF switch's nMOS, the video pair's tail
       device and the far part of each 70.7 um wide cascode half, each beside one 0.78 um tie.
       The kit's DRC deck flags a region only when no part of it is within 20 um, so sign-off's
       DRC passed.
     - Fixed: every nMOS tie is as tall as its fingers, each cascode half is five units of 16
       fingers with a tie beside each, and ``layout/core.py`` refuses a MOS device wider than
       15 um (unit tests in ``tests/test_layout.py``). A one-off KLayout run of the rule, part by
       part, finds no region out of reach on the core that ``make layout`` draws now.
