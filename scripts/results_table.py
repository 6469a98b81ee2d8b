#!/usr/bin/env python3
# =============================================================================
#  results_table.py      results tables from sign-off runs
# =============================================================================
"""README table:     python3 scripts/results_table.py [RUN_FOLDER] [--side]
Datasheet tables:    python3 scripts/results_table.py --rst REPORT... [--sim FOLDER...] [--write FILE]

The README table is typed in by hand from the printed output. The datasheet tables are written
between the marker comments of FILE, or printed when no FILE is given.
"""

import argparse
import csv
import json
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff/felpre.limits.toml", ROOT / "signoff/felpre.toml"]
CONFIG_FOLDERS = ["signoff", "plots", "crossings"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
EXTRACTED = "felpre_core, extracted by Magic"


class TableError(Exception):
    """A run cannot give its table."""


def spec_rows():
    """(name, bench) of the [[spec]] rows, in the order of the run's table: the included file first."""
    return [(row["name"], row["figure"].split(".")[0]) for path in CONFIGS for row in tomllib.loads(path.read_text()).get("spec", [])]


# Rows whose figure comes from no transistor netlist, or from the model
ROW_VIEWS = {"model_noise": "model against extracted core", "model_gain": "model against extracted core",
             "model_noise_own": "model", "logic_bench": "RTL and model", "logic_reset": "RTL",
             "flow_violations": "RTL through the flow", "flow_setup": "RTL through the flow",
             "flow_hold": "RTL through the flow"}


def core_view(bench):
    """'extracted' where the bench's deck simulates felpre_core, whose layout is listed; else 'schematic'."""
    decks = {entry["name"]: entry.get("deck") for path in CONFIGS for entry in tomllib.loads(path.read_text()).get("bench", [])}
    deck = decks.get(bench)
    if not deck:
        return "-"
    text = (ROOT / deck).read_text()
    if "closed_loop.inc" in text:
        text += (ROOT / deck).parent.joinpath("closed_loop.inc").read_text()
    return "extracted core" if "felpre_core" in text else "schematic"


# -----------------------------------------------------------------------------
#  README table
# -----------------------------------------------------------------------------

def readme_table(run):
    values = {}
    with (run / "spec" / "values.csv").open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)
    lines = (run / "spec" / "table.md").read_text().splitlines()[2:]
    rows = spec_rows()
    if len(lines) != len(rows):
        raise SystemExit(f"results_table: {len(lines)} rows in the run's table, {len(rows)} in the configuration")

    print("| Row | Limit | Typical (tt) | Worst | Where | Status | Bench | Core |")
    print("|---|---|---|---|---|---|---|---|")
    for (name, bench), line in zip(rows, lines):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        limit, worst, unit, where, status = cells[1], cells[2], cells[3], cells[4], cells[7]
        typical = [row["value"] for row in values.get(name, []) if row["where"].split()[0] == "tt"]
        numbers = sorted(float(value) for value in typical)
        typical_text = (f"{numbers[0]:.4g} to {numbers[-1]:.4g}" if len(numbers) > 2
                        else " / ".join(f"{value:.4g}" for value in numbers) or "-")
        worst_text = f"{float(worst):.4g} {unit}" if worst else "-"
        typical_text = f"{typical_text} {unit}" if numbers else typical_text
        print(f"| {name} | {limit} {unit} | {typical_text} | {worst_text} | {where or '-'} | {status} | {bench} | {ROW_VIEWS.get(name) or core_view(bench)} |")


SIDE = {"noise": ["vno_cm_nv", "r_dc_gohm", "tail_margin_mv", "in_dc_err_mv"],
        "gain": ["sink_vds_min_mv", "stack_min_mv", "casc_margin_mv", "cf_pf"],
        "loop": ["fc_mhz", "fc_cm_mhz", "pm_reset_deg"], "function": ["release_phase_deg"]}


def logged_figures(folder, names):
    """The last value printed under each name in a run folder's run.log and post.log; None where absent."""
    text = "".join((folder / log).read_text(errors="replace") for log in ("run.log", "post.log") if (folder / log).exists())
    found = {name: re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text) for name in names}
    return {name: float(found[name][-1]) if found[name] and found[name][-1] != "failed" else None for name in names}


