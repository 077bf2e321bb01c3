import math
from pathlib import Path

import numpy as np
import pytest

from ovarc import measure
from ovarc.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def uneven_time(stop, mean_step, seed=1):
    # steps between 0.5 and 1.5 times the mean, as an adaptive transient writes them
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.5, 1.5, int(1.2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def tone(time, frequency, harmonics=None, offset=0.0):
    value = offset + 0.5 * np.sin(2 * np.pi * frequency * time + 0.3)
    for order, share in (harmonics or {}).items():
        value += 0.5 * share * np.sin(2 * np.pi * order * frequency * time + 0.7 * order)
    return value


def lowpass(frequency, f0, q):
    x = frequency / f0
    return 1.0 / (1.0 - x * x + 1j * x / q)


def two_tone_record(f0, q, frequencies=(50e3, 150e3), stop=60e-6, offset=1.0):
    time = uneven_time(stop, 10e-9, seed=3)
    source = np.full_like(time, offset)
    response = np.full_like(time, offset)
    for frequency, amplitude in zip(frequencies, (0.2, 0.15)):
        gain = lowpass(frequency, f0, q)
        phase = 2 * np.pi * frequency * time
        source += amplitude * np.sin(phase)
        response += amplitude * abs(gain) * np.sin(phase + np.angle(gain))
    return time, source, response


# THD

def test_third_harmonic_of_one_percent_is_minus_40():
    time = uneven_time(300e-6, 100e-9)
    value = tone(time, 10e3, {3: 0.01}, offset=1.0)
    assert measure.thd_dbc(time, value, 10e3, 2) == pytest.approx(-40.0, abs=0.1)


def test_second_and_third_of_half_percent_are_minus_43():
    time = uneven_time(300e-6, 100e-9)
    value = tone(time, 10e3, {2: 0.005, 3: 0.005})
    assert measure.thd_dbc(time, value, 10e3, 2) == pytest.approx(-43.0, abs=0.1)


def test_ninth_harmonic_counts_and_tenth_does_not():
    time = uneven_time(300e-6, 50e-9)
    ninth = tone(time, 10e3, {9: 0.01})
    tenth = tone(time, 10e3, {10: 0.01})
    assert measure.thd_dbc(time, ninth, 10e3, 2) == pytest.approx(-40.0, abs=0.1)
    assert measure.thd_dbc(time, tenth, 10e3, 2) < -70.0


def test_thd_of_ngspice_record():
    vectors = measure.read_wrdata(CASES / "measure_thd_tone.txt")
    time, value = vectors["time"], vectors["v(tone)"]
    assert measure.thd_dbc(time, value, 10e3, 2) == pytest.approx(-40.0, abs=0.1)


def test_interpolation_floor_at_the_coarsest_step_allowed():
    time = uneven_time(300e-6, 0.5e-6 / 1.5 * 0.999)
    assert measure.thd_dbc(time, tone(time, 10e3), 10e3, 2) < -75.0


def test_truncated_waveform_fails():
    vectors = measure.read_wrdata(CASES / "measure_thd_tone.txt")
    time, value = vectors["time"], vectors["v(tone)"]
    keep = time < 250e-6
    with pytest.raises(MeasurementError, match="needs the last 200 us"):
        measure.thd_dbc(time[keep], value[keep], 10e3, 2)


def test_more_periods_than_recorded_fails():
    vectors = measure.read_wrdata(CASES / "measure_thd_tone.txt")
    with pytest.raises(MeasurementError, match="long"):
        measure.thd_dbc(vectors["time"], vectors["v(tone)"], 10e3, 3)


def test_record_of_another_tone_fails():
    vectors = measure.read_wrdata(CASES / "measure_thd_tone.txt")
    with pytest.raises(MeasurementError, match="not a record of 20000 Hz"):
        measure.thd_dbc(vectors["time"], vectors["v(tone)"], 20e3, 4)


def test_coarse_record_fails():
    time = np.linspace(0.0, 200e-6, 201)
    with pytest.raises(MeasurementError, match="too coarse"):
        measure.thd_dbc(time, tone(time, 10e3, {3: 0.01}), 10e3, 2)


def test_fractional_periods_fail():
    time = uneven_time(300e-6, 100e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.thd_dbc(time, tone(time, 10e3), 10e3, 1.5)


# f0 and Q

@pytest.mark.parametrize("f0, q", [(100e3, 0.707), (90e3, 0.6), (105e3, 0.85)])
def test_f0_and_q_of_an_analytic_biquad(f0, q):
    time, source, response = two_tone_record(f0, q)
    found_f0, found_q = measure.f0_and_q(time, source, response, (50e3, 150e3), 20e-6)
    assert found_f0 == pytest.approx(f0, rel=0.005)
    assert found_q == pytest.approx(q, rel=0.005)


def test_tones_in_either_order_agree():
    time, source, response = two_tone_record(90e3, 0.6)
    forward = measure.f0_and_q(time, source, response, (50e3, 150e3), 20e-6)
    backward = measure.f0_and_q(time, source, response, (150e3, 50e3), 20e-6)
    assert backward == pytest.approx(forward, rel=1e-9)


def test_one_tone_at_f0_still_gives_q():
    lags = [math.degrees(-np.angle(lowpass(f, 100e3, 0.707))) for f in (100e3, 150e3)]
    assert lags[0] == pytest.approx(90.0)
    f0, q = measure.f0_q_from_phases((100e3, 150e3), lags)
    assert f0 == pytest.approx(100e3, rel=1e-9)
    assert q == pytest.approx(0.707, rel=1e-9)


def test_swapped_source_and_response_fail():
    time, source, response = two_tone_record(100e3, 0.707)
    with pytest.raises(MeasurementError, match="outside"):
        measure.f0_and_q(time, response, source, (50e3, 150e3), 20e-6)


def test_f0_and_q_of_ngspice_rlc_record():
    vectors = measure.read_wrdata(CASES / "measure_biquad_rlc.txt")
    inductance, capacitance, resistance = 2.5330296e-3, 1e-9, 2250.79
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q = math.sqrt(inductance / capacitance) / resistance
    found_f0, found_q = measure.f0_and_q(
        vectors["time"], vectors["v(source)"], vectors["v(response)"], (50e3, 150e3), 40e-6)
    assert found_f0 == pytest.approx(f0, rel=0.005)
    assert found_q == pytest.approx(q, rel=0.005)


def test_truncated_two_tone_record_fails():
    time, source, response = two_tone_record(100e3, 0.707, stop=15e-6)
    with pytest.raises(MeasurementError, match="needs the last 20 us"):
        measure.f0_and_q(time, source, response, (50e3, 150e3), 20e-6)


def test_window_of_broken_periods_fails():
    time, source, response = two_tone_record(100e3, 0.707)
    with pytest.raises(MeasurementError, match="whole number of periods"):
        measure.f0_and_q(time, source, response, (50e3, 150e3), 15e-6)


# f0 and Q from an AC record

def ac_record(f0, q, gain=0.98, low=1e3, high=1e6, per_decade=40):
    frequency = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
    return frequency, gain * lowpass(frequency, f0, q)


@pytest.mark.parametrize("f0, q", [(100e3, 0.707), (90e3, 0.6), (105e3, 0.85), (50e3, 0.707)])
def test_ac_f0_and_q_of_an_analytic_biquad(f0, q):
    found_f0, found_q = measure.ac_f0_and_q(*ac_record(f0, q))
    assert found_f0 == pytest.approx(f0, rel=0.002)
    assert found_q == pytest.approx(q, rel=0.002)


def test_ac_f0_and_q_of_ngspice_rlc_record():
    frequency, response = measure.load_ac_response(CASES / "measure_ac_rlc.txt", "v(response)", "v(source)")
    inductance, capacitance, resistance = 2.5330296e-3, 1e-9, 2250.79
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q = math.sqrt(inductance / capacitance) / resistance
    found_f0, found_q = measure.ac_f0_and_q(frequency, response)
    assert found_f0 == pytest.approx(f0, rel=0.002)
    assert found_q == pytest.approx(q, rel=0.002)


def test_ac_response_not_divided_by_its_source_fails():
    # the test source sits at 30 degrees, so the raw response does not start in a passband
    frequency, response = measure.load_ac_response(CASES / "measure_ac_rlc.txt", "v(response)")
    with pytest.raises(MeasurementError, match="not a low-pass passband"):
        measure.ac_f0_and_q(frequency, response)


def test_inverted_ac_response_fails():
    frequency, response = ac_record(100e3, 0.707)
    with pytest.raises(MeasurementError, match="not a low-pass passband"):
        measure.ac_f0_and_q(frequency, -response)


def test_first_order_record_has_no_crossing():
    vectors = measure.read_wrdata(CASES / "measure_ac_divider.txt")
    with pytest.raises(MeasurementError, match="no -90 degree point"):
        measure.ac_f0_and_q(vectors["frequency"], vectors["v(out)"])


def test_record_ending_below_f0_has_no_crossing():
    frequency, response = ac_record(100e3, 0.707, high=80e3)
    with pytest.raises(MeasurementError, match="no -90 degree point up to 80000 Hz"):
        measure.ac_f0_and_q(frequency, response)


def test_record_starting_near_f0_fails():
    # at high Q the phase at 40 kHz is still within 10 degrees, but the gain there is not the passband's
    frequency, response = ac_record(100e3, 3.0, low=40e3)
    with pytest.raises(MeasurementError, match="a decade below"):
        measure.ac_f0_and_q(frequency, response)


def test_magnitude_only_record_fails():
    frequency, response = ac_record(100e3, 0.707)
    with pytest.raises(MeasurementError, match="must be complex"):
        measure.ac_f0_and_q(frequency, np.abs(response))


def test_minus_3db_point_moves_with_q():
    # for a biquad the -3 dB point sits at f0 only for Q = 1/sqrt(2)
    for f0, q in ((100e3, 0.6), (100e3, 0.85)):
        shape = 1 - 1 / (2 * q * q)
        expected = f0 * math.sqrt(shape + math.sqrt(shape * shape + 1))
        assert measure.ac_minus_3db(*ac_record(f0, q)) == pytest.approx(expected, rel=0.002)
    assert measure.ac_minus_3db(*ac_record(100e3, 0.6)) < 0.9 * 100e3
    assert measure.ac_minus_3db(*ac_record(100e3, 0.85)) > 1.1 * 100e3


def test_minus_3db_point_ignores_the_passband_gain():
    frequency, response = ac_record(100e3, 0.707, gain=0.5)
    assert measure.ac_minus_3db(frequency, response) == pytest.approx(100e3, rel=0.002)


def test_minus_3db_point_of_ngspice_rlc_record():
    frequency, response = measure.load_ac_response(CASES / "measure_ac_rlc.txt", "v(response)", "v(source)")
    assert measure.ac_minus_3db(frequency, response) == pytest.approx(100e3, rel=0.002)


def test_record_ending_above_the_minus_3db_point_fails():
    frequency, response = ac_record(100e3, 0.85, high=115e3)
    with pytest.raises(MeasurementError, match="no -3 dB point up to 115000 Hz"):
        measure.ac_minus_3db(frequency, response)


@pytest.mark.parametrize("f0, q", [(100e3, 0.707), (90e3, 0.6), (105e3, 0.85)])
def test_two_tone_fit_of_an_ac_record_off_its_grid(f0, q):
    # 50 and 150 kHz fall between the points of a 40-a-decade sweep from 1 kHz
    found_f0, found_q = measure.ac_f0_and_q_fit(*ac_record(f0, q))
    assert found_f0 == pytest.approx(f0, rel=0.001)
    assert found_q == pytest.approx(q, rel=0.002)


def test_two_tone_fit_matches_the_transient_fit():
    frequency, response = ac_record(93e3, 0.75)
    lags = measure.ac_phase_lag_deg(frequency, response, (50e3, 150e3))
    exact = [math.degrees(-np.angle(lowpass(f, 93e3, 0.75))) for f in (50e3, 150e3)]
    assert lags == pytest.approx(exact, abs=0.02)
    time, source, response_record = two_tone_record(93e3, 0.75)
    transient = measure.f0_and_q(time, source, response_record, (50e3, 150e3), 20e-6)
    assert measure.ac_f0_and_q_fit(frequency, response) == pytest.approx(transient, rel=0.005)


def test_excess_phase_splits_the_fit_from_the_minus_90_point():
    # a 200 ns lag beyond the biquad puts the fit below the -90 degree point, as the slow corner reads
    def lag(f):
        return math.degrees(-np.angle(lowpass(f, 100e3, 0.707))) + 360 * f * 200e-9

    low, high = 50e3, 150e3
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if lag(middle) < 90 else (low, middle)
    expected_fit, _ = measure.f0_q_from_phases((50e3, 150e3), [lag(50e3), lag(150e3)])

    frequency, response = ac_record(100e3, 0.707)
    delayed = response * np.exp(-2j * np.pi * frequency * 200e-9)
    fit, _ = measure.ac_f0_and_q_fit(frequency, delayed)
    quadrature, _ = measure.ac_f0_and_q(frequency, delayed)
    assert quadrature == pytest.approx(low, rel=0.001)
    assert fit == pytest.approx(expected_fit, rel=0.001)
    assert fit < quadrature < 95e3
    assert 100 * (fit - quadrature) / quadrature == pytest.approx(-4.50, abs=0.1)


def test_tones_outside_the_ac_record_fail():
    frequency, response = ac_record(100e3, 0.707, high=120e3)
    with pytest.raises(MeasurementError, match="150000 Hz lies outside the record"):
        measure.ac_f0_and_q_fit(frequency, response)


def test_swapped_ac_source_and_response_fail_the_fit():
    frequency, response = ac_record(100e3, 0.707)
    with pytest.raises(MeasurementError, match="outside"):
        measure.ac_f0_and_q_fit(frequency, 1 / response)


def test_garbled_ac_record_fails_every_definition():
    with pytest.raises(MeasurementError, match="must be complex"):
        measure.ac_minus_3db(*np.abs(ac_record(100e3, 0.707)))
    frequency, response = ac_record(100e3, 0.707)
    response[40] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        measure.ac_f0_and_q_fit(frequency, response)


def test_garbled_ac_record_fails():
    with pytest.raises(MeasurementError, match="line 5: 4 columns, the header names 5"):
        measure.load_ac_response(CASES / "measure_ac_garbled.txt", "v(response)", "v(source)")


def test_command_line_prints_ac_figures(capsys):
    assert measure.main(["ac", str(CASES / "measure_ac_rlc.txt"), "--response", "v(response)",
                         "--source", "v(source)"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f0_khz"]) == pytest.approx(100.0, rel=0.002)
    assert float(printed["q"]) == pytest.approx(0.7071, rel=0.002)
    assert measure.main(["ac", str(CASES / "measure_ac_garbled.txt"), "--response", "v(response)"]) == 1


# tone levels

def two_tone_product_record(stop=150e-6, mean_step=15e-9):
    time = uneven_time(stop, mean_step, seed=5)
    value = 1.0 + 0.25 * np.sin(2 * np.pi * 200e3 * time + 0.2) + 0.25 * np.sin(2 * np.pi * 210e3 * time + 1.3)
    value += 0.25e-3 * np.sin(2 * np.pi * 190e3 * time + 0.5) + 2.5e-3 * np.sin(2 * np.pi * 220e3 * time + 2.1)
    return time, value


def test_tone_amplitudes_are_peak_amplitudes():
    time, value = two_tone_product_record()
    found = measure.tone_amplitudes(time, value, (200e3, 190e3, 220e3, 210e3), 100e-6)
    assert found == pytest.approx([0.25, 0.25e-3, 2.5e-3, 0.25], rel=3e-3)


def test_products_below_and_above_the_tones_read_apart():
    time, value = two_tone_product_record()
    assert measure.tone_level_db(time, value, 190e3, 100e-6, 0.25) == pytest.approx(-60.0, abs=0.02)
    assert measure.tone_level_db(time, value, 220e3, 100e-6, 0.25) == pytest.approx(-40.0, abs=0.02)
    # against a peak-to-peak reference the same product reads 6 dB lower
    assert measure.tone_level_db(time, value, 190e3, 100e-6, 0.5) == pytest.approx(-66.02, abs=0.02)


def test_tone_levels_of_ngspice_record():
    vectors = measure.read_wrdata(CASES / "measure_two_tone.txt")
    time, value = vectors["time"], vectors["v(tones)"]
    reference, other = measure.tone_amplitudes(time, value, (200e3, 210e3), 100e-6)
    assert reference == pytest.approx(0.25, rel=1e-3)
    assert other == pytest.approx(0.25, rel=1e-3)
    assert measure.tone_level_db(time, value, 190e3, 100e-6, reference) == pytest.approx(-60.0, abs=0.02)
    assert measure.tone_level_db(time, value, 220e3, 100e-6, reference) == pytest.approx(-40.0, abs=0.02)


def test_tone_off_the_grid_fails():
    time, value = two_tone_product_record()
    with pytest.raises(MeasurementError, match="whole number of periods of 195000 Hz"):
        measure.tone_level_db(time, value, 195e3, 100e-6, 0.25)
    with pytest.raises(MeasurementError, match="whole number of periods of 190000 Hz"):
        measure.tone_amplitudes(time, value, (200e3, 190e3), 95e-6)


def test_truncated_two_tone_product_record_fails():
    vectors = measure.read_wrdata(CASES / "measure_two_tone.txt")
    keep = vectors["time"] < 120e-6
    with pytest.raises(MeasurementError, match="needs the last 100 us"):
        measure.tone_level_db(vectors["time"][keep], vectors["v(tones)"][keep], 190e3, 100e-6, 0.25)


def test_coarse_two_tone_record_fails():
    time, value = two_tone_product_record(mean_step=30e-9)
    with pytest.raises(MeasurementError, match="too coarse"):
        measure.tone_level_db(time, value, 190e3, 100e-6, 0.25)


@pytest.mark.parametrize("reference", [0.0, -0.25, float("nan"), float("inf")])
def test_reference_that_is_not_a_positive_amplitude_fails(reference):
    time, value = two_tone_product_record()
    with pytest.raises(MeasurementError, match="not a positive number"):
        measure.tone_level_db(time, value, 190e3, 100e-6, reference)


def test_record_with_no_tone_fails():
    time = uneven_time(150e-6, 15e-9)
    with pytest.raises(MeasurementError, match="no tone at all at 190000 Hz"):
        measure.tone_level_db(time, np.zeros_like(time), 190e3, 100e-6, 0.25)


# integrated noise

def test_white_noise_integrates_to_its_density_times_root_bandwidth():
    frequency = np.logspace(1, 7, 121)
    density = np.full_like(frequency, 100e-9)
    expected = 100e-9 * math.sqrt(1e6 - 100) * 1e6
    assert measure.integrated_noise_uv(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_band_edges_between_points_are_interpolated():
    # power density rising linearly in frequency, which trapezoids integrate exactly
    frequency = np.array([37.0, 450.0, 9e3, 2e5, 3e6])
    slope = 1e-20
    density = np.sqrt(slope * frequency)
    expected = math.sqrt(slope * (1e6 ** 2 - 100.0 ** 2) / 2) * 1e6
    assert measure.integrated_noise_uv(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_on_ten_points_a_decade():
    frequency = np.logspace(1, 7, 61)
    density = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(1e6 / 100)) * 1e6
    assert measure.integrated_noise_uv(frequency, density) == pytest.approx(expected, rel=0.01)


def test_noise_of_ngspice_rc_record():
    vectors = measure.read_wrdata(CASES / "measure_noise_rc.txt")
    resistance, capacitance, kelvin = 5e3, 1.5915e-9, 300.15
    corner = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * kelvin * resistance * corner * (
        math.atan(1e6 / corner) - math.atan(100 / corner))
    found = measure.integrated_noise_uv(vectors["frequency"], vectors["onoise_spectrum"])
    assert found == pytest.approx(math.sqrt(power) * 1e6, rel=0.002)


def test_noise_record_short_of_the_band_fails():
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(MeasurementError, match="not the band"):
        measure.integrated_noise_uv(frequency, np.full_like(frequency, 1e-8))


def test_negative_or_nan_density_fails():
    frequency = np.logspace(1, 7, 61)
    density = np.full_like(frequency, 1e-8)
    density[30] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        measure.integrated_noise_uv(frequency, density)


# wrdata reader

def test_reader_returns_scale_first_and_named_vectors():
    vectors = measure.read_wrdata(CASES / "measure_biquad_rlc.txt")
    assert list(vectors) == ["time", "v(source)", "v(response)"]
    assert len(vectors["time"]) == len(vectors["v(response)"]) > 1000


def test_reader_joins_complex_columns():
    vectors = measure.read_wrdata(CASES / "measure_ac_divider.txt")
    assert list(vectors) == ["frequency", "v(out)"]
    assert vectors["v(out)"][1] == pytest.approx(0.5 - 0.5j, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("measure_missing.txt", "no such file"),
    ("measure_empty.txt", "empty file"),
    ("measure_garbled.txt", "line 4: not a number"),
    ("measure_short_row.txt", "line 3: 2 columns, the header names 3"),
    ("measure_no_header.txt", "no header"),
])
def test_reader_fails_clearly(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / name)


# command line

def test_command_line_prints_figures(capsys):
    assert measure.main(["thd", str(CASES / "measure_thd_tone.txt"), "--column", "v(tone)",
                         "--frequency", "10e3", "--periods", "2"]) == 0
    assert measure.main(["f0q", str(CASES / "measure_biquad_rlc.txt"), "--source", "v(source)",
                         "--response", "v(response)", "--frequencies", "50e3", "150e3",
                         "--duration", "40e-6"]) == 0
    assert measure.main(["noise", str(CASES / "measure_noise_rc.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_dbc"]) == pytest.approx(-40.0, abs=0.1)
    assert float(printed["f0_khz"]) == pytest.approx(100.0, rel=0.005)
    assert float(printed["q"]) == pytest.approx(0.7071, rel=0.005)
    assert float(printed["vn_uv"]) == pytest.approx(1.6, rel=0.01)


def test_command_line_fails_on_a_missing_file(capsys):
    assert measure.main(["noise", str(CASES / "measure_missing.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_differential_signal_from_a_file():
    time, difference = measure.load_signal(CASES / "measure_biquad_rlc.txt", "v(source)",
                                           minus="v(response)")
    vectors = measure.read_wrdata(CASES / "measure_biquad_rlc.txt")
    assert np.array_equal(time, vectors["time"])
    assert np.allclose(difference, vectors["v(source)"] - vectors["v(response)"])
    with pytest.raises(MeasurementError, match="no vector v\\(out\\)"):
        measure.load_signal(CASES / "measure_biquad_rlc.txt", "v(out)")


# passband gain and settling

def test_tone_gain_reads_a_known_attenuation_beside_another_tone():
    time = np.linspace(0, 100e-6, 20001)
    source = np.sin(2 * np.pi * 10e3 * time) + 0.5 * np.sin(2 * np.pi * 50e3 * time)
    response = 0.5 * np.sin(2 * np.pi * 10e3 * time - 0.3) + 0.9 * np.sin(2 * np.pi * 50e3 * time)
    assert measure.tone_gain_db(time, source, response, 10e3, 100e-6) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.tone_gain_db(time, response, source, 10e3, 100e-6) == pytest.approx(6.0206, abs=1e-3)


def test_tone_gain_refuses_a_window_of_partial_periods():
    time = np.linspace(0, 100e-6, 20001)
    tone = np.sin(2 * np.pi * 10e3 * time)
    with pytest.raises(measure.MeasurementError, match="whole number of periods"):
        measure.tone_gain_db(time, tone, tone, 10e3, 75e-6)


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 60e-6, 60001)
    value = 1.0 - np.exp(-time / 2e-6)
    # within 10 mV of 1.0 once exp(-t/tau) < 0.01, at t = tau ln 100
    assert measure.settle_time(time, value, 0.0, 0.01) == pytest.approx(2e-6 * np.log(100), rel=1e-3)
    assert measure.settle_time(time, value, 5e-6, 0.01) == pytest.approx(2e-6 * np.log(100) - 5e-6, rel=1e-2)


def test_settle_time_refuses_a_record_still_moving():
    time = np.linspace(0, 60e-6, 6001)
    ramp = time / 60e-6
    with pytest.raises(measure.MeasurementError, match="still moving"):
        measure.settle_time(time, ramp, 0.0, 0.01)


# common mode under a tone

def test_mean_and_drift_of_a_ramp_under_a_tone():
    time = uneven_time(200e-6, 50e-9)
    frequency = 50e3
    # 2 mV a period of ramp on 12 mV, under a 0.1 V tone at twice the frequency
    value = 0.012 + 0.002 * frequency * time + 0.1 * np.sin(2 * np.pi * 2 * frequency * time)
    mean, drift = measure.mean_and_drift(time, value, frequency, 5)
    assert drift == pytest.approx(4 * 0.002, abs=2e-5)
    assert mean == pytest.approx(0.012 + 0.002 * frequency * 150e-6, abs=2e-5)


def test_falling_common_mode_drifts_negative():
    time = uneven_time(200e-6, 50e-9)
    value = -0.001 * 50e3 * time
    assert measure.mean_and_drift(time, value, 50e3, 3)[1] == pytest.approx(-0.002, abs=2e-5)


def test_mean_and_drift_of_a_short_record_fails():
    time = uneven_time(60e-6, 50e-9)
    with pytest.raises(MeasurementError, match="the analysis needs"):
        measure.mean_and_drift(time, np.zeros_like(time), 50e3, 5)


def test_mean_and_drift_needs_two_periods():
    time = uneven_time(60e-6, 50e-9)
    with pytest.raises(MeasurementError, match="at least 2"):
        measure.mean_and_drift(time, np.zeros_like(time), 50e3, 1)
