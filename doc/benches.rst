Testbenches
===========

Every bench is a plain ngspice deck in ``benches/`` that includes ``circuits/pixel.sp`` and
``circuits/core.sp`` and gets the blocks (``lna``, ``balun`` and ``core``) from the sign-off
command, which also supplies the corner's models, supply and temperature. The core comes
extracted from its layout (capacitance only), so a bench reads currents through its own
elements and probes inner nets by their extracted names (``xcore.xvid_emitp`` for the
schematic's ``xcore.xvid.emitp``). The readout is modelled as the readout would be built: a PMOS mirror on its own
supply sources 100 uA into IREF (``benches/fixture.sp``), 1 pF loads each video output, and the
antenna is a 50 ohm source. Where a bench writes data, ``benches/post.py BENCH`` turns it into
figures with the code in ``ustpixel/``.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Bench
     - What it runs
     - What it prints
   * - lna
     - .ac 1 to 300 GHz of the whole pixel from the 50 ohm port, .sp of two more LNAs between
       50 ohm ports, each with a bias block of its own, one at the corner's code and one at
       code 63, .noise from 1 to 300 GHz with the source resistor held at 290 K
     - ``gain_db`` (power into the balun primary over the available power), gain at 133
       and 147 GHz, ``gain_peak_ghz``, ``noise_bw_ghz``, ``nf_db``, ``s11_db``, ``mu_min``
       and ``mu_min_freq_ghz``, the least mu from 10 GHz (``mu_band_min``), the same two at
       code 63 (``mu_top_min``, ``mu_top_band_min``), each stage's CE
       and CB VCE and its current from VDD (``istage_ma1`` to ``istage_ma4``), the source
       temperature read before .noise, and the output noise power into the balun
       (``noise_pdel_nw``)
   * - loopstep
     - 3 us with no RF, the pixel built from its blocks as in wake, 4 uA more into each of
       IBL1 to IBL4 at 2 us with a 1 ns edge; run at the floor code and then at the corner's
       own
     - each stage current's overshoot past the step's own size and its 5% settling time at
       each code (``overshoot_floor_pct1`` and ``settle_floor_ns1`` for the floor code),
       ``overshoot_pct`` the largest of both codes (row ``bias_loop_overshoot``, at most 40%)
   * - lnatran
     - 2 ns CW transient of the whole pixel at -80 dBm, trapezoidal at 0.25 ps and at the
       pre-warped carrier, against .ac at 140 GHz
     - ``gain_error_db``
   * - resp
     - .ac gain at 140 GHz, .noise at 100 Hz of the whole chain, a video-gain sweep from a
       current into the detector outputs, and a 14 ns transient with a 140 GHz drive at the
       balun primary, set for the corner's delivered power (``prf_dbm``, default -60, plus
       the gain just measured), under KLU after the .noise run
     - ``pdel_nw``, ``ddet_mv``, ``video_gain``, ``video_bw_mhz``, ``rdv_kvw``,
       ``responsivity_mvw``, ``vn100_nv``, ``nep_fw``, what the extrapolation added
       (``settle_correction_pct``) and each resistor's share of the 100 Hz output noise
       (``vn100_*_nv``)
   * - chain
     - the whole pixel, -60 dBm CW switched on at 4 ns with a 2 ns envelope, 26 ns
     - ``dv_mv``, the change of VOP - VON, its final value extrapolated from three 1 ns
       windows 5 ns apart, with the last window's change and what the extrapolation added
   * - calib
     - .ac of the balun's load from its own input, then .ac and .noise of the whole pixel
       (60 points from 5 to 300 GHz, source at the die's temperature) at every gain code from
       63 down to 0, then, at the table's code and under KLU, the video gain at 10 kHz and a
       14 ns transient with 1 uW at 140 GHz into the balun primary
     - ``code_rule``, the code that the calibration rule picks, ``code_table`` and
       ``table_error``, ``rdv_kvw``, ``rise_mv`` and ``rise_above_mv``, the LNA's gain at the
       code, at code 63 and at the floor code (``code_floor``, which the deck prints from the
       fixture), and its largest gain step between neighbouring codes from the floor code up,
       or from the code picked where that is lower (``gain_step_max_db``,
       ``gain_step_from_code``)
   * - wake
     - PD high for 2 us, falling edge at 2 us, no RF, to 5 us, with the pixel built from its
       blocks and a 0 V ammeter in each of IBL1 to IBL4, the detector's emitter return and the
       core's supply, and each LNA stage's own current read in its collector coil; run at the
       floor code and then at the corner's own
     - ``wakeup_ns``, the slower of ``wakeup_code_ns`` and ``wakeup_lowest_ns``, each branch's
       1% time, ``power_mw``, ``det_vce_v`` (the pairs' collectors over their emitter return),
       ``casc_vds_v``, ``vcdet_v``, ``detp_v``, the video tails' headroom, the settled line
       currents and VCAS
   * - core_wake (``signoff/core.toml``)
     - the same wake-up of the core alone, with the LNA as the load of its lines and the
       balun's secondary as the DC path of the detector bases, at both codes as in wake
     - ``wakeup_ns`` and each branch's 1% time
   * - pdown
     - active, PD rising at 0.1 us, to 2.1 us, once at code 63 and once at code 0, so that
       every bit's switches are seen in both states
     - ``ipd_na`` (2.1 us, the larger of the two codes) and ``ipd_1us_na`` (1.1 us, code 0),
       VDD plus IREF pin current, ``ipd_all_na`` and ``ipd_none_na``, and the clamped mirror
       gate voltages
   * - sqlaw
     - .ac and .noise of the whole pixel (1 to 300 GHz, source at 290 K) for the LNA's output
       noise power into the balun, then one 20 ns transient with a 140 GHz drive at the balun
       primary, under KLU: a tenth of the test power until 10 ns, then all of it (the noise
       power, at least 1 uW)
     - ``noise_pdel_nw``, ``test_pdel_nw``, the detector's responsivity at each level and
       ``compression_db``
   * - headroom
     - .ac and .noise of the whole pixel (60 points from 1 to 300 GHz, source at 290 K) for the
       LNA's output noise power into the balun, then one 30 ns transient under KLU with
       -60 dBm at 140 GHz and a CW stand-in for that power at 130 GHz, both at the antenna,
       and a dc sweep of the video amplifier at the detector's final states
     - ``noise_pdel_nw``, what the stand-in and the signal deliver (``standin_pdel_nw``,
       ``signal_pdel_nw`` from rest and ``signal_with_pdel_nw`` on the stand-in), the
       detector and video changes, the video input at the largest power
       (``video_in_high_mv``), ``headroom_db``, ``det_vce_min_v`` and ``casc_vds_min_v``
   * - kick
     - 3 ns with no RF, the supply behind 200 pH and 1 ohm, 1 mA for 2 ps at 20 ps into every
       collector, every CB base, emitter 2 and VCAS, at the table code, the top code and the
       floor code
     - late over early ringing at RFOUT, CB1 to CB4 and C2 (``ring_ratio_max`` and the decay
       time it implies), the settling of VCAS, stage 2's local supply and VDD
       (``settle_index_max``), each node's figures at each code, and each code's worst
   * - offset
     - 1 us, no RF, one fixed-seed mismatch sample a run, 20 samples at tt, then 0.5 us more
       with 10 uA between the detector outputs for the video gain
     - ``vos_mv``, ``ddet_mv``, ``detp_v`` and ``vid_gain``
   * - model (``benches/model.py``)
     - a command bench: the pixel's .ac and .noise (LNA, 1 to 300 GHz), the video gain sweep
       and the whole chain's .noise at the video output, one 20 ns detector transient at a
       tenth of the -60 dBm level's delivered power and then all of it, and a 2.5 us wake-up
       with no RF; then the Verilog-A model fitted to them (doc/model.rst), run CW at -60 dBm
       for 80 ns at 0.05 ps and by .noise at 160 Hz
     - ``resp_error_pct``, ``netd_k`` with ``netd_rad_k`` and ``netd_nep_k``, the model's and
       the transistors' responsivity, the fit's residues and every fitted parameter

IBDET and IBVID don't leave the drawn core, so the wake benches see them only through the
detector's emitter return (IBDET and the pair currents that it sets) and the core's supply
current. On the schematic core both ways give the same wake-up at tt: 615.9 ns from the
device probes of the first cut and 617.5 ns from the ammeters
(``signoff sim signoff/core.toml core_wake --corner tt --schematic``), both set by IBDET.

The responsivity comes from two parts. The detector outputs approach their final value
exponentially with a time constant near 3 ns, so the transient stops at 14 ns and the final
value is extrapolated from the means over three 1 ns windows 2 ns apart (Aitken's rule on the
geometric series). The video amplifier, which is linear over this swing, adds its gain from the
10 kHz point of the sweep. Waiting for the video amplifier's 16 ns pole in the transient would
have tripled its length. The whole-chain bench still checks the video output itself. It used to
run to 45 ns, where the video output had reached only about 90% of its step. It now stops at
26 ns and extrapolates VOP - VON from windows at 15, 20 and 25 ns. At slow_hot that reads
2.667 mV, 38% above the last window, against 2.653 mV from resp's responsivity at -60 dBm in
the whole run of the same design, while the 45 ns run had read 2.244 mV
(``signoff sim signoff/ustpixel.toml chain --corner slow_hot``). sqlaw and
the model bench take each of their two levels the same way. On the 30 ns transients of the CI
run before this change, the extrapolated value lies within 0.13% of the 25 to 30 ns mean at
tt, slow_hot and slow_cold and 0.9% at fast_cold, where the detector overshoots a little.

Headroom
--------

No transient carries the LNA's own noise, so the headroom bench puts a CW stand-in for it on
the balun: a tone at 130 GHz (driven at 129.551065 GHz, its own pre-warp), whose amplitude a
one-point .ac sizes so that it delivers exactly the noise power found by .noise. It stays
10 GHz off the signal because a stand-in on the signal's own carrier would add coherently with
it (P_s + 2 sqrt(P_n P_s) cos phi). Both tones enter at the antenna, so the LNA shapes the
stand-in as it does its own noise and its output sees only the balun. Each delivered power
is read with a Hann-weighted lock-in at its own carrier, which ignores the other tone.

The transient holds three 10 ns segments: the signal from rest, the signal on the stand-in,
and the stand-in alone. DETP and DETN take their final value in each from three 1 ns windows
2 ns apart, as in sqlaw. The video amplifier is quasi-static in the video band,
so instead of waiting out its 16 ns pole we force the two detector outputs to each state's
final values in a dc sweep and read VOP - VON on the transistors, clipping included. The
figure is

   headroom_db = abs(10 log10((V(both) - V(stand-in)) / (V(signal) - V(rest))))

with V the VOP - VON of each state. The deck extrapolates the final values itself, to set the
forcing sources, and post.py repeats the extrapolation on the waveforms and refuses the run
if the two differ by more than 50 uV. A dc sweep run straight after the transient lands the
video amplifier on a wrong state in ngspice-45, so the deck resets the circuit before it.

``det_vce_min_v`` is the lower of the pairs' collectors less VSSDET, and ``casc_vds_min_v`` the
lower VDS of the two cascodes, both at the largest detected power (the stand-in and the signal
together).

The segments first were 6 ns, with windows from 2 ns in, for the run time. A slower mode of the
detector then carried over from one segment into the next, and on the extracted core slow_hot
read 0.78 dB, where the signal moves the detector by only 1.5 mV (failure log). With 10 ns
segments the run takes about 10 minutes a corner with other work on the machine.

Kick
----

The two-port mu can't see an oscillation inside the LNA, such as a CB base's bypass
resonating or a loop through the shared supply, so the kick bench strikes the LNA's inner
nodes with no RF and looks at what is left 2.4 ns later. The supply comes through 200 pH and
1 ohm of grid, the supply impedance that the datasheet states the pixel tolerates. Each code
runs for 3 ns, at the table's code, the top code (where the readout's rule starts) and the
floor code, because a die can meet every code.

At RFOUT, the CB bases and C2 the figure is the peak-to-peak ringing from 2.5 to 3 ns over that
from 0.1 to 0.6 ns, and a ratio of 2e-3 is a decay time of 0.39 ns (Q about 170 at 140 GHz).
The slow settling is taken out of each window first, and a straight line is not enough for
that. A CB base is an RF ground, so its own ringing is a few microvolts, while its isolating
resistor and bypass settle over about 0.4 ns and the bias network moves it by tens of
microvolts. With a line, CB1 read 2.7e-3 at fast_cold's code 7 and 0.03 to 0.04 at slow_cold,
where the LNA rings at neither. We therefore fit a cubic to each 0.1 ns of the window, which
keeps every tone from 20 GHz up.

VCAS, stage 2's local supply (VLOC2) and VDD settle more slowly, and not as a resonance. Each
passes when its late ringing is falling (the second half of the late window under half the
first) or is under 1e-4 of its early ringing. Here each window, and each half, loses a single
cubic, which keeps every tone from 4 GHz up. ``settle_index_max`` is the lesser of the two
ratios, each over its bound, worst over the nodes and codes, so under 1 passes.

The strikes are 1 mA for 2 ps, which moves an RF node by a few millivolts. At fast_cold's code 63
the four stages amplify the strikes on the first collectors into about 2.4 V peak to peak at the
LNA's output in the early window (``make plot-kick``), so there the output's figure compares the
late ringing with a large-signal early swing; the CB bases and the collector read stay at a few
millivolts and carry the row. At 100 uA the late
windows of a decaying LNA sat at the transient's own tolerance, about 1e-7 V, and read up to
3e-3 of the early ringing at a collector. The late ringing of a sound LNA is still close to the
simulator's own floor. At the default reltol, nV bursts of Newton error on the settled supply ring the grid at
8 GHz, and with 10 digits in the data one step of rounding at a CB base reads as 1e-3 of its
early ringing. The deck therefore runs at reltol 1e-4 (about 30% slower) and writes 15 digits.
The last point of each transient follows a short step, after which the trapezoidal rule puts a
one-point error of up to 1 uV on VCAS, so the runs end 20 ps after the late window.

Run cost
--------

The 140 GHz transients need trapezoidal integration with a step of at most 0.25 ps, so their
cost is set by the number of HBTs in the pixel (69) and the length of carrier. At that step the
trapezoidal rule answers a tone at f as the circuit does at tan(pi f h) / (pi h), so every
transient drives at 139.43985 GHz, which lands on exactly 140 GHz (``carrier_tran`` in
``benches/fixture.sp``), and post.py averages over whole periods of that carrier.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points
     - Transient time
     - Cost a step
   * - ``signoff sim signoff/ustpixel.toml chain --corner tt`` (45 ns)
     - 180,008
     - 438 s (7 min 20 s in all)
     - 2.4 ms
   * - ``signoff sim signoff/ustpixel.toml resp --corner tt`` (30 ns)
     - 120,008
     - 302 s
     - 2.5 ms

Both were timed with three other simulations sharing the machine. Without RF a step costs
about 1.5 ms (a 3 ns run before the drive starts). The whole ``make signoff`` took 10 min 15 s
on 8 cores, its spec check 603 s, with one more simulation sharing the machine.

The extracted core costs more a step than its schematic. Each drawn MOS finger is a device of
its own, and the wiring adds 933 coupling capacitors that tie most of the bias nets together in
the matrix. With the drawn core the same two runs gave:

.. list-table::
   :header-rows: 1

   * - Run, extracted core
     - Time points
     - Transient time
     - Cost a step
   * - ``signoff sim signoff/ustpixel.toml chain --corner tt`` (45 ns)
     - 180,008
     - 1289 s
     - 7.2 ms
   * - ``signoff sim signoff/ustpixel.toml resp --corner tt`` (30 ns)
     - 120,008
     - 909 s
     - 7.6 ms

These ran side by side with four to six other simulations on the machine. On a 1 ns cut of the
chain deck, ngspice's KLU solver took 30% off the step (4.0 against 5.8 ms), so chain, lnatran
and kick use KLU. In the whole CI run of the final design (8 simulations at a time) the
transients took:

.. list-table::
   :header-rows: 1

   * - Bench, extracted core
     - Transient time over the four corners
   * - chain (45 ns, KLU)
     - 988 to 1321 s
   * - resp (30 ns)
     - 1015 to 1415 s
   * - sqlaw (39 ns, tt and fast_cold)
     - 1112 and 1406 s

Every one of them is over the 8 minutes that a single run was planned for, and the whole run
took 46 min 28 s, over the 30 minutes aimed at.

Reduced extraction
~~~~~~~~~~~~~~~~~~

Sign-off now simulates our own reduction of Magic's netlist (doc/layout.rst, Reduced
extraction). To choose it we timed a cut of the resp deck: the same circuit and drive, its
.noise left out so that KLU can run, and the transient stopped at 0.2 and at 0.6 ns. The cost a
step is the difference of the two transient times over the 1600 steps between them, at tt, with
one or two of our runs and four or five others on the machine. The machine's load moved every
figure by up to 40%, so the table gives the median and the number of runs.

