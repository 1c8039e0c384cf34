#!/usr/bin/env python3
"""Tables of the recorded runs, read from the output folders of `signoff sim`."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ustpixel import calibration, measure, post, records  # noqa: E402


def run_figures(run):
    return records.printed_figures(run / "run.log", run / "post.log")


def number(figures, name, run):
    value = figures.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise measure.MeasureError(f"{run}: no figure {name} (read {value!r})")
    return value


def single_run(folder, bench):
    runs = [path for path in (Path(folder) / "spec" / bench).iterdir() if path.is_dir()] \
        if (Path(folder) / "spec" / bench).is_dir() else []
    if len(runs) != 1:
        raise measure.MeasureError(f"expected one run of {bench} under {folder}, found {len(runs)}")
    return runs[0]


def figure(args):
    run = single_run(args.folder, args.bench)
    print(f"{number(run_figures(run), args.name, run):.6g}")


def nep(args):
    samples = records.sample_folders(args.folder, "nepmc")
    nominal = single_run(args.nominal, "resp")
    nominal_figures = run_figures(nominal)
    responsivity = number(nominal_figures, "responsivity_mvw", nominal)
    print(f"nominal ({nominal.name}): responsivity {responsivity:.4g} MV/W, "
          f"output noise {number(nominal_figures, 'vn100_nv', nominal):.4g} nV/rtHz, "
          f"NEP {number(nominal_figures, 'nep_fw', nominal):.4g} fW/rtHz")
    print()
    print("| Sample | Offset (mV) | DETP - DETN (mV) | Noise at 100 Hz (nV/rtHz) | NEP (fW/rtHz) | Largest shares |")
    print("|---|---|---|---|---|---|")
    worst = None
    for sample, run in samples.items():
        figures = run_figures(run)
        noise, value = number(figures, "vn100_nv", run), number(figures, "nep_fw", run)
        shares = sorted(((name[6:-4], share) for name, share in figures.items()
                         if name.startswith("share_") and isinstance(share, float)), key=lambda item: -item[1])
        largest = ", ".join(f"{name} {share:.0f}%" for name, share in shares[:3])
        print(f"| {sample} | {number(figures, 'vos_mv', run):.1f} | {number(figures, 'ddet_mv', run):.1f} "
              f"| {noise:.2f} | {value:.3f} | {largest} |")
        if worst is None or value > worst[1]:
            worst = (sample, value, run, figures)
    sample, value, run, figures = worst
    print()
    print(f"worst sample {sample}: NEP {value:.4g} fW/rtHz, {value / number(nominal_figures, 'nep_fw', nominal):.3g} times nominal")
    total, devices = records.noise_by_device((run / "run.log").read_text())
    groups = {}
    for device, contribution in devices.items():
        groups[records.group_of(device)] = groups.get(records.group_of(device), 0.0) + contribution ** 2
    print()
    print("| Group | Noise (nV/rtHz) | Share (%) |")
    print("|---|---|---|")
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        if 100 * power / total ** 2 >= records.SHARE_SHOWN:
            print(f"| {group} | {math.sqrt(power) * 1e9:.2f} | {100 * power / total ** 2:.1f} |")
    print()
    print("| Device | Noise (nV/rtHz) | Share (%) |")
    print("|---|---|---|")
    for device, contribution in sorted(devices.items(), key=lambda item: -item[1])[:args.devices]:
        print(f"| {device} | {contribution * 1e9:.2f} | {100 * contribution ** 2 / total ** 2:.1f} |")


OFFSET_PARTS = ["main", "dummy", "q5", "rd", "video_pair", "video_loads", "video_tails", "rest"]


def offset(args):
    samples = records.sample_folders(args.folder, "offsetparts")
    table = []
    print("| Sample | Offset | " + " | ".join(OFFSET_PARTS) + " |")
    print("|---" * (len(OFFSET_PARTS) + 2) + "|")
    for sample, run in samples.items():
        figures = run_figures(run)
        row = [number(figures, "vos_mv", run)] + [number(figures, f"{part}_mv", run) for part in OFFSET_PARTS]
        if not math.isclose(sum(row[1:]), row[0], abs_tol=0.01):
            raise measure.MeasureError(f"{run}: the parts add up to {sum(row[1:]):.3f} mV, the offset is {row[0]:.3f} mV")
        table.append(row)
        print(f"| {sample} | " + " | ".join(f"{value:.2f}" for value in row) + " |")
    table = np.array(table)
    sigma = table.std(axis=0, ddof=1)
    mean = table.mean(axis=0)
    print("| mean | " + " | ".join(f"{value:.2f}" for value in mean) + " |")
    print("| sigma | " + " | ".join(f"{value:.2f}" for value in sigma) + " |")
    print("| 3 sigma | " + " | ".join(f"{3 * value:.1f}" for value in sigma) + " |")
    variance = sigma[1:] ** 2
    print()
    print("share of the summed part variances: " + ", ".join(
        f"{part} {100 * value / variance.sum():.1f}%" for part, value in zip(OFFSET_PARTS, variance)))
    worst = int(np.argmax(np.abs(table[:, 0])))
    print(f"largest offset: sample {list(samples)[worst]}, {table[worst, 0]:.2f} mV")


def wake(args):
    samples = records.sample_folders(args.folder, "wake")
    print("| Sample | Wake-up (ns) | Output 1 mV time (ns) | Settled output (mV) | Output at the PD edge (mV) |")
    print("|---|---|---|---|---|")
    for sample, run in samples.items():
        figures = run_figures(run)
        data = measure.read_columns(run / "wake_settle.txt")
        time, pd = measure.column(data, "time"), measure.column(data, "pd")
        edge = measure.falling_edge(time, pd, (np.max(pd) + np.min(pd)) / 2)
        output = measure.column(data, "v_out")
        settled = measure.settling_time(time, output, edge, post.FINAL_WINDOW, band=post.OUTPUT_BAND)[1]
        at_edge = float(np.interp(edge, time, output))
        print(f"| {sample} | {number(figures, 'wakeup_ns', run):.0f} | {number(figures, 't_out_ns', run):.0f} "
              f"| {settled * 1e3:.2f} | {at_edge * 1e3:.2f} |")


def centre(args):
    """The prewarped drive frequency at the noise centre of one calib run's code."""
    data = measure.read_columns(Path(args.folder) / f"calib_noise_{args.code}.txt")
    frequency = np.real(measure.column(data, "frequency"))
    centre_hz = calibration.noise_centre(frequency, np.real(measure.column(data, "output_noise")),
                                         np.real(measure.column(data, "conductance")))
    print(f"{calibration.prewarped(centre_hz):.6e}")
    print(f"noise centre {centre_hz / 1e9:.2f} GHz at code {args.code}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("figure", help="one figure of a run at one corner, for make")
    one.add_argument("folder")
    one.add_argument("bench")
    one.add_argument("name")
    one.set_defaults(run=figure)
    noise = commands.add_parser("nep", help="NEP over the mismatch samples, and the worst one's noise")
    noise.add_argument("folder")
    noise.add_argument("--nominal", required=True, help="the output folder of resp at the same corner")
    noise.add_argument("--devices", type=int, default=12, help="devices listed for the worst sample")
    noise.set_defaults(run=nep)
    parts = commands.add_parser("offset", help="offset parts over the mismatch samples")
    parts.add_argument("folder")
    parts.set_defaults(run=offset)
    settling = commands.add_parser("wake", help="wake-up and the settled output over the mismatch samples")
    settling.add_argument("folder")
    settling.set_defaults(run=wake)
    middle = commands.add_parser("centre", help="prewarped drive frequency at a calib run's noise centre")
    middle.add_argument("folder", help="one calib run's folder")
    middle.add_argument("code", type=int)
    middle.set_defaults(run=centre)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
