"""THD, f0 and Q, and integrated noise from ngspice wrdata records."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A record that cannot give the figure asked for."""


# Longest record step, as a share of the period of the highest tone measured. Linear
# interpolation at this step adds distortion below -75 dBc.
MAX_STEP_PER_PERIOD = 1 / 200


# wrdata reader

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, in file order, with the scale (time or frequency)
    first. ngspice writes a complex vector as two columns under the same name, real then
    imaginary, and these come back as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0][1].split()
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: no header line of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header but no data")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} columns, the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: record holds nan or inf")

    vectors = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            vectors[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            if name in vectors:
                raise MeasurementError(f"{path}: vector {name} appears twice")
            vectors[name] = table[:, index]
            index += 1
    return vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(vectors, name, path="record"):
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name} (has {', '.join(vectors)})")
    return vectors[name]


def load_signal(path, name, minus=None):
    """Scale and one real vector of a wrdata file, less another vector if `minus` is given."""
    vectors = read_wrdata(path)
    scale = next(iter(vectors.values()))
    signal = column(vectors, name, path)
    if minus:
        signal = signal - column(vectors, minus, path)
    if np.iscomplexobj(signal):
        raise MeasurementError(f"{path}: {name} is complex, a time record is real")
    return scale, signal


# uniform window over whole periods

