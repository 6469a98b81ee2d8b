# =============================================================================
#  test_model.py      known answers for the model bench's readings
# =============================================================================
import math

import numpy as np
import pytest

from felpre import model
from felpre.measure import MeasureError

CARRIER = 27e3


def sweep(start=2.7, stop=270e6, per_decade=10):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return start * 10 ** (np.arange(count) / per_decade)


# -----------------------------------------------------------------------------
#  Logs and sweeps
# -----------------------------------------------------------------------------

def test_printed_reads_one_value():
    log = "Doing analysis\nidd = 7.4195e-04\nibias = 5.75e-05\n"
    assert model.printed(log, "idd") == pytest.approx(7.4195e-4)
    assert model.printed(log, "ibias") == pytest.approx(5.75e-5)


def test_printed_refuses_missing_repeated_or_garbled_values():
    with pytest.raises(MeasureError):
        model.printed("ibias = 1e-5\n", "idd")
    with pytest.raises(MeasureError):
        model.printed("idd = 1e-3\nidd = 2e-3\n", "idd")
    with pytest.raises(MeasureError):
        model.printed("idd = nan\n", "idd")
    with pytest.raises(MeasureError):
        model.printed("idd = 1e-3,2e-3\n", "idd")


def test_errors_finds_ngspice_failures():
    assert model.errors("No. of Data Rows : 61\nin_dc_err_mv = 0.39\n") == []
    assert len(model.errors("Error: no such vector onoise_spectrum\n")) == 1
    assert len(model.errors("doAnalyses: TRAN:  Timestep too small\n")) == 1


def test_value_at_needs_the_point_in_the_sweep():
    frequency = sweep()
    response = frequency * (1 + 1j)
    assert model.value_at(frequency, response, CARRIER) == pytest.approx(27e3 * (1 + 1j), rel=1e-9)
    with pytest.raises(MeasureError):
        model.value_at(frequency, response, 30e3)
    with pytest.raises(MeasureError):
        model.value_at([], [], CARRIER)


# -----------------------------------------------------------------------------
#  Core open loop
# -----------------------------------------------------------------------------

def one_pole(gm=2.5e-3, ro=270e3, co=6e-12, cin=1.3e-12):
    frequency = sweep()
    omega = 2 * math.pi * frequency
    gain = gm * ro / (1 + 1j * omega * ro * co)
    short = np.full(len(frequency), gm, dtype=complex)
    current = 1j * omega * cin * 0.5
    return frequency, gain, short, current


def test_open_loop_gives_the_stage_back():
    found = model.open_loop(*one_pole())
    assert found["gm"] == pytest.approx(2.5e-3, rel=1e-6)
    assert found["ro"] == pytest.approx(270e3, rel=1e-3)
    assert found["co"] == pytest.approx(6e-12, rel=1e-6)
    assert found["cin"] == pytest.approx(1.3e-12, rel=1e-6)


def test_open_loop_refuses_an_inverted_stage():
    frequency, gain, short, current = one_pole()
    with pytest.raises(MeasureError):
        model.open_loop(frequency, -gain, short, current)
    with pytest.raises(MeasureError):
        model.open_loop(frequency, gain, short, -current)


# -----------------------------------------------------------------------------
#  Noise fits
# -----------------------------------------------------------------------------

def test_input_noise_fit_gives_white_and_flicker_back():
    frequency = sweep(stop=10e6)
    density = np.sqrt(model.input_noise_density(frequency, 4.3e-17, 6.8e-13, 0.85))
    found = model.fit_input_noise(frequency, density)
    assert found["en_white"] == pytest.approx(4.3e-17, rel=1e-3)
    assert found["en_flicker"] == pytest.approx(6.8e-13, rel=1e-3)
    assert found["en_exponent"] == pytest.approx(0.85)


def test_input_noise_fit_refuses_garbled_spectra():
    frequency = sweep(stop=10e6)
    density = np.full(len(frequency), 1e-8)
    with pytest.raises(MeasureError):
        model.fit_input_noise(frequency, np.where(frequency > 1e3, np.nan, density))
    with pytest.raises(MeasureError):
        model.fit_input_noise(frequency, -density)
    with pytest.raises(MeasureError):
        model.fit_input_noise(frequency[:3], density[:3])
    with pytest.raises(MeasureError):
        model.fit_input_noise(frequency[::-1], density)


def test_dc_path_fit_holds_the_carrier():
    frequency = sweep(stop=10e6)
    truth = dict(idc_white=4.5e-30, idc_flicker=2e-30, qdc_white=8.6e-40, qdc_flicker=9.4e-34, qdc_exponent=1.45, fdc=1e6)
    density = np.sqrt(model.dc_path_noise_density(frequency, **truth))
    found = model.fit_dc_path_noise(frequency, density)
    fitted = model.dc_path_noise_density([CARRIER], **found)[0]
    assert fitted == pytest.approx(model.dc_path_noise_density([CARRIER], **truth)[0], rel=0.01)
    assert found["idc_white"] == pytest.approx(4.5e-30, rel=0.05)
    assert found["qdc_exponent"] == pytest.approx(1.45)


