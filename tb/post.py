"""Post scripts of the whole-circuit benches: read the run's wrdata records and print figures.

Run by signoff after each run of a deck, as `python3 tb/post.py BENCH`, with SIGNOFF_DIR set.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ovarc import measure  # noqa: E402
from ovarc.measure import MeasurementError  # noqa: E402

BOLTZMANN = 1.380649e-23
SETTLE_AFTER_DONE = 20e-6
SETTLE_AFTER_CODE = 50e-6
CM_TOLERANCE = 1e-3
THD50_WINDOW = 100e-6
CODE_BITS = ("v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def crossings(time, value, level, rising=True):
    above = value > level
    edges = np.where(above[1:] != above[:-1])[0]
    edges = [i for i in edges if above[i + 1] == rising]
    result = []
    for i in edges:
        fraction = (level - value[i]) / (value[i + 1] - value[i])
        result.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(result)


def sample(time, value, at):
    return float(np.interp(at, time, value))


def logic_timing(vectors):
    """Reset release, done, and the cycles between them, from a whole-circuit record."""
    time = vectors["time"]
    vddd = float(np.max(vectors["v(rst_n)"]))
    release = crossings(time, vectors["v(rst_n)"], vddd / 2)
    if release.size == 0:
        raise MeasurementError("reset is never released in the record")
    done = crossings(time, vectors["v(done)"], vddd / 2)
    done = done[done > release[0]]
    if done.size == 0:
        raise MeasurementError("done never rises: calibration did not finish in the record")
    clock = crossings(time, vectors["v(clk)"], vddd / 2)
    cycles = int(np.sum((clock > release[0]) & (clock < done[0])))
    return release[0], done[0], cycles, vddd


def pass_codes(vectors, vddd):
    """Code of each pass and the replica output at each window end and strobe."""
    time = vectors["time"]
    level = vddd / 2
    strobe_rise = crossings(time, vectors["v(strobe)"], level)
    strobe_fall = crossings(time, vectors["v(strobe)"], level, rising=False)
    window_end = crossings(time, vectors["v(integ)"], level, rising=False)
    # the range decision's compare comes first, then five a pass
    if strobe_fall.size < 11 or strobe_rise.size < 11 or window_end.size < 11:
        raise MeasurementError(f"{strobe_fall.size} compare cycles in the record, the range decision and two "
                               "passes need 11")
    replica = vectors["v(xdut.crp)"] - vectors["v(xdut.crn)"]
    codes = []
    for last in (5, 10):
        before = strobe_fall[last] - 50e-9
        code = sum(int(sample(time, vectors[name], before) > level) << (4 - k) for k, name in enumerate(CODE_BITS))
        decision = sample(time, vectors["v(cmp)"], before) > level
        chop = sample(time, vectors["v(chop)"], before) > level
        codes.append((code & ~1) | int(decision != chop))
    lsb_replica = [(1e3 * sample(time, replica, window_end[k] + 5e-9), 1e3 * sample(time, replica, strobe_rise[k] + 5e-9))
                   for k in (5, 10)]
    return codes, lsb_replica


def final_code(vectors, at, vddd):
    """Code, half and range held after done."""
    for name in ("v(half)", "v(range)"):
        if name not in vectors:
            raise MeasurementError(f"the record has no {name}")
    time = vectors["time"]
    code = sum(int(sample(time, vectors[name], at) > vddd / 2) << (4 - k) for k, name in enumerate(CODE_BITS))
    return (code, int(sample(time, vectors["v(half)"], at) > vddd / 2),
            int(sample(time, vectors["v(range)"], at) > vddd / 2))


def load_record(name):
    """A run's wrdata record, with its scale under the name time."""
    vectors = measure.read_wrdata(run_dir() / name)
    return {"time" if i == 0 else key: value for i, (key, value) in enumerate(vectors.items())}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def up_to(vectors, stop):
    keep = vectors["time"] <= stop
    return {name: value[keep] for name, value in vectors.items()}