def side_figures(run):
    """Figures the benches print beside their rows, per run folder."""
    for bench, names in SIDE.items():
        print()
        print(f"| {bench} run | " + " | ".join(names) + " |")
        print("|---|" + "---|" * len(names))
        for folder in sorted((run / "spec" / bench).iterdir()):
            figures = logged_figures(folder, names)
            cells = [f"{figures[name]:.4g}" if figures[name] is not None else "-" for name in names]
            print(f"| {folder.name} | " + " | ".join(cells) + " |")


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------

ROW_TEXT = re.compile(r"^(?P<worst>\S+) (?P<unit>.+?) \((?P<bound>at most|at least) (?P<limit>\S+)\) at (?P<where>[^;]+?)"
                      r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>\S+)(?:, \d+ outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\S+), (?P<verdict>met|missed) on the \w+: (?P<text>.+)$")


def config_paths(name):
    """The configuration named name (its name key, or its file name) and the files it includes."""
    for folder in CONFIG_FOLDERS:
        for path in sorted((ROOT / folder).glob("*.toml")):
            if path.name.endswith(".limits.toml"):
                continue
            data = tomllib.loads(path.read_text())
            if data.get("name", path.stem) == name:
                included = data.get("include", [])
                included = [included] if isinstance(included, str) else included
                return [ROOT / item for item in included] + [path]
    raise TableError(f"no configuration named {name} under {', '.join(CONFIG_FOLDERS)}")


def config_rows(paths):
    """[[spec]] rows of a configuration by name, with their bench."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = dict(row, bench=row["figure"].split(".")[0])
    return rows


def read_values(path):
    """Rows of a run's spec/values.csv: {row: [(where, value, unit)]}."""
    if not path.is_file():
        raise TableError(f"no values file at {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where, value and unit columns")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path} line {line}: value {entry['value']!r} is not a number") from None
            if not entry["where"] or value != value:
                raise TableError(f"{path} line {line} is garbled")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def read_report(path):
    """Verdict and rows of a report.json: {name, verdict, rows: {row: (status, text, pending)}, inputs}."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON: {error.msg} at line {error.lineno}") from None
    try:
        name, verdict, spec = report["name"], report["verdict"], report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
        rows = {item["name"]: (item["status"], item["text"], item.get("pending")) for item in items}
    except (KeyError, TypeError):
        raise TableError(f"{path} has no name, verdict or spec check with items") from None
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            rows[match["name"]] = ("pass" if match["verdict"] == "met" else "missed", match["text"], None)
    return {"name": name, "verdict": verdict, "rows": rows, "inputs": report.get("inputs", {})}


def parse_where(where):
    """'ss_hot range4p=1 sample 10' -> ('ss_hot', 'range4p=1', 10)."""
    words = where.split()
    if not words:
        raise TableError("an empty where")
    corner, rest, sample = words[0], [], None
    index = 1
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
        elif "=" in words[index]:
            rest.append(words[index])
            index += 1
        else:
            raise TableError(f"cannot read where {where!r}")
    return corner, " ".join(rest), sample


def folder_name(where):
    return re.sub(r"[ =]", "_", where)


# -----------------------------------------------------------------------------
#  Lines of the characteristics table
# -----------------------------------------------------------------------------

def summarize(entries):
    """Least, typical and greatest of (where, value) pairs, each with its where.

    The typical value is the one at tt, or the median of the tt samples where there are
    several. Either end is the first where at which it occurs.
    """
    if not entries:
        raise TableError("nothing to summarize")
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    typical = [value for where, value in entries if parse_where(where)[0] == "tt"]
    corners = []
    for where, _ in entries:
        corner = parse_where(where)[0]
        if corner not in corners:
            corners.append(corner)
    return {"min": least, "max": greatest, "typ": statistics.median(typical) if typical else None,
            "samples": len(typical), "corners": corners}


def parameter_text(about, parameters, corners, samples):
    """The row's about, narrowed to one set of parameters."""
    text = about.replace(", extracted core", "").replace(" (stretch)", "")
    for item in parameters.split():
        key, value = item.split("=", 1)
        if key == "range4p":
            word, general = ("4 pF range" if value == "1" else "2 pF range"), "both ranges"
        elif key == "ramp_us":
            word, general = (f"{value} us ramp" if float(value) < 1000 else f"{float(value) / 1000:g} ms ramp"), "fast and slow ramps"
        else:
            word, general = item, None
        if general and general in text:
            text = text.replace(general, word)
        elif word not in text:
            text += ", " + word
    if set(corners) != set(CORNERS):
        text += ", " + ", ".join(corners) + " only"
    if samples > 1:
        text += f", {samples} samples at each corner"
    return text[:1].upper() + text[1:]