.. list-table::
   :header-rows: 1

   * - Core netlist
     - Default solver (ms a step)
     - KLU (ms a step)
     - Runs
   * - Schematic
     - 5.4
     - 4.0
     - 2
   * - Magic's, as sign-off simulated it
     - 8.1
     - 6.9
     - 5
   * - MOS fingers merged
     - 9.7
     - 4.2
     - 2
   * - Coupling under 0.5, 1 and 5 fF grounded
     - 10.7, 8.7, 8.7
     - 6.1, 6.2, 6.6
     - 2
   * - Both, at 0.5, 1 and 5 fF
     - 7.2, 5.3, 6.2
     - 4.5, 4.3, 4.5
     - 2
   * - Both at 1 fF, Q1, Q2 and Q5 as drawn (first cut, one finger a device)
     - 5.3
     - 4.4
     - 4

Merging the fingers takes 43 MOS devices out, and grounding the small coupling takes fill-in
out of the matrix. Writing Q1, Q2 and Q5 back as 24 instances costs about 20% again, but the
offset row needs it. Magic's netlist and the first cut were run in turn three times, and the
first cut was 1.4 to 1.8 times faster with the default solver and 1.25 to 1.6 times with KLU.
On whole runs of ``signoff sim signoff/ustpixel.toml resp --corner tt`` (120,008 steps each) the
transient took:

