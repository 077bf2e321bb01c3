import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovarc import measure, model
from ovarc.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import model_bench  # noqa: E402

BOLTZMANN = 1.380649e-23
SHUNT_RATIO = 5.6


def side(*terms):
    """Side from {(i, j): coefficient} of H(a + b, (a - b)^2)."""
    coefficients = np.zeros((4, 2))
    for (i, j), value in dict(*terms).items():
        coefficients[i, j] = value
    return model.Side(model.Poly2(coefficients))


def pair_of(resistance, p_terms=None, n_terms=None, tied=False):
    """Pair whose pins read `resistance` each in the differential mode, Rc at SHUNT_RATIO times that."""
    shunt = 1 / (SHUNT_RATIO * resistance)
    channel = 1 / resistance - shunt
    p_terms = {(0, 0): channel, **(p_terms or {})}
    n_terms = {(0, 0): channel, **(n_terms or {})}
    line = model.Poly(np.array([0.0, shunt]))
    return model.Pair(p=side(p_terms), n=side(n_terms), shunt_p=line, shunt_n=line, tied=tied)


def ideal_filter(f0=100e3, capacitance=10e-12, port=None, leftover=None, voltage_noise=0.0, temperature=27.0):
    """Butterworth biquad with C1 = C2, R1 = R2/2, linear pairs and a near-ideal DDOFA."""
    r1 = 1 / (2 * math.pi * f0 * capacitance * math.sqrt(2))
    r2 = 2 * r1
    frequency = np.array([1.0, 1e8])
    ddofa = model.Ddofa(
        port=port if port is not None else model.Poly2(np.zeros((1, 1))),
        output_error=model.Poly(np.zeros(1)),
        leftover=leftover if leftover is not None else model.Poly2(np.zeros((2, 2))),
        charge=model.Poly(np.zeros(1)), impedance=(1e-3, 1e-15, 0.0), output_capacitance=0.0,
        voltage_noise=model.Noise(frequency, np.full(2, voltage_noise)),
        current_noise=model.Noise(frequency, np.zeros(2)))
    half = model.Half(r1_capacitance=0.0, r2_capacitance=0.0, c1=capacitance, c2=capacitance,
                      ddofa=ddofa, swing=(-1.0, 1.0))
    filter_model = model.Filter(r1=pair_of(r1), r2=pair_of(r2), plus=half, minus=half, temperature=temperature)
    return filter_model, r1, r2


# triode pair

def test_floating_square_law_pair_is_linear_in_the_differential_mode():
    # G = g (a - b) + k (a^2 - b^2) a side: with p at x and n at -x the midpoint solves k m^2 + g m = k x^2
    # and the one channel current is exactly g x
    g, k = 5e-6, -7e-6
    pair = model.Pair(p=side({(0, 0): g, (1, 0): k}), n=side({(0, 0): g, (1, 0): k}),
                      shunt_p=model.Poly(np.zeros(2)), shunt_n=model.Poly(np.zeros(2)))
    x = np.linspace(-0.3, 0.3, 61)
    mid = pair.midpoint(x, -x)
    assert mid == pytest.approx((-g + np.sqrt(g * g + 4 * k * k * x * x)) / (2 * k), abs=1e-12)
    into_p, into_n = pair.currents(x, -x)
    assert into_p == pytest.approx(g * x, rel=1e-9, abs=1e-18)
    assert into_n == pytest.approx(-g * x, rel=1e-9, abs=1e-18)
    tied = model.Pair(**{**pair.__dict__, "tied": True})
    into_p, into_n = tied.currents(x, -x)
    assert into_p == pytest.approx(g * x + k * x * x, rel=1e-12, abs=1e-18)
    assert into_n == pytest.approx(-g * x + k * x * x, rel=1e-12, abs=1e-18)