def _window(time, signals, duration, points, max_step):
    """Resample the last `duration` seconds of each signal on `points` uniform steps.

    Linear interpolation adds its own distortion, so a record step longer than `max_step`
    inside the window is refused rather than measured.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("record has fewer than two points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase through the record")
    stop = time[-1]
    start = stop - duration
    if start < time[0] - 1e-9 * duration:
        raise MeasurementError(
            f"record is {(stop - time[0]) * 1e6:.6g} us long, the analysis needs the last "
            f"{duration * 1e6:.6g} us")

    first = max(int(np.searchsorted(time, start)) - 1, 0)
    coarsest = np.max(np.diff(time[first:]))
    if coarsest > max_step * (1 + 1e-6):
        raise MeasurementError(
            f"record too coarse: a step of {coarsest * 1e9:.4g} ns where at most "
            f"{max_step * 1e9:.4g} ns is allowed (tighten maxstep)")

    grid = start + np.arange(points) * (duration / points)
    resampled = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasurementError("signal and time differ in length")
        resampled.append(np.interp(grid, time, signal))
    return resampled


# THD of a coherent tone

def thd_dbc(time, value, frequency, periods, harmonics=9, points_per_period=512):
    """THD in dBc of a tone over its last `periods` whole periods.

    Harmonics 2 to `harmonics` count. The record is resampled uniformly and transformed with
    a rectangular window, so every harmonic falls on its own bin.
    """
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"periods must be a whole number, not {periods}")
    periods = int(periods)
    if points_per_period < 4 * harmonics:
        raise MeasurementError("too few points per period for the harmonics asked for")
    points = periods * points_per_period
    (samples,) = _window(time, [value], periods / frequency, points, MAX_STEP_PER_PERIOD / frequency)

    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    largest = 1 + int(np.argmax(spectrum[1:]))
    if largest != periods:
        raise MeasurementError(
            f"not a record of {frequency:g} Hz: the largest tone is at {largest / periods * frequency:g} Hz")
    distortion = np.sum(spectrum[periods * np.arange(2, harmonics + 1)] ** 2)
    if distortion == 0.0:
        raise MeasurementError("no harmonic power at all, THD undefined")
    return 10.0 * math.log10(distortion / fundamental ** 2)


# common mode under a tone

def mean_and_drift(time, value, frequency, periods, points_per_period=512):
    """Mean of `value` over the last `periods` whole periods of a tone, and the mean over the last
    period less the mean over the first, which shows a slow drift under the tone."""
    if periods < 2 or int(periods) != periods:
        raise MeasurementError(f"periods must be a whole number of at least 2, not {periods}")
    periods = int(periods)
    points = periods * points_per_period
    (samples,) = _window(time, [value], periods / frequency, points, MAX_STEP_PER_PERIOD / frequency)
    by_period = samples.reshape(periods, points_per_period).mean(axis=1)
    return float(np.mean(samples)), float(by_period[-1] - by_period[0])


# f0 and Q of a second-order low-pass from two tones

def tone_phase_deg(time, source, response, frequencies, duration, points_per_window=4096):
    """Phase lag in degrees of `response` behind `source` at each tone, over the last window.

    The window must hold whole periods of every tone.
    """
    bins = []
    for frequency in frequencies:
        cycles = frequency * duration
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
            raise MeasurementError(
                f"{duration * 1e6:g} us is not a whole number of periods of {frequency:g} Hz")
        bins.append(int(round(cycles)))
    if max(bins) >= points_per_window // 4:
        raise MeasurementError("too few resampling points for the highest tone")

    source_samples, response_samples = _window(time, [source, response], duration, points_per_window,
                                               MAX_STEP_PER_PERIOD / max(frequencies))
    source_spectrum = np.fft.rfft(source_samples)
    response_spectrum = np.fft.rfft(response_samples)
    lags = []
    for bin_index, frequency in zip(bins, frequencies):
        if abs(source_spectrum[bin_index]) < 1e-6 * np.max(np.abs(source_spectrum[1:])):
            raise MeasurementError(f"source has no tone at {frequency:g} Hz")
        ratio = response_spectrum[bin_index] / source_spectrum[bin_index]
        lags.append(-math.degrees(math.atan2(ratio.imag, ratio.real)))
    return lags


def f0_q_from_phases(frequencies, lags_deg):
    """Solve H = 1/(1 - x^2 + j x/Q), x = f/f0, for f0 and Q from the phase lag at two tones.

    With c = cot(lag), c f f0 = Q (f0^2 - f^2) at each tone, which gives f0^2 in closed form.
    """
    (f1, f2), (lag1, lag2) = frequencies, lags_deg
    for frequency, lag in zip(frequencies, lags_deg):
        if not 0.0 < lag < 180.0:
            raise MeasurementError(
                f"phase lag {lag:.3f} deg at {frequency:g} Hz is outside (0, 180): not a low-pass "
                "response, or source and response swapped")
    if f1 == f2:
        raise MeasurementError("the two tones must differ")
    c1 = 1.0 / math.tan(math.radians(lag1))
    c2 = 1.0 / math.tan(math.radians(lag2))
    denominator = c1 * f1 - c2 * f2
    f0_squared = f1 * f2 * (c1 * f2 - c2 * f1) / denominator if denominator != 0.0 else -1.0
    if not f0_squared > 0.0:
        raise MeasurementError("the two phases fit no second-order low-pass")
    f0 = math.sqrt(f0_squared)

    # Q from the tone farther from f0, where f0^2 - f^2 is not near zero
    c, f = max(((c1, f1), (c2, f2)), key=lambda pair: abs(f0_squared - pair[1] ** 2))
    q = c * f * f0 / (f0_squared - f ** 2)
    if not q > 0.0:
        raise MeasurementError("the two phases give a Q that is not positive")
    return f0, q


def f0_and_q(time, source, response, frequencies, duration):
    """f0 in Hz and Q of a second-order low-pass, from a two-tone record."""
    lags = tone_phase_deg(time, source, response, frequencies, duration)
    return f0_q_from_phases(frequencies, lags)


# f0 and Q of a second-order low-pass from an AC record

def _ac_response(frequency, response):
    """Checked frequency, response and unwrapped phase in degrees of a low-pass AC record."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if not np.iscomplexobj(response):
        raise MeasurementError("AC response must be complex (real and imaginary columns)")
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise MeasurementError("frequency and response differ in length or hold fewer than three points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not positive and increasing through the record")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasurementError("response holds zero, nan or inf")

    phase = np.degrees(np.unwrap(np.angle(response)))
    if abs(phase[0]) > 10.0:
        raise MeasurementError(
            f"phase {phase[0]:.1f} deg at {frequency[0]:g} Hz: not a low-pass passband "
            "(inverted response, or the record starts too high)")
    return frequency, response, phase


def _first_crossing(curve, level):
    """Index of the point before `curve` first falls to `level` and the fraction of the step to it, or None."""
    past = np.nonzero(curve <= level)[0]
    if past.size == 0:
        return None
    after = int(past[0])
    if after == 0:
        return 0, 0.0
    before = after - 1
    return before, (level - curve[before]) / (curve[after] - curve[before])


def _at_crossing(values, position):
    before, fraction = position
    after = min(before + 1, len(values) - 1)
    return values[before] + fraction * (values[after] - values[before])


def ac_f0_and_q(frequency, response):
    """f0 in Hz at the -90 degree point of a low-pass AC response, and Q as |H(f0)| over the passband gain.

    The passband gain is read at the first point, which must lie a decade or more below f0. Phase
    and log magnitude are interpolated linearly in log frequency between the two points around
    the crossing.
    """
    frequency, response, phase = _ac_response(frequency, response)
    position = _first_crossing(phase, -90.0)
    if position is None:
        raise MeasurementError(
            f"no -90 degree point up to {frequency[-1]:g} Hz (phase ends at {phase[-1]:.1f} deg)")

    f0 = math.exp(_at_crossing(np.log(frequency), position))
    gain_at_f0 = math.exp(_at_crossing(np.log(np.abs(response)), position))
    if frequency[0] > f0 / 10:
        raise MeasurementError(
            f"record starts at {frequency[0]:g} Hz, the passband gain needs a point a decade below "
            f"f0 = {f0:g} Hz")
    return f0, gain_at_f0 / abs(response[0])