.. list-table::
   :header-rows: 1

   * - Core netlist and solver
     - Transient time
     - Cost a step
   * - Magic's, default solver
     - 1549 s
     - 12.9 ms
   * - Reduced, one finger a device, default solver
     - 891 s
     - 7.4 ms
   * - Reduced, one finger a device, KLU after the .noise run
     - 662 s
     - 5.5 ms
   * - Reduced as built, KLU after the .noise run
     - 529 s
     - 4.4 ms

These ran one after another with other work on the machine, so they compare only roughly. The
two first-cut runs (MOS fingers merged into one finger a device, see doc/layout.rst) agreed to
six digits in every resp figure. Against Magic's netlist the reduced one as built gives:

.. list-table::
   :header-rows: 1

   * - resp at tt, extracted core
     - Magic's netlist
     - Reduced netlist
   * - ``responsivity_mvw``
     - 345.27
     - 341.81
   * - ``nep_fw``
     - 0.13166
     - 0.13268
   * - ``pdel_nw``
     - 25005
     - 24914
   * - ``video_gain``
     - 1.8398
     - 1.8397

Responsivity moves by 1.0%. On the cut, writing Q1, Q2 and Q5 back as drawn moved the drive
amplitude for the same delivered power by 2.4%, so the detector's input is where the two
netlists differ most. The offset row
(``signoff sim signoff/ustpixel.toml offset --corner tt --samples 20``) reads 116 mV with the
reduced netlist and 169 mV with Magic's.

