// ustpixel: behavioural model of the radiometer pixel, continuous-time for OpenVAF
//
// Parameters, fitted at each corner by benches/model.py from the transistor runs there
//   g_peak    W/W   LNA transducer gain scale, each H being 1 at its own resonance    LNA .ac
//   f_one..   Hz    the four LNA resonances, one a stage                              LNA .ac
//   q_one..   -     their quality factors                                             LNA .ac
//   r_det     V/W   DETN - DETP per watt into the balun, small signal                 detector transient
//   c_det     1/W   compression, r_det / (1 + c_det P); negative for expansion        detector transient
//   tau_det   s     detector node settling                                            detector transient
//   a_video   V/V   video gain                                                        video .ac
//   tau_video s     video pole, with the 1 pF loads                                   video .ac
//   v_limit   V     video output limit                                                video DC sweep
//   v_soft    V     input scale of the video pair's gradual compression               video DC sweep
//   n_clip    -     order of the clip at v_limit                                      video DC sweep
//   v_common  V     output common mode                                                operating point
//   s_white   V2/Hz white noise at DETN - DETP                                        chain .noise
//   f_corner  Hz    its 1/f corner                                                    chain .noise
//   p_noise   W     LNA output noise into the balun, 1 to 300 GHz                     LNA .noise
//   b_noise   Hz    LNA noise bandwidth, (int G)^2 / int G^2                          LNA .ac
//   self_mix  -     1 puts the LNA noise into the detector (compression and noise)    set by the run
//   tau_wake  s     bias settling after the PD falling edge                           wake transient
//   i_active  A     supply current when on                                            wake transient
//   i_down    A     supply current in power-down                                      wake transient
//   i_ref     A     IREF pin current when on                                          wake transient
//
// Signal path, with b the bias state (0 in power-down, 1 on):
//   wave at the LNA output  a = sqrt(g_peak) H1(s) H2(s) H3(s) H4(s) V(rfin), into r_wave
//   detected power          p = a^2 / r_wave, low-passed by tau_det
//   detector output         v_det = b r_det (p + p_n) / (1 + c_det (p + p_n))
//   video drive             d = a_video v_soft tanh(v_det / v_soft)
//   video output            V(vop) - V(von) = d / (1 + |d / v_limit|^n_clip)^(1 / n_clip) / (1 + s tau_video)
// Each H is a parallel RLC of 1 ohm driven by 1 A/V, so its peak is 1 at its own resonance.

`include "constants.vams"
`include "disciplines.vams"

