Behavioural model
=================

``models/ustpixel.va`` is a Verilog-A model of the whole pixel with the same pins
(RFIN, VOP, VON, PD, IREF, VDD, VSS). OpenVAF compiles it in the build (``make model``), and
sign-off loads it through the ``[spice] osdi`` list of ``signoff/ustpixel.toml``. It is written
continuous-time only, with ``ddt`` on internal nodes, because OpenVAF compiles ``transition``,
``cross``, ``timer``, ``idtmod`` and ``absdelay`` but gets them wrong.

Signal path
-----------

The input is a 50 ohm resistor. The LNA is four parallel RLC sections in cascade, one a stage,
each normalised to 1 at its own resonance, so the power gain is

.. math::

   G(f) = g_\mathrm{peak} \prod_{k=1}^{4} \left|1 + j Q_k \left(\frac{f}{f_k} - \frac{f_k}{f}\right)\right|^{-2}

The wave at the LNA output is squared and averaged by the detector node's time constant,
which gives the power :math:`P` delivered into the balun. The detector output follows

.. math::

   v_\mathrm{det} = b\, \frac{r_\mathrm{det} (P + P_n)}{1 + c_\mathrm{det} (P + P_n)}

where :math:`b` is the bias state (0 in power-down, 1 when on) and :math:`P_n` is the LNA's own
noise power into the balun, which is added only when ``self_mix`` is set. A negative
:math:`c_\mathrm{det}` means that the detector expands a little.

The video amplifier compresses ahead of its pole, as the transistor pair does:

.. math::

   d = a_\mathrm{video}\, v_\mathrm{soft} \tanh\frac{v_\mathrm{det}}{v_\mathrm{soft}}, \qquad
   V_\mathrm{OP} - V_\mathrm{ON} = \frac{d}{\left(1 + |d / v_\mathrm{limit}|^{n_\mathrm{clip}}\right)^{1/n_\mathrm{clip}}}
   \cdot \frac{1}{1 + s \tau_\mathrm{video}}

The tanh carries the pair's gradual compression and the second factor clips the output at
:math:`v_\mathrm{limit}`. The slope at rest is exactly :math:`a_\mathrm{video}`, so the small-signal
gain is unchanged. The output drives VOP and VON about the common mode through
10 ohm. With ``self_mix`` set, the LNA's noise power moves the stage along this law, and both the
-60 dBm response and the output noise are then taken at that operating point. At fast_cold the
noise alone drives the stage into its clip, as it drives the transistors (see Video compression
below).

Noise and wake-up
-----------------

The noise sources sit at the detector output, ahead of the video pole, so the output spectrum
rolls off as the transistors' does. The white density :math:`S_w` and the 1/f corner come from the
whole chain's ``.noise`` at the video output (100 kHz and 100 Hz), divided by the video gain
squared. They are the noise of the detector, the loads and the video amplifier, and referred to
the antenna they are divided by the LNA gain, as in the transistors. With ``self_mix`` set, the
LNA noise mixes with itself in the detector and adds a white density of
:math:`2 (P_n\, dv_\mathrm{det}/dP)^2 / B` at low frequency, the power fluctuation :math:`2 P_n^2 / B` of the noise through the slope of the detector law at :math:`P_n`, with
:math:`B` the LNA's noise bandwidth. The transistor rows can't carry this term, because ngspice's
devices are silent in a transient and ``.noise`` is linear.

PD sets the bias state through a first-order lag of time constant :math:`\tau_\mathrm{wake}`.
The VDD current is :math:`i_\mathrm{down} + b\, i_\mathrm{active}`, and IREF sinks
:math:`b\, i_\mathrm{ref}`.

Fitting
-------

