#!/usr/bin/env python3
"""model: fit the Verilog-A pixel to this corner's transistors, run it, and print its figures"""
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from ustpixel import measure, model, post  # noqa: E402

CARRIER = 140e9
SOURCE_OHMS = 50.0
ANTENNA_W = 1e-9
INTEGRATION = 3.125e-3
NOISE_AT = 1 / (2 * INTEGRATION)

# detector transient: a tenth of the power until STEP, then all of it
STEP = 10e-9
STOP = 20e-9
LOW_WINDOWS = [(4.5e-9, 5.5e-9), (6.5e-9, 7.5e-9), (8.5e-9, 9.5e-9)]
HIGH_WINDOWS = [(14.5e-9, 15.5e-9), (16.5e-9, 17.5e-9), (18.5e-9, 19.5e-9)]

# wake-up with no RF
WAKE_EDGE = 1e-6
WAKE_STOP = 2.5e-6
WAKE_FINAL = 0.3e-6

# video stage's DC sweep, a current drawn from DETP as the detector's pair draws it
CLIP_SWEEP = (-1.5e-3, 3e-3, 25e-6)

# model transient, CW from the start
MODEL_STEP = 0.05e-12
MODEL_STOP = 80e-9
MODEL_WINDOWS = [(58e-9, 60e-9), (68e-9, 70e-9), (78e-9, 80e-9)]

PIXEL = """\
.include {header}
.include {netlist}
.include {root}/circuits/pixel.sp
.include {root}/benches/fixture.sp

Vdd vdd 0 {{vdd}}
{pd_source}
Rpd pd_drive pd 200
Xiref iref_out iref_source
Xgain gain0 gain1 gain2 gain3 gain4 gain5 gain_setting code={{gain_code}}
Viref iref_out iref 0
Vrf src 0 dc 0 ac 1
Rsource src rfin 50
Xpix rfin vop von pd iref gain0 gain1 gain2 gain3 gain4 gain5 vdd 0 pixel
Cvop vop 0 1p
Cvon von 0 1p
"""

BLOCKS = """\
* model: small-signal runs of the pixel
{pixel}
* differential test current into the detector outputs, for the video gain
Ivideo xpix.xcore.detp xpix.xcore.detn dc 0 ac 0
* current drawn from DETP alone, for the video stage's large-signal transfer
Iclip xpix.xcore.detp 0 dc 0

* 140 GHz injection at the balun's input, open until the last run
Vinject inject 0 dc 0 ac 0
Rinject inject xpix.rfout 1e9

.control
set wr_singlescale
set wr_vecnames

op
let common = (v(vop) + v(von)) / 2
echo v_common = $&common

* LNA gain and its output noise into the balun, from a 290 K source
let tsim = @rsource[temp]
echo source_temp_c = $&tsim
alter rsource dtemp = 16.85 - tsim
ac lin 300 1g 300g
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let vsource = v(src)
wrdata model_lna_ac.txt vload iload vsource
noise v(xpix.rfout) vrf lin 300 1g 300g
setplot noise1
let output_noise = onoise_spectrum
wrdata model_lna_noise.txt output_noise

* whole-chain noise at the video output
noise v(vop, von) vrf dec 10 1 100meg
setplot noise3
let output_noise = onoise_spectrum
wrdata model_video_noise.txt output_noise

* video gain, from a current into the detector outputs
alter vrf acmag = 0
alter ivideo acmag = 1u
ac dec 20 10k 300meg
let vvideo_in = v(xpix.xcore.detn) - v(xpix.xcore.detp)
let vvideo_out = v(vop) - v(von)
wrdata model_video.txt vvideo_in vvideo_out
alter ivideo acmag = 0

* video transfer out to its clip both ways
dc iclip {clip_sweep}
let vvideo_in = v(xpix.xcore.detn) - v(xpix.xcore.detp)
let vvideo_out = v(vop) - v(von)
wrdata model_video_dc.txt vvideo_in vvideo_out

* power delivered into the balun a volt of injection
alter rinject = 50
alter vinject acmag = 1
ac lin 1 140g 140g
let per_watt = 0.5 * (re(v(xpix.rfout)) * re(i(l.xpix.xbal.lp)) + im(v(xpix.rfout)) * im(i(l.xpix.xbal.lp)))
echo per_volt_squared = $&per_watt
.endc
.end
"""

