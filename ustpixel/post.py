"""Post-processing of the benches' ngspice data into the figures that sign-off judges."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from ustpixel import calibration, measure, model

SOURCE_OHMS = 50.0
CARRIER = 140e9
# the pre-warped carrier of the 140 GHz transients (benches/fixture.sp), for whole-period means
TRANSIENT_CARRIER = 139.43985e9
TRANSIENT_STEP = calibration.TRANSIENT_STEP


def balun_gain(ac):
    """Transducer gain into the balun primary from a .ac run's vload, iload and vsource."""
    return measure.transducer_gain(measure.column(ac, "vload"), measure.column(ac, "iload"),
                                   measure.column(ac, "vsource"), SOURCE_OHMS)


def carrier_gain(path):
    """The balun gain of a one-point .ac run at the carrier."""
    gain = balun_gain(measure.read_columns(path))
    if gain.size != 1 or not gain[0] > 0:
        raise measure.MeasureError(f"{path.name}: no single positive gain point")
    return float(gain[0])


def lna(folder):
    ac = measure.read_columns(folder / "lna_ac.txt")
    frequency = np.real(measure.column(ac, "frequency"))
    gain = balun_gain(ac)
    vin, vsource = measure.column(ac, "vin"), measure.column(ac, "vsource")
    impedance = SOURCE_OHMS * vin / (vsource - vin)
    reflection = np.maximum(np.abs((impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS)), 1e-12)

    figures = {"gain_db": 10 * np.log10(measure.interpolate(frequency, gain, CARRIER))}
    for edge in (133e9, 147e9):
        figures[f"gain_{edge / 1e9:.0f}_db"] = 10 * np.log10(measure.interpolate(frequency, gain, edge))
    top, top_frequency = measure.peak(frequency, gain)
    figures["gain_peak_db"] = 10 * np.log10(top)
    figures["gain_peak_ghz"] = top_frequency / 1e9
    figures["noise_bw_ghz"] = measure.noise_bandwidth(frequency, gain) / 1e9
    figures["s11_db"] = 20 * np.log10(measure.interpolate(frequency, reflection, CARRIER))

    sp = measure.read_columns(folder / "lna_sp.txt")
    mu = measure.edwards_sinsky_mu(*(measure.column(sp, name) for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2")))
    frequency = np.real(measure.column(sp, "frequency"))
    figures["mu_min"], at = measure.least(frequency, mu)
    figures["mu_min_freq_ghz"] = at / 1e9

    band = frequency >= BAND_START
    figures["mu_band_min"], at = measure.least(frequency[band], mu[band])
    figures["mu_band_freq_ghz"] = at / 1e9

    top = measure.read_columns(folder / "lna_sp_top.txt")
    mu = measure.edwards_sinsky_mu(*(measure.column(top, name) for name in ("S_3_3", "S_3_4", "S_4_3", "S_4_4")))
    frequency = np.real(measure.column(top, "frequency"))
    figures["mu_top_min"], at = measure.least(frequency, mu)
    figures["mu_top_band_min"], at = measure.least(frequency[frequency >= BAND_START], mu[frequency >= BAND_START])

    figures["source_temp_c"] = source_temperature(folder / "run.log")
    noise = measure.read_columns(folder / "lna_noise.txt")
    noise_frequency = np.real(measure.column(noise, "frequency"))
    input_noise = measure.interpolate(noise_frequency, np.real(measure.column(noise, "input_noise")), CARRIER)
    figures["nf_db"] = measure.noise_figure_db(input_noise, SOURCE_OHMS)
    conductance = np.real(measure.column(ac, "iload") / measure.column(ac, "vload"))
    output_noise = np.real(measure.column(noise, "output_noise"))
    if not np.allclose(noise_frequency, np.real(measure.column(ac, "frequency"))):
        raise measure.MeasureError("lna: the noise and ac sweeps differ")
    figures["noise_pdel_nw"] = measure.noise_power(noise_frequency, output_noise, conductance) * 1e9
    return figures


BAND_START = 10e9
SOURCE_TEMP = re.compile(r"^source_temp_c = (\S+)\s*$", re.M)


def source_temperature(log, bench="lna"):
    """The source resistor's temperature as the bench read it before the .noise run."""
    value = logged_value(log, SOURCE_TEMP, bench, "source temperature")
    if not -40 <= value <= 125:
        raise measure.MeasureError(f"{bench}: source temperature read as {value} C, so no analysis ran before it")
    return value


def logged_value(log, pattern, bench, what):
    found = pattern.findall(log.read_text()) if log.exists() else []
    if len(found) != 1:
        raise measure.MeasureError(f"{bench}: the log gives no single {what}")
    try:
        return float(found[0])
    except ValueError as error:
        raise measure.MeasureError(f"{bench}: {what} unparsed ({error})") from error


# three windows 2 ns apart on the detector's exponential approach, for its final value
RESP_WINDOWS = [(8.5e-9, 9.5e-9), (10.5e-9, 11.5e-9), (12.5e-9, 13.5e-9)]
RESISTOR_NOISE = re.compile(r"^onoise_(\S+\.nr\w*) = (\S+)\s*$", re.M)
NMOS_NOISE = re.compile(r"^onoise_n\.(\S+)\.(\w+)\.nsg13_hv_nmos = (\S+)\s*$", re.M)
# the detector cascodes run from DETP or DETN to a pair's joined collectors, which the
# extracted core names after the detector instance
CASCODE_OUTPUTS = {"detp", "detn"}
CASCODE_SOURCES = {"colp", "coln", "xdet_colp", "xdet_coln"}
CASCODE_PARENTS = {"xdet", "xcore"}


def first_video_gain(path, bench):
    """The video gain at the first point of a sweep from a current into the detector outputs,
    and the sweep itself."""
    video = measure.read_columns(path)
    video_in, video_out = measure.column(video, "vvideo_in"), measure.column(video, "vvideo_out")
    if abs(video_in[0]) == 0:
        raise measure.MeasureError(f"{bench}: the video gain run starts at zero")
    return float(np.real(video_out[0] / video_in[0])), video


def detector_step(path):
    """Power delivered to the balun in the last window, and the detector's settled change from
    its first sample with what the extrapolation added, from a transient that drives from rest."""
    tran = measure.read_columns(path)
    time = measure.column(tran, "time")
    delivered = measure.delivered_power(time, measure.column(tran, "vload"), measure.column(tran, "iload"),
                                        TRANSIENT_CARRIER, *RESP_WINDOWS[-1])
    change, correction = settled_change(time, measure.column(tran, "vdetector"), RESP_WINDOWS)
    return delivered, change, correction


def resp(folder):
    gain = carrier_gain(folder / "resp_ac.txt")

    video_gain, video = first_video_gain(folder / "resp_video.txt", "resp")
    video_bandwidth = measure.bandwidth_3db(np.real(measure.column(video, "frequency")), measure.column(video, "vvideo_out"))

    delivered, change, correction = detector_step(folder / "resp_tran.txt")
    if not delivered > 0:
        raise measure.MeasureError("resp: no power delivered to the balun")
    detector = video_gain * change / delivered
    responsivity = gain * detector

    noise = measure.read_columns(folder / "resp_noise.txt")
    output_noise = float(np.real(measure.column(noise, "output_noise"))[0])
    figures = {"gain_db": 10 * np.log10(gain), "pdel_nw": delivered * 1e9, "ddet_mv": change * 1e3,
               "video_gain": video_gain, "video_bw_mhz": video_bandwidth / 1e6, "dv_mv": video_gain * change * 1e3,
               "rdv_kvw": detector / 1e3, "responsivity_mvw": responsivity / 1e6, "vn100_nv": output_noise * 1e9,
               "nep_fw": output_noise / responsivity * 1e15 if responsivity > 0 else float("inf"),
               "settle_correction_pct": 100 * correction / change if change else float("inf")}

    log = folder / "run.log"
    shares = RESISTOR_NOISE.findall(log.read_text()) if log.exists() else []
    if not shares:
        raise measure.MeasureError("resp: the log lists no resistor's noise at 100 Hz")
    for name, value in dict(shares).items():
        figures["vn100_" + re.sub(r"\W", "_", name) + "_nv"] = float(value) * 1e9
    figures["vn100_cascode_nv"] = cascode_noise(folder / "cells.spice", log.read_text()) * 1e9
    return figures


def cascode_devices(netlist):
    """Instance names of the detector cascodes in a netlist, lower case as ngspice prints them.

    Extraction may swap a MOS device's drain and source, so either order is taken."""
    names = set()
    for line in netlist.lower().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("x") or words[5] != "sg13_hv_nmos":
            continue
        ends = {words[1], words[3]}
        if ends & CASCODE_OUTPUTS and ends & CASCODE_SOURCES:
            names.add(words[0])
    return names


def cascode_noise(netlist, log):
    """Root-sum-square of the two detector cascodes' shares of the output noise."""
    if not netlist.exists():
        raise measure.MeasureError(f"resp: no netlist {netlist.name} beside the run")
    names = cascode_devices(netlist.read_text())
    shares = [float(value) for path, name, value in NMOS_NOISE.findall(log)
              if name in names and path.split(".")[-1] in CASCODE_PARENTS]
    if len(names) != 2 or len(shares) != 2:
        raise measure.MeasureError(f"resp: {len(names)} detector cascodes in the netlist and {len(shares)} in the noise listing, not two")
    return float(np.hypot(*shares))


SQLAW_LOW = [(4.5e-9, 5.5e-9), (6.5e-9, 7.5e-9), (8.5e-9, 9.5e-9)]
SQLAW_HIGH = [(14.5e-9, 15.5e-9), (16.5e-9, 17.5e-9), (18.5e-9, 19.5e-9)]
VIDEO_LINEAR = 0.45


def settled_change(time, detector, windows):
    """The detector's final change from its first sample, extrapolated from three windows.

    Returns (change, correction), the correction being what the extrapolation added."""
    rest = float(np.real(detector[0]))
    samples = [measure.window_mean(time, np.real(detector), start, stop, TRANSIENT_CARRIER) - rest for start, stop in windows]
    return model.settled(samples)


def sqlaw(folder):
    """Detector responsivity at the test power against a tenth of it, as a compression in dB."""
    tran = measure.read_columns(folder / "sqlaw_tran.txt")
    time, vload, iload = (measure.column(tran, name) for name in ("time", "vload", "iload"))
    detector = measure.column(tran, "vdetector")
    levels = {}
    for name, windows in (("low", SQLAW_LOW), ("high", SQLAW_HIGH)):
        delivered = measure.delivered_power(time, vload, iload, TRANSIENT_CARRIER, *windows[-1])
        change = settled_change(time, detector, windows)[0]
        if not (delivered > 0 and change > 0):
            raise measure.MeasureError(f"sqlaw: no detector response at the {name} level")
        levels[name] = (delivered, change)
    (low_power, low_change), (high_power, high_change) = levels["low"], levels["high"]
    compression = 10 * np.log10((low_change / low_power) / (high_change / high_power))
    return {"test_pdel_nw": high_power * 1e9, "ddet_high_mv": high_change * 1e3,
            "rdet_low_vw": low_change / low_power, "rdet_high_vw": high_change / high_power,
            "compression_db": compression, "video_swing_share": high_change / VIDEO_LINEAR}


CALIB_NOISE = re.compile(r"^calib_noise_(\d+)\.txt$")
TABLE_CODE = re.compile(r"^table_code = (\S+)\s*$", re.M)
FLOOR_CODE = re.compile(r"^floor_code = (\S+)\s*$", re.M)


def logged_code(log, pattern, bench, what):
    """A gain code that a deck printed from its fixture, as a whole number of the code range."""
    code = logged_value(log, pattern, bench, what)
    if not np.isfinite(code):
        raise measure.MeasureError(f"{bench}: {what} {code:g} is not a number")
    # the code node is a solved voltage, so it may sit a hair off its integer
    if not abs(code - round(code)) <= 1e-3:
        raise measure.MeasureError(f"{bench}: {what} {code:g} is not a whole number")
    if not 0 <= round(code) <= calibration.TOP_CODE:
        raise measure.MeasureError(f"{bench}: {what} {code:g} is outside 0 to {calibration.TOP_CODE}")
    return int(round(code))


def calib(folder):
    """The calibration rule at this corner: the code it picks, the rise there and one code up,
    the table's code, and the LNA's largest gain step between neighbouring codes from the floor
    code up, or from the code picked where that is lower."""
    table = float(logged_code(folder / "run.log", TABLE_CODE, "calib", "table code"))
    floor = logged_code(folder / "run.log", FLOOR_CODE, "calib", "floor code")

    powers, gains = {}, {}
    for path in sorted(folder.iterdir()):
        match = CALIB_NOISE.match(path.name)
        if not match:
            continue
        code = int(match.group(1))
        data = measure.read_columns(path)
        frequency = np.real(measure.column(data, "frequency"))
        vload, iload = measure.column(data, "vload"), measure.column(data, "iload")
        conductance = np.real(measure.column(data, "conductance"))
        powers[code] = measure.noise_power(frequency, np.real(measure.column(data, "output_noise")), conductance)
        gain = measure.transducer_gain(vload, iload, measure.column(data, "vsource"), SOURCE_OHMS)
        gains[code] = 10 * np.log10(measure.interpolate(frequency, gain, CARRIER))

    video_gain = first_video_gain(folder / "calib_video.txt", "calib")[0]
    delivered, change = detector_step(folder / "calib_tran.txt")[:2]
    if not (delivered > 0 and change > 0):
        raise measure.MeasureError("calib: no detector response to the test power")
    responsivity = video_gain * change / delivered

    code = calibration.pick(powers, responsivity)
    rise = calibration.rises(powers, responsivity)
    figures = {"code_rule": code, "code_table": table, "table_error": code - table,
               "rdv_kvw": responsivity / 1e3, "rise_mv": rise[code] * 1e3}
    if code < calibration.TOP_CODE:
        figures["rise_above_mv"] = rise[code + 1] * 1e3
    figures["noise_pdel_nw"] = powers[code] * 1e9
    figures["gain_db"] = gains[code]
    start = min(floor, code)
    missing = [str(step) for step in range(start, calibration.TOP_CODE + 1) if step not in gains]
    if missing:
        raise measure.MeasureError(f"calib: no gain at code {', '.join(missing)}")
    if start >= calibration.TOP_CODE:
        raise measure.MeasureError(f"calib: no gain step above code {start}")
    steps = [abs(gains[step] - gains[step - 1]) for step in range(start + 1, calibration.TOP_CODE + 1)]
    figures["gain_step_max_db"] = max(steps)
    figures["code_floor"] = floor
    figures["gain_floor_db"] = gains[floor]
    figures["gain_step_from_code"] = start
    figures["gain_top_db"] = gains[calibration.TOP_CODE]
    figures["gain_step_from_db"] = gains[start]
    return figures


# Segments of the headroom transient: signal from rest, signal on the stand-in, stand-in alone.
# Each is 10 ns, with sqlaw's windows. At 6 ns, windows from 2 ns in read slow_hot's 1.5 mV
# step 20% high on the stand-in, more than the row allows, because a slower mode of the
# detector was still settling from the segment before.
HEADROOM_SEGMENT = 10e-9
HEADROOM_WINDOWS = [(4.5e-9, 5.5e-9), (6.5e-9, 7.5e-9), (8.5e-9, 9.5e-9)]
HEADROOM_STATES = ("rest", "signal", "both", "standin")
# the deck's own extrapolation must land on ours, to well under a millivolt at the video output
HEADROOM_FORCE_TOLERANCE = 50e-6
STANDIN_TRAN = re.compile(r"^standin_tran_hz = (\S+)\s*$", re.M)


def headroom(folder):
    """VOP - VON response to the signal on the noise stand-in against the same from rest, in dB."""
    figures = {"source_temp_c": source_temperature(folder / "run.log", "headroom")}
    ac = measure.read_columns(folder / "headroom_ac.txt")
    noise = measure.read_columns(folder / "headroom_noise.txt")
    frequency = np.real(measure.column(noise, "frequency"))
    if frequency.shape != np.real(measure.column(ac, "frequency")).shape or not np.allclose(frequency, np.real(measure.column(ac, "frequency"))):
        raise measure.MeasureError("headroom: the noise and ac sweeps differ")
    conductance = np.real(measure.column(ac, "iload") / measure.column(ac, "vload"))
    noise_power = measure.noise_power(frequency, np.real(measure.column(noise, "output_noise")), conductance)
    figures["noise_pdel_nw"] = noise_power * 1e9

    standin_carrier = logged_value(folder / "run.log", STANDIN_TRAN, "headroom", "stand-in carrier")
    video = measure.read_columns(folder / "headroom_video.txt")
    forced = {name: np.real(measure.column(video, name)) for name in ("detp", "detn", "vout")}
    if any(values.size != len(HEADROOM_STATES) for values in forced.values()):
        raise measure.MeasureError(f"headroom: the video sweep holds no {len(HEADROOM_STATES)} states")

    tran = measure.read_columns(folder / "headroom_tran.txt")
    time, vload, iload = (measure.column(tran, name) for name in ("time", "vload", "iload"))

    def power(carrier, segment):
        start = segment * HEADROOM_SEGMENT
        return measure.tone_power(time, vload, iload, carrier, start + HEADROOM_WINDOWS[0][0], start + HEADROOM_WINDOWS[-1][1])

    figures["signal_pdel_nw"] = power(TRANSIENT_CARRIER, 0) * 1e9
    figures["signal_with_pdel_nw"] = power(TRANSIENT_CARRIER, 1) * 1e9
    figures["standin_pdel_nw"] = power(standin_carrier, 2) * 1e9
    if not (figures["signal_pdel_nw"] > 0 and figures["standin_pdel_nw"] > 0):
        raise measure.MeasureError("headroom: no signal or stand-in power delivered to the balun")

    # the final detector outputs of each state, the rest state being the operating point
    finals = {}
    for name in ("detp", "detn", "colp", "coln"):
        trace = np.real(measure.column(tran, name))
        finals[name] = [float(trace[0])]
        for segment in range(3):
            shift = segment * HEADROOM_SEGMENT
            means = [measure.window_mean(time, trace, start + shift, stop + shift, TRANSIENT_CARRIER) for start, stop in HEADROOM_WINDOWS]
            finals[name].append(model.settled(means)[0])

    for name in ("detp", "detn"):
        worst = float(np.max(np.abs(forced[name] - finals[name])))
        if worst > HEADROOM_FORCE_TOLERANCE:
            raise measure.MeasureError(f"headroom: {name} forced {worst * 1e3:.3f} mV off its settled value")

    vout = dict(zip(HEADROOM_STATES, forced["vout"]))
    difference = dict(zip(HEADROOM_STATES, np.array(finals["detn"]) - np.array(finals["detp"])))
    rest_change = vout["signal"] - vout["rest"]
    with_change = vout["both"] - vout["standin"]
    if not rest_change > 0:
        raise measure.MeasureError("headroom: VOP - VON does not rise with the signal from rest")
    figures["dv_rest_mv"] = rest_change * 1e3
    figures["dv_with_mv"] = with_change * 1e3
    figures["ddet_rest_mv"] = (difference["signal"] - difference["rest"]) * 1e3
    figures["ddet_with_mv"] = (difference["both"] - difference["standin"]) * 1e3
    figures["video_in_high_mv"] = difference["both"] * 1e3
    # a stand-in that takes the whole response away is a saturated chain, not a missing figure
    figures["headroom_db"] = abs(10 * np.log10(with_change / rest_change)) if with_change > 0 else float("inf")

    # largest detected power: the pairs' collectors against their emitter return, and the
    # cascodes above them
    last = HEADROOM_SEGMENT + HEADROOM_WINDOWS[-1][0], HEADROOM_SEGMENT + HEADROOM_WINDOWS[-1][1]
    emitter = measure.window_mean(time, np.real(measure.column(tran, "vssdet")), *last, TRANSIENT_CARRIER)
    both = HEADROOM_STATES.index("both")
    figures["det_vce_min_v"] = min(finals["colp"][both], finals["coln"][both]) - emitter
    figures["casc_vds_min_v"] = min(finals["detp"][both] - finals["colp"][both], finals["detn"][both] - finals["coln"][both])
    return figures


# before the drive, and three windows on the video output's approach, 5 ns apart so that the
# 16 ns pole's ratio stays under model.settled's 0.8
CHAIN_BEFORE = (1e-9, 4e-9)
CHAIN_WINDOWS = [(15e-9, 16e-9), (20e-9, 21e-9), (25e-9, 26e-9)]


def chain(folder):
    """Change of VOP - VON for the -60 dBm step, its final value extrapolated from three windows."""
    tran = measure.read_columns(folder / "chain_tran.txt")
    time, vout = measure.column(tran, "time"), np.real(measure.column(tran, "vout"))
    before = measure.window_mean(time, vout, *CHAIN_BEFORE, TRANSIENT_CARRIER)
    samples = [measure.window_mean(time, vout, start, stop, TRANSIENT_CARRIER) - before for start, stop in CHAIN_WINDOWS]
    change, correction = model.settled(samples)
    return {"dv_mv": change * 1e3, "dv_last_window_mv": samples[-1] * 1e3,
            "settle_correction_pct": 100 * correction / change if change else float("inf")}


# The strike lands at 20 ps, so the early window holds the kick's own response and the late
# one lies 2.4 ns further on, where a decay time of 0.39 ns leaves 2e-3 of it
KICK_EARLY = (0.1e-9, 0.6e-9)
KICK_LATE = (2.5e-9, 3e-9)
KICK_SPACING = sum(KICK_LATE) / 2 - sum(KICK_EARLY) / 2
# The CB bases are RF grounds, so their early ringing is a few uV, while the bias network's
# slow swing through them reaches tens of uV at slow_cold. A cubic over the whole window leaves
# enough of it to read 3.5e-3 at CB1, so the RF nodes are read 0.1 ns at a time, which keeps
# every tone from 20 GHz up.
KICK_RF_PIECE = 0.1e-9
KICK_RF_NODES = ("rfout", "cb1", "cb2", "cb3", "cb4", "c2")
KICK_SETTLING_NODES = ("vcas", "vloc2", "vdd")
KICK_ROLES = ("table", "top", "floor")


def kick_code(log, role):
    """One of the codes that the kick deck printed."""
    return logged_code(log, re.compile(rf"^{role}_code = (\S+)\s*$", re.M), "kick", f"{role} code")


def kick_ringing(path):
    """One code's kick: the late over early ringing at each RF node, and at each slowly
    settling node the same ratio, its late window's second half over its first, and the
    settling index that is under 1 when either ratio is within its bound."""
    tran = measure.read_columns(path)
    time = measure.column(tran, "time")
    figures = {}
    for node in KICK_RF_NODES:
        figures[f"{node}_ratio"] = measure.ringing_ratio(time, measure.column(tran, node), KICK_EARLY, KICK_LATE, KICK_RF_PIECE)
    for node in KICK_SETTLING_NODES:
        early, late, first, second = measure.settling_swings(time, measure.column(tran, node), KICK_EARLY, KICK_LATE)
        index = measure.settling_index(early, late, first, second)
        figures[f"{node}_late_ratio"] = late / early
        if first > 0:
            figures[f"{node}_half_ratio"] = second / first
        figures[f"{node}_index"] = index
    return figures


def kick(folder):
    """Ringing after the kick at the table code, the top code and the floor code, and the
    worst of each figure over the three."""
    codes = {role: kick_code(folder / "run.log", role) for role in KICK_ROLES}
    if codes["top"] != calibration.TOP_CODE:
        raise measure.MeasureError(f"kick: top code {codes['top']}, not {calibration.TOP_CODE}")

    figures, ringing, settling = {}, {}, {}
    for role, code in codes.items():
        per_code = kick_ringing(folder / f"kick_code{code}.txt")
        figures.update({f"{role}_{name}": value for name, value in per_code.items()})
        ringing[role] = measure.largest({node: per_code[f"{node}_ratio"] for node in KICK_RF_NODES})[1]
        settling[role] = measure.largest({node: per_code[f"{node}_index"] for node in KICK_SETTLING_NODES})[1]
        figures[f"{role}_ring_ratio_max"] = ringing[role]
        figures[f"{role}_settle_index_max"] = settling[role]

    worst = measure.largest(ringing)[1]
    figures["ring_ratio_max"] = worst
    if worst < 1:
        figures["ring_decay_ns"] = measure.decay_time(worst, KICK_SPACING) * 1e9
    elif worst > 1:
        figures["ring_growth_ns"] = measure.decay_time(1 / worst, KICK_SPACING) * 1e9
    figures["settle_index_max"] = measure.largest(settling)[1]
    return figures


LOOPSTEP_EDGE = 2e-6
LOOPSTEP_FINAL_WINDOW = 0.3e-6


def loop_response(path):
    """Each stage-current loop's overshoot and 5% settling after the step on its line."""
    data = measure.read_columns(path)
    time = measure.column(data, "time")
    figures = {}
    for stage in (1, 2, 3, 4):
        current = measure.column(data, f"i_stage{stage}")
        overshoot, settle = measure.step_response(time, current, LOOPSTEP_EDGE, LOOPSTEP_FINAL_WINDOW)
        figures[f"overshoot_pct{stage}"] = overshoot * 100
        figures[f"settle_ns{stage}"] = settle * 1e9
    figures["overshoot_pct"] = max(figures[f"overshoot_pct{stage}"] for stage in (1, 2, 3, 4))
    return figures


def loopstep(folder):
    """The loops at the corner's own code, and at the floor code, where the lines carry the
    least current; overshoot_pct is the larger of the two."""
    figures = loop_response(folder / "loopstep_0.txt")
    floor = loop_response(folder / "loopstep_1.txt")
    for stage in (1, 2, 3, 4):
        figures[f"overshoot_floor_pct{stage}"] = floor[f"overshoot_pct{stage}"]
        figures[f"settle_floor_ns{stage}"] = floor[f"settle_ns{stage}"]
    figures["overshoot_code_pct"] = figures["overshoot_pct"]
    figures["overshoot_floor_pct"] = floor["overshoot_pct"]
    figures["overshoot_pct"] = max(figures["overshoot_pct"], floor["overshoot_pct"])
    return figures


LNATRAN_AMPLITUDE = 63.2456e-6
LNATRAN_WINDOW = (1.2e-9, 2e-9)


def lnatran(folder):
    small_signal = carrier_gain(folder / "lnatran_ac.txt")
    tran = measure.read_columns(folder / "lnatran_tran.txt")
    delivered = measure.delivered_power(measure.column(tran, "time"), measure.column(tran, "vload"),
                                        measure.column(tran, "iload"), TRANSIENT_CARRIER, *LNATRAN_WINDOW)
    if not delivered > 0:
        raise measure.MeasureError("lnatran: no power delivered in the transient")
    available = LNATRAN_AMPLITUDE ** 2 / (8 * SOURCE_OHMS)
    ac_db = 10 * np.log10(small_signal)
    tran_db = 10 * np.log10(delivered / available)
    return {"gain_ac_db": ac_db, "gain_tran_db": tran_db, "gain_error_db": abs(tran_db - ac_db)}


FINAL_WINDOW = 0.3e-6
CURRENT_BAND = 0.01
VCAS_BAND = 0.01
OUTPUT_BAND = 1e-3


def settling(path):
    """Each branch's settling after the PD falling edge, and the slowest of them."""
    data = measure.read_columns(path)
    time, pd = measure.column(data, "time"), measure.column(data, "pd")
    edge = measure.falling_edge(time, pd, (np.max(pd) + np.min(pd)) / 2)
    figures = {}
    currents = [name for name in data if name.startswith("i_")]
    if not currents:
        raise measure.MeasureError(f"{path.name}: no branch currents in the data")
    for name in currents:
        figures[f"t_{name[2:]}_ns"] = measure.settling_time(time, data[name], edge, FINAL_WINDOW, relative=CURRENT_BAND)[0] * 1e9
    figures["t_vcas_ns"] = measure.settling_time(time, measure.column(data, "v_vcas"), edge, FINAL_WINDOW, relative=VCAS_BAND)[0] * 1e9
    figures["t_out_ns"] = measure.settling_time(time, measure.column(data, "v_out"), edge, FINAL_WINDOW, band=OUTPUT_BAND)[0] * 1e9
    figures["wakeup_ns"] = max(figures.values())
    return figures


def both_codes(folder, stem):
    """Settling at the corner's own code, and at the floor code, whose slower lines the wake-up
    must also meet; wakeup_ns is the slower of the two."""
    figures = settling(folder / f"{stem}_0.txt")
    floor = settling(folder / f"{stem}_1.txt")
    figures["wakeup_code_ns"] = figures["wakeup_ns"]
    figures["wakeup_lowest_ns"] = floor["wakeup_ns"]
    figures["wakeup_ns"] = max(figures["wakeup_ns"], floor["wakeup_ns"])
    return figures


def wake(folder):
    return both_codes(folder, "wake_settle")


def core_wake(folder):
    return both_codes(folder, "core_wake_settle")



BENCHES = {"calib": calib, "chain": chain, "core_wake": core_wake, "headroom": headroom, "kick": kick, "lna": lna, "loopstep": loopstep, "lnatran": lnatran, "resp": resp, "sqlaw": sqlaw, "wake": wake}


def run(benches, argv=None, description=__doc__):
    """Print one bench's figures as 'name = value'; 1 when its data can't give them."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        figures = benches[args.bench](Path(args.folder))
    except (measure.MeasureError, OSError) as error:
        print(f"error: {args.bench} post-processing: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return run(BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