def calib():
    vectors = load_record("calib.dat")
    release, done, cycles, vddd = logic_timing(vectors)
    (code1, code2), ((end1, strobe1), (end2, strobe2)) = pass_codes(vectors, vddd)
    code, half, setting = final_code(vectors, done + 1e-6, vddd)

    duration = 20e-6
    stop = done + SETTLE_AFTER_DONE + duration
    if vectors["time"][-1] < stop:
        raise MeasurementError(f"record ends at {vectors['time'][-1] * 1e6:.1f} us, the window needs {stop * 1e6:.1f} us")
    window = up_to(vectors, stop)
    f0, q = measure.f0_and_q(window["time"], window["v(vinp)"] - window["v(vinn)"],
                             window["v(voutp)"] - window["v(voutn)"], (50e3, 150e3), duration)
    common = (window["v(voutp)"] + window["v(voutn)"]) / 2 - window["v(vcm)"]
    shift, drift = measure.mean_and_drift(window["time"], common, 150e3, 3)
    show({"f0_khz": f"{f0 / 1e3:.4f}", "q": f"{q:.5f}", "cycles": cycles, "code": code, "half": half, "range": setting,
          "out_cm_shift_mv": f"{shift * 1e3:.3f}", "out_cm_drift_mv": f"{drift * 1e3:.3f}",
          "code_pass1": code1, "code_pass2": code2,
          "replica_window_end_mv_pass1": f"{end1:.3f}", "replica_strobe_mv_pass1": f"{strobe1:.3f}",
          "replica_window_end_mv_pass2": f"{end2:.3f}", "replica_strobe_mv_pass2": f"{strobe2:.3f}"})


def logged_value(folder, name):
    """A number that the deck echoed into run.log as 'name = number', exactly once."""
    values = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", (folder / "run.log").read_text(), re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"run.log has {len(values)} lines '{name} = number', one expected")
    return float(values[0])


def trim_result(folder):
    """Code, half and range that the deck's replica trim search found and applied, from its log."""
    log = (folder / "run.log").read_text()
    found = []
    for name in ("trim_code", "trim_half", "trim_range"):
        values = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"run.log has {len(values)} lines '{name} = number', one expected")
        found.append(float(values[0]))
    code, half, setting = found
    if not (code in range(32) and half in (0, 1) and setting in (0, 1)):
        raise MeasurementError(f"trim search result code {code:g}, half {half:g}, range {setting:g} is out of range")
    return int(code), int(half), int(setting)


def thd():
    vectors = load_record("thd.dat")
    code, half, setting = trim_result(run_dir())
    periods = 2
    start = vectors["time"][-1] - periods / 10e3
    if start < SETTLE_AFTER_CODE * (1 - 1e-6):
        raise MeasurementError(f"analysis starts {start * 1e6:.1f} us after the code is applied, it needs "
                               f"{SETTLE_AFTER_CODE * 1e6:.0f} us of settling")
    value = measure.thd_dbc(vectors["time"], vectors["v(voutp)"] - vectors["v(voutn)"], 10e3, periods)
    show({"thd_dbc": f"{value:.3f}", "code": code, "half": half, "range": setting})


def thd50():
    vectors = load_record("thd50.dat")
    frequency = logged_value(run_dir(), "tone_hz")
    window = max(THD50_WINDOW, 2 / frequency)
    periods = frequency * window
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"a {frequency / 1e3:g} kHz tone has no whole number of periods in "
                               f"{window * 1e6:g} us")
    periods = round(periods)
    time = vectors["time"]
    if time[-1] - window < SETTLE_AFTER_CODE * (1 - 1e-6):
        raise MeasurementError(f"analysis starts {(time[-1] - window) * 1e6:.1f} us after the code is applied, "
                               f"it needs {SETTLE_AFTER_CODE * 1e6:.0f} us of settling")
    value = measure.thd_dbc(time, vectors["v(voutp)"] - vectors["v(voutn)"], frequency, periods)
    common = (vectors["v(voutp)"] + vectors["v(voutn)"]) / 2 - vectors["v(vcm)"]
    shift, drift = measure.mean_and_drift(time, common, frequency, periods)
    bandpass = (vectors["v(xdut.xfilt.bpp)"] + vectors["v(xdut.xfilt.bpn)"]) / 2 - vectors["v(vcm)"]
    bandpass_shift, _ = measure.mean_and_drift(time, bandpass, frequency, periods)
    code, half, setting = trim_result(run_dir())
    show({"thd_dbc": f"{value:.3f}", "tone_khz": f"{frequency / 1e3:g}", "code": code, "half": half, "range": setting,
          "out_cm_shift_mv": f"{shift * 1e3:.3f}", "out_cm_drift_mv": f"{drift * 1e3:.3f}",
          "bp_cm_shift_mv": f"{bandpass_shift * 1e3:.3f}"})