DETECTOR = """\
* model: detector transient at a tenth of the power, then all of it
{pixel}
Binject drive 0 v = ({low} + ({high} - {low}) * min(max((time - {step}) / 1n, 0), 1)) * sin(2 * 3.14159265358979 * {{carrier_tran}} * time) * min(time / 2n, 1)
Rinject drive xpix.rfout 50

* trapezoidal at 0.25 ps, KLU, and tight tolerances: the low level moves the detector by
* a fraction of a millivolt on a node near 1.4 V. KLU's operating point on the extracted core
* needs 1e15 ohm shunts at slow_cold.
.options method=trap klu rshunt=1e15 reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames
save v(xpix.xcore.detp) v(xpix.xcore.detn) v(xpix.rfout) l.xpix.xbal.lp#branch
tran 0.25p {stop} 0 0.25p
rusage tranpoints trantime
let vload = v(xpix.rfout)
let iload = i(l.xpix.xbal.lp)
let vdetector = v(xpix.xcore.detn) - v(xpix.xcore.detp)
wrdata model_detector.txt vload iload vdetector
.endc
.end
"""

WAKE = """\
* model: wake-up from power-down with no RF
{pixel}

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(pd) i(vdd) i(viref)
tran 2n {stop}
let pd = v(pd)
let i_supply = -i(vdd)
let i_ref = i(viref)
wrdata model_wake.txt pd i_supply i_ref
.endc
.end
"""

MODEL = """\
* model: the Verilog-A pixel, with and without the LNA noise in its detector
.param vdd={vdd}
.temp {temp}
.model pixel_model ustpixel {parameters}
.model pixel_noisy ustpixel {parameters} self_mix=1
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Viref iref 0 1

* -60 dBm available at 140 GHz from 50 ohm, CW from the start
Vrf src 0 dc 0 ac 1 sin(0 {amplitude} 140g)
Rsource src rfin 50
Nclean rfin vop von pd iref vdd 0 pixel_model
Cvop vop 0 1p
Cvon von 0 1p
Vrf_noisy src_noisy 0 dc 0 ac 1 sin(0 {amplitude} 140g)
Rsource_noisy src_noisy rfin_noisy 50
Nnoisy rfin_noisy vop_noisy von_noisy pd iref vdd 0 pixel_noisy
Cvop_noisy vop_noisy 0 1p
Cvon_noisy von_noisy 0 1p

.options method=trap

.control
set wr_singlescale
set wr_vecnames
op
let rest = v(vop) - v(von)
let rest_noisy = v(vop_noisy) - v(von_noisy)
echo rest_v = $&rest
echo rest_noisy_v = $&rest_noisy
* a one-point .noise leaves only its spectrum plot, which is then the current one
noise v(vop_noisy, von_noisy) vrf_noisy lin 1 {noise_at} {noise_at}
let whole_noise = onoise_spectrum
echo whole_noise = $&whole_noise
* The video-band noise is taken at the same operating point as the whole noise, because the LNA's
* noise power moves the video stage along its compression. A huge noise bandwidth removes the
* self-mixing term alone.
altermod pixel_noisy b_noise=1e30
noise v(vop_noisy, von_noisy) vrf_noisy lin 1 {noise_at} {noise_at}
let video_noise = onoise_spectrum
echo video_noise = $&video_noise
altermod pixel_noisy b_noise={b_noise}
save v(vop) v(von) v(vop_noisy) v(von_noisy)
tran {step} {stop} 0 {step}
rusage tranpoints trantime
let vout = v(vop) - v(von)
let vout_noisy = v(vop_noisy) - v(von_noisy)
wrdata model_tran.txt vout vout_noisy
.endc
.end
"""


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failed = [line for line in text.splitlines() if line.lower().startswith("error") or "aborted" in line or "too small" in line]
    if status != 0 or failed:
        raise measure.MeasureError(f"{name}: ngspice failed ({failed[0] if failed else status}), see {log.name}")
    return text


def echoed(log, name):
    values = [line.split("=", 1)[1] for line in log.splitlines() if line.startswith(f"{name} = ")]
    if len(values) != 1:
        raise measure.MeasureError(f"no single {name} in the log")
    return float(values[0])


