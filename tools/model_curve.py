#!/usr/bin/env python3
"""Video output of the Verilog-A pixel against input power, with the parameters that the model
bench fitted at one corner: python3 tools/model_curve.py RUN_FOLDER --csv OUT.csv"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from ustpixel import measure, model  # noqa: E402

LEVELS_DBM = [-80, -75, -70, -65, -60, -55, -50, -45]
STEP = 0.05e-12
STOP = 80e-9
WINDOWS = [(58e-9, 60e-9), (68e-9, 70e-9), (78e-9, 80e-9)]
CARRIER = 140e9


def fitted_model(run):
    """The .model line of the clean model, as the model bench wrote it in model_run.sp."""
    deck = Path(run) / "model_run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise measure.MeasureError(f"can't read {deck}: {error}") from error
    found = re.findall(r"^\.model pixel_model ustpixel (.+)$", text, re.M)
    settings = re.findall(r"^\.(param vdd=\S+|temp \S+)$", text, re.M)
    if len(found) != 1 or len(settings) != 2:
        raise measure.MeasureError(f"{deck}: no single fitted model with its supply and temperature")
    return found[0], settings


def deck_text(parameters, settings, osdi):
    lines = ["* model curve: the fitted pixel at several input powers, one instance a level",
             ".control", f"pre_osdi {osdi}", ".endc",
             *[f".{setting}" for setting in settings],
             f".model pixel_model ustpixel {parameters}",
             "Vdd vdd 0 {vdd}", "Vpd pd 0 0", "Viref iref 0 1"]
    for index, level in enumerate(LEVELS_DBM):
        amplitude = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        lines += [f"Vrf{index} src{index} 0 sin(0 {amplitude:.8e} 140g)",
                  f"Rsource{index} src{index} rfin{index} 50",
                  f"Npixel{index} rfin{index} vop{index} von{index} pd iref vdd 0 pixel_model",
                  f"Cvop{index} vop{index} 0 1p", f"Cvon{index} von{index} 0 1p"]
    outputs = " ".join(f"vout{index}" for index in range(len(LEVELS_DBM)))
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              "op", *[f"let rest{index} = v(vop{index}) - v(von{index})" for index in range(len(LEVELS_DBM))],
              *[f"echo rest{index} = $&rest{index}" for index in range(len(LEVELS_DBM))],
              f"tran {STEP:.4e} {STOP:.4e} 0 {STEP:.4e}",
              *[f"let vout{index} = v(vop{index}) - v(von{index})" for index in range(len(LEVELS_DBM))],
              f"wrdata model_curve.txt {outputs}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a model bench run folder (its model_run.sp)")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--osdi", default=str(ROOT / "build/models/ustpixel.osdi"))
    args = parser.parse_args(argv)
    try:
        parameters, settings = fitted_model(args.run)
        folder = Path(args.csv).resolve().parent
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "model_curve.sp").write_text(deck_text(parameters, settings, args.osdi))
        with open(folder / "model_curve.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "model_curve.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
        text = (folder / "model_curve.log").read_text()
        if status != 0 or any(line.lower().startswith("error") for line in text.splitlines()):
            raise measure.MeasureError("ngspice failed, see model_curve.log")
        data = measure.read_columns(folder / "model_curve.txt")
        time = np.real(measure.column(data, "time"))
        rows = []
        for index, level in enumerate(LEVELS_DBM):
            rest = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"rest{index} = ")]
            if len(rest) != 1:
                raise measure.MeasureError(f"no rest level for {level} dBm")
            signal = np.real(measure.column(data, f"vout{index}"))
            samples = [measure.window_mean(time, signal, start, stop, CARRIER) - rest[0] for start, stop in WINDOWS]
            rows.append((level, model.settled(samples)[0] * 1e3))
    except (measure.MeasureError, OSError) as error:
        print(f"error: model curve: {error}", file=sys.stderr)
        return 1
    with open(args.csv, "w") as handle:
        handle.write(f"# Verilog-A model with the parameters fitted in {args.run}\n")
        handle.write("pin_dbm,dv_mv\n")
        for level, output in rows:
            handle.write(f"{level:g},{output:.6g}\n")
    print(f"wrote {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