def typ():
    vectors = load_record("typ.dat")
    _, done, cycles, vddd = logic_timing(vectors)
    duration = 100e-6
    stop = done + SETTLE_AFTER_DONE + duration
    if vectors["time"][-1] < stop:
        raise MeasurementError(f"record ends at {vectors['time'][-1] * 1e6:.1f} us, the window needs {stop * 1e6:.1f} us")
    window = up_to(vectors, stop)
    source = window["v(vinp)"] - window["v(vinn)"]
    response = window["v(voutp)"] - window["v(voutn)"]
    gain = measure.tone_gain_db(window["time"], source, response, 10e3, duration)
    f0, q = measure.f0_and_q(window["time"], source, response, (50e3, 150e3), duration)
    inside = window["time"] >= stop - duration
    supply = -(window["i(vsa)"] + window["i(vsd)"])
    idd = float(np.trapezoid(supply[inside], window["time"][inside]) / duration)
    code, half, setting = final_code(vectors, done + 1e-6, vddd)
    show({"gain_db": f"{gain:.4f}", "idd_ma": f"{idd * 1e3:.4f}",
          "idda_ma": f"{-float(np.mean(window['i(vsa)'][inside])) * 1e3:.4f}",
          "iddd_ma": f"{-float(np.mean(window['i(vsd)'][inside])) * 1e3:.4f}",
          "f0_khz": f"{f0 / 1e3:.4f}", "q": f"{q:.5f}", "code": code, "half": half, "range": setting})


def startup():
    vectors = load_record("startup.dat")
    time = vectors["time"]
    supplies_up = max(crossings(time, vectors[name], 0.99 * float(np.max(vectors[name])))[0]
                      for name in ("v(vdda)", "v(vddd)"))
    outputs = [name for name in vectors if name not in ("time", "v(vdda)", "v(vddd)")]
    settle = {name: measure.settle_time(time, vectors[name], supplies_up, 10e-3) for name in outputs}
    slowest = max(settle, key=settle.get)
    print(f"settle_us = {settle[slowest] * 1e6:.3f}")
    print(f"slowest_node = {outputs.index(slowest)}")


