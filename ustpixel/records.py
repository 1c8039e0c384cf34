"""Figures of the recorded runs in records/records.toml."""
import math
import re
from pathlib import Path

import numpy as np

from ustpixel import measure, post

NOISE_LINE = re.compile(r"^onoise_(\S+(?: [^=]*\S)?) = (\S+)\s*$", re.M)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SHARE_SHOWN = 0.1


def noise_by_device(log_text):
    """Each device's 100 Hz output noise (V/rtHz) from a `print all` of a one-point noise1 plot.

    ngspice prints every device once, then its parts under the device's name plus a
    suffix, so a device is a name that no other printed name is a prefix of."""
    values = {}
    for name, value in NOISE_LINE.findall(log_text):
        try:
            values[name] = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"unparsed noise line for {name}: {value}") from error
    total = values.pop("spectrum", None)
    if total is None or not values:
        raise measure.MeasureError("the log holds no noise1 plot with its devices")
    names = sorted(values)
    devices = {}
    for index, name in enumerate(names):
        parent = next((other for other in reversed(names[:index])
                       if name.startswith(other) and name[len(other)] in "_ "), None)
        if parent is None:
            devices[name] = values[name]
    return total, devices


def instance_of(device):
    """The schematic instance that holds a device: q.xpix.xcore.xdet.xq1_01.qnpn13g2 is
    xpix.xcore.xdet.xq1_01, and a top-level device is itself."""
    parts = device.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else device


def group_of(device):
    """The instance with its unit number dropped, so xq1_01 to xq1_08 make one group."""
    return re.sub(r"_\d+$", "", instance_of(device))


def figure_name(text):
    return re.sub(r"\W", "_", text)


def nepmc(folder):
    """Output noise and NEP of one mismatch sample, with each group's and device's share."""
    log = (Path(folder) / "run.log").read_text()
    total, devices = noise_by_device(log)
    printed = dict(FIGURE_LINE.findall(log))
    if "nep_fw" not in printed:
        raise measure.MeasureError("nepmc: the deck printed no NEP")
    try:
        nep = float(printed["nep_fw"])
    except ValueError as error:
        raise measure.MeasureError(f"nepmc: NEP not measured ({printed['nep_fw']})") from error

    power = sum(value ** 2 for value in devices.values())
    if not math.isclose(power, total ** 2, rel_tol=0.01):
        raise measure.MeasureError(f"nepmc: the devices add up to {math.sqrt(power):.4g} V/rtHz, "
                                   f"the output to {total:.4g}")
    groups = {}
    for device, value in devices.items():
        groups[group_of(device)] = groups.get(group_of(device), 0.0) + value ** 2

    figures = {"vn100_nv": total * 1e9, "nep_fw": nep}
    for group, group_power in sorted(groups.items(), key=lambda item: -item[1]):
        share = 100 * group_power / total ** 2
        if share >= SHARE_SHOWN:
            figures[f"share_{figure_name(group)}_pct"] = share
    for device, value in sorted(devices.items(), key=lambda item: -item[1]):
        share = 100 * value ** 2 / total ** 2
        if share >= SHARE_SHOWN:
            figures[f"vn100_{figure_name(device)}_nv"] = value * 1e9
    return figures


SPLIT_WINDOWS = post.RESP_WINDOWS
FINAL_WINDOW = (190e-9, 200e-9)
EARLIER_WINDOW = (170e-9, 180e-9)


def resplong(folder):
    """Responsivity from the video output of one 200 ns transient, against resp's split
    figure (the detector's final value from resp's three windows to 13.5 ns, times the video
    gain at the sweep's first point) from the same run."""
    folder = Path(folder)
    gain = post.carrier_gain(folder / "resp_long_ac.txt")
    video_gain = post.first_video_gain(folder / "resp_long_video.txt", "resplong")[0]

    tran = measure.read_columns(folder / "resp_long_tran.txt")
    time = measure.column(tran, "time")
    vload, iload = measure.column(tran, "vload"), measure.column(tran, "iload")
    detector, output = measure.column(tran, "vdetector"), measure.column(tran, "vout")
    carrier = post.CARRIER

    def delivered(window):
        value = measure.delivered_power(time, vload, iload, carrier, *window)
        if not value > 0:
            raise measure.MeasureError(f"resplong: no power delivered between {window[0]:g} and {window[1]:g} s")
        return value

    def change(signal, window):
        return measure.window_mean(time, signal, *window, carrier) - float(signal[0])

    split_delivered = delivered(SPLIT_WINDOWS[-1])
    split = gain * video_gain * post.settled_change(time, detector, SPLIT_WINDOWS)[0] / split_delivered
    final_delivered = delivered(FINAL_WINDOW)
    whole = gain * change(output, FINAL_WINDOW) / final_delivered
    earlier = gain * change(output, EARLIER_WINDOW) / delivered(EARLIER_WINDOW)
    return {"gain_db": 10 * np.log10(gain), "video_gain": video_gain,
            "pdel_split_nw": split_delivered * 1e9, "pdel_final_nw": final_delivered * 1e9,
            "ddet_final_mv": change(detector, FINAL_WINDOW) * 1e3, "dv_final_mv": change(output, FINAL_WINDOW) * 1e3,
            "responsivity_split_mvw": split / 1e6, "responsivity_whole_mvw": whole / 1e6,
            "split_error_pct": 100 * (split / whole - 1),
            "whole_drift_pct": 100 * (whole / earlier - 1)}