The model bench (``benches/model.py``) is a command bench. At each corner it runs the blocks
from sign-off's netlist (LNA and balun from their schematics, the core extracted), fits the
parameters and runs the model. Nothing is shared with other benches.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Transistor run
   * - ``g_peak``, ``f_one`` to ``f_four``, ``q_one`` to ``q_four``
     - ``.ac`` of the pixel from the 50 ohm port, 1 to 300 GHz; least squares in dB over the
       top 20 dB of the gain (``lna_fit_rms_db`` and ``lna_fit_worst_db`` print the residue)
   * - ``p_noise``, ``b_noise``
     - ``.noise`` of the LNA output into the balun from a 290 K source, 1 to 300 GHz, and the
       radiometric noise bandwidth :math:`(\int G\,df)^2 / \int G^2\,df`
   * - ``a_video``, ``tau_video``
     - ``.ac`` from a current into the detector outputs to VOP - VON, 10 kHz to 300 MHz
   * - ``v_limit``, ``v_soft``, ``n_clip``
     - ``.dc`` sweep of a current drawn from DETP alone, -1.5 to 3 mA in 25 uA steps, so that the
       common mode falls with DETP as it does under RF. Least squares to VOP - VON against DETN -
       DETP on the side the detector drives, with ``a_video`` held, up to where DETN - DETP
       stops following the current because the detector's pair saturates
   * - ``s_white``, ``f_corner``
     - whole-chain ``.noise`` at VOP - VON, 1 Hz to 100 MHz
   * - ``r_det``, ``c_det``, ``tau_det``
     - one transient with a 140 GHz drive at the balun's input, trapezoidal at 0.25 ps: a tenth
       of the -60 dBm level's delivered power until 10 ns, then all of it. Each level's final value
       is extrapolated from three windows 2 ns apart (``det_low_settle_pct`` and
       ``det_high_settle_pct`` print what the extrapolation added)
   * - ``tau_wake``, ``i_active``, ``i_down``, ``i_ref``
     - a transient with no RF, PD high for 1 us and then released; ``tau_wake`` is the VDD
       current's 1% settling time over ln 100
   * - ``v_common``
     - the operating point

The model then runs CW at -60 dBm available from 50 ohm, once without the LNA's noise, like the
transistors, and once with it. ``resp_error_pct`` compares the first with the transistors'
responsivity at the same corner, which is the LNA's ``.ac`` gain at 140 GHz times the video gain
times the detector's change per watt delivered at the high level, as the specification defines
it.

Agreement
---------

Before the gain code, in the clean-clone CI run at commit d058721 (core extracted), the model's responsivity at
-60 dBm lies 0.04, 0.37, 0.03 and 0.92% from the transistors' at tt, slow_hot, slow_cold and
fast_cold. The LNA fit's worst residue in the top 20 dB is 0.052 dB, and the detector law
passes through both of its points, so what is left is mostly the settling of the two
transients. Where the detector compresses, the balun takes more power at the high level than
the small-signal drive predicts, because the detector's input changes with the drive: 5% at
fast_cold here, and 27% with the LNA before it gave up gain at fast_cold, when the model read
4.4% high. The transistors' responsivity is taken at that larger power, while the model's
input is linear and delivers the small-signal power.

The model bench now fits each corner at its calibrated gain code, with the video compression in
the model. On the design with the stage-current loops (codes 25 at tt, 31 at the slow corners
and 7 at fast_cold, whole sign-off run of the work tree at commit 927e2dc) it agrees within
2.93, 0.49, 0.33, 0.96 and 0.85% at tt, slow_hot, slow_hot_low_rc, slow_cold and fast_cold. At tt
the -60 dBm signal now delivers 33 uW and moves the video input by 0.25 V, so the transistors'
small-signal video gain and the model's compression part by a few percent there. In CI's
clean-clone run at commit bbd2d54, before this revision, it agreed within 0.22, 0.36, 0.05 and
0.38% at tt, slow_hot, slow_cold and fast_cold. On the model branch's runs at code 31 (next section), fast_cold read 6.3% under the
transistors, because there the -60 dBm signal alone put 0.40 V on the video input, where the
measured transfer is already 5% under its small-signal gain, and the transistors' responsivity,
as the specification defines it, takes the small-signal video gain.

Video compression
-----------------