def test_common_mode_reaches_rc_alone_and_unequal_sides_share_one_current():
    # p side twice the n side's conductance: the channel is 2/3 of a side in series, and Rc adds on each pin
    pair = model.Pair(p=side({(0, 0): 2e-6}), n=side({(0, 0): 1e-6}),
                      shunt_p=model.Poly(np.array([0.0, 0.5e-6])), shunt_n=model.Poly(np.array([0.0, 0.25e-6])))
    into_p, into_n = pair.currents(np.array([0.1]), np.array([0.1]))
    assert pair.midpoint(np.array([0.1]), np.array([0.1]))[0] == pytest.approx(0.1)
    assert (into_p[0], into_n[0]) == pytest.approx((0.05e-6, 0.025e-6))
    into_p, into_n = pair.currents(np.array([0.1]), np.array([-0.2]))
    assert into_p[0] == pytest.approx(2e-6 / 3 * 0.3 + 0.05e-6)
    assert into_n[0] == pytest.approx(-2e-6 / 3 * 0.3 - 0.05e-6)
    assert pair.admittance() == pytest.approx(np.array([[2e-6 / 3 + 0.5e-6, -2e-6 / 3],
                                                        [-2e-6 / 3, 2e-6 / 3 + 0.25e-6]]))


def test_side_fit_recovers_a_pair_from_its_sweep():
    truth = model.Pair(p=side({(0, 0): 6e-6, (1, 0): -8.7e-6, (0, 1): 1.0e-6, (2, 0): 0.6e-6}),
                       n=side({(0, 0): 6.2e-6, (1, 0): -9.0e-6, (0, 1): 1.1e-6, (2, 0): 0.6e-6}),
                       shunt_p=model.Poly(np.array([0.0, 1.2e-6])), shunt_n=model.Poly(np.array([0.0, 1.2e-6])))
    x, c = np.meshgrid(np.linspace(-0.3, 0.3, 61), np.linspace(-0.15, 0.15, 7))
    vp, vn = (c + x).ravel(), (c - x).ravel()
    mid = truth.midpoint(vp, vn)
    fitted = model.side_from_sweep(vp, mid, truth.p(vp, mid), span=0.5)
    assert fitted.conductance == pytest.approx(6e-6, rel=1e-9)
    assert fitted.against_pin(2) == pytest.approx(-8.7e-6, rel=1e-8)
    assert fitted.shape[0, 1] == pytest.approx(1.0e-6, rel=1e-6)
    fitted = model.side_from_sweep(vn, mid, truth.n(vn, mid), span=0.5)
    assert fitted.against_pin(2) == pytest.approx(-9.0e-6, rel=1e-8)
    shunt = model.shunt_from_sweep(np.linspace(-0.4, 0.4, 81), 1.2e-6 * np.linspace(-0.4, 0.4, 81))
    assert shunt[1] == pytest.approx(1.2e-6, rel=1e-9)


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


def test_floating_pairs_cancel_the_square_law_that_tied_ones_pass():
    # With a linear DDOFA nothing else makes a common mode, so matched floating pairs leave the output clean.
    # Tied to vcm, each side's square law is a common-mode current that mixes with the signal in the pair.
    filter_model, r1, r2 = ideal_filter()
    square = {(1, 0): -1.5 / r2}
    filter_model.r2 = pair_of(r2, square, square)
    assert model.thd_dbc(filter_model, 0.25, 50e3) < -150
    filter_model.r2 = pair_of(r2, square, square, tied=True)
    assert model.thd_dbc(filter_model, 0.25, 50e3) > -100
    frequency, spectrum = model.spectrum_dbc(filter_model, 0.25)
    assert spectrum[2 * model.PERIODS] < -200
    filter_model.r2 = pair_of(r2, square, {(1, 0): -0.75 / r2})
    frequency, spectrum = model.spectrum_dbc(filter_model, 0.25)
    assert spectrum[2 * model.PERIODS] > -100


def test_ddofa_dc_output_current_lifts_each_pair_by_its_rc():
    # Go = 0, so each C node passes its DC leftover d0 to the R node, and the channel carries no common mode:
    # the pins of R1 sit d0 Rc1 above vcm and those of R2 d0 Rc2
    leftover = np.zeros((2, 2))
    leftover[0, 0] = 3e-9
    filter_model, r1, r2 = ideal_filter(leftover=model.Poly2(leftover))
    rows = model.common_mode(filter_model, 0.25)
    assert rows["r1"][0] == pytest.approx(3e-9 * SHUNT_RATIO * r1, rel=1e-4)
    assert rows["r2"][0] == pytest.approx(3e-9 * SHUNT_RATIO * r2, rel=1e-4)
    assert rows["bp"][0] == pytest.approx(rows["r2"][0], rel=1e-4)
    assert abs(rows["lp"][1]) < 1e-12


