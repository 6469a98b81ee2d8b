# =============================================================================
#  test_results_table.py      datasheet tables from made-up runs
# =============================================================================
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import results_table as table
from results_table import TableError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
EXTRACTED = "* felpre_core, extracted by Magic\n"


def write_run(folder, noise, text=None, cells=EXTRACTED, side=None):
    """A felpre run folder whose noise row has the given value at each corner."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"noise,{corner},{value},nV/rtHz,schematic" for corner, value in noise.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for corner in noise:
        run = spec / "noise" / corner
        run.mkdir(parents=True)
        if cells is not None:
            (run / "cells.spice").write_text(cells + ".subckt felpre_core\n.ends\n")
        if side is not None:
            (run / "post.log").write_text(f"vno_nv = {noise[corner]}\nvno_cm_nv = {side[corner]}\n")
    worst = max(noise, key=noise.get)
    if text is None:
        text = (f"{noise[worst]} nV/rtHz (at most 70) at {worst}; {len(noise)} values from "
                f"{min(noise.values()):.5g} to {max(noise.values()):.5g}")
    report = {"name": "felpre", "verdict": "OPEN",
              "checks": {"spec": {"items": [{"name": "noise", "status": "pass", "text": text},
                                            {"name": "model_noise", "status": "fail", "text": "there is no [[bench]] named model yet",
                                             "pending": "the model is not written yet"}],
                                  "notes": []}}}
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


# -----------------------------------------------------------------------------
#  Least, typical, greatest
# -----------------------------------------------------------------------------

def test_summary_of_known_values():
    summary = table.summarize([("tt", 40.0), ("ss_cold", 31.5), ("ff_hot", 52.5), ("ss_hot", 39.0)])
    assert summary["min"] == ("ss_cold", 31.5)
    assert summary["max"] == ("ff_hot", 52.5)
    assert summary["typ"] == 40.0


@pytest.mark.parametrize("entries", [[("ss_cold", 1.0), ("tt", 2.0), ("ff_hot", 3.0)],
                                     [("ff_hot", 3.0), ("tt", 2.0), ("ss_cold", 1.0)]])
def test_least_and_greatest_in_either_order(entries):
    summary = table.summarize(entries)
    assert summary["min"] == ("ss_cold", 1.0)
    assert summary["max"] == ("ff_hot", 3.0)


@pytest.mark.parametrize("entries", [[("ss_cold", -2.0), ("tt", 0.5), ("ff_cold", 7.0)],
                                     [("ff_cold", 7.0), ("tt", 0.5), ("ss_cold", -2.0)]])
def test_negative_least_in_either_order(entries):
    summary = table.summarize(entries)
    assert summary["min"] == ("ss_cold", -2.0)
    assert summary["max"] == ("ff_cold", 7.0)


def test_typical_is_the_median_of_the_tt_samples():
    entries = [(f"tt range4p=1 sample {index}", value) for index, value in enumerate([60.0, 66.0, 62.0], start=1)]
    entries.append(("ss_cold range4p=1 sample 1", 10.0))
    summary = table.summarize(entries)
    assert summary["typ"] == 62.0
    assert summary["samples"] == 3
    assert summary["min"] == ("ss_cold range4p=1 sample 1", 10.0)


def test_no_tt_value_gives_no_typical():
    assert table.summarize([("ss_cold", 1.0), ("ff_hot", 2.0)])["typ"] is None


def test_where_is_read_whole():
    assert table.parse_where("ss_hot range4p=1 sample 10") == ("ss_hot", "range4p=1", 10)
    assert table.parse_where("tt") == ("tt", "", None)
    with pytest.raises(TableError):
        table.parse_where("tt range4p")


def test_parameter_text_narrows_the_range():
    text = table.parameter_text("phase margin, both ranges, extracted core", "range4p=1", CORNERS, 1)
    assert text == "Phase margin, 4 pF range"
    assert table.parameter_text("start-up, fast and slow ramps", "ramp_us=1000", ["tt"], 1) == "Start-up, 1 ms ramp, tt only"


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------

def test_run_line_of_known_values(tmp_path):
    noise = {"tt": 39.66, "ss_cold": 31.58, "ss_hot": 39.41, "ff_cold": 39.39, "ff_hot": 52.42}
    run = table.Run(write_run(tmp_path, noise))
    [line] = run.lines()
    assert line["row"] == "noise"
    assert line["summary"]["min"] == ("ss_cold", 31.58)
    assert line["summary"]["max"] == ("ff_hot", 52.42)
    assert line["summary"]["typ"] == 39.66
    assert line["limit"] == "at most 70"
    assert line["netlist"] == "extracted core"
    assert run.missing() == [("model_noise", "the model is not written yet")]


def test_failing_row_on_the_pending_list_keeps_its_values(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 75.0]))
    path = write_run(tmp_path, noise)
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"][0].update(status="fail", pending="noise over its limit at ff_hot")
    path.write_text(json.dumps(report))
    [line] = table.Run(path).lines()
    assert line["summary"]["max"] == ("ff_hot", 75.0)
    assert line["limit"] == "at most 70, fail"


def test_schematic_run_is_marked(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    [line] = table.Run(write_run(tmp_path, noise, cells="* felpre_core\n")).lines()
    assert line["netlist"] == "schematic"


def test_common_mode_noise_line(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    side = dict(zip(CORNERS, [220.0, 250.0, 262.0, 181.0, 200.0]))
    text = table.characteristics([table.Run(write_run(tmp_path, noise, side=side))])
    row = text[text.index("   * - vno_cm_nv"):][:6]
    assert row[2] == "     - 181 (ff_cold)"
    assert row[3] == "     - 220"
    assert row[4] == "     - 262 (ss_hot)"


def test_report_range_that_disagrees_fails(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    path = write_run(tmp_path, noise, text="50 nV/rtHz (at most 70) at ff_hot; 5 values from 31 to 50")
    with pytest.raises(TableError, match="range"):
        table.Run(path).lines()


def test_report_count_that_disagrees_fails(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    path = write_run(tmp_path, noise, text="50 nV/rtHz (at most 70) at ff_hot; 10 values from 30 to 50")
    with pytest.raises(TableError, match="counts"):
        table.Run(path).lines()


def test_unread_report_text_fails(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    with pytest.raises(TableError, match="cannot read"):
        table.Run(write_run(tmp_path, noise, text="fifty, more or less")).lines()


def test_missing_report_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        table.Run(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"name": "felpre", "verdict": ')
    with pytest.raises(TableError, match="not JSON"):
        table.Run(path)


def test_report_without_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "felpre", "verdict": "OPEN", "checks": {}}))
    with pytest.raises(TableError, match="spec check"):
        table.Run(path)


def test_report_without_values_beside_it_fails(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    path = write_run(tmp_path, noise)
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(TableError, match="no values file"):
        table.Run(path)


def test_garbled_value_fails(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    path = write_run(tmp_path, noise)
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("41.0", "4x.0"))
    with pytest.raises(TableError, match="not a number"):
        table.Run(path)


def test_run_without_netlist_fails(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    with pytest.raises(TableError, match="no netlist"):
        table.Run(write_run(tmp_path, noise, cells=None)).lines()


def test_unknown_configuration_fails(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    path = write_run(tmp_path, noise)
    report = json.loads(path.read_text())
    report["name"] = "no_such_design"
    path.write_text(json.dumps(report))
    with pytest.raises(TableError, match="no configuration"):
        table.Run(path)


def test_corner_figure_missing_at_one_corner_fails(tmp_path):
    noise = dict(zip(CORNERS, [40.0, 30.0, 41.0, 42.0, 50.0]))
    run = table.Run(write_run(tmp_path, noise, side=dict(zip(CORNERS, [1.0] * 5))))
    with pytest.raises(TableError, match="r_dc_gohm"):
        table.BLOCKS["dc path figures"]([run])


# -----------------------------------------------------------------------------
#  Writing between markers
# -----------------------------------------------------------------------------

def test_rewrite_between_markers(tmp_path):
    path = tmp_path / "sheet.rst"
    path.write_text("Intro.\n\n.. characteristics begin\n\nold\n\n.. characteristics end\n\nAfter.\n")
    table.rewrite(path, {"characteristics": ["new line"]})
    assert path.read_text() == "Intro.\n\n.. characteristics begin\n\nnew line\n\n.. characteristics end\n\nAfter.\n"


def test_rewrite_without_markers_fails(tmp_path):
    path = tmp_path / "sheet.rst"
    path.write_text("Intro.\n\n.. characteristics begin\n\nold\n")
    with pytest.raises(TableError, match="exactly one pair"):
        table.rewrite(path, {"characteristics": ["new line"]})
    assert path.read_text() == "Intro.\n\n.. characteristics begin\n\nold\n"


# -----------------------------------------------------------------------------
#  Views of rows with no transistor netlist
# -----------------------------------------------------------------------------

def test_every_model_logic_and_flow_row_has_its_view():
    rows = dict(table.spec_rows())
    for name, bench in rows.items():
        if bench in ("model", "logic", "flow"):
            assert name in table.ROW_VIEWS, name
    assert set(table.ROW_VIEWS) <= set(rows)
    assert table.ROW_VIEWS["model_noise_own"] == "model"
    assert table.ROW_VIEWS["logic_bench"] == "RTL and model"