ngspice refuses .noise under KLU, but in ngspice-45 an ``option klu`` in the control block
after the .noise run switches every later analysis to KLU (its log says "Using KLU as Direct
Linear Solver" for each). A ``reset`` after it undoes the switch. resp and sqlaw now switch
this way, and on the cut the detector output agreed with the default solver to 2 ppm.

Whole run on the reduced extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reduced extraction, KLU after the .noise runs and the shorter detector transients, the
clean-clone CI run at commit 6d8ad29 took 23 min 58 s on 8 cores, of which the pixel's spec
check took 1160 s and its two faults 104 s. Its transients took:

.. list-table::
   :header-rows: 1

   * - Bench, reduced extraction
     - Transient time over the corners
   * - chain (45 ns, KLU)
     - 706 to 936 s
   * - model, detector (20 ns, KLU)
     - 340 to 416 s
   * - model, the Verilog-A pixel (80 ns at 0.05 ps)
     - 36 to 43 s
   * - resp (14 ns, KLU after .noise)
     - 240 to 329 s
   * - sqlaw (20 ns, KLU after .noise, tt and fast_cold)
     - 301 and 360 s

sqlaw started last in that run, because the benches start in the configuration's order, and
the longest now come first. The run at commit be0d846, with that order and the pre-warped
carrier, took 24 min 10 s. The run at commit d058721, the design as signed off, took
28 min 10 s with two to four of our recorded runs sharing the machine.

Whole run with the gain code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain code added calib and headroom, two transients to wake and pdown, and the detector
cascodes. CI's clean-clone run at commit bbd2d54 took 30 min 19 s on 8 cores, with two of our
recorded simulations sharing the machine for its first 10 minutes. The core's configuration ran
first (about 3 minutes), then the pixel's spec check (1522 s) and its three faults (126 s).
Each bench's runs, from the times of their files, started and ended as follows (minutes into
the pixel's spec check):

.. list-table::
   :header-rows: 1

   * - Bench
     - Started
     - Ended
     - One run
   * - lna, resp, wake, pdown
     - 0 to 1.0
     - 0.2 to 6.3
     - up to 6.3 (resp)
   * - chain (26 ns, KLU)
     - 1.6
     - 9.7 to 11.6
     - 8.1 to 9.9
   * - model
     - 5.1 to 6.3
     - 13.3 to 14.6
     - 7.4 to 8.7
   * - headroom (30 ns, KLU after .noise)
     - 11.7
     - 19.2 to 21.6
     - 7.5 to 9.8
   * - calib
     - 13.3 to 14.6
     - 17.8 to 19.5
     - 4.5 to 4.9
   * - sqlaw (tt and fast_cold)
     - 17.8 and 18.7
     - 23.9 and 25.0
     - 6.1 and 6.3

The specification's rows start first and the project's own rows after them, so sqlaw ran alone
at the end. It now starts ahead of calib, and ``make signoff`` runs the two configurations side
by side, so that the core's three minutes overlap the pixel's. CI's clean-clone run at commit
ba5a284, with the same figures, then took 29 min 14 s with nothing else on the machine: the
pixel's spec check 1562 s, its faults 132 s. The last run to end was the fourth calib, which
started at 19.2 minutes, when sqlaw's two had ended, and ended at 25.7. A second clean-clone run,
of commit a3d4633, took 30 min 57 s with the same figures, so the whole run sits at the
30 minutes aimed at. The lever left is the order: the own rows' long benches (headroom, calib,
sqlaw) start only after the specification's rows, and end the run with cores idle.

