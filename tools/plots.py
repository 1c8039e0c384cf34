#!/usr/bin/env python3
"""Datasheet plots from the runs of records/plots.mk: python3 tools/plots.py PLOT FOLDER ..."""
import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ustpixel import calibration, measure, post, records  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_hot_low_rc", "slow_cold", "fast_cold")
COLOURS = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_hot_low_rc": "tab:orange", "slow_cold": "tab:green",
           "fast_cold": "tab:purple"}
SIZE = (6.0, 4.0)
DPI = 100
GAIN_MATCH_DB = 0.01
NOISE_MATCH = 0.01
CODES = range(calibration.TOP_CODE + 1)
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ustpixel.limits.toml"


# run folders

def bench_runs(folder, bench):
    """{corner: run folder} of one bench in a `signoff sim` output folder."""
    runs = {}
    for path in sorted((Path(folder) / "spec" / bench).glob("*")):
        if path.is_dir():
            corner = run_corner(path)
            if corner in runs:
                raise measure.MeasureError(f"two runs of {bench} at {corner} under {folder}")
            runs[corner] = path
    if not runs:
        raise measure.MeasureError(f"no runs of {bench} under {folder}")
    return runs


def single_run(folder, bench):
    runs = [path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir()]
    if len(runs) != 1:
        raise measure.MeasureError(f"expected one run of {bench} under {folder}, found {len(runs)}")
    return runs[0]


def run_corner(run):
    """The corner of a run folder, named CORNER or CORNER_PARAMETER_VALUE by signoff."""
    name = Path(run).name
    found = [corner for corner in CORNERS if name == corner or name.startswith(corner + "_")]
    if not found:
        raise measure.MeasureError(f"{run}: the folder names none of the corners {', '.join(CORNERS)}")
    return max(found, key=len)


def cell_sources(run):
    """{cell: 'extracted' or 'schematic'} from the header lines that signoff writes over each
    cell's netlist in cells.spice."""
    try:
        text = (Path(run) / "cells.spice").read_text()
    except OSError as error:
        raise measure.MeasureError(f"{run}: no cells.spice to tell the cells' source") from error
    # signoff heads each cell once; a netlist of the project's own may repeat the name below
    sources = {}
    for name, extracted in re.findall(r"^\* (core|lna|balun)(, extracted)?\b.*$", text, re.M):
        sources.setdefault(name, "extracted" if extracted else "schematic")
    if "core" not in sources:
        raise measure.MeasureError(f"{run}: cells.spice holds no core")
    return sources


def one_source(runs):
    """The cells' sources, which must be the same in every run of a plot."""
    found = {tuple(sorted(cell_sources(run).items())) for run in runs}
    if len(found) != 1:
        raise measure.MeasureError(f"the runs differ in their cells' sources: {sorted(found)}")
    return dict(found.pop())


def source_words(sources):
    extracted = [cell for cell, source in sources.items() if source == "extracted"]
    schematic = [cell for cell, source in sources.items() if source == "schematic"]
    words = []
    if extracted:
        words.append(" and ".join(extracted) + " extracted from the layout")
    if schematic:
        words.append(" and ".join(schematic) + " from the schematic")
    return ", ".join(words)


def all_corners(runs, what):
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise measure.MeasureError(f"{what}: no run at {', '.join(missing)}")


def spec_minimum(name):
    try:
        rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise measure.MeasureError(f"{LIMITS}: {error}") from None
    found = [row["min"] for row in rows if row.get("name") == name and "min" in row]
    if len(found) != 1:
        raise measure.MeasureError(f"{LIMITS}: no single minimum for {name}")
    return found[0]


def figure_value(run, name):
    figures = records.printed_figures(run / "run.log", run / "post.log")
    value = figures.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise measure.MeasureError(f"{run}: no figure {name} (read {value!r})")
    return value


# figures

def gain_curve(folder):
    ac = measure.read_columns(Path(folder) / "lna_ac.txt")
    frequency = np.real(measure.column(ac, "frequency"))
    gain = post.balun_gain(ac)
    if np.any(gain <= 0):
        raise measure.MeasureError(f"{folder}: gain not positive over the sweep")
    return frequency, 10 * np.log10(gain)


