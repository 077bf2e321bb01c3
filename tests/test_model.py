import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovarc import model
from ovarc.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import model_bench  # noqa: E402

BOLTZMANN = 1.380649e-23


def ideal_filter(f0=100e3, capacitance=10e-12, port=None, voltage_noise=0.0, temperature=27.0):
    """Butterworth biquad with C1 = C2, R1 = R2/2, linear triodes and a near-ideal DDOFA."""
    r1 = 1 / (2 * math.pi * f0 * capacitance * math.sqrt(2))
    r2 = 2 * r1
    frequency = np.array([1.0, 1e8])
    ddofa = model.Ddofa(
        port=port if port is not None else model.Poly2(np.zeros((1, 1))),
        output_error=model.Poly(np.zeros(1)), leftover=model.Poly2(np.zeros((2, 2))),
        charge=model.Poly(np.zeros(1)), impedance=(1e-3, 1e-15, 0.0), output_capacitance=0.0,
        voltage_noise=model.Noise(frequency, np.full(2, voltage_noise)),
        current_noise=model.Noise(frequency, np.zeros(2)))
    half = model.Half(r1=model.Triode(model.Poly(np.array([0.0, 1 / r1]))),
                      r2=model.Triode(model.Poly(np.array([0.0, 1 / r2]))),
                      r1_capacitance=0.0, r2_capacitance=0.0, c1=capacitance, c2=capacitance,
                      ddofa=ddofa, swing=(-1.0, 1.0))
    return model.Filter(plus=half, minus=half, temperature=temperature), r1, r2


# distortion

@pytest.mark.parametrize("cubic", [0.01, -0.01, 0.02])
def test_port_cubic_gives_its_third_harmonic(cubic):
    # far below f0 the port error reaches lp as the input does, so lp = in + a3 in^3 and
    # H3/H1 = -a3 A^2/4 with its sign; lp's own share in the common mode adds about a3 A^2 to that
    coefficients = np.zeros((4, 1))
    coefficients[3, 0] = cubic
    filter_model, _, _ = ideal_filter(port=model.Poly2(coefficients))
    amplitude = 0.25
    _, value = model.output_record(filter_model, amplitude, frequency=100.0)
    spectrum = np.fft.rfft(value[:model.POINTS])
    ratio = spectrum[3 * model.PERIODS] / spectrum[model.PERIODS]
    expected = -cubic * amplitude ** 2 / 4
    assert ratio.real == pytest.approx(expected, rel=2e-3)
    assert abs(ratio.imag) < 1e-2 * abs(expected)
    thd = model.thd_dbc(filter_model, amplitude, frequency=100.0)
    assert thd == pytest.approx(20 * math.log10(abs(expected)), abs=0.02)


def test_matched_square_law_cancels_its_second_harmonic_and_a_mismatch_does_not():
    filter_model, _, r2 = ideal_filter()
    square = model.Triode(model.Poly(np.array([0.0, 1 / r2, -1 / r2])))
    filter_model.plus = model.Half(**{**filter_model.plus.__dict__, "r2": square})
    filter_model.minus = model.Half(**{**filter_model.minus.__dict__, "r2": square})
    frequency, spectrum = model.spectrum_dbc(filter_model, 0.25)
    assert spectrum[2 * model.PERIODS] < -200
    weaker = model.Triode(model.Poly(np.array([0.0, 1 / r2, -0.5 / r2])))
    filter_model.minus = model.Half(**{**filter_model.minus.__dict__, "r2": weaker})
    frequency, spectrum = model.spectrum_dbc(filter_model, 0.25)
    assert spectrum[2 * model.PERIODS] > -80


def test_clipped_output_sets_a_full_scale_at_the_swing_limit():
    filter_model, _, _ = ideal_filter()
    for half in (filter_model.plus, filter_model.minus):
        half.swing = (-0.4, 0.5)
    full_scale = model.full_scale(filter_model)
    assert 0.4 < full_scale < 0.45
    assert model.thd_dbc(filter_model, full_scale) == pytest.approx(-40.0, abs=0.05)


def test_fit_poly_recovers_a_cubic():
    x = np.linspace(-0.5, 0.5, 101)
    fitted = model.fit_poly(x, 2e-6 * x - 3e-7 * x ** 2 + 5e-7 * x ** 3, 5, span=0.3)
    assert fitted[1] == pytest.approx(2e-6, rel=1e-9)
    assert fitted[2] == pytest.approx(-3e-7, rel=1e-6)
    assert fitted[3] == pytest.approx(5e-7, rel=1e-6)