def number(value):
    if value is None:
        return "-"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def extreme(entry):
    where, value = entry
    corner, _, sample = parse_where(where)
    return f"{number(value)} ({corner}" + (f" s{sample}" if sample else "") + ")"


def close(printed, value):
    return abs(float(printed) - value) <= 1e-4 * max(abs(value), 1e-12) + 1e-12


def check_against_report(name, entries, text):
    """The report's own worst, count and range must agree with the values file."""
    match = ROW_TEXT.match(text)
    if not match:
        raise TableError(f"row {name}: cannot read the report's text {text!r}")
    numbers = [value for _, value in entries]
    if not any(close(match["worst"], value) for value in numbers):
        raise TableError(f"row {name}: the report's worst {match['worst']} is not among the values")
    if match["count"]:
        if int(match["count"]) != len(numbers):
            raise TableError(f"row {name}: the report counts {match['count']} values, the values file {len(numbers)}")
        if not (close(match["low"], min(numbers)) and close(match["high"], max(numbers))):
            raise TableError(f"row {name}: the report's range {match['low']} to {match['high']} differs from the values file")
    elif len(numbers) != 1:
        raise TableError(f"row {name}: the report gives one value, the values file {len(numbers)}")
    return f"{match['bound']} {match['limit']}"


def netlist_of(spec, bench, wheres):
    """'extracted core' where every run folder simulated the extracted felpre_core, else 'schematic'."""
    views = set()
    for where in wheres:
        cells = spec / bench / folder_name(where) / "cells.spice"
        if not cells.is_file():
            raise TableError(f"no netlist of the run at {cells}")
        views.add("extracted core" if EXTRACTED in cells.read_text(errors="replace") else "schematic")
    if len(views) != 1:
        raise TableError(f"bench {bench}: some runs simulated the extracted core and some did not")
    return views.pop()


class Run:
    """One run: a report.json of `signoff run` beside its spec folder, or a `signoff sim` folder."""

    def __init__(self, path):
        path = Path(path)
        if path.suffix == ".json":
            report = read_report(path)
            self.folder, self.name, self.verdict = path.parent, report["name"], report["verdict"]
            self.status = report["rows"]
            self.config = config_paths(self.name)
            self.command = f"signoff run {self.config[-1].relative_to(ROOT)}"
        else:
            self.folder = path
            config_name, _, benches = path.name.partition(".sim.")
            if not benches:
                raise TableError(f"{path} is neither a report.json nor a signoff sim folder")
            self.name, self.verdict, self.status = path.name, None, None
            self.config = config_paths(config_name)
            self.command = f"signoff sim {self.config[-1].relative_to(ROOT)} {benches.replace('+', ' ')}"
        self.spec = self.folder / "spec"
        self.values = read_values(self.spec / "values.csv")
        self.rows = config_rows(self.config)

    def lines(self):
        """One line for each row and set of parameters, in the configuration's order."""
        result = []
        for name, row in self.rows.items():
            entries = self.values.get(name)
            if not entries:
                continue
            numbers = [value for _, value, _ in entries]
            if self.status is not None:
                status, text, _ = self.status.get(name, (None, None, None))
                if status is None:
                    raise TableError(f"row {name} has values but no verdict in the report of {self.name}")
                limit = check_against_report(name, [(where, value) for where, value, _ in entries], text)
            else:
                limit = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
                held = max(numbers) <= row["max"] if "max" in row else min(numbers) >= row["min"]
                status = "pass" if held else "fail"
            if row.get("stretch"):
                limit += ", stretch"
            if status != "pass":
                limit += f", {status}"
            groups = {}
            for where, value, unit in entries:
                groups.setdefault(parse_where(where)[1], []).append((where, value))
            for parameters, group in groups.items():
                summary = summarize(group)
                result.append({"row": name, "summary": summary, "limit": limit, "unit": entries[0][2],
                               "parameter": parameter_text(row.get("about", name), parameters, summary["corners"], summary["samples"]),
                               "netlist": ROW_VIEWS.get(name) or netlist_of(self.spec, row["bench"], [where for where, _ in group]),
                               "run": self.name})
        return result

    def side(self, bench, names):
        """{corner: {name: value}} from the run folders of bench at the five corners alone."""
        figures = {}
        for corner in CORNERS:
            folder = self.spec / bench / corner
            if folder.is_dir():
                figures[corner] = logged_figures(folder, names)
        return figures

    def missing(self):
        """Rows of the report that gave no value, with the report's reason."""
        if self.status is None:
            return []
        return [(name, pending or text) for name, (status, text, pending) in self.status.items()
                if name in self.rows and name not in self.values and status != "pass"]


