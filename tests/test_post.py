# =============================================================================
#  test_post.py      bench figures from made-up run folders
# =============================================================================
import math

import numpy as np
import pytest

from felpre import post

CARRIER = 27e3


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" " + "  ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def gain_folder(folder, output_amplitude, guard_mv=1.5, feedback=2e-12, swap=False, drop=None, output_negative=None,
                forward=(0.004, 0.002)):
    time = np.linspace(0, 4 / CARRIER, 4001)
    phase = 2 * math.pi * CARRIER * time
    across = 0.2 * np.sin(phase)
    stacks = [0.24 + 0.01 * np.sin(phase), 0.22 - 0.03 * np.sin(phase)]
    margins = [0.30 + 0.10 * np.sin(phase), 0.35 - 0.20 * np.sin(phase)]
    if swap:
        stacks, margins = stacks[::-1], margins[::-1]
    for name, amplitude, peak in (("gain_pos.txt", output_amplitude, forward[0]),
                                  ("gain_neg.txt", output_amplitude if output_negative is None else output_negative, forward[1])):
        columns = {
            "time": time,
            "vout": amplitude * np.sin(phase),
            "vsrc": 0.8 * np.sin(phase),
            "vcf": across,
            "icf": feedback * np.gradient(across, time),
            "vsinkp": 0.25 + 0.05 * np.sin(phase),
            "vsinkn": 0.25 - 0.04 * np.sin(phase),
            "stackp": stacks[0],
            "stackn": stacks[1],
            "casp": margins[0],
            "casn": margins[1],
            "fwd_inp": peak * np.sin(phase),
            "fwd_gatep": -0.2 + 0 * time,
        }
        columns.pop(drop, None)
        write_table(folder / name, columns)
    (folder / "run.log").write_text(f"in_dc_err_mv = 0.5\nin_dc_err_mv = {guard_mv}\n")