# noise

def test_white_port_noise_integrates_to_the_butterworth_bandwidth():
    # |H|^2 = 1/(1 + x^4): the band 100 Hz to 1 MHz holds f0 (pi/(2 sqrt 2) - 0.001 - 1/3000) Hz
    f0 = 100e3
    density = 100e-9
    filter_model, _, _ = ideal_filter(f0=f0)
    frequency = np.logspace(2, 6, 4001)
    transfer = model.transfer(filter_model.plus, frequency, "input")
    from ovarc import measure
    value = measure.integrated_noise_uv(frequency, density * np.abs(transfer))
    bandwidth = f0 * (math.pi / (2 * math.sqrt(2)) - 0.001 - 1 / 3000)
    assert value == pytest.approx(density * math.sqrt(bandwidth) * 1e6, rel=1e-3)


def test_triode_noise_of_both_halves():
    # i_R1 reaches lp as R1/D(s) and i_R2 as R2 (1 + s R1 C1)/D(s), each with 4kT/R
    f0 = 100e3
    filter_model, r1, r2 = ideal_filter(f0=f0)
    value, *_ = model.output_noise_uv(filter_model, np.logspace(2, 6, 4001))
    x = np.linspace(1e-3, 10, 2_000_001)
    first = np.trapezoid(1 / (1 + x ** 4), x)
    second = np.trapezoid((1 + x ** 2 / 2) / (1 + x ** 4), x)
    thermal = 4 * BOLTZMANN * 300.15
    expected = math.sqrt(2 * thermal * f0 * (r1 * first + r2 * second)) * 1e6
    assert value == pytest.approx(expected, rel=2e-3)


def test_dynamic_range_of_a_known_full_scale():
    # 1 V per half is 2 V peak differential, 1.414 V rms, over 141.4 uV
    assert model.dynamic_range_db(1.0, 141.42135) == pytest.approx(80.0, abs=1e-4)


# block results

def test_missing_block_result_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model_bench.fit_model(tmp_path, 27.0)


def test_garbled_block_result_fails(tmp_path):
    (tmp_path / "model_passives_pairs.dat").write_text(
        " v-sweep v(vcm) v(r1p)\n 0.0 1.0 1.0\n 0.01 1.0 nan-ish\n")
    with pytest.raises(MeasurementError):
        model_bench.fit_model(tmp_path, 27.0)


def test_figure_missing_from_a_log_fails():
    with pytest.raises(MeasurementError):
        model_bench.echoed("vg_v = 2.3\nvg_v = 2.4\n", "vg_v", "deck")
    with pytest.raises(MeasurementError):
        model_bench.echoed("vg = 2.3\n", "vg_v", "deck")
    assert model_bench.echoed("vg_v = 2.30562\n", "vg_v", "deck") == 2.30562


def test_working_range_finds_each_edge():
    x = np.linspace(-0.6, 0.6, 121)
    slope = np.where(x < -0.42, 0.5, 0.01)
    low, high, low_found, high_found = model.working_range(x, slope)
    assert low == pytest.approx(-0.42)
    assert low_found and not high_found and high == pytest.approx(0.6)


def test_bench_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "tb/model_bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_split_puts_a_triode_cubic_under_the_odd_terms():
    filter_model, _, r2 = ideal_filter()
    cubic = model.Triode(model.Poly(np.array([0.0, 1 / r2, 0.0, -0.2 / r2])))
    for name in ("plus", "minus"):
        setattr(filter_model, name, model.Half(**{**getattr(filter_model, name).__dict__, "r2": cubic}))
    split = model.thd_split(filter_model)
    assert -70 < split["full"] < -30
    assert split["triode_even_removed"] == pytest.approx(split["full"], abs=0.1)
    assert split["ddofa_linear"] == pytest.approx(split["full"], abs=0.1)
    assert split["triode_odd_removed"] < split["full"] - 40
    assert split["triode_linear"] < split["full"] - 40


def test_split_makes_a_port_cubic_vanish_with_the_ddofa_linear():
    coefficients = np.zeros((4, 1))
    coefficients[3, 0] = 0.02
    filter_model, _, _ = ideal_filter(port=model.Poly2(coefficients))
    split = model.thd_split(filter_model)
    assert split["triode_linear"] == pytest.approx(split["full"], abs=0.1)
    assert split["ddofa_linear"] < split["full"] - 40