def read_ascii_raw(path):
    """The vectors of a one-plot ngspice raw file written with filetype=ascii, as {name: array}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: not an ascii raw file ({error})") from error
    if len(words) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(words)} values for {points} points of {count} vectors")
    data = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: data[:, index] for index, name in enumerate(names)}


PDOWN_TIMES = (1.1e-6, 2.1e-6)
PDOWN_SHOWN = 12


def pdnodes(folder):
    """The nodes that still move between 1.1 and 2.1 us in power-down, largest first."""
    vectors = read_ascii_raw(Path(folder) / "pdown_nodes.raw")
    time = vectors.pop("time", None)
    if time is None or not time[0] <= PDOWN_TIMES[0] < PDOWN_TIMES[1] <= time[-1] + 1e-12:
        raise measure.MeasureError("pdnodes: the run does not reach 2.1 us")
    moves = {}
    late = time >= PDOWN_TIMES[1] - 0.1e-6
    for name, values in vectors.items():
        if name.startswith(("i(", "@")) or "#" in name:
            continue
        first, last = (float(np.interp(at, time, values)) for at in PDOWN_TIMES)
        slope = float(np.polyfit(time[late], values[late], 1)[0])
        moves[name] = (last - first, slope, last)
    figures = {}
    for name, (change, slope, last) in sorted(moves.items(), key=lambda item: -abs(item[1][0]))[:PDOWN_SHOWN]:
        label = figure_name(name.removeprefix("v(").removesuffix(")"))
        figures[f"dv_{label}_mv"] = change * 1e3
        figures[f"slope_{label}_v_per_s"] = slope
        figures[f"v_{label}_v"] = last
    return figures


CODESTEP_OUTPUT_BAND = 1e-3
CODESTEP_SUPPLY_BANDS = {"1pc": 0.01}
CODESTEP_FINAL_WINDOW = 0.5e-6


def codestep(folder):
    """Settling of VOP - VON to 1 mV and of the supply current to 1% (1pc) after the code pins'
    edge, either way."""
    data = measure.read_columns(Path(folder) / "codestep.txt")
    time, pin = measure.column(data, "time"), measure.column(data, "code_pin")
    middle = (np.max(pin) + np.min(pin)) / 2
    if not np.max(pin) - np.min(pin) > 0.5:
        raise measure.MeasureError("codestep: the code pins do not switch")
    try:
        edge = measure.falling_edge(time, pin, middle)
    except measure.MeasureError:
        edge = measure.falling_edge(time, -pin, -middle)
    figures = {}
    figures["t_out_ns"], final = measure.settling_time(time, measure.column(data, "v_out"), edge,
                                                      CODESTEP_FINAL_WINDOW, band=CODESTEP_OUTPUT_BAND)
    figures["t_out_ns"] *= 1e9
    figures["v_out_final_mv"] = final * 1e3
    supply = measure.column(data, "i_vdd")
    for label, share in CODESTEP_SUPPLY_BANDS.items():
        settle, final = measure.settling_time(time, supply, edge, CODESTEP_FINAL_WINDOW, relative=share)
        figures[f"t_supply_{label}_ns"] = settle * 1e9
    figures["i_supply_final_ma"] = final * 1e3
    return figures


BENCHES = {"codestep": codestep, "nepmc": nepmc, "pdnodes": pdnodes, "resplong": resplong}


def printed_figures(*paths):
    """Every "name = number" line of the given logs; later logs win."""
    figures = {}
    for path in paths:
        if not Path(path).exists():
            continue
        for name, value in FIGURE_LINE.findall(Path(path).read_text()):
            try:
                figures[name] = float(value)
            except ValueError:
                figures[name] = value
    return figures


def sample_folders(folder, bench):
    """{sample number: run folder} of one bench in a `signoff sim --samples` output folder."""
    runs = {}
    for path in (Path(folder) / "spec" / bench).glob("*_sample_*"):
        match = re.search(r"_sample_(\d+)$", path.name)
        if match:
            runs[int(match.group(1))] = path
    if not runs:
        raise measure.MeasureError(f"no samples of {bench} under {folder}")
    return dict(sorted(runs.items()))