def ac_minus_3db(frequency, response):
    """Frequency in Hz where a low-pass AC response first falls 3.01 dB (a factor of root 2) below its
    passband gain, read at the first point as in ac_f0_and_q."""
    frequency, response, _ = _ac_response(frequency, response)
    log_gain = np.log(np.abs(response) / abs(response[0]))
    position = _first_crossing(log_gain, -0.5 * math.log(2.0))
    if position is None:
        raise MeasurementError(f"no -3 dB point up to {frequency[-1]:g} Hz")
    corner = math.exp(_at_crossing(np.log(frequency), position))
    if frequency[0] > corner / 10:
        raise MeasurementError(
            f"record starts at {frequency[0]:g} Hz, the passband gain needs a point a decade below "
            f"the -3 dB point at {corner:g} Hz")
    return corner


def ac_phase_lag_deg(frequency, response, at):
    """Phase lag in degrees of a low-pass AC response at each frequency of `at`, interpolated linearly
    in log frequency on the unwrapped phase."""
    frequency, _, phase = _ac_response(frequency, response)
    lags = []
    for point in at:
        if not frequency[0] <= point <= frequency[-1]:
            raise MeasurementError(f"{point:g} Hz lies outside the record, {frequency[0]:g} to {frequency[-1]:g} Hz")
        lags.append(-float(np.interp(math.log(point), np.log(frequency), phase)))
    return lags


def ac_f0_and_q_fit(frequency, response, tones=(50e3, 150e3)):
    """f0 in Hz and Q from the phase lag of an AC response at two tones, the fit that the two-tone
    transient benches make."""
    return f0_q_from_phases(tones, ac_phase_lag_deg(frequency, response, tones))


def load_ac_response(path, response, source=None):
    """Frequency and complex response of a wrdata AC record, divided by `source` if given."""
    vectors = read_wrdata(path)
    frequency = next(iter(vectors.values()))
    value = column(vectors, response, path)
    if source:
        reference = column(vectors, source, path)
        if np.any(reference == 0):
            raise MeasurementError(f"{path}: {source} is zero at some frequency")
        value = value / reference
    return frequency, value


# tone levels on a common grid

def tone_amplitudes(time, value, frequencies, duration, points_per_window=4096):
    """Peak amplitude of each tone of `frequencies` in `value` over the last `duration` seconds.

    The window must hold whole periods of every tone, so each tone and each product of them falls on
    its own bin of a rectangular window.
    """
    bins = []
    for frequency in frequencies:
        cycles = frequency * duration
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
            raise MeasurementError(f"{duration * 1e6:g} us is not a whole number of periods of {frequency:g} Hz")
        bins.append(int(round(cycles)))
    if max(bins) >= points_per_window // 4:
        raise MeasurementError("too few resampling points for the highest tone")
    (samples,) = _window(time, [value], duration, points_per_window, MAX_STEP_PER_PERIOD / max(frequencies))
    spectrum = np.fft.rfft(samples)
    return [2.0 * abs(spectrum[bin_index]) / points_per_window for bin_index in bins]


def tone_level_db(time, value, frequency, duration, reference):
    """Level in dB of the tone at `frequency` in `value` against a reference peak amplitude, over the
    last `duration` seconds (whole periods of the tone)."""
    if not (math.isfinite(reference) and reference > 0.0):
        raise MeasurementError(f"reference amplitude {reference!r} is not a positive number")
    (amplitude,) = tone_amplitudes(time, value, [frequency], duration)
    if amplitude == 0.0:
        raise MeasurementError(f"no tone at all at {frequency:g} Hz")
    return 20.0 * math.log10(amplitude / reference)


# passband gain and settling

def tone_gain_db(time, source, response, frequency, duration, points_per_window=4096):
    """Gain in dB of `response` over `source` at one tone, over the last `duration` seconds.

    The window must hold whole periods of the tone; other tones on whole periods of the same
    window fall on other bins and do not disturb the figure.
    """
    cycles = frequency * duration
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasurementError(f"{duration * 1e6:g} us is not a whole number of periods of {frequency:g} Hz")
    bin_index = int(round(cycles))
    if bin_index >= points_per_window // 4:
        raise MeasurementError("too few resampling points for the tone")
    source_samples, response_samples = _window(time, [source, response], duration, points_per_window,
                                               MAX_STEP_PER_PERIOD / frequency)
    source_tone = abs(np.fft.rfft(source_samples)[bin_index])
    response_tone = abs(np.fft.rfft(response_samples)[bin_index])
    if source_tone == 0.0 or response_tone == 0.0:
        raise MeasurementError(f"no tone at {frequency:g} Hz in the source or the response")
    return 20.0 * math.log10(response_tone / source_tone)