def noise_spectrum(folder, temperature):
    """Frequency, the kit's output noise power and the power with the triode units' missing share added."""
    log = (folder / "run.log").read_text()
    found = {}
    for name in ("triode_psd", "triode_ohm", "trim_code"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise MeasurementError(f"run.log has no line '{name} = number'")
        found[name] = float(match.group(1))
    thermal = 4 * BOLTZMANN * (273.15 + temperature) * found["triode_ohm"]
    ratio = found["triode_psd"] / thermal

    vectors = measure.read_wrdata(folder / "noise.dat")
    frequency = next(iter(vectors.values()))
    # the deck sets sqrnoise, so the spectrum is already a power density and may dip below zero
    raw_power = measure.column(vectors, "onoise_spectrum", "noise.dat")

    # the kit's triode units read ratio times 4kT gds: add what is missing, node by node
    unit_conductance = 1.0 / found["triode_ohm"]
    missing = (1.0 - ratio) * 4 * BOLTZMANN * (273.15 + temperature) * unit_conductance
    added = np.zeros_like(raw_power)
    for name, units in (("z_r1p", 2), ("z_r1n", 2), ("z_r2p", 1), ("z_r2n", 1)):
        transfer = measure.read_wrdata(folder / f"{name}.dat")
        transfer_frequency = next(iter(transfer.values()))
        gain = np.abs(list(transfer.values())[1])
        added += units * missing * np.interp(frequency, transfer_frequency, gain) ** 2
    corrected = raw_power + added
    if np.any(corrected < 0):
        raise MeasurementError("the corrected noise power is negative somewhere in the band")
    return frequency, raw_power, corrected, ratio


def noise():
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if math.isnan(temperature):
        raise MeasurementError("SIGNOFF_TEMP is not set")
    frequency, raw_power, corrected, ratio = noise_spectrum(run_dir(), temperature)
    print(f"vn_uv = {measure.integrated_noise_uv(frequency, np.sqrt(corrected)):.3f}")
    print(f"vn_kit_uv = {measure.integrated_noise_uv(frequency, np.sqrt(np.abs(raw_power))):.3f}")
    print(f"triode_noise_ratio = {ratio:.4f}")


def ac():
    frequency, response = measure.load_ac_response(run_dir() / "ac.dat", "output", "input")
    f0, q = measure.ac_f0_and_q(frequency, response)
    show({"f0_khz": f"{f0 / 1e3:.4f}", "q": f"{q:.5f}"})


def ac_definitions():
    frequency, response = measure.load_ac_response(run_dir() / "ac.dat", "output", "input")
    quadrature, q = measure.ac_f0_and_q(frequency, response)
    fit, fit_q = measure.ac_f0_and_q_fit(frequency, response, (50e3, 150e3))
    corner = measure.ac_minus_3db(frequency, response)
    code, half, setting = trim_result(run_dir())
    show({"f0_khz": f"{quadrature / 1e3:.4f}", "q": f"{q:.5f}", "f0_fit_khz": f"{fit / 1e3:.4f}",
          "q_fit": f"{fit_q:.5f}", "f0_3db_khz": f"{corner / 1e3:.4f}",
          "f0_split_pct": f"{100 * (fit - quadrature) / quadrature:.3f}", "code": code, "half": half, "range": setting})


def blocker():
    vectors = load_record("blocker.dat")
    code, half, setting = trim_result(run_dir())
    duration = 100e-6
    if vectors["time"][-1] - duration < SETTLE_AFTER_CODE * (1 - 1e-6):
        raise MeasurementError(f"record ends at {vectors['time'][-1] * 1e6:.1f} us, the window needs "
                               f"{SETTLE_AFTER_CODE * 1e6:.0f} us of settling before it")
    source = vectors["v(vinp)"] - vectors["v(vinn)"]
    response = vectors["v(voutp)"] - vectors["v(voutn)"]
    tones = measure.tone_amplitudes(vectors["time"], source, (200e3, 210e3), duration)
    if abs(20 * math.log10(tones[1] / tones[0])) > 1.0:
        raise MeasurementError(f"input tones of {tones[0]:.4f} and {tones[1]:.4f} V differ by more than 1 dB")
    product = measure.tone_level_db(vectors["time"], response, 190e3, duration, tones[0])
    show({"product_dbc": f"{product:.3f}", "code": code, "half": half, "range": setting,
          "tone_input_mv": f"{tones[0] * 1e3:.3f}"})


def cm_recovery():
    vectors = load_record("cm_recovery.dat")
    time = vectors["time"]
    vdda = float(vectors["v(vdda)"][-1])
    release = crossings(time, vectors["v(xdut.holda)"], vdda / 2, rising=False)
    if release.size == 0:
        raise MeasurementError("the hold is never released in the record")
    source = np.abs(vectors["v(vinp)"] - vectors["v(vinn)"])
    running = time[source > 0.01]
    if running.size == 0 or running[0] < release[0]:
        raise MeasurementError("no burst after the hold is released")
    burst_start, burst_stop = running[0], running[-1]
    figures = {"release_us": f"{release[0] * 1e6:.2f}"}
    for name, plus, minus in (("out", "v(voutp)", "v(voutn)"), ("bp", "v(xdut.xfilt.bpp)", "v(xdut.xfilt.bpn)")):
        common = (vectors[plus] + vectors[minus]) / 2 - vectors["v(vcm)"]
        before = time < burst_start
        after = time >= burst_stop
        held = float(np.interp(release[0], time, common))
        settled = float(np.mean(common[before & (time >= burst_start - 10e-6)]))
        figures[f"{name}_cm_step_mv"] = f"{(settled - held) * 1e3:.3f}"
        figures[f"{name}_cm_release_settle_us"] = \
            f"{measure.settle_time(time[before], common[before], release[0], CM_TOLERANCE) * 1e6:.2f}"
        burst = (time >= burst_start) & (time <= burst_stop)
        figures[f"{name}_cm_burst_peak_mv"] = f"{np.max(np.abs(common[burst] - settled)) * 1e3:.3f}"
        # after the burst the common mode must come back to where it sat before it, not to wherever the record ends
        away = np.where(after & (np.abs(common - settled) > CM_TOLERANCE))[0]
        if away.size and away[-1] == time.size - 1:
            raise MeasurementError(f"{name} common mode is not back within {CM_TOLERANCE * 1e3:g} mV of its level "
                                   "before the burst by the end of the record")
        back = 0.0 if away.size == 0 else float(time[away[-1] + 1] - burst_stop)
        figures[f"{name}_cm_burst_settle_us"] = f"{back * 1e6:.2f}"
    show(figures)


BENCHES = {"calib": calib, "thd": thd, "thd50": thd50, "typ": typ, "startup": startup, "noise": noise, "ac": ac, "spread": ac}

# the whole-filter benches without the SAR
BENCHES.update({"ac": ac_definitions, "blocker": blocker, "cm_recovery": cm_recovery})

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except MeasurementError as error:
        sys.exit(f"post {sys.argv[1]}: {error}")