def video_shape(frequency, response, reference):
    """|H(f)| over |H| at the reference frequency, the video response that an envelope sees."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.abs(np.asarray(response))
    if frequency.size < 2 or frequency.shape != magnitude.shape or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("video response: needs a rising sweep with one value a point")
    if not np.all(np.isfinite(magnitude)) or not np.all(magnitude > 0):
        raise measure.MeasureError("video response: zero or non-finite points")
    return magnitude / measure.interpolate(frequency, magnitude, reference)


def nep_spectrum(noise_frequency, noise, responsivity_vw, video_frequency, shape):
    """NEP (W/rtHz) at each noise point: the output noise density over the responsivity at that
    video frequency, which is the low-frequency responsivity times the video response."""
    noise_frequency, noise = np.asarray(noise_frequency, dtype=float), np.asarray(noise, dtype=float)
    if noise_frequency.shape != noise.shape or noise.size < 2 or np.any(np.diff(noise_frequency) <= 0):
        raise measure.MeasureError("NEP: needs a rising noise sweep with one value a point")
    if not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise measure.MeasureError("NEP: negative or non-finite noise density")
    if not (math.isfinite(responsivity_vw) and responsivity_vw > 0):
        raise measure.MeasureError(f"NEP: responsivity {responsivity_vw} is not positive")
    video_frequency = np.asarray(video_frequency, dtype=float)
    if not np.allclose(noise_frequency, video_frequency, rtol=1e-6):
        raise measure.MeasureError("NEP: the noise and video sweeps differ")
    return noise / (responsivity_vw * np.asarray(shape, dtype=float))


def check_same_corner(noise_gain_db, resp_gain_db, noise_100, resp_noise_100, where):
    """The noise run and the resp run must be the same circuit at the same corner."""
    if abs(noise_gain_db - resp_gain_db) > GAIN_MATCH_DB:
        raise measure.MeasureError(f"{where}: LNA gain {noise_gain_db:.3f} dB here, {resp_gain_db:.3f} dB in resp")
    if not abs(noise_100 / resp_noise_100 - 1) <= NOISE_MATCH:
        raise measure.MeasureError(f"{where}: {noise_100 * 1e9:.3f} nV/rtHz at 100 Hz here, "
                                   f"{resp_noise_100 * 1e9:.3f} in resp")


def noise_run(run, reference=None):
    """(frequency, output noise, video shape, LNA gain in dB) of one noisespec run, the shape
    taken against the reference frequency or the sweep's first point."""
    run = Path(run)
    gain = post.carrier_gain(run / "noise_spectrum_ac.txt")
    noise = measure.read_columns(run / "noise_spectrum_noise.txt")
    video = measure.read_columns(run / "noise_spectrum_video.txt")
    frequency = np.real(measure.column(noise, "frequency"))
    video_frequency = np.real(measure.column(video, "frequency"))
    if not np.allclose(frequency, video_frequency, rtol=1e-6):
        raise measure.MeasureError(f"{run}: the noise and video sweeps differ")
    reference = video_frequency[0] if reference is None else reference
    shape = video_shape(video_frequency, measure.column(video, "vvideo_out"), reference)
    return frequency, np.real(measure.column(noise, "output_noise")), shape, 10 * math.log10(gain)


def noisespec(folder):
    """Printed figures of one noisespec run."""
    frequency, noise, shape, gain_db = noise_run(folder)
    figures = {"gain_db": gain_db}
    for name, at in (("1hz", 1), ("100hz", 100), ("10khz", 1e4), ("1mhz", 1e6)):
        figures[f"vn_{name}_nv"] = measure.interpolate(frequency, noise, at) * 1e9
    figures["video_bw_mhz"] = measure.bandwidth_3db(frequency, shape) / 1e6
    return figures


POWER_COLUMNS = ["prf_dbm", "pin_dbm", "gain_db", "pdel_nw", "ddet_mv", "video_gain", "dv_mv", "responsivity_mvw"]
VIDEO_LINEAR_MV = 450