module ustpixel(rfin, vop, von, pd, iref, vdd, vss);
    inout rfin, vop, von, pd, iref, vdd, vss;
    electrical rfin, vop, von, pd, iref, vdd, vss;
    electrical one, one_l, two, two_l, three, three_l, four, four_l, power, detected, video, bias;

    parameter real g_peak = 1e4 from (0:inf);
    parameter real f_one = 140e9 from (0:inf);
    parameter real q_one = 5 from (0:inf);
    parameter real f_two = 140e9 from (0:inf);
    parameter real q_two = 5 from (0:inf);
    parameter real f_three = 140e9 from (0:inf);
    parameter real q_three = 5 from (0:inf);
    parameter real f_four = 140e9 from (0:inf);
    parameter real q_four = 5 from (0:inf);
    parameter real r_det = 1e4 from [0:inf);
    parameter real c_det = 0 from (-1e6:1e6);
    parameter real tau_det = 3e-9 from (0:inf);
    parameter real a_video = 1.8 from [0:inf);
    parameter real tau_video = 16e-9 from (0:inf);
    parameter real v_limit = 0.85 from (0:inf);
    parameter real v_soft = 1.0 from (0:inf);
    parameter real n_clip = 20 from [2:60];
    parameter real v_common = 1.0;
    parameter real s_white = 1e-16 from [0:inf);
    parameter real f_corner = 1e3 from [0:inf);
    parameter real p_noise = 0 from [0:inf);
    parameter real b_noise = 15e9 from (0:inf);
    parameter real self_mix = 0 from [0:1];
    parameter real tau_wake = 100e-9 from (0:inf);
    parameter real i_active = 20e-3 from [0:inf);
    parameter real i_down = 10e-9 from [0:inf);
    parameter real i_ref = 100e-6 from [0:inf);

    parameter real r_source = 50 from (0:inf);
    parameter real r_wave = 50 from (0:inf);
    parameter real r_out = 10 from (0:inf);
    parameter real v_switch = 0.02 from (0:inf);

    real omega_one, omega_two, omega_three, omega_four, wave, total, law, fluctuation, target, drive, ratio;

    analog begin
        omega_one = 2 * `M_PI * f_one;
        omega_two = 2 * `M_PI * f_two;
        omega_three = 2 * `M_PI * f_three;
        omega_four = 2 * `M_PI * f_four;

        // matched input
        I(rfin, vss) <+ V(rfin, vss) / r_source;

        // LNA: four resonators in cascade
        I(one) <+ -V(rfin, vss);
        I(one) <+ V(one) + q_one / omega_one * ddt(V(one)) + V(one_l);
        I(one_l) <+ ddt(V(one_l)) / (q_one * omega_one) - V(one);
        I(two) <+ -V(one);
        I(two) <+ V(two) + q_two / omega_two * ddt(V(two)) + V(two_l);
        I(two_l) <+ ddt(V(two_l)) / (q_two * omega_two) - V(two);
        I(three) <+ -V(two);
        I(three) <+ V(three) + q_three / omega_three * ddt(V(three)) + V(three_l);
        I(three_l) <+ ddt(V(three_l)) / (q_three * omega_three) - V(three);
        I(four) <+ -V(three);
        I(four) <+ V(four) + q_four / omega_four * ddt(V(four)) + V(four_l);
        I(four_l) <+ ddt(V(four_l)) / (q_four * omega_four) - V(four);

        // square law, averaged by the detector node
        wave = sqrt(g_peak) * V(four);
        I(power) <+ V(power) + tau_det * ddt(V(power)) - wave * wave / r_wave;

        // bias state from PD
        target = 1 / (1 + exp((V(pd, vss) - 0.5 * V(vdd, vss)) / v_switch));
        I(bias) <+ V(bias) + tau_wake * ddt(V(bias)) - target;

        // detector law, with the LNA noise power when self_mix is set
        total = V(power) + self_mix * p_noise;
        law = r_det * total / (1 + c_det * total);
        // power fluctuations of the noise, 2 p_noise^2 / b_noise, through the law's slope
        fluctuation = r_det * p_noise / pow(1 + c_det * p_noise, 2);
        I(detected) <+ V(detected) - V(bias) * law;
        I(detected) <+ white_noise(V(bias) * V(bias) * s_white, "video_white");
        I(detected) <+ flicker_noise(V(bias) * V(bias) * s_white * f_corner, 1, "video_flicker");
        I(detected) <+ white_noise(self_mix * 2 * pow(V(bias) * fluctuation, 2) / b_noise, "self_mixing");

        // video amplifier, compression ahead of its pole
        // The small term keeps pow's argument off zero, where its derivative is not defined.
        drive = a_video * v_soft * tanh(V(detected) / v_soft);
        ratio = drive / v_limit;
        I(video) <+ V(video) + tau_video * ddt(V(video)) - drive / pow(1 + pow(ratio * ratio + 1e-12, 0.5 * n_clip), 1 / n_clip);
        I(vop, vss) <+ (V(vop, vss) - v_common - 0.5 * V(video)) / r_out;
        I(von, vss) <+ (V(von, vss) - v_common + 0.5 * V(video)) / r_out;

        // supply, and the reference sunk while on (its compliance as a 0.1 V knee)
        I(vdd, vss) <+ i_down + i_active * V(bias);
        I(iref, vss) <+ i_ref * V(bias) * tanh(V(iref, vss) / 0.1);
    end
endmodule