# -----------------------------------------------------------------------------
#  RST
# -----------------------------------------------------------------------------

def list_table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(width) for width in widths), ""]
    for cells in [header] + rows:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return out


def characteristics(runs):
    lines = [line for run in runs for line in run.lines()]
    if not lines:
        raise TableError("the runs hold no rows with values")
    text = textwrap.wrap("The figures below are the least, typical and greatest of each row over the corners "
                         "and samples that it ran at, with the corner (and sample) of each end. Typical is the "
                         "value at tt, or the median of the tt samples. The runs are:", 76) + [""]
    for run in runs:
        verdict = f", verdict {run.verdict}" if run.verdict else ""
        text.append(f"- {run.name}: ``{run.command}``{verdict}")
    text.append("")
    rows = [[line["row"], line["parameter"], extreme(line["summary"]["min"]), number(line["summary"]["typ"]),
             extreme(line["summary"]["max"]), line["limit"], line["unit"], line["netlist"], line["run"]]
            for line in lines]
    for run in runs:
        noise = run.side("noise", ["vno_cm_nv"]) if (run.spec / "noise").is_dir() else {}
        values = [(corner, figures["vno_cm_nv"]) for corner, figures in noise.items() if figures["vno_cm_nv"] is not None]
        if values:
            summary = summarize(values)
            about = parameter_text("output common-mode noise at 27 kHz, 2 pF range, printed by the noise bench",
                                   "", summary["corners"], 1)
            rows.append(["vno_cm_nv", about, extreme(summary["min"]), number(summary["typ"]), extreme(summary["max"]),
                         "-", "nV/rtHz", netlist_of(run.spec, "noise", summary["corners"]), run.name])
    text += list_table(["Row", "Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Netlist", "Run"],
                       rows, [10, 30, 12, 8, 12, 12, 7, 9, 9])
    missing = [item for run in runs for item in run.missing()]
    if missing:
        text += ["", "The rows below gave no value in these runs."]
        text += [""] + list_table(["Row", "Reason"], [[name, reason] for name, reason in missing], [16, 60])
    return text


