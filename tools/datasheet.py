#!/usr/bin/env python3
"""Datasheet tables of the pixel, written from the values.csv of sign-off runs."""
import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
NOT_RUN = "not run"

# benches whose rows go into their own tables
POWER_BENCHES = {"wake", "pdown"}
MODEL_BENCHES = {"model"}

# The lna and lnatran decks see the core only as the balun's load and the LNA's bias, so the
# schematic run leaves them out; their rows come from the whole sign-off run alone.
LNA_BENCHES = {"lna", "lnatran"}

# parameter and conditions for the table; a row missing here is printed with its own words
PARAMETERS = {
    "lna_gain": ("LNA transducer gain", "140 GHz, 50 ohm source into the balun and detector"),
    "lna_nf": ("LNA noise figure", "140 GHz, 50 ohm source at 290 K"),
    "s11": ("Input reflection S11", "140 GHz, 50 ohm"),
    "lna_stability": ("Least stability factor mu", "LNA two-port, 1 to 300 GHz"),
    "lna_transient": ("LNA gain error of the transient", "2 ns CW at 140 GHz, 0.25 ps steps, against .ac"),
    "responsivity": ("Responsivity", "-60 dBm CW at 140 GHz, differential output"),
    "nep": ("NEP", "100 Hz, referred to the antenna, without noise self-mixing"),
    "function_typ": ("Output change of the whole chain", "-60 dBm CW step at 140 GHz"),
    "function": ("Output change of the whole chain", "-60 dBm CW step at 140 GHz"),
    "noise_compression": ("Detector compression", "at the LNA's output noise power, against a tenth of it"),
    "gain_table": ("Code table against the calibration rule", "code that the rule picks less the table's code"),
    "gain_step": ("LNA gain step", "140 GHz, between neighbouring codes from the floor code to 63, and from the code picked where lower"),
    "chain_headroom": ("Headroom under the LNA's noise", "-60 dBm step at VOP - VON on a stand-in for the noise, against the step from rest"),
    "det_vce": ("Detector VCE at rest", "largest of the pairs"),
    "det_vce_loaded": ("Detector VCE at the largest detected power", "least of the pairs, noise stand-in and -60 dBm"),
    "cascode_vds": ("Detector cascode VDS at the largest detected power", "least of the two"),
    "wakeup": ("Wake-up time", "no RF, PD falling to bias within 1% and output within 1 mV"),
    "pd_current": ("Power-down supply current", "PD high, IREF included"),
    "active_power": ("Active power", "settled, from VDD and IREF"),
    "offset": ("Untrimmed output offset", "no RF, mismatch"),
    "model_agreement": ("Model against transistors on responsivity (model)", "-60 dBm CW at 140 GHz"),
    "netd": ("NETD (model)", "3.125 ms integration, LNA noise bandwidth, radiometric noise included"),
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None = None
    maximum: float | None = None
    corners: list[str] | None = None
    at: dict | None = None
    samples: int | None = None
    statistic: str | None = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    corners: list[str]
    conditions: dict[str, dict]
    cells: list[str]
    rows: list[Row]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        return None


@dataclass
class Run:
    label: str
    command: str
    path: Path | None
    netlist: str = ""
    benches: set[str] = field(default_factory=set)
    values: dict[str, dict[str, list[float | None]]] = field(default_factory=dict)

    def given(self):
        return self.path is not None


def read_tables(path, root):
    """A configuration's tables, each include ahead of the file that includes it."""
    try:
        table = tomllib.loads((Path(root) / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    includes = table.get("include", [])
    tables = []
    for name in includes if isinstance(includes, list) else [includes]:
        tables += read_tables(name, root)
    return tables + [table]


def load_config(path, root=Path(".")):
    """Corners, cells and rows of a configuration and its includes, whose paths are from the root."""
    tables = read_tables(path, root)

    corner_tables, cells, rows = {}, [], []
    for table in tables:
        corner_tables.update({corner["name"]: corner for corner in table.get("corner", [])})
        cells += table.get("library", {}).get("cells", [])
        for spec in table.get("spec", []):
            rows.append(Row(name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                            about=spec.get("about", ""), minimum=spec.get("min"), maximum=spec.get("max"),
                            corners=spec.get("corners"), at=spec.get("at"), samples=spec.get("samples"),
                            statistic=spec.get("statistic"), stretch=spec.get("stretch", False)))
    if TYPICAL not in corner_tables:
        raise DatasheetError(f"{path}: no corner named {TYPICAL}")
    return Config(corners=list(corner_tables), conditions=corner_tables, cells=cells, rows=rows)


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def read_values(path, config):
    """Values of one run by row and where; None stands for a row printed with no value."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        name, where, text_value, unit, _ = fields
        row = config.row(name)
        if row is None:
            raise DatasheetError(f"{path}:{number}: no row {name!r} in the configuration")
        if corner_of(where) not in config.corners:
            raise DatasheetError(f"{path}:{number}: no corner in {where!r}")
        if unit != row.unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, where {name} is in {row.unit!r}")
        if text_value.strip() == "":
            value = None
        else:
            try:
                value = float(text_value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {text_value!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {text_value!r} is not finite")

        found = values.setdefault(name, {}).setdefault(where, [])
        if found and not row.samples:
            raise DatasheetError(f"{path}:{number}: {name} at {where!r} twice")
        found.append(value)

    for name, wheres in values.items():
        if config.row(name).samples:
            for where, found in wheres.items():
                if len(found) != 2:
                    raise DatasheetError(f"{path}: {name} at {where!r} has {len(found)} values, "
                                         "not the two ends of its spread")
    return values


def read_netlist(spec_folder, config):
    """How each cell was simulated, from the headers that sign-off writes into cells.spice."""
    pattern = re.compile(r"^\* (\S+?)(, extracted by (.+))?$")
    kinds = {}
    for cells in sorted(Path(spec_folder).glob("*/*/cells.spice")):
        # sign-off heads each cell once, and a netlist of the project's own may repeat the name
        seen = set()
        with open(cells) as handle:
            for line in handle:
                match = pattern.match(line.rstrip("\n"))
                if match and match.group(1) in config.cells and match.group(1) not in seen:
                    seen.add(match.group(1))
                    kind = f"extracted by {match.group(3)}" if match.group(2) else "schematic"
                    kinds.setdefault(match.group(1), set()).add(kind)
    if not kinds:
        raise DatasheetError(f"{spec_folder}: no cells.spice names the netlist of the run")
    mixed = [cell for cell, found in kinds.items() if len(found) > 1]
    if mixed:
        raise DatasheetError(f"{spec_folder}: {', '.join(mixed)} simulated both extracted and schematic")

    groups = {}
    for cell in config.cells:
        if cell in kinds:
            groups.setdefault(kinds[cell].pop(), []).append(cell)
    return "; ".join(f"{', '.join(cells)} {kind}" for kind, cells in groups.items())


def load_run(label, command, path, config, extracted):
    if path is None:
        return Run(label=label, command=command, path=None)
    path = Path(path)
    values = read_values(path, config)
    netlist = read_netlist(path.parent, config)
    if extracted != ("extracted" in netlist):
        raise DatasheetError(f"{path}: the {label} column is given a run with {netlist}")
    benches = {folder.name for folder in path.parent.iterdir() if folder.is_dir()}
    return Run(label=label, command=command, path=path, netlist=netlist, benches=benches, values=values)


def number(value):
    return f"{value:.5g}"


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f">= {number(row.minimum)}")
    if row.maximum is not None:
        parts.append(f"<= {number(row.maximum)}")
    text = ", ".join(parts) or "none"
    if row.corners:
        text += f" at {', '.join(row.corners)}"
    return text + (" (stretch)" if row.stretch else "")


def setting(key, value):
    if key == "temp":
        return f"{value} C"
    if key == "vdd":
        return f"VDD {value} V"
    return f"{key} = {value}"


def conditions(row):
    parameter, words = PARAMETERS.get(row.name, (row.about, ""))
    extra = [setting(key, value) for key, value in (row.at or {}).items()]
    return parameter, ", ".join(part for part in [words] + extra if part)


def expected_corners(row, config):
    return row.corners or config.corners


def why_not_run(row, run):
    if not run.given():
        return "no values.csv of this run was given"
    if row.bench in LNA_BENCHES and row.bench not in run.benches:
        return f"the {row.bench} bench is not in this run, because the core is only its LNA's bias and load"
    if row.bench not in run.benches:
        return f"the {row.bench} bench is not in this run"
    return f"the {row.bench} bench ran but gave no value (sign-off leaves out a row when any of its runs fails)"


def spread(row, run, config, notes):
    """Least, typical and greatest value over the corners that judge the row, as text."""
    if not run.given():
        return [NOT_RUN] * 3
    found = run.values.get(row.name, {})
    by_corner = {}
    for where, values in found.items():
        by_corner.setdefault(corner_of(where), []).extend(values)

    corners = expected_corners(row, config)
    missing = [corner for corner in corners if not by_corner.get(corner) or None in by_corner[corner]]
    if len(missing) == len(corners):
        notes.append(f"{row.name}, {run.label}: {why_not_run(row, run)}")
    elif missing:
        notes.append(f"{row.name}, {run.label}, {', '.join(missing)}: values.csv holds no value")

    typical = by_corner.get(TYPICAL, [])
    if len(typical) > 1:
        raise DatasheetError(f"{run.path}: {row.name} has {len(typical)} values at {TYPICAL}")
    typical_text = number(typical[0]) if typical and typical[0] is not None else NOT_RUN
    if missing:
        return [NOT_RUN, typical_text, NOT_RUN]

    values = [value for corner in corners for value in by_corner[corner]]
    return [number(min(values)), typical_text, number(max(values))]


def list_table(title, header, lines, widths=None):
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            out.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return out + [""]


def run_sentence(runs):
    parts = []
    for run in runs:
        if run.given():
            parts.append(f"The {run.label} columns come from ``{run.command}`` ({run.netlist}).")
        else:
            parts.append(f"The {run.label} columns are not run: no values.csv of ``{run.command}`` was given.")
    return " ".join(parts)


def note_lines(notes):
    if not notes:
        return []
    return ["Not run:", ""] + [f"- {note}" for note in notes] + [""]


def spread_table(title, lead, rows, runs, config):
    header = ["Parameter", "Conditions", "Limit", "Unit"]
    for run in runs:
        header += [f"Min, {run.label}", f"Typ ({TYPICAL}), {run.label}", f"Max, {run.label}"]
    lines, notes = [], []
    for row in rows:
        parameter, words = conditions(row)
        line = [parameter, words, limit_text(row), row.unit]
        for run in runs:
            line += spread(row, run, config, notes)
        lines.append(line)
    out = [title, "~" * len(title), "", lead + " " + run_sentence(runs), ""]
    return out + list_table(title, header, lines) + note_lines(notes)


def offset_table(rows, runs):
    title = "Offset under mismatch"
    header = ["Parameter", "Run", "Where", "Mean", "3 sigma", "Mean - 3 sigma", "Mean + 3 sigma", "Limit", "Unit"]
    lines, notes = [], []
    for row in rows:
        if row.statistic != "3sigma":
            raise DatasheetError(f"{row.name}: statistic {row.statistic!r}, where the table gives 3 sigma")
        parameter, _ = conditions(row)
        for run in runs:
            found = run.values.get(row.name, {})
            if run.given() and not any(corner_of(where) == TYPICAL for where in found):
                notes.append(f"{row.name}, {run.label}, {TYPICAL}: {why_not_run(row, run)}")
            if not found:
                lines.append([parameter, run.label, NOT_RUN] + [NOT_RUN] * 4 + [limit_text(row), row.unit])
            for where, (low, high) in found.items():
                if low is None or high is None:
                    lines.append([parameter, run.label, where] + [NOT_RUN] * 4 + [limit_text(row), row.unit])
                    continue
                low, high = min(low, high), max(low, high)
                lines.append([parameter, run.label, where, number((low + high) / 2), number((high - low) / 2),
                              number(low), number(high), limit_text(row), row.unit])
    lead = ("The offset is untrimmed, with no RF, over fixed-seed mismatch samples. "
            "Sign-off holds both ends, mean - 3 sigma and mean + 3 sigma, to the limit.")
    out = [title, "~" * len(title), "", lead + " " + run_sentence(runs), ""]
    return out + list_table(title, header, lines) + note_lines(notes)


def write_tables(config, runs, generator):
    electrical, power, offset, model = [], [], [], []
    for row in config.rows:
        if row.bench in MODEL_BENCHES:
            model.append(row)
        elif row.samples:
            offset.append(row)
        elif row.bench in POWER_BENCHES:
            power.append(row)
        else:
            electrical.append(row)

    corners = ", ".join(config.corners)
    corner_header = ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors", "HBTs"]
    corner_lines = [[name] + [str(config.conditions[name].get(key, "typical"))
                              for key in ("process", "vdd", "temp", "res", "cap", "hbt")]
                    for name in config.corners]
    runs_header = ["Columns", "Command", "Netlist", "Values"]
    runs_lines = [[run.label, f"``{run.command}``", run.netlist if run.given() else NOT_RUN,
                   f"``{run.path}``" if run.given() else NOT_RUN] for run in runs]

    out = [f".. Generated by {generator} from the sign-off values; do not edit.",
           "",
           "Characteristics over corners",
           "----------------------------",
           "",
           f"Every figure is from a transistor simulation at the corners {corners}, except those in "
           "Model figures. Min and Max are taken over the corners at which the specification judges "
           f"the row, and Typ is the {TYPICAL} corner. A cell that no simulation filled reads {NOT_RUN}.",
           ""]
    out += list_table("Corners", corner_header, corner_lines)
    out += list_table("Runs", runs_header, runs_lines)
    out += spread_table("Electrical characteristics",
                        "RFIN is driven from 50 ohm, and each video output is loaded with 1 pF.",
                        electrical, runs, config)
    out += spread_table("Power-down and wake-up",
                        "PD is driven through 200 ohm, and the readout's mirror sources IREF.", power, runs, config)
    out += offset_table(offset, runs)
    out += spread_table("Model figures",
                        "These figures come from the Verilog-A model, not from transistors, and "
                        "model_agreement compares the two on responsivity.", model, runs, config)
    return "\n".join(out).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--out", required=True)
    parser.add_argument("--extracted", help="values.csv of the whole sign-off run")
    parser.add_argument("--extracted-run", default="make signoff")
    parser.add_argument("--schematic", help="values.csv of the schematic run")
    parser.add_argument("--schematic-run", default="signoff sim --schematic")
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        runs = [load_run("extracted", args.extracted_run, args.extracted, config, extracted=True),
                load_run("schematic", args.schematic_run, args.schematic, config, extracted=False)]
        if not any(run.given() for run in runs):
            raise DatasheetError("neither run is given")
        text = write_tables(config, runs, "tools/datasheet.py")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