def window_means(time, signal, windows):
    return [measure.window_mean(time, signal, start, stop, post.TRANSIENT_CARRIER) for start, stop in windows]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder.is_dir() and header and netlist):
        print("error: model: run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
        return 1
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    figures = {}

    # LNA, noise and video amplifier
    pixel = PIXEL.format(header=header, netlist=netlist, root=ROOT, pd_source="Vpd pd_drive 0 0")
    log = run_ngspice(folder, "model_blocks", BLOCKS.format(pixel=pixel, clip_sweep=" ".join(f"{value:.4e}" for value in CLIP_SWEEP)))
    post.source_temperature(folder / "model_blocks.log")
    ac = measure.read_columns(folder / "model_lna_ac.txt")
    frequency = np.real(measure.column(ac, "frequency"))
    gain = post.balun_gain(ac)
    gain_carrier = measure.interpolate(frequency, gain, CARRIER)
    peak, centres, qualities, fit_rms, fit_worst = model.fit_lna(frequency, gain)
    fit_carrier = model.resonator_gain(np.array([CARRIER]), peak, centres, qualities)[0]
    bandwidth = measure.noise_bandwidth(frequency, gain)
    noise = measure.read_columns(folder / "model_lna_noise.txt")
    conductance = np.real(measure.column(ac, "iload") / measure.column(ac, "vload"))
    noise_power = measure.noise_power(np.real(measure.column(noise, "frequency")), np.real(measure.column(noise, "output_noise")), conductance)

    video = measure.read_columns(folder / "model_video.txt")
    video_in, video_out = measure.column(video, "vvideo_in"), measure.column(video, "vvideo_out")
    video_gain = float(np.real(video_out[0] / video_in[0]))
    video_bandwidth = measure.bandwidth_3db(np.real(measure.column(video, "frequency")), video_out)
    sweep = measure.read_columns(folder / "model_video_dc.txt")
    video_limit, video_soft, clip_order, video_residue, video_floor = model.fit_video_law(
        *(np.real(measure.column(sweep, name)) for name in ("i-sweep", "vvideo_in", "vvideo_out")), video_gain)
    chain_noise = measure.read_columns(folder / "model_video_noise.txt")
    white, corner = model.white_and_flicker(np.real(measure.column(chain_noise, "frequency")),
                                            np.real(measure.column(chain_noise, "output_noise")), 1e5, 100.0)
    common = echoed(log, "v_common")
    per_volt_squared = echoed(log, "per_volt_squared")

    # detector, from the power that -60 dBm at the antenna delivers into the balun
    high_power = ANTENNA_W * gain_carrier
    high = math.sqrt(high_power / per_volt_squared)
    log = run_ngspice(folder, "model_detector", DETECTOR.format(
        pixel=pixel, low=f"{high / math.sqrt(10):.6e}", high=f"{high:.6e}", step=f"{STEP:.4e}", stop=f"{STOP:.4e}"))
    tran = measure.read_columns(folder / "model_detector.txt")
    time, vload, iload, detector = (np.real(measure.column(tran, name)) for name in ("time", "vload", "iload", "vdetector"))
    rest = float(detector[0])
    levels, samples = {}, {}
    for name, windows in (("low", LOW_WINDOWS), ("high", HIGH_WINDOWS)):
        samples[name] = [value - rest for value in window_means(time, detector, windows)]
        final, correction = model.settled(samples[name])
        delivered = measure.delivered_power(time, vload, iload, post.TRANSIENT_CARRIER, *windows[-1])
        levels[name] = (delivered, final)
        figures[f"det_{name}_settle_pct"] = 100 * correction / final if final else float("inf")
    (low_power, low_change), (high_power_seen, high_change) = levels["low"], levels["high"]
    responsivity_det, compression = model.square_law(low_power, low_change, high_power_seen, high_change)
    first, second, third = samples["high"]
    settle_ratio = (third - second) / (second - first) if second != first else 0.0
    tau_det = -2e-9 / math.log(settle_ratio) if 0 < settle_ratio < 1 else 3e-9
    transistor = gain_carrier * video_gain * high_change / high_power_seen

    # wake-up
    run_ngspice(folder, "model_wake", WAKE.format(
        pixel=PIXEL.format(header=header, netlist=netlist, root=ROOT,
                           pd_source=f"Vpd pd_drive 0 PWL(0 {vdd} {WAKE_EDGE:.4e} {vdd} {WAKE_EDGE + 100e-12:.6e} 0)"),
        stop=f"{WAKE_STOP:.4e}"))
    wake = measure.read_columns(folder / "model_wake.txt")
    wake_time, pd = np.real(measure.column(wake, "time")), np.real(measure.column(wake, "pd"))
    supply = np.real(measure.column(wake, "i_supply"))
    edge = measure.falling_edge(wake_time, pd, vdd / 2)
    settle, active = measure.settling_time(wake_time, supply, edge, WAKE_FINAL, relative=0.01)
    down = float(np.interp(edge - 10e-9, wake_time, supply))
    reference = float(np.mean(np.real(measure.column(wake, "i_ref"))[wake_time >= wake_time[-1] - WAKE_FINAL]))

    parameters = {
        "g_peak": peak, "r_det": responsivity_det, "c_det": compression, "tau_det": tau_det,
        "a_video": video_gain, "tau_video": 1 / (2 * math.pi * video_bandwidth), "v_common": common,
        "v_limit": video_limit, "v_soft": video_soft, "n_clip": clip_order,
        "s_white": white / video_gain ** 2, "f_corner": corner, "p_noise": noise_power, "b_noise": bandwidth,
        "tau_wake": max(settle, 1e-9) / math.log(100), "i_active": max(active - down, 0.0), "i_down": max(down, 0.0),
        "i_ref": max(reference, 0.0)}
    for index, name in enumerate(("one", "two", "three", "four")):
        parameters[f"f_{name}"], parameters[f"q_{name}"] = centres[index], qualities[index]

    # the model
    log = run_ngspice(folder, "model_run", MODEL.format(
        vdd=vdd, temp=temp, parameters=" ".join(f"{key}={value:.8e}" for key, value in parameters.items()),
        amplitude=f"{2 * math.sqrt(2 * SOURCE_OHMS * ANTENNA_W):.8e}", noise_at=f"{NOISE_AT:.6g}",
        step=f"{MODEL_STEP:.4e}", stop=f"{MODEL_STOP:.4e}", b_noise=f"{bandwidth:.8e}"))
    out = measure.read_columns(folder / "model_tran.txt")
    model_time = np.real(measure.column(out, "time"))
    responses = {}
    for name, rest_name in (("vout", "rest_v"), ("vout_noisy", "rest_noisy_v")):
        samples = [measure.window_mean(model_time, np.real(measure.column(out, name)), start, stop, CARRIER) - echoed(log, rest_name)
                   for start, stop in MODEL_WINDOWS]
        responses[name] = model.settled(samples)[0] / ANTENNA_W
    model_responsivity, noisy_responsivity = responses["vout"], responses["vout_noisy"]
    whole_noise, video_noise = echoed(log, "whole_noise"), echoed(log, "video_noise")
    # a kelvin at the antenna delivers k times the integral of G, which is k B_signal times
    # the gain at the carrier, where the responsivity is taken
    signal_bandwidth = np.trapezoid(gain, frequency) / gain_carrier
    # Under the LNA's noise the video stage can sit in its clip, where the model answers -60 dBm
    # with nothing and NETD has no bound. We print it as infinite rather than stop the bench.
    if noisy_responsivity > 0:
        netd, netd_rad, netd_nep = model.netd(whole_noise, video_noise, noisy_responsivity, signal_bandwidth, INTEGRATION)
    else:
        netd = netd_rad = netd_nep = math.inf
    system_temperature = noise_power / (model.BOLTZMANN * np.trapezoid(gain, frequency))

    figures.update({
        "resp_error_pct": 100 * abs(model_responsivity - transistor) / transistor,
        "resp_model_mvw": model_responsivity / 1e6, "resp_transistor_mvw": transistor / 1e6,
        "netd_k": netd, "netd_rad_k": netd_rad, "netd_nep_k": netd_nep,
        "netd_ideal_rad_k": model.radiometer_equation(system_temperature, bandwidth, INTEGRATION),
        "tsys_k": system_temperature, "nep_model_fw": whole_noise / noisy_responsivity * 1e15 if noisy_responsivity > 0 else math.inf,
        "resp_noisy_mvw": noisy_responsivity / 1e6,
        "self_mix_rise_mv": 1e3 * (echoed(log, "rest_noisy_v") - echoed(log, "rest_v")),
        "self_mix_linear_mv": 1e3 * video_gain * responsivity_det * noise_power / (1 + compression * noise_power),
        "self_mix_resp_db": 20 * math.log10(noisy_responsivity / model_responsivity) if noisy_responsivity > 0 else -math.inf,
        "gain_db": 10 * math.log10(gain_carrier), "gain_fit_db": 10 * math.log10(fit_carrier),
        "gain_peak_fit_db": 10 * math.log10(peak), "lna_fit_rms_db": fit_rms, "lna_fit_worst_db": fit_worst,
        "noise_bw_ghz": bandwidth / 1e9, "signal_bw_ghz": signal_bandwidth / 1e9, "noise_pdel_nw": noise_power * 1e9,
        "rdet_vw": responsivity_det, "cdet_per_uw": compression * 1e-6, "tau_det_ns": tau_det * 1e9,
        "video_gain": video_gain, "video_bw_mhz": video_bandwidth / 1e6,
        "video_limit_v": video_limit, "video_soft_v": video_soft, "video_clip_order": clip_order,
        "video_fit_residue_mv": 1e3 * video_residue, "video_floor_v": video_floor,
        "white_nv": math.sqrt(white) * 1e9, "corner_hz": corner,
        "tau_wake_ns": parameters["tau_wake"] * 1e9, "i_active_ma": parameters["i_active"] * 1e3})
    for index, name in enumerate(("one", "two", "three", "four")):
        figures[f"f_{name}_ghz"] = centres[index] / 1e9
        figures[f"q_{name}"] = qualities[index]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: model: {error}")
        sys.exit(1)