CORNER_FIGURES = {
    "supply figures": (
        "The idd bench prints the supply current over one carrier period at full output, the noise bench the "
        "tail's margin over its Vdsat, and the gain bench the least sink Vds over the carrier period in the 2 pF range. The 4 pF range gives the same Vds, since the output swing is the same.",
        [("idd", "", "idd_ma", "Supply current (mA)"), ("noise", "", "tail_margin_mv", "Tail margin (mV)"),
         ("gain", "_range4p_0", "sink_vds_min_mv", "Least sink Vds (mV)")]),
    "loop figures": (
        "The gain bench prints the feedback capacitance that it measures, against which the gain error is "
        "judged, and the loop bench the crossovers and the differential margin in reset, where the feedback "
        "factor is 1.",
        [("gain", "_range4p_0", "cf_pf", "Cf, 2 pF range (pF)"), ("gain", "_range4p_1", "cf_pf", "Cf, 4 pF range (pF)"),
         ("loop", "_range4p_0", "fc_mhz", "Crossover, 2 pF (MHz)"), ("loop", "_range4p_1", "fc_mhz", "Crossover, 4 pF (MHz)"),
         ("loop", "_range4p_0", "fc_cm_mhz", "CM crossover (MHz)"),
         ("loop", "_range4p_0", "pm_reset_deg", "Reset margin, 2 pF (deg)"),
         ("loop", "_range4p_1", "pm_reset_deg", "Reset margin, 4 pF (deg)")]),
    "dc path figures": (
        "The noise bench prints the small-signal resistance of a DC path biased like those of the circuit, "
        "and the largest distance of either input from vcm at the operating point, 2 pF range.",
        [("noise", "", "r_dc_gohm", "DC path (GOhm)"), ("noise", "", "in_dc_err_mv", "Input DC error (mV)")]),
}


def corner_table(runs, columns):
    found_columns, sources = [], []
    for bench, suffix, name, title in columns:
        for run in runs:
            found = {}
            for corner in CORNERS:
                folder = run.spec / bench / f"{corner}{suffix}"
                if folder.is_dir():
                    found[corner] = logged_figures(folder, [name])[name]
            if all(found.get(corner) is not None for corner in CORNERS):
                found_columns.append((title, found))
                if run.name not in sources:
                    sources.append(run.name)
                break
        else:
            raise TableError(f"no run gives {name} from bench {bench} at all five corners")
    rows = [[corner] + [number(found[corner]) for _, found in found_columns] for corner in CORNERS]
    return sources, list_table(["Corner"] + [title for title, _ in found_columns], rows, [10] + [10] * len(found_columns))


def corner_block(group):
    intro, columns = CORNER_FIGURES[group]

    def make(runs):
        sources, table = corner_table(runs, columns)
        return textwrap.wrap(intro + " The figures come from run " + " and run ".join(sources) + ".", 76) + [""] + table

    return make


BLOCKS = {"characteristics": characteristics, **{group: corner_block(group) for group in CORNER_FIGURES}}


def rewrite(path, blocks):
    """Replaces the text between '.. NAME begin' and '.. NAME end' for each block."""
    text = Path(path).read_text()
    for name, lines in blocks.items():
        pattern = re.compile(rf"(?ms)^(\.\. {name} begin[^\n]*\n).*?^(\.\. {name} end[^\n]*\n)")
        if len(pattern.findall(text)) != 1:
            raise TableError(f"{path} must hold exactly one pair of '.. {name} begin' and '.. {name} end' lines")
        body = "\n" + "\n".join(lines) + "\n\n"
        text = pattern.sub(lambda match: match.group(1) + body + match.group(2), text)
    Path(path).write_text(text)


def datasheet(reports, sims, write):
    runs = [Run(path) for path in reports] + [Run(path) for path in sims]
    blocks = {name: make(runs) for name, make in BLOCKS.items()}
    if write:
        rewrite(write, blocks)
        print(f"results_table: {write} rewritten from {', '.join(run.name for run in runs)}")
    else:
        for name, lines in blocks.items():
            print(f".. {name}")
            print("\n".join(lines))
            print()


def main(arguments):
    parser = argparse.ArgumentParser(description="results tables from sign-off runs")
    parser.add_argument("run", nargs="?", default="build/signoff/felpre", help="run folder for the README table")
    parser.add_argument("--side", action="store_true", help="add the README's figures beside the rows")
    parser.add_argument("--rst", nargs="+", metavar="REPORT", help="report.json of signoff run, for the datasheet")
    parser.add_argument("--sim", nargs="*", default=[], metavar="FOLDER", help="signoff sim folders, for the datasheet")
    parser.add_argument("--write", metavar="FILE", help="document whose marked blocks are rewritten")
    options = parser.parse_args(arguments)
    if options.rst:
        try:
            datasheet(options.rst, options.sim, options.write)
        except TableError as error:
            print(f"results_table: {error}", file=sys.stderr)
            return 1
        return 0
    readme_table(Path(options.run))
    if options.side:
        side_figures(Path(options.run))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