def settle_time(time, value, start, tolerance, quiet=10e-6):
    """Time after `start` from which `value` stays within `tolerance` of its final value.

    The final value is the mean of the last `quiet` seconds, which must itself stay within a
    fifth of the tolerance, so a record that is still moving at its end is refused.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value differ in length or hold fewer than two points")
    if time[-1] - quiet <= start:
        raise MeasurementError("record ends before its quiet tail begins")
    tail = time >= time[-1] - quiet
    final = float(np.mean(value[tail]))
    if np.max(np.abs(value[tail] - final)) > tolerance / 5:
        raise MeasurementError(f"still moving at the end of the record (final value {final:.4f})")
    outside = np.where((time >= start) & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    return float(time[min(outside[-1] + 1, time.size - 1)] - start)


# integrated noise

def integrated_noise_uv(frequency, density, low=100.0, high=1e6):
    """RMS noise in uV from a density in V/rtHz, integrated from `low` to `high` Hz.

    The power density is integrated by trapezoids on the record's own points, with the band
    edges interpolated linearly in power.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density)
    if np.iscomplexobj(density):
        raise MeasurementError("noise density must be real (onoise_spectrum)")
    density = density.astype(float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("frequency and density differ in length or hold fewer than two points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not increase through the record")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("noise density holds a negative, nan or inf value")
    if not low < high:
        raise MeasurementError("band edges out of order")
    tolerance = 1e-9
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise MeasurementError(
            f"record covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {low:g} to {high:g} Hz")

    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    band_power = np.concatenate(([np.interp(low, frequency, power)], power[inside],
                                 [np.interp(high, frequency, power)]))
    total = np.sum(0.5 * (band_power[1:] + band_power[:-1]) * np.diff(band_frequency))
    return math.sqrt(total) * 1e6


# command line for bench post scripts

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovarc.measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of a coherent tone, printed as thd_dbc")
    thd.add_argument("file")
    thd.add_argument("--column", required=True)
    thd.add_argument("--minus", help="subtract this vector (differential output)")
    thd.add_argument("--frequency", type=float, required=True)
    thd.add_argument("--periods", type=int, required=True)
    thd.add_argument("--name", default="thd_dbc")

    f0q = commands.add_parser("f0q", help="f0 and Q from two tones, printed as f0_khz and q")
    f0q.add_argument("file")
    f0q.add_argument("--source", required=True)
    f0q.add_argument("--source-minus")
    f0q.add_argument("--response", required=True)
    f0q.add_argument("--response-minus")
    f0q.add_argument("--frequencies", type=float, nargs=2, required=True)
    f0q.add_argument("--duration", type=float, required=True)

    ac = commands.add_parser("ac", help="f0 at -90 degrees and Q from an AC record, printed as f0_khz and q")
    ac.add_argument("file")
    ac.add_argument("--response", required=True)
    ac.add_argument("--source", help="divide the response by this vector")

    noise = commands.add_parser("noise", help="integrated noise, printed as vn_uv")
    noise.add_argument("file")
    noise.add_argument("--column", default="onoise_spectrum")
    noise.add_argument("--low", type=float, default=100.0)
    noise.add_argument("--high", type=float, default=1e6)
    noise.add_argument("--name", default="vn_uv")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "thd":
            time, signal = load_signal(arguments.file, arguments.column, arguments.minus)
            value = thd_dbc(time, signal, arguments.frequency, arguments.periods)
            print(f"{arguments.name} = {value:.4f}")
        elif arguments.command == "f0q":
            time, source = load_signal(arguments.file, arguments.source, arguments.source_minus)
            _, response = load_signal(arguments.file, arguments.response, arguments.response_minus)
            f0, q = f0_and_q(time, source, response, arguments.frequencies, arguments.duration)
            print(f"f0_khz = {f0 / 1e3:.4f}")
            print(f"q = {q:.5f}")
        elif arguments.command == "ac":
            frequency, response = load_ac_response(arguments.file, arguments.response, arguments.source)
            f0, q = ac_f0_and_q(frequency, response)
            print(f"f0_khz = {f0 / 1e3:.4f}")
            print(f"q = {q:.5f}")
        else:
            vectors = read_wrdata(arguments.file)
            frequency = next(iter(vectors.values()))
            density = column(vectors, arguments.column, arguments.file)
            value = integrated_noise_uv(frequency, density, arguments.low, arguments.high)
            print(f"{arguments.name} = {value:.4f}")
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