def test_servo_takes_the_lift_out_of_the_midpoint_and_puts_it_on_cmr():
    # a servo with a large DC gain holds the midpoints, so the pins sit on vcm and d0 flows through Rc to cmr,
    # which goes d0 Rc below vcm
    leftover = np.zeros((2, 2))
    leftover[0, 0] = 3e-9
    filter_model, r1, r2 = ideal_filter(leftover=model.Poly2(leftover))
    frequency = np.array([1.0, 1e8])
    servo = model.Servo(frequency=frequency, transfer=np.full(2, -1.0 + 0j), admittance=np.full(2, 1e-5 + 0j))
    for name in ("r1", "r2"):
        setattr(filter_model, name, model.Pair(**{**getattr(filter_model, name).__dict__, "servo": servo}))
    _, waveforms = model.solve(filter_model, 0.25)
    assert waveforms.shape[0] == 10
    assert abs(np.mean(waveforms[0] + waveforms[4]) / 2) < 1e-4 * 3e-9 * SHUNT_RATIO * r1
    assert np.mean(waveforms[8]) == pytest.approx(-3e-9 * SHUNT_RATIO * r1, rel=1e-4)
    assert np.mean(waveforms[9]) == pytest.approx(-3e-9 * SHUNT_RATIO * r2, rel=1e-4)
    transfer, admittance = servo.at(np.array([0.0, 2j * np.pi * 1e3]))
    assert transfer[0] == -1.0 and admittance[1] == pytest.approx(1e-5)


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


def test_rewired_pairs_keep_their_resistance():
    filter_model, r1, r2 = ideal_filter()
    for redrawn in (model.rewired(filter_model, shunt_ratio=21.0), model.rewired(filter_model, tied=True)):
        for pair, resistance in ((redrawn.r1, r1), (redrawn.r2, r2)):
            admittance = pair.admittance()
            assert 1 / (admittance[0, 0] - admittance[0, 1]) == pytest.approx(resistance, rel=1e-12)
    assert model.rewired(filter_model, shunt_ratio=21.0).r2.shunt_p[1] == pytest.approx(1 / (21 * r2))
    assert model.rewired(filter_model, tied=True).r2.shunt_p[1] == 0.0


# noise

def test_white_port_noise_integrates_to_the_butterworth_bandwidth():
    # |H|^2 = 1/(1 + x^4): the band 100 Hz to 1 MHz holds f0 (pi/(2 sqrt 2) - 0.001 - 1/3000) Hz
    f0 = 100e3
    density = 100e-9
    filter_model, _, _ = ideal_filter(f0=f0)
    frequency = np.logspace(2, 6, 4001)
    transfer = model.transfer(filter_model, frequency, "input")
    value = measure.integrated_noise_uv(frequency, density * np.abs(transfer))
    bandwidth = f0 * (math.pi / (2 * math.sqrt(2)) - 0.001 - 1 / 3000)
    assert value == pytest.approx(density * math.sqrt(bandwidth) * 1e6, rel=1e-3)


def test_triode_noise_of_both_halves():
    # Each pin sees R in the differential mode, from the channel and its Rc together, so the pairs give 4kT/R
    # into each half's R node: i_R1 reaches lp as R1/D(s) and i_R2 as R2 (1 + s R1 C1)/D(s)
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

def write_pair_records(folder, leak=0.0):
    """Passives records of a known linear pair, with `leak` A taken out of the midpoint if asked."""
    pair = pair_of(137e3)
    x, c = np.meshgrid(np.linspace(-0.4, 0.4, 81), np.linspace(-0.15, 0.15, 7))
    vp, vn = (c + x).ravel(), (c - x).ravel()
    mid = pair.midpoint(vp, vn)
    into_p, into_n = pair.currents(vp, vn)
    into_n = into_n + leak
    columns = {"v(vcm)": np.ones_like(vp)}
    common = np.linspace(-0.4, 0.4, 81)
    common_columns = {"v(vcm)": np.ones_like(common)}
    for name in ("r1", "r2"):
        columns.update({f"v({name}p)": 1 + vp, f"v({name}n)": 1 + vn, f"v(x{name}_mid)": 1 + mid,
                        f"i(vm{name[1]}p)": into_p, f"i(vm{name[1]}n)": into_n})
        common_columns.update({f"v({name}p)": 1 + common, f"v({name}n)": 1 + common,
                               f"i(vm{name[1]}p)": pair.shunt_p(common), f"i(vm{name[1]}n)": pair.shunt_n(common)})
    for file_name, table in (("model_passives_pairs.dat", columns), ("model_passives_cm.dat", common_columns)):
        rows = np.column_stack([np.arange(len(next(iter(table.values()))))] + list(table.values()))
        np.savetxt(folder / file_name, rows, header=" ".join(["v-sweep"] + list(table)), comments=" ", fmt="%.12e")
    return pair