def power_points(runs):
    """One row a resp run, sorted by input power."""
    rows = []
    for run in runs:
        level = re.search(r"^\.param prf_dbm=(\S+)\s*$", (run / "run.sp").read_text(), re.M)
        if not level:
            raise measure.MeasureError(f"{run}: the deck sets no prf_dbm")
        row = {"prf_dbm": float(level.group(1))}
        for name in POWER_COLUMNS[2:]:
            row[name] = figure_value(run, name)
        row["pin_dbm"] = input_power_dbm(row["pdel_nw"] * 1e-9, row["gain_db"])
        rows.append(row)
    levels = [row["prf_dbm"] for row in rows]
    if len(set(levels)) != len(levels):
        raise measure.MeasureError(f"two runs at one input power: {levels}")
    return sorted(rows, key=lambda row: row["prf_dbm"])


def input_power_dbm(delivered_w, gain_db):
    """The input power that the LNA's .ac gain turns into the power the transient delivered,
    which is a few percent off the nominal level that set resp's drive."""
    if not (delivered_w > 0 and math.isfinite(gain_db)):
        raise measure.MeasureError(f"power: delivered {delivered_w} W at {gain_db} dB gain")
    return 10 * math.log10(delivered_w / 1e-3) - gain_db


def write_power_csv(path, rows, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {source}\n")
        writer = csv.DictWriter(handle, fieldnames=POWER_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" for name in POWER_COLUMNS})


def read_curve(path):
    """(input power in dBm, video output in mV) of a CSV with pin_dbm and dv_mv columns."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from error
    reader = csv.DictReader(lines)
    if not reader.fieldnames or not {"pin_dbm", "dv_mv"} <= set(reader.fieldnames):
        raise measure.MeasureError(f"{path}: needs pin_dbm and dv_mv columns")
    try:
        points = [(float(row["pin_dbm"]), float(row["dv_mv"])) for row in reader]
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"{path}: unparsed row ({error})") from error
    if len(points) < 2 or not all(math.isfinite(a) and math.isfinite(b) for a, b in points):
        raise measure.MeasureError(f"{path}: fewer than two finite points")
    return np.array(points).T


def calib_curves(run):
    """post.calib's figures, with the rise of VOP - VON over code 0 (V) and the LNA gain at
    140 GHz (dB) at every code, each a list from code 0 up."""
    run = Path(run)
    figures = post.calib(run)
    powers, gains = {}, {}
    for path in sorted(run.iterdir()):
        match = post.CALIB_NOISE.match(path.name)
        if not match:
            continue
        code = int(match.group(1))
        data = measure.read_columns(path)
        frequency = np.real(measure.column(data, "frequency"))
        conductance = np.real(measure.column(data, "conductance"))
        powers[code] = measure.noise_power(frequency, np.real(measure.column(data, "output_noise")), conductance)
        gains[code] = 10 * math.log10(measure.interpolate(frequency, post.balun_gain(data), post.CARRIER))
    missing = [str(code) for code in CODES if code not in powers]
    if missing:
        raise measure.MeasureError(f"{run}: no noise run at code {', '.join(missing)}")

    # the pick must repeat post.calib's
    responsivity = figures["rdv_kvw"] * 1e3
    rise = calibration.rises(powers, responsivity)
    code = calibration.pick(powers, responsivity)
    if code != figures["code_rule"] or abs(gains[code] - figures["gain_db"]) > GAIN_MATCH_DB:
        raise measure.MeasureError(f"{run}: code {code} at {gains[code]:.3f} dB here, "
                                   f"{figures['code_rule']:g} at {figures['gain_db']:.3f} dB in post.calib")
    return figures, [rise[code] for code in CODES], [gains[code] for code in CODES]


# the code table is keyed by temperature and supply, which slow_hot_low_rc shares with slow_hot
TABLE_ENTRY = {"slow_hot_low_rc": "slow_hot"}


def table_codes(run):
    """{corner: code} of the fixture's code table in a run's deck."""
    text = (Path(run) / "run.sp").read_text()
    codes = {}
    for corner in CORNERS:
        entry = TABLE_ENTRY.get(corner, corner)
        found = set(re.findall(rf"\bcode_{entry}\s*=\s*(\d+)\b", text))
        if len(found) != 1:
            raise measure.MeasureError(f"{run}: the deck's code table gives {corner} no single code")
        codes[corner] = int(found.pop())
    return codes


def floor_code(run):
    """The fixture's floor code in a run's deck, at which the wake benches also run."""
    found = set(re.findall(r"^\.param code_floor\s*=\s*(\d+)\s*$", (Path(run) / "run.sp").read_text(), re.M))
    if len(found) != 1:
        raise measure.MeasureError(f"{run}: the deck gives no single floor code")
    return int(found.pop())


def deck_code(run, corner):
    """The gain code that a run's deck applies at its corner: its own gain_code if it sets one,
    or else the table's."""
    text = (Path(run) / "run.sp").read_text()
    try:
        own = {float(value) for value in re.findall(r"^\.param gain_code\s*=\s*(\S+)\s*$", text, re.M)}
    except ValueError as error:
        raise measure.MeasureError(f"{run}: unparsed gain_code ({error})") from None
    own.discard(-1.0)
    if len(own) > 1:
        raise measure.MeasureError(f"{run}: the deck sets gain_code to {sorted(own)}")
    if own:
        return int(own.pop())
    return table_codes(run)[corner]


# drawing

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def caption(figure, command, sources, bottom):
    text = textwrap.fill(f"{command} ({source_words(sources)})", 104)
    figure.text(0.01, 0.01, text, fontsize=6, family="monospace", va="bottom", ha="left")
    figure.tight_layout(rect=(0, bottom, 1, 1))


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    print(f"wrote {path}")


def plot_lna(args):
    runs = bench_runs(args.folder, "lna")
    all_corners(runs, "lna")
    figure, (axes,) = new_figure()
    for corner in CORNERS:
        code = deck_code(runs[corner], corner)
        frequency, gain_db = gain_curve(runs[corner])
        band = (frequency >= 100e9) & (frequency <= 180e9)
        axes.plot(frequency[band] / 1e9, gain_db[band], color=COLOURS[corner], label=f"{corner}, code {code}")
        at_carrier = measure.interpolate(frequency, gain_db, post.CARRIER)
        print(f"{corner}: code {code}, {at_carrier:.2f} dB at 140 GHz, peak {gain_db[band].max():.2f} dB "
              f"at {frequency[band][np.argmax(gain_db[band])] / 1e9:.0f} GHz")
    axes.axhline(spec_minimum("lna_gain"), color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(140, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(100, 180)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Transducer gain into the balun (dB)")
    axes.set_title("LNA transducer gain at each corner's calibrated code")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower center", ncol=4)
    caption(figure, args.command, one_source(runs.values()), 0.07)
    save(figure, args.out)


def plot_calib(args):
    runs = bench_runs(args.folder, "calib")
    all_corners(runs, "calib")
    figure, (top, bottom) = new_figure(2)
    for corner in CORNERS:
        figures, rise, gain_db = calib_curves(runs[corner])
        code = int(figures["code_rule"])
        rise_mv = np.array(rise) * 1e3
        # code 0 is the baseline, so its rise is zero and off the log axis
        shown = rise_mv > 0
        codes = np.array(CODES)
        top.semilogy(codes[shown], rise_mv[shown], ".-", color=COLOURS[corner])
        bottom.plot(codes, gain_db, ".-", color=COLOURS[corner], label=f"{corner}, code {code}")
        top.plot(code, rise_mv[code], "o", color=COLOURS[corner], markersize=7, fillstyle="none")
        bottom.plot(code, gain_db[code], "o", color=COLOURS[corner], markersize=7, fillstyle="none")
        above = f", {rise_mv[code + 1]:.1f} mV at code {code + 1}" if code < calibration.TOP_CODE else ""
        print(f"{corner}: code {code} (table {figures['code_table']:g}), rise {rise_mv[code]:.1f} mV{above}, "
              f"{gain_db[code]:.2f} dB at 140 GHz, {figures['rdv_kvw']:.4g} kV/W")
    top.axhline(calibration.V_CAL * 1e3, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(spec_minimum("lna_gain"), color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("Rise of VOP - VON (mV)")
    top.text(0, calibration.V_CAL * 1e3 * 1.4, f"V_cal = {calibration.V_CAL * 1e3:.0f} mV", fontsize=7, color="grey")
    bottom.set_ylabel("LNA gain (dB)")
    bottom.set_xlabel("Gain code")
    bottom.set_xlim(-0.5, calibration.TOP_CODE + 0.5)
    # the lowest codes fall past -100 dB, which would flatten the codes that matter
    bottom.set_ylim(bottom=-30)
    top.set_title("Rise over code 0 and LNA gain at 140 GHz, picked codes circled")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    bottom.legend(loc="lower right", ncol=2)
    caption(figure, args.command, one_source(runs.values()), 0.07)
    save(figure, args.out)


def plot_noise(args):
    runs = bench_runs(args.folder, "noisespec")
    all_corners(runs, "noisespec")
    resp = {}
    for corner in CORNERS:
        resp[corner] = single_run(Path(args.resp) / corner / "-60dbm", "resp")
    figure, (top, bottom) = new_figure(2)
    for corner in CORNERS:
        # resp's responsivity holds at the first point of its video-gain sweep
        video = measure.read_columns(resp[corner] / "resp_video.txt")
        reference = float(np.real(measure.column(video, "frequency"))[0])
        frequency, noise, shape, gain_db = noise_run(runs[corner], reference)
        responsivity = figure_value(resp[corner], "responsivity_mvw") * 1e6
        check_same_corner(gain_db, figure_value(resp[corner], "gain_db"), measure.interpolate(frequency, noise, 100),
                          figure_value(resp[corner], "vn100_nv") * 1e-9, corner)
        nep = nep_spectrum(frequency, noise, responsivity, frequency, shape)
        top.loglog(frequency, noise * 1e9, color=COLOURS[corner], label=corner)
        bottom.loglog(frequency, nep * 1e15, color=COLOURS[corner], label=corner)
        print(f"{corner}: {responsivity / 1e6:.4g} MV/W from {resp[corner]}, at 100 Hz "
              f"{measure.interpolate(frequency, noise, 100) * 1e9:.4g} nV/rtHz and "
              f"{measure.interpolate(frequency, nep, 100) * 1e15:.4g} fW/rtHz, at 1 MHz "
              f"{measure.interpolate(frequency, nep, 1e6) * 1e15:.4g} fW/rtHz")
    bottom.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("VOP - VON noise (nV/rtHz)")
    bottom.set_ylabel("NEP (fW/rtHz)")
    bottom.set_xlabel("Video frequency (Hz)")
    bottom.set_xlim(1, 100e6)
    top.set_title("Output noise and NEP, responsivity at -60 dBm from resp")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="major")
    top.legend(loc="upper right", ncol=4)
    source = one_source(list(runs.values()) + list(resp.values()))
    caption(figure, args.command, source, 0.09)
    save(figure, args.out)


def wake_settle(path):
    """(time from the PD falling edge, the settle data) of one wake_settle file."""
    data = measure.read_columns(path)
    time, pd = measure.column(data, "time"), measure.column(data, "pd")
    edge = measure.falling_edge(time, pd, (np.max(pd) + np.min(pd)) / 2)
    return time - edge, data


def settled_share(after, current):
    """A current as a share (%) of its settled value."""
    final = measure.settling_time(after, current, 0.0, post.FINAL_WINDOW, relative=post.CURRENT_BAND)[1]
    if not final != 0:
        raise measure.MeasureError("wake: a line settles at zero")
    return 100 * current / final, final


def plot_wake(args):
    runs = bench_runs(args.folder, "wake")
    if set(runs) != {"tt"}:
        raise measure.MeasureError(f"wake: expected one run at tt, found {sorted(runs)}")
    run = runs["tt"]
    code, lowest = deck_code(run, "tt"), floor_code(run)

    # the deck runs the floor code first (file 1), then the corner's own (file 0)
    after, data = wake_settle(run / "wake_settle_0.txt")
    after_lowest, lowest_data = wake_settle(run / "wake_settle_1.txt")
    wakeup, wakeup_lowest = figure_value(run, "wakeup_code_ns"), figure_value(run, "wakeup_lowest_ns")

    figure, (top, bottom) = new_figure(2)
    shown = (after >= -0.1e-6) & (after <= 1e-6)
    shown_lowest = (after_lowest >= -0.1e-6) & (after_lowest <= 1e-6)
    output = measure.column(data, "v_out")
    output_lowest = measure.column(lowest_data, "v_out")
    top.plot(after[shown] * 1e9, output[shown] * 1e3, color="black", label=f"code {code}")
    top.plot(after_lowest[shown_lowest] * 1e9, output_lowest[shown_lowest] * 1e3, color="grey", linestyle=":",
             label=f"code {lowest}")
    top.set_ylabel("VOP - VON (mV)")
    lines = [("i_ibl1", "IBL1"), ("i_ibl2", "IBL2"), ("i_ibl3", "IBL3"), ("i_ibl4", "IBL4"),
             ("i_det", "detector return"), ("i_core", "core supply")]
    for name, label in lines:
        share, final = settled_share(after, measure.column(data, name))
        drawn = bottom.plot(after[shown] * 1e9, share[shown], label=f"{label} ({final_label(final)})")
        share_lowest = settled_share(after_lowest, measure.column(lowest_data, name))[0]
        bottom.plot(after_lowest[shown_lowest] * 1e9, share_lowest[shown_lowest], color=drawn[0].get_color(),
                    linestyle=":", linewidth=0.8)
    bottom.set_ylim(-5, 115)
    bottom.set_ylabel("Share of settled current (%)")
    bottom.set_xlabel("Time from the PD falling edge (ns)")
    for axes in (top, bottom):
        axes.axvline(wakeup, color="grey", linestyle="--", linewidth=0.8)
        axes.axvline(wakeup_lowest, color="grey", linestyle=":", linewidth=0.8)
        axes.grid(alpha=0.3)
    top.legend(loc="lower right")
    bottom.legend(loc="lower right", ncol=2, title=f"code {code}, dotted at code {lowest}", title_fontsize=7)
    top.set_title(f"Wake-up at tt to the last 1%, {wakeup:.0f} ns at code {code} and {wakeup_lowest:.0f} ns at code {lowest}")
    caption(figure, args.command, one_source([run]), 0.07)
    print(f"tt: wake-up {wakeup:.1f} ns at code {code} and {wakeup_lowest:.1f} ns at code {lowest}, "
          f"settled VOP - VON {output[-1] * 1e3:.3f} and {output_lowest[-1] * 1e3:.3f} mV")
    save(figure, args.out)


def kick_codes(run):
    """The codes that a kick run struck, lowest first, each with its data file."""
    files = {}
    for path in sorted(Path(run).glob("kick_code*.txt")):
        try:
            files[int(path.stem[len("kick_code"):])] = path
        except ValueError:
            raise measure.MeasureError(f"kick: {path.name} names no code") from None
    if not files:
        raise measure.MeasureError(f"kick: no kick_code files in {run}")
    return dict(sorted(files.items()))


def plot_kick(args):
    runs = bench_runs(args.folder, "kick")
    if set(runs) != {"fast_cold"}:
        raise measure.MeasureError(f"kick: expected one run at fast_cold, found {sorted(runs)}")
    run = runs["fast_cold"]
    figure, (top, bottom) = new_figure(2)
    for code, path in kick_codes(run).items():
        data = measure.read_columns(path)
        time = np.real(measure.column(data, "time"))
        for axes, node in ((top, "rfout"), (bottom, "cb2")):
            voltage = np.real(measure.column(data, node))
            settled = voltage[time >= post.KICK_LATE[0]].mean()
            axes.plot(time * 1e9, (voltage - settled) * 1e3, linewidth=0.7, label=f"code {code}")
        late = (time >= post.KICK_LATE[0]) & (time <= post.KICK_LATE[1])
        print(f"fast_cold, code {code}: late peak to peak {np.ptp(np.real(measure.column(data, 'rfout'))[late]) * 1e6:.3g} uV "
              f"at the output, {np.ptp(np.real(measure.column(data, 'cb2'))[late]) * 1e6:.3g} uV at CB base 2")
    top.set_ylabel("LNA output (mV)")
    bottom.set_ylabel("CB base 2 (mV)")
    bottom.set_xlabel("Time (ns)")
    for axes in (top, bottom):
        axes.axvspan(*(edge * 1e9 for edge in post.KICK_EARLY), color="grey", alpha=0.15)
        axes.axvspan(*(edge * 1e9 for edge in post.KICK_LATE), color="grey", alpha=0.15)
        axes.grid(alpha=0.3)
        axes.legend(loc="upper right")
    top.set_title("Kick at fast_cold through 200 pH and 1 ohm of supply grid")
    caption(figure, args.command, one_source([run]), 0.07)
    save(figure, args.out)


def final_label(current):
    value = abs(current)
    return f"{value * 1e3:.3g} mA" if value >= 1e-3 else f"{value * 1e6:.3g} uA"


def plot_power(args):
    runs = [single_run(folder, "resp") for folder in args.folders]
    if len(runs) < 2:
        raise measure.MeasureError("power: fewer than two resp runs")
    corners = {run_corner(run) for run in runs}
    if len(corners) != 1:
        raise measure.MeasureError(f"power: runs at more than one corner {sorted(corners)}")
    corner = corners.pop()
    rows = power_points(runs)
    source = one_source(runs)
    write_power_csv(args.csv, rows, f"{args.command} ({source_words(source)}); "
                    "dv_mv is resp's detector change times its low-frequency video gain")
    print(f"wrote {args.csv}")

    figure, (axes,) = new_figure()
    levels = np.array([row["pin_dbm"] for row in rows])
    output = np.array([row["dv_mv"] for row in rows])
    axes.semilogy(levels, output, "o-", color="black", label=f"transistors, resp at {corner}")
    square_law = output[0] * 10 ** ((levels - levels[0]) / 10)
    axes.semilogy(levels, square_law, ":", color="grey", label=f"square law from {rows[0]['prf_dbm']:g} dBm")
    axes.axhline(VIDEO_LINEAR_MV, color="grey", linestyle="--", linewidth=0.8)
    axes.text(levels[0], VIDEO_LINEAR_MV * 1.1, "video amplifier linear to 450 mV", fontsize=7, color="grey")
    for label, path in args.curve:
        model_levels, model_output = read_curve(path)
        axes.semilogy(model_levels, model_output, "s--", label=label)
    for row in rows:
        print(f"{row['prf_dbm']:g} dBm: {row['dv_mv']:.4g} mV at {row['pin_dbm']:.2f} dBm, "
              f"{row['responsivity_mvw']:.4g} MV/W, {row['pdel_nw'] / 1e3:.4g} uW into the balun")
    axes.set_xlabel("Input power (dBm), balun power over LNA gain")
    axes.set_ylabel("Detector change x video gain (mV)")
    axes.set_title("Video output against input power, from resp's split figure")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper left")
    caption(figure, args.command, source, 0.07)
    save(figure, args.out)


def curve_argument(text):
    label, _, path = text.partition("=")
    if not label or not path:
        raise argparse.ArgumentTypeError("give LABEL=CSV")
    return label, path


BENCHES = {"noisespec": noisespec}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["post"]:
        return post.run(BENCHES, argv[1:], description="post script of the datasheet benches")
    parser = argparse.ArgumentParser(description=__doc__)
    plots = parser.add_subparsers(dest="plot", required=True)
    for name, run in (("lna", plot_lna), ("calib", plot_calib), ("noise", plot_noise), ("wake", plot_wake),
                      ("power", plot_power), ("kick", plot_kick)):
        command = plots.add_parser(name)
        if name == "power":
            command.add_argument("folders", nargs="+", help="output folders of resp, one a level")
        else:
            command.add_argument("folder")
        command.add_argument("--out", required=True, help="the PNG")
        command.add_argument("--command", required=True, help="the command that made the data, for the caption")
        command.set_defaults(run=run)
        if name == "noise":
            command.add_argument("--resp", required=True, help="folder of resp runs, CORNER/-60dbm each")
        if name == "power":
            command.add_argument("--csv", required=True, help="the transistor points")
            command.add_argument("--curve", type=curve_argument, action="append", default=[],
                                 help="another curve, LABEL=CSV with pin_dbm and dv_mv columns")
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (measure.MeasureError, OSError) as error:
        print(f"error: {args.plot} plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