def test_dc_path_fit_of_a_white_current():
    frequency = sweep(stop=10e6)
    found = model.fit_dc_path_noise(frequency, np.full(len(frequency), math.sqrt(1e-29)))
    assert found["idc_white"] == pytest.approx(1e-29, rel=1e-3)
    assert found["qdc_white"] == pytest.approx(0, abs=1e-45)


def test_dc_path_fit_refuses_zeros():
    frequency = sweep(stop=10e6)
    with pytest.raises(MeasureError):
        model.fit_dc_path_noise(frequency, np.zeros(len(frequency)))


# -----------------------------------------------------------------------------
#  DC path and feedback admittances
# -----------------------------------------------------------------------------

def test_dc_path_admittances():
    frequency = sweep()
    omega = 2 * math.pi * frequency
    cross = 5.7e-10 - 1j * omega * 1.1e-15
    own = 5.7e-10 + 1j * omega * 0.0
    found = model.dc_path(frequency, own, cross)
    assert found["gdc"] == pytest.approx(5.7e-10, rel=1e-9)
    assert found["cdc"] == pytest.approx(-1.1e-15, rel=1e-6)
    assert found["cdc_in"] == pytest.approx(1.1e-15, rel=1e-6)


def test_dc_path_refuses_a_path_that_does_not_conduct():
    frequency = sweep()
    omega = 2 * math.pi * frequency
    with pytest.raises(MeasureError):
        model.dc_path(frequency, 1j * omega * 1e-15, -5.7e-10 + 1j * omega * 1e-15)


def network(cf1=2e-12, cf2=2e-12, g_sel=6e-5, g_rst=6e-5, sign=1):
    frequency = sweep(start=27)
    omega = 2 * math.pi * frequency
    cross_2p = 1j * omega * cf1
    cross_4p = cross_2p + 1 / (1 / g_sel + 1 / (1j * omega * cf2))
    cross_reset = cross_2p + g_rst
    out_2p = 1j * omega * (cf1 + 6e-15)
    self_2p = 1j * omega * (cf1 + 0.7e-15)
    return frequency, *(sign * item for item in (cross_2p, cross_4p, cross_reset, out_2p, self_2p))


def test_feedback_network_gives_both_ranges_back():
    found = model.feedback(*network(cf2=2.1e-12, g_sel=5e-5, g_rst=7e-5))
    assert found["cf1"] == pytest.approx(2e-12, rel=1e-6)
    assert found["cf2"] == pytest.approx(2.1e-12, rel=1e-3)
    assert found["g_sel"] == pytest.approx(5e-5, rel=1e-3)
    assert found["g_rst"] == pytest.approx(7e-5, rel=1e-6)
    assert found["cfb_in"] == pytest.approx(0.7e-15, rel=1e-3)
    assert found["cfb_out"] == pytest.approx(6e-15, rel=1e-3)


def test_feedback_network_refuses_a_swapped_sign():
    with pytest.raises(MeasureError):
        model.feedback(*network(sign=-1))


# -----------------------------------------------------------------------------
#  Figures
# -----------------------------------------------------------------------------

def test_delta_db_known_answer():
    assert model.delta_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert model.delta_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-4)
    assert model.delta_db(40.07, 39.66) == pytest.approx(0.0893, abs=1e-3)


def test_worst_delta_picks_the_larger_in_either_order():
    small, large = (0.50, 0.499), (0.25, 0.24)
    assert model.worst_delta_db([small, large]) == pytest.approx(20 * math.log10(0.25 / 0.24))
    assert model.worst_delta_db([large, small]) == pytest.approx(20 * math.log10(0.25 / 0.24))


def test_delta_refuses_missing_or_garbled_figures():
    with pytest.raises(MeasureError):
        model.worst_delta_db([])
    with pytest.raises(MeasureError):
        model.delta_db(0.0, 0.5)
    with pytest.raises(MeasureError):
        model.delta_db(float("nan"), 0.5)
    with pytest.raises(MeasureError):
        model.delta_db(-0.5, 0.5)


def test_instance_line_carries_every_parameter():
    text = model.instance_line({"gm": 2.5e-3, "cf1": 2e-12})
    assert text.startswith("ndut vdd 0 inp inn outp outn vcm sel_4p rst_fb felpre_model\n")
    assert "+ cf1=2e-12\n+ gm=0.0025\n" in text
    assert text.endswith(".model felpre_model felpre")


def test_run_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        model.run()


# -----------------------------------------------------------------------------
#  Input guard
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [[1.5, 19.82], [19.82, 1.5]])
def test_input_guard_takes_the_worse_range(errors):
    assert model.input_guard(errors) == 19.82


@pytest.mark.parametrize("errors", [[1.5, 20.5], [20.5, 1.5], [1.5, math.nan], []])
def test_input_guard_refuses_an_error_over_20_mv_or_none(errors):
    with pytest.raises(MeasureError):
        model.input_guard(errors)


def test_model_bench_prints_nothing_past_the_input_guard(monkeypatch, capsys):
    def over_the_guard():
        return {"transistor_in_dc_err_mv": model.input_guard([3.0, 21.0])}
    monkeypatch.setattr(model, "run", over_the_guard)
    assert model.main() == 1
    assert not [line for line in capsys.readouterr().out.splitlines() if " = " in line]