def test_pair_fit_from_records(tmp_path):
    truth = write_pair_records(tmp_path)
    fitted = model_bench.fit_pair(tmp_path, "r2")
    assert fitted.p.conductance == pytest.approx(truth.p.conductance, rel=1e-6)
    assert fitted.shunt_n[1] == pytest.approx(truth.shunt_n[1], rel=1e-6)


def test_pair_with_a_leaking_midpoint_fails(tmp_path):
    write_pair_records(tmp_path, leak=1e-7)
    with pytest.raises(MeasurementError, match="leaves the channel"):
        model_bench.fit_pair(tmp_path, "r1")


def test_servo_without_its_records_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model_bench.fit_servo(tmp_path)


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model_bench.fit_model(tmp_path, 27.0)


def test_garbled_block_result_fails(tmp_path):
    (tmp_path / "model_passives_cm.dat").write_text(
        " v-sweep v(vcm) v(r1p)\n 0.0 1.0 1.0\n 0.01 1.0 nan-ish\n")
    with pytest.raises(MeasurementError):
        model_bench.fit_model(tmp_path, 27.0)


def test_record_without_the_midpoint_fails(tmp_path):
    write_pair_records(tmp_path)
    text = (tmp_path / "model_passives_pairs.dat").read_text()
    (tmp_path / "model_passives_pairs.dat").write_text(text.replace("v(xr1_mid)", "v(xr1_gate)", 1))
    with pytest.raises(MeasurementError, match="no vector v\\(xr1_mid\\)"):
        model_bench.fit_pair(tmp_path, "r1")


def test_figure_missing_from_a_log_fails():
    with pytest.raises(MeasurementError):
        model_bench.echoed("vg_v = 2.3\nvg_v = 2.4\n", "vg_v", "deck")
    with pytest.raises(MeasurementError):
        model_bench.echoed("vg = 2.3\n", "vg_v", "deck")
    assert model_bench.echoed("vg_v = 2.30562\n", "vg_v", "deck") == 2.30562


def test_trim_result_without_the_range_fails(tmp_path):
    (tmp_path / "run.log").write_text("trim_code = 9\ntrim_half = 1\n")
    with pytest.raises(MeasurementError, match="trim_range"):
        model_bench.post.trim_result(tmp_path)
    (tmp_path / "run.log").write_text("trim_code = 9\ntrim_half = 1\ntrim_range = 1\n")
    assert model_bench.post.trim_result(tmp_path) == (9, 1, 1)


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


# split

def test_split_puts_a_triode_cubic_under_the_odd_terms():
    filter_model, _, r2 = ideal_filter()
    cubic = {(0, 1): -0.2 / r2}
    filter_model.r2 = pair_of(r2, cubic, cubic)
    split = model.thd_split(filter_model)
    assert -70 < split["full"] < -30
    assert split["triode_even_removed"] == pytest.approx(split["full"], abs=0.1)
    assert split["ddofa_linear"] == pytest.approx(split["full"], abs=0.1)
    assert split["r1_even_removed"] == pytest.approx(split["full"], abs=0.1)
    assert split["triode_odd_removed"] < split["full"] - 40
    assert split["triode_linear"] < split["full"] - 40


def test_split_makes_a_port_cubic_vanish_with_the_ddofa_linear():
    coefficients = np.zeros((4, 1))
    coefficients[3, 0] = 0.02
    filter_model, _, _ = ideal_filter(port=model.Poly2(coefficients))
    split = model.thd_split(filter_model)
    assert split["triode_linear"] == pytest.approx(split["full"], abs=0.1)
    assert split["ddofa_output_linear"] == pytest.approx(split["full"], abs=0.1)
    assert split["ddofa_linear"] < split["full"] - 40
    assert split["ddofa_port_linear"] < split["full"] - 40