The fifth corner adds a fifth run of every bench but sqlaw, and loopstep adds 2 minutes a
corner. The whole sign-off run of the work tree at commit 927e2dc took 43 min 18 s on 8 cores,
with two to four short simulations of ours beside it: the pixel's spec check 2360 s, its faults
208 s. Read from the run folders' times, headroom took 11.4 to 16.4 minutes a corner, chain 8.5
to 10.3, calib 8.3 to 9.2, sqlaw 9.3 and 10.3 and resp 5.5 to 7.0. The ci-time item of the
open list keeps the figure.

Recorded runs
-------------

These runs are not part of CI. Each names its command.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``signoff sim signoff/ustpixel.toml lna --corner slow_hot``, ``--corner fast_cold``
       and ``--corner slow_cold``
     - gain at 133, 140 and 147 GHz: 20.5, 19.3 and 17.0 dB at slow_hot (peak at
       131 GHz), 44.7, 49.3 and 47.8 dB at fast_cold (peak at 140 GHz), 29.6, 28.6 and 26.6 dB
       at slow_cold (peak at 132 GHz); tt gives 35.4, 35.1 and 33.5 dB (peak at 136 GHz)
   * - ``signoff sim signoff/ustpixel.toml resp --corner tt --at prf_dbm=-70``
     - 55.41 MV/W at 326 nW delivered, against 55.23 MV/W at -60 dBm (3.26 uW delivered)
   * - ``signoff sim signoff/ustpixel.toml resp --corner fast_cold --at prf_dbm=-70``
     - 3003 MV/W at 8.5 uW delivered, against 2331 MV/W at -60 dBm (82 uW delivered): the
       detector compresses by 22% at -60 dBm at this corner