The table gives the fit and what it does under self-mixing at each corner, from CI's clean-clone
run at commit bbd2d54 (the design before this revision; the fit was not tabled again), each corner at its calibrated code, with the core extracted and the LNA
and balun from their schematics. The fit columns describe the transistors' DC sweep. The last
three columns are the model's, with ``self_mix`` set: the rise of VOP - VON at rest
(``self_mix_rise_mv``), what a linear stage would give (``self_mix_linear_mv``), and the -60 dBm
response on top of the noise against the same from rest (``self_mix_resp_db``).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``v_limit`` (V)
     - ``v_soft`` (V)
     - ``n_clip``
     - Worst residue (mV)
     - Rise (mV)
     - Linear (mV)
     - Response (dB)
   * - tt
     - 0.766
     - 0.822
     - 17.7
     - 1.9
     - 73.5
     - 73.5
     - -0.06
   * - slow_hot
     - 0.682
     - 0.672
     - 16.3
     - 1.6
     - 2.3
     - 2.3
     - 0.10
   * - slow_cold
     - 0.552
     - 0.567
     - 17.0
     - 1.4
     - 21.3
     - 21.3
     - -0.01
   * - fast_cold
     - 0.873
     - 1.032
     - 19.9
     - 2.4
     - 97.1
     - 97.1
     - 0.28

At its calibrated code every corner stays on the gradual part of the law. The same bench at
code 31, run on the model branch at commit 40ffe9e before the gain code existed, gave this at
fast_cold:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - ``v_limit`` (V)
     - ``v_soft`` (V)
     - ``n_clip``
     - Worst residue (mV)
     - Rise (mV)
     - Linear (mV)
     - Response (dB)
   * - fast_cold, 31
     - 0.851
     - 0.999
     - 19.7
     - 2.3
     - 851
     - 1815
     - -112.5

There the LNA's noise would move a linear stage by 1.8 V. The model's output sat at its clip
instead and answered -60 dBm 112 dB below its response from rest, which is the saturated pixel
that the transistors showed before the gain code. slow_hot's and fast_cold's small gains at
their codes come from the detector's expansion. The other side of the
sweep, which the detector never drives, clips lower and folds back (``video_floor_v``, -0.61 to
-0.83 V). The law is odd and does not carry that.

The model puts every video-band noise source ahead of the compression, so in the clip it
scales the amplifier's own noise down with the signal. In the clip, as at fast_cold's code 31
(NETD 0.53 K in that run), NETD is therefore optimistic, because the transistors' loads and
degeneration add their noise after the clip. At the calibrated codes the stage is near linear.

NETD
----

The model's NETD follows the definition in *D-Band Total Power Radiometer Performance
Optimization in an SiGe HBT Technology*, Section V:

.. math::

   \mathrm{NETD} = \frac{\mathrm{NEP}}{k B_s \sqrt{2\tau}}, \qquad
   \mathrm{NEP} = \frac{v_{no}(1/2\tau)}{R}

with :math:`\tau` = 3.125 ms, :math:`v_{no}` the model's output noise at 160 Hz with the
self-mixing term included, and :math:`R` the model's responsivity at 140 GHz with the LNA noise in
its detector. Both bandwidths come from the LNA's simulated gain :math:`G(f)`, 1 to 300 GHz. A
kelvin at the antenna delivers :math:`k \int G\,df` into the balun, which is the power that
:math:`k B_s` at 140 GHz would deliver, so :math:`B_s = \int G\,df / G(140\,\mathrm{GHz})`
(``signal_bw_ghz``). The self-mixing term uses the noise bandwidth
:math:`B = (\int G\,df)^2 / \int G^2\,df` (``noise_bw_ghz``). With these two, the self-mixing
part of NETD is the first term of the paper's system equation (Section II),
:math:`T_\mathrm{sys} / \sqrt{B \tau}`, where :math:`T_\mathrm{sys}` is the LNA's noise power
into the balun over :math:`k \int G\,df`. The bench prints that term as ``netd_ideal_rad_k`` next
to the model's ``netd_rad_k`` as a check. ``netd_nep_k`` is the part from the video-band noise of
the detector, loads and video amplifier, and the two add in quadrature to ``netd_k``. We take
that part at the same operating point as the whole noise, from the noisy instance with a huge
``b_noise`` so that its self-mixing term vanishes, because the video stage's slope there can be
far under :math:`a_\mathrm{video}`. Where the stage clips, the model can answer -60 dBm with
nothing, and the bench then prints NETD as infinite.