def run(monkeypatch, folder, bench, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    return code, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_gain_of_an_exact_ratio(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.4)
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert code == 0
    assert float(figures["err_pct"]) == pytest.approx(0.0, abs=0.02)
    assert float(figures["cf_pf"]) == pytest.approx(2.0, rel=1e-3)
    assert float(figures["sink_vds_min_mv"]) == pytest.approx(200.0, abs=0.5)


@pytest.mark.parametrize("swap", [False, True])
def test_cascode_figures_take_the_worse_side(tmp_path, monkeypatch, capsys, swap):
    gain_folder(tmp_path, 0.4, swap=swap)
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert code == 0
    assert float(figures["stack_min_mv"]) == pytest.approx(250.0, abs=0.5)
    assert float(figures["casc_margin_mv"]) == pytest.approx(150.0, abs=0.5)


def test_gain_fails_without_a_cascode_column(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.4, drop="casn")
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert code == 1
    assert figures["casc_margin_mv"] == "failed"


@pytest.mark.parametrize("amplitudes", [(0.4, 0.392), (0.392, 0.4)])
def test_gain_takes_the_worse_probe_sign(tmp_path, monkeypatch, capsys, amplitudes):
    gain_folder(tmp_path, amplitudes[0], output_negative=amplitudes[1])
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert code == 0
    assert float(figures["err_pct"]) == pytest.approx(2.0, rel=0.01)
    assert {round(float(figures["err_pos_pct"])), round(float(figures["err_neg_pct"]))} == {0, -2}


@pytest.mark.parametrize("forward", [(0.004, 0.030), (0.030, 0.004)])
def test_gain_forward_bias_is_the_largest_of_both_runs(tmp_path, monkeypatch, capsys, forward):
    gain_folder(tmp_path, 0.4, forward=forward)
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert code == 0
    assert float(figures["forward_bias_mv"]) == pytest.approx(30.0, rel=1e-3)


def test_gain_forward_bias_of_reverse_biased_nodes_stays_negative(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.4, forward=(-0.05, -0.05), drop="fwd_inp")
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert float(figures["forward_bias_mv"]) == pytest.approx(-200.0, rel=1e-3)


def test_gain_fails_without_forward_bias_columns(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.4, drop="fwd_inp")
    for name in ("gain_pos.txt", "gain_neg.txt"):
        lines = (tmp_path / name).read_text().splitlines()
        kept = [index for index, column in enumerate(lines[0].split()) if column != "fwd_gatep"]
        (tmp_path / name).write_text("\n".join(" ".join(line.split()[k] for k in kept) for line in lines) + "\n")
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert code == 1
    assert figures["forward_bias_mv"] == "failed"


def test_gain_fails_without_the_second_probe_run(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.4)
    (tmp_path / "gain_neg.txt").unlink()
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert code == 1
    assert figures["err_pct"] == "failed"


def test_gain_guard_reads_every_operating_point(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.4)
    (tmp_path / "run.log").write_text("in_dc_err_mv = 25\nin_dc_err_mv = 1\n")
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert code == 1
    assert figures["err_pct"] == "failed"


def test_gain_error_is_printed_as_a_size(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.392)
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert float(figures["err_pct"]) == pytest.approx(2.0, rel=0.01)


def test_gain_uses_the_measured_feedback_capacitance(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.4, feedback=2.04e-12)
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert float(figures["err_pct"]) == pytest.approx(2.0, rel=0.01)


def test_gain_gives_no_value_past_the_input_guard(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.4, guard_mv=25)
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert code == 1
    assert figures["err_pct"] == "failed"


def test_gain_gives_no_value_without_a_guard_line(tmp_path, monkeypatch, capsys):
    gain_folder(tmp_path, 0.4)
    (tmp_path / "run.log").write_text("nothing here\n")
    code, figures = run(monkeypatch, tmp_path, "gain", capsys)
    assert figures["err_pct"] == "failed"


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("in_dc_err_mv = 1\n")
    code, figures = run(monkeypatch, tmp_path, "ac", capsys)
    assert code == 1
    assert figures == {"flat_db": "failed", "bw_khz": "failed"}


def startup_folder(folder, final, boot_step=-0.7, boot_tau=0.5e-6, drop=None):
    time = np.linspace(0, 50e-6, 50001)
    supply = np.clip((time - 1e-6) / 1e-6, 0, 1) * 1.8
    current = -final * np.where(time > 4e-6, 1 - np.exp(-(time - 4e-6) / 1e-6), 0)
    reference = 0.7 + 1e-4 * np.sin(2 * math.pi * time / 10e-6)
    boot = reference + boot_step * np.where(time > 2e-6, np.exp(-(time - 2e-6) / boot_tau), 1.0)
    columns = {"time": time, "v(vdd)": supply, "i(vibp)": current, "v(vboot)": boot, "v(vcm)": reference}
    columns.pop(drop, None)
    write_table(folder / "startup.txt", columns)


def test_startup_from_a_table(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path, 40e-6)
    code, figures = run(monkeypatch, tmp_path, "startup", capsys)
    assert float(figures["t_start_us"]) == pytest.approx(4 + math.log(10) - 1.9, rel=0.01)


def test_startup_at_a_twentieth_of_its_current_fails_its_row(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path, 2e-6)
    code, figures = run(monkeypatch, tmp_path, "startup", capsys)
    assert code == 0
    assert float(figures["t_start_us"]) == pytest.approx(50 - 1.9, rel=1e-3)


@pytest.mark.parametrize("step", [-0.7, 0.7])
def test_vboot_settles_within_five_millivolts_from_either_side(tmp_path, monkeypatch, capsys, step):
    startup_folder(tmp_path, 40e-6, boot_step=step)
    code, figures = run(monkeypatch, tmp_path, "startup", capsys)
    assert code == 0
    assert float(figures["t_vboot_us"]) == pytest.approx(2 + 0.5 * math.log(0.7 / 5e-3) - 1.9, abs=0.005)


def test_vboot_that_never_settles_gets_the_run(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path, 40e-6, boot_tau=1)
    code, figures = run(monkeypatch, tmp_path, "startup", capsys)
    assert float(figures["t_vboot_us"]) == pytest.approx(50 - 1.9, rel=1e-3)


@pytest.mark.parametrize("column", ["v(vboot)", "v(vcm)"])
def test_startup_fails_without_a_vboot_column(tmp_path, monkeypatch, capsys, column):
    startup_folder(tmp_path, 40e-6, drop=column)
    code, figures = run(monkeypatch, tmp_path, "startup", capsys)
    assert code == 1
    assert figures == {"t_start_us": "failed", "t_vboot_us": "failed"}


def test_rectify_from_a_table(tmp_path, monkeypatch, capsys):
    level = np.arange(0.5, 0.9001, 0.02)
    write_table(tmp_path / "rectify.txt", {"vin": level, "drift": -3e-3 * (level - 0.662)})
    code, figures = run(monkeypatch, tmp_path, "rectify", capsys)
    assert float(figures["rect_mv"]) == pytest.approx(38.0, abs=0.01)


def test_rectify_fails_on_the_old_column(tmp_path, monkeypatch, capsys):
    level = np.arange(0.5, 0.9001, 0.02)
    write_table(tmp_path / "rectify.txt", {"vin": level, "imean": 3e-12 * (level - 0.662)})
    code, figures = run(monkeypatch, tmp_path, "rectify", capsys)
    assert code == 1
    assert figures["rect_mv"] == "failed"


def test_psrr_prints_the_input_error_of_the_sample(tmp_path, monkeypatch, capsys):
    frequency = np.array([26e3, 27e3, 28e3])
    write_table(tmp_path / "psrr.txt", {"frequency": frequency, "vsig": 0.5 * np.ones(3), "vsup": 5e-4 * np.ones(3)})
    (tmp_path / "run.log").write_text("in_dc_err_mv = 7.25\n")
    code, figures = run(monkeypatch, tmp_path, "psrr", capsys)
    assert code == 0
    assert float(figures["psrr_db"]) == pytest.approx(60.0, abs=1e-6)
    assert float(figures["in_dc_mv"]) == pytest.approx(7.25)


def test_psrr_fails_with_a_garbled_input_error(tmp_path, monkeypatch, capsys):
    frequency = np.array([26e3, 27e3, 28e3])
    write_table(tmp_path / "psrr.txt", {"frequency": frequency, "vsig": 0.5 * np.ones(3), "vsup": 5e-4 * np.ones(3)})
    (tmp_path / "run.log").write_text("in_dc_err_mv = nan%\n")
    code, figures = run(monkeypatch, tmp_path, "psrr", capsys)
    assert code == 1
    assert figures["in_dc_mv"] == "failed"


def leakage_folder(folder, into=3e-12, out_of=1e-12, guard_mv=0.4):
    magnitude = 0.05e-12 * 10 ** (np.arange(16) / 5)
    rows = {"leak_a": np.concatenate([-magnitude, magnitude]),
            "err_mv": np.concatenate([20 * magnitude / out_of, 20 * magnitude / into])}
    write_table(folder / "leakage.txt", rows)
    (folder / "run.log").write_text(f"in_dc_err_mv = {guard_mv}\n")


@pytest.mark.parametrize("limits", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_leakage_in_each_direction(tmp_path, monkeypatch, capsys, limits):
    leakage_folder(tmp_path, *limits)
    code, figures = run(monkeypatch, tmp_path, "leakage", capsys)
    assert code == 0
    assert float(figures["leak_in_pa"]) == pytest.approx(limits[0] * 1e12, rel=0.01)
    assert float(figures["leak_out_pa"]) == pytest.approx(limits[1] * 1e12, rel=0.01)
    assert float(figures["leak_pa"]) == pytest.approx(1.0, rel=0.01)


def test_leakage_fails_when_the_sweep_never_reaches_the_limit(tmp_path, monkeypatch, capsys):
    leakage_folder(tmp_path, into=1e-9)
    code, figures = run(monkeypatch, tmp_path, "leakage", capsys)
    assert code == 1
    assert figures["leak_pa"] == "failed"


def test_leakage_fails_without_its_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("in_dc_err_mv = 0.4\n")
    code, figures = run(monkeypatch, tmp_path, "leakage", capsys)
    assert code == 1
    assert figures["leak_pa"] == "failed"


def test_unknown_bench_is_refused(capsys):
    assert post.main(["nobench"]) == 2


# -----------------------------------------------------------------------------
#  Function bench
# -----------------------------------------------------------------------------

PEAK_2P, PEAK_4P = 37.8e-6, 37.8e-6 + 3 / CARRIER


def function_folder(folder, gain_2p=0.5, gain_4p=0.25, common_2p=0.7, common_4p=0.7, readies=(41e-6, 152.1e-6),
                    forward=(0.005, 0.002)):
    time = np.linspace(0, 230e-6, 46001)
    omega = 2 * math.pi * CARRIER
    amplitude = np.where(time < PEAK_4P - 0.25 / CARRIER, 0.8, 1.6)
    source = amplitude * np.cos(omega * (time - PEAK_2P))
    four = time > 130e-6
    released = np.where(four, PEAK_4P, PEAK_2P)
    output = np.where(four, gain_4p, gain_2p) * (source - np.interp(released, time, source))
    ready = np.zeros_like(time)
    for edge in readies:
        ready = np.where(time >= edge, 1.8, ready) if edge < 130e-6 else np.where(time >= edge, 1.8, np.where(time >= 130e-6, 0.0, ready))
    reset = np.where((time < PEAK_2P) | ((time > 123e-6) & (time < PEAK_4P)), 1.8, 0.0)
    across = 0.2 * np.sin(omega * time)
    slope = np.gradient(across, time)
    windows = [(time >= edge - 1e-6) & (time <= edge + 2 / CARRIER + 1e-6) for edge in readies]
    inside = windows[0] | windows[-1]
    write_table(folder / "function_fwd.txt", {
        "time": time,
        "fwd_inp": np.where(inside, forward[0], 0.3) * np.sin(omega * time),
        "fwd_m1p": np.where(windows[-1], forward[1], -0.01) + 0 * time,
    })
    write_table(folder / "function.txt", {
        "time": time, "vout": output, "vsrc": source,
        "vocm": np.where(four, common_4p, common_2p) + 0 * time,
        "rst": reset, "sel": np.where(four, 1.8, 0.0), "ready": ready,
        "icf2": 2e-12 * slope, "vcf2": across, "icf4": 4e-12 * slope, "vcf4": across,
    })


def test_function_of_an_exact_circuit(tmp_path, monkeypatch, capsys):
    function_folder(tmp_path)
    code, figures = run(monkeypatch, tmp_path, "function", capsys)
    assert code == 0
    assert float(figures["amp_err_pct"]) == pytest.approx(0.0, abs=0.05)
    assert float(figures["vocm_err_mv"]) == pytest.approx(0.0, abs=0.01)
    assert abs(float(figures["release_phase_deg"])) < 1.0


@pytest.mark.parametrize("gains, expected", [((0.5 * 0.985, 0.25), -1.5), ((0.5, 0.25 * 0.985), -1.5)])
def test_function_picks_the_worse_range(tmp_path, monkeypatch, capsys, gains, expected):
    function_folder(tmp_path, *gains)
    code, figures = run(monkeypatch, tmp_path, "function", capsys)
    assert float(figures["amp_err_pct"]) == pytest.approx(abs(expected), abs=0.05)


@pytest.mark.parametrize("commons", [(0.712, 0.695), (0.695, 0.712)])
def test_function_common_mode_in_either_order(tmp_path, monkeypatch, capsys, commons):
    function_folder(tmp_path, common_2p=commons[0], common_4p=commons[1])
    code, figures = run(monkeypatch, tmp_path, "function", capsys)
    assert float(figures["vocm_err_mv"]) == pytest.approx(12.0, abs=0.05)


def test_function_gain_of_half_is_not_a_quarter(tmp_path, monkeypatch, capsys):
    function_folder(tmp_path, gain_2p=0.25)
    code, figures = run(monkeypatch, tmp_path, "function", capsys)
    assert float(figures["amp_err_pct"]) == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("forward, expected", [((0.005, 0.002), 5.0), ((0.002, 0.04), 40.0)])
def test_function_forward_bias_over_the_read_windows_only(tmp_path, monkeypatch, capsys, forward, expected):
    function_folder(tmp_path, forward=forward)
    code, figures = run(monkeypatch, tmp_path, "function", capsys)
    assert code == 0
    assert float(figures["forward_bias_mv"]) == pytest.approx(expected, rel=0.01)


def test_function_fails_without_its_forward_bias_table(tmp_path, monkeypatch, capsys):
    function_folder(tmp_path)
    (tmp_path / "function_fwd.txt").unlink()
    code, figures = run(monkeypatch, tmp_path, "function", capsys)
    assert code == 1
    assert figures["forward_bias_mv"] == "failed"


def test_function_needs_a_ready_in_each_range(tmp_path, monkeypatch, capsys):
    function_folder(tmp_path, readies=(41e-6,))
    code, figures = run(monkeypatch, tmp_path, "function", capsys)
    assert code == 1
    assert figures["amp_err_pct"] == "failed"


def noise_folder(folder, differential, common, skip_common=False, negative=None, log=None):
    frequency = np.logspace(4, 5, 41)
    for name, level in (("noise_pos.txt", differential), ("noise_neg.txt", differential if negative is None else negative)):
        write_table(folder / name, {"frequency": frequency, "onoise_spectrum": level * (1 + 1e4 / frequency)})
    if not skip_common:
        write_table(folder / "noise_cm.txt", {"frequency": frequency, "onoise_spectrum": common * np.ones_like(frequency)})
    if log is None:
        log = "g_fbp_ns = 0.007\ng_fbn_ns = 0.004\ng_dc_ns = 0.06\n"
    (folder / "run.log").write_text("in_dc_err_mv = 1.5\n" + log)


def test_noise_reads_each_output_at_the_carrier(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path, 40e-9, 220e-9)
    code, figures = run(monkeypatch, tmp_path, "noise", capsys)
    assert code == 0
    assert float(figures["vno_nv"]) == pytest.approx(40 * (1 + 1 / 2.7), rel=0.01)
    assert float(figures["vno_cm_nv"]) == pytest.approx(220.0, rel=1e-3)


@pytest.mark.parametrize("levels", [(40e-9, 30e-9), (30e-9, 40e-9)])
def test_noise_takes_the_worse_probe_sign(tmp_path, monkeypatch, capsys, levels):
    noise_folder(tmp_path, levels[0], 220e-9, negative=levels[1])
    code, figures = run(monkeypatch, tmp_path, "noise", capsys)
    assert float(figures["vno_nv"]) == pytest.approx(40 * (1 + 1 / 2.7), rel=0.01)
    assert float(figures["vno_pos_nv"]) == pytest.approx(levels[0] * 1e9 * (1 + 1 / 2.7), rel=0.01)
    assert float(figures["vno_neg_nv"]) == pytest.approx(levels[1] * 1e9 * (1 + 1 / 2.7), rel=0.01)


@pytest.mark.parametrize("sides, expected", [((0.007, 0.004), 0.067), ((0.004, 0.009), 0.069)])
def test_noise_input_conductance_per_side(tmp_path, monkeypatch, capsys, sides, expected):
    noise_folder(tmp_path, 40e-9, 220e-9, log=f"g_fbp_ns = {sides[0]}\ng_fbn_ns = {sides[1]}\ng_dc_ns = 0.06\n")
    code, figures = run(monkeypatch, tmp_path, "noise", capsys)
    assert code == 0
    assert float(figures["g_in_ns_p"]) == pytest.approx(0.06 + sides[0])
    assert float(figures["g_in_ns_n"]) == pytest.approx(0.06 + sides[1])
    assert float(figures["g_in_ns"]) == pytest.approx(expected)


@pytest.mark.parametrize("log", ["g_fbp_ns = 0.007\ng_fbn_ns = 0.004\n", "g_fbp_ns = 0.007\ng_fbn_ns = x\ng_dc_ns = 0.06\n",
                                 "g_fbp_ns = 0.007\ng_fbn_ns = 0.004\ng_dc_ns = -0.06\n"])
def test_noise_conductance_fails_on_a_missing_or_garbled_line(tmp_path, monkeypatch, capsys, log):
    noise_folder(tmp_path, 40e-9, 220e-9, log=log)
    code, figures = run(monkeypatch, tmp_path, "noise", capsys)
    assert code == 1
    assert figures["g_in_ns"] == "failed"


def test_noise_fails_without_the_second_probe_run(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path, 40e-9, 220e-9)
    (tmp_path / "noise_neg.txt").unlink()
    code, figures = run(monkeypatch, tmp_path, "noise", capsys)
    assert code == 1
    assert figures["vno_nv"] == "failed"


def test_noise_fails_without_the_common_mode_run(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path, 40e-9, 220e-9, skip_common=True)
    code, figures = run(monkeypatch, tmp_path, "noise", capsys)
    assert code == 1
    assert figures["vno_cm_nv"] == "failed"


def loop_folder(folder, second_pole, sign=1):
    frequency = np.logspace(2, 9, 1401)
    gain = 1000.0 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / second_pole)
    load = 1 / (2j * math.pi * frequency * 2e-12)
    driver_impedance = 2e3
    node = 1 / (1 / load + (1 + gain) / driver_impedance)
    columns = {"va": 1 / (1 + gain + driver_impedance / load) - 1, "vb": 1 / (1 + gain + driver_impedance / load),
               "ifw": sign * node / load, "idr": sign * node / load - 1}
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    rows = [[f] + [part for name in columns for part in (columns[name][k].real, columns[name][k].imag)]
            for k, f in enumerate(frequency)]
    (folder / "loop_dm.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def test_core_loop_margin_of_two_poles(tmp_path, monkeypatch, capsys):
    loop_folder(tmp_path, 1e6)
    code, figures = run(monkeypatch, tmp_path, "core_loop", capsys)
    assert code == 0
    assert 45 < float(figures["pm_deg"]) < 53
    loop_folder(tmp_path, 4e6)
    code, figures = run(monkeypatch, tmp_path, "core_loop", capsys)
    assert float(figures["pm_deg"]) > 65


def test_core_loop_with_the_current_sign_swapped_moves(tmp_path, monkeypatch, capsys):
    loop_folder(tmp_path, 1e6)
    code, right = run(monkeypatch, tmp_path, "core_loop", capsys)
    loop_folder(tmp_path, 1e6, sign=-1)
    code, swapped = run(monkeypatch, tmp_path, "core_loop", capsys)
    assert swapped["pm_deg"] == "failed" or abs(float(swapped["pm_deg"]) - float(right["pm_deg"])) > 1


def test_core_loop_fails_without_its_table(tmp_path, monkeypatch, capsys):
    code, figures = run(monkeypatch, tmp_path, "core_loop", capsys)
    assert code == 1
    assert figures["pm_deg"] == "failed"


# -----------------------------------------------------------------------------
#  Supply current, supply rejection and the three loops
# -----------------------------------------------------------------------------

def test_idd_is_the_mean_supply_current(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 3 / CARRIER, 3001)
    current = -0.7424e-3 - 0.05e-3 * np.sin(2 * math.pi * CARRIER * time) + np.where(time < 1 / CARRIER, -1e-3, 0)
    write_table(tmp_path / "idd.txt", {"time": time, "isup": current})
    code, figures = run(monkeypatch, tmp_path, "idd", capsys)
    assert code == 0
    assert float(figures["idd_ma"]) == pytest.approx(0.7424, rel=1e-4)


def test_idd_keeps_the_sign_of_the_supply_current(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 2 / CARRIER, 2001)
    write_table(tmp_path / "idd.txt", {"time": time, "isup": 0.7424e-3 + 0 * time})
    code, figures = run(monkeypatch, tmp_path, "idd", capsys)
    assert float(figures["idd_ma"]) == pytest.approx(-0.7424, rel=1e-4)


def test_idd_fails_without_its_table(tmp_path, monkeypatch, capsys):
    code, figures = run(monkeypatch, tmp_path, "idd", capsys)
    assert code == 1
    assert figures["idd_ma"] == "failed"


def psrr_folder(folder, signal, supply, guard_mv=1.5):
    frequency = np.logspace(3, 6, 31)
    write_table(folder / "psrr.txt", {"frequency": frequency, "vsig": signal * (1 + 0 * frequency),
                                      "vsup": supply * (1 + frequency / 1e5)})
    (folder / "run.log").write_text(f"in_dc_err_mv = {guard_mv}\n")


def test_psrr_of_a_known_ratio(tmp_path, monkeypatch, capsys):
    psrr_folder(tmp_path, 0.8, 0.8e-3 / 1.27)
    code, figures = run(monkeypatch, tmp_path, "psrr", capsys)
    assert code == 0
    assert float(figures["psrr_db"]) == pytest.approx(60.0, abs=0.01)


def test_psrr_of_swapped_columns_is_negative(tmp_path, monkeypatch, capsys):
    psrr_folder(tmp_path, 0.8e-3 / 1.27, 0.8)
    code, figures = run(monkeypatch, tmp_path, "psrr", capsys)
    assert float(figures["psrr_db"]) < -50


@pytest.mark.parametrize("guard_mv", [20.5, "nan"])
def test_psrr_gives_no_value_past_the_input_guard(tmp_path, monkeypatch, capsys, guard_mv):
    psrr_folder(tmp_path, 0.8, 0.8e-3, guard_mv=guard_mv)
    code, figures = run(monkeypatch, tmp_path, "psrr", capsys)
    assert code == 1
    assert figures["psrr_db"] == "failed"


def two_pole_loop(frequency, second_pole):
    """Loop gain and the four injection readings of a two-pole driver behind 2 kOhm, loaded by 2 pF."""
    gain = 1000.0 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / second_pole)
    load = 1 / (2j * math.pi * frequency * 2e-12)
    driver_impedance = 2e3
    node = 1 / (1 / load + (1 + gain) / driver_impedance)
    readings = {"va": 1 / (1 + gain + driver_impedance / load) - 1, "vb": 1 / (1 + gain + driver_impedance / load),
                "ifw": node / load, "idr": node / load - 1}
    return gain * load / (load + driver_impedance), readings


def write_complex_table(path, frequency, columns):
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    rows = [[f] + [part for name in columns for part in (columns[name][k].real, columns[name][k].imag)]
            for k, f in enumerate(frequency)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def expected_margin(frequency, gain):
    """Phase margin and crossover found on a dense grid, apart from felpre.measure."""
    index = int(np.argmin(np.abs(np.abs(gain) - 1)))
    return 180 + math.degrees(np.angle(gain[index])), frequency[index]


LOOP_POLES = {"dm": 1e6, "cm": 4e6, "rst": 2e6}


def loop_tables(folder, poles=LOOP_POLES, guard_mv=1.5):
    frequency = np.logspace(2, 9, 1401)
    for mode, pole in poles.items():
        write_complex_table(folder / f"loop_{mode}.txt", frequency, two_pole_loop(frequency, pole)[1])
    (folder / "run.log").write_text(f"in_dc_err_mv = {guard_mv}\n")


def test_loop_reads_each_margin_from_its_own_table(tmp_path, monkeypatch, capsys):
    loop_tables(tmp_path)
    code, figures = run(monkeypatch, tmp_path, "loop", capsys)
    assert code == 0
    dense = np.logspace(5, 8, 300001)
    for mode, name in (("dm", "pm"), ("cm", "pm_cm"), ("rst", "pm_reset")):
        margin, crossover = expected_margin(dense, two_pole_loop(dense, LOOP_POLES[mode])[0])
        assert float(figures[f"{name}_deg"]) == pytest.approx(margin, abs=0.3)
        assert float(figures[name.replace("pm", "fc") + "_mhz"]) == pytest.approx(crossover / 1e6, rel=0.01)


def test_loop_with_tables_swapped_moves_the_margins(tmp_path, monkeypatch, capsys):
    loop_tables(tmp_path, poles={"dm": 4e6, "cm": 1e6, "rst": 2e6})
    code, figures = run(monkeypatch, tmp_path, "loop", capsys)
    assert float(figures["pm_deg"]) > 65
    assert float(figures["pm_cm_deg"]) < 53


def test_loop_fails_without_one_table(tmp_path, monkeypatch, capsys):
    loop_tables(tmp_path, poles={"dm": 1e6, "cm": 4e6})
    code, figures = run(monkeypatch, tmp_path, "loop", capsys)


#  vboot buffer loop
# -----------------------------------------------------------------------------

def two_pole_margin(second_pole):
    """Margin and crossover of loop_folder's loop: two poles and the 2 kOhm driver into 2 pF."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        load = 1 / (2j * math.pi * middle * 2e-12)
        gain = 1000.0 / (1 + 1j * middle / 1e3) / (1 + 1j * middle / second_pole) * load / (load + 2e3)
        low, high = (middle, high) if abs(gain) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(gain)), middle


def vboot_folder(folder, second_pole, sign=1, guard_mv=0.4):
    loop_folder(folder, second_pole, sign)
    (folder / "loop_dm.txt").rename(folder / "vboot_loop.txt")
    (folder / "run.log").write_text(f"in_dc_err_mv = {guard_mv}\n")


@pytest.mark.parametrize("second_pole", [1e6, 4e6])
def test_vboot_loop_margin_of_two_poles(tmp_path, monkeypatch, capsys, second_pole):
    vboot_folder(tmp_path, second_pole)
    code, figures = run(monkeypatch, tmp_path, "vboot_loop", capsys)
    margin, crossover = two_pole_margin(second_pole)
    assert code == 0
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(figures["fc_mhz"]) == pytest.approx(crossover / 1e6, rel=0.01)


def test_vboot_loop_with_the_current_sign_swapped_moves(tmp_path, monkeypatch, capsys):
    vboot_folder(tmp_path, 1e6)
    code, right = run(monkeypatch, tmp_path, "vboot_loop", capsys)
    vboot_folder(tmp_path, 1e6, sign=-1)
    code, swapped = run(monkeypatch, tmp_path, "vboot_loop", capsys)
    assert swapped["pm_deg"] == "failed" or abs(float(swapped["pm_deg"]) - float(right["pm_deg"])) > 1


def test_vboot_loop_gives_no_value_past_the_input_guard(tmp_path, monkeypatch, capsys):
    vboot_folder(tmp_path, 4e6, guard_mv=25)
    code, figures = run(monkeypatch, tmp_path, "vboot_loop", capsys)
    assert code == 1
    assert figures["pm_deg"] == "failed"


def test_loop_gives_no_value_past_the_input_guard(tmp_path, monkeypatch, capsys):
    loop_tables(tmp_path, guard_mv=20.5)
    code, figures = run(monkeypatch, tmp_path, "loop", capsys)
    assert code == 1
    assert figures["pm_deg"] == figures["pm_cm_deg"] == "failed"


def test_vboot_loop_fails_without_its_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("in_dc_err_mv = 0.4\n")
    code, figures = run(monkeypatch, tmp_path, "vboot_loop", capsys)
    assert code == 1
    assert figures["pm_deg"] == "failed"
