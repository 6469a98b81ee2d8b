#!/usr/bin/env python3
# =============================================================================
#  results_table.py      README results table from a sign-off run
# =============================================================================
"""Prints the Markdown table of the README from build/signoff/felpre after `signoff run`.

The table is typed into the README by hand from this output, with the run named beside it.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

RUN = Path(next((arg for arg in sys.argv[1:] if not arg.startswith("--")), "build/signoff/felpre"))
CONFIGS = [Path("signoff/felpre.limits.toml"), Path("signoff/felpre.toml")]


def spec_rows():
    """(name, bench) of the [[spec]] rows, in the order of the run's table: the included file first."""
    return [(row["name"], row["figure"].split(".")[0]) for path in CONFIGS for row in tomllib.loads(path.read_text()).get("spec", [])]


def core_view(bench):
    """'extracted' where the bench's deck simulates felpre_core, whose layout is listed; else 'schematic'."""
    decks = {entry["name"]: entry.get("deck") for path in CONFIGS for entry in tomllib.loads(path.read_text()).get("bench", [])}
    deck = decks.get(bench)
    if not deck:
        return "-"
    text = Path(deck).read_text()
    if "closed_loop.inc" in text:
        text += Path(deck).parent.joinpath("closed_loop.inc").read_text()
    return "extracted core" if "felpre_core" in text else "schematic"


def main():
    values = {}
    with (RUN / "spec" / "values.csv").open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)
    lines = (RUN / "spec" / "table.md").read_text().splitlines()[2:]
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
        worst_text = f"{float(worst):.4g}" if worst else "-"
        print(f"| {name} | {limit} {unit} | {typical_text} | {worst_text} | {where or '-'} | {status} | {bench} | {core_view(bench)} |")


SIDE = {"noise": ["vno_cm_nv", "r_dc_gohm", "tail_margin_mv", "in_dc_err_mv"],
        "gain": ["sink_vds_min_mv", "stack_min_mv", "casc_margin_mv", "cf_pf"],
        "loop": ["fc_mhz", "fc_cm_mhz", "pm_reset_deg"], "function": ["release_phase_deg"]}


def side_figures():
    """Figures the benches print beside their rows, per run folder, from run.log and post.log."""
    for bench, names in SIDE.items():
        print()
        print(f"| {bench} run | " + " | ".join(names) + " |")
        print("|---|" + "---|" * len(names))
        for folder in sorted((RUN / "spec" / bench).iterdir()):
            text = "".join((folder / log).read_text(errors="replace") for log in ("run.log", "post.log") if (folder / log).exists())
            found = {name: re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text) for name in names}
            cells = [f"{float(found[name][-1]):.4g}" if found[name] else "-" for name in names]
            print(f"| {folder.name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
    if "--side" in sys.argv:
        side_figures()
