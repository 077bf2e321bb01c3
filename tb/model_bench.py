"""Model bench: the whole-circuit THD run, the block decks at its vg, the fit and the model's figures."""
import cmath
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
from ovarc import measure, model  # noqa: E402
from ovarc.measure import MeasurementError  # noqa: E402
import post  # noqa: E402

BLOCK_DECKS = ("model_passives", "model_ddofa_port", "model_ddofa_output", "model_ddofa_noise")
NOISE_LOAD = 281e3
THD_PERIODS = 2
POINTS_PER_PERIOD = 512
CHANNEL_MISMATCH = 0.01


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def inline(path):
    """Deck lines with every `.include $ROOT/...` expanded and $ROOT replaced."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if found:
            lines += inline(ROOT / found.group(1))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(source, folder, replacements=()):
    """The deck in folder with the run's header and cells after its title line."""
    lines = inline(source)
    text = "\n".join([lines[0], f".include {environment('SIGNOFF_HEADER')}",
                      f".include {environment('SIGNOFF_NETLIST')}"] + lines[1:]) + "\n"
    for old, new in replacements:
        if old not in text:
            raise MeasurementError(f"{source.name}: no line with {old!r} to change")
        text = text.replace(old, new)
    deck = folder / source.name
    deck.write_text(text)
    return deck


def run_ngspice(deck, log_name=None):
    for stale in deck.parent.glob(f"{deck.stem}*.dat"):
        stale.unlink()
    log = deck.parent / log_name if log_name else deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {result.returncode} (see {log.name})")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise MeasurementError(f"{deck.name}: {errors[0].strip()}")
    return text


def echoed(text, name, deck):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{deck}: {len(found)} lines '{name} = number' in the log, one expected")
    return float(found[0])


# whole circuit

NODE_PAIRS = {"r1": ("xdut.xfilt.r1p", "xdut.xfilt.r1n"), "bp": ("xdut.xfilt.bpp", "xdut.xfilt.bpn"),
              "r2": ("xdut.xfilt.r2p", "xdut.xfilt.r2n"), "lp": ("voutp", "voutn")}


def whole_circuit(folder):
    """The thd bench's run with vg and the biquad's nodes saved.

    Returns the transistors' THD, the trim result (code, half, range), vg over the analysis window and the
    window's waveforms resampled on one period's grid, by node.
    """
    vectors_line = "v(voutp) v(voutn)"
    nodes = ["xdut.vg", "vcm"] + [node for pair in NODE_PAIRS.values() for node in pair if node[0] == "x"]
    saved = " ".join(f"v({node})" for node in nodes) + " " + vectors_line
    # The run gets its own folder, so its log is run.log as post.trim_result reads it.
    whole = folder / "whole"
    whole.mkdir(exist_ok=True)
    (whole / "thd.dat").unlink(missing_ok=True)
    deck = write_deck(ROOT / "tb/thd.sp", whole, [
        (f"save {vectors_line}", f"save {saved}"),
        (f"wrdata thd.dat {vectors_line}", f"wrdata thd.dat {saved}")])
    run_ngspice(deck, "run.log")
    code, half, setting = post.trim_result(whole)
    vectors = measure.read_wrdata(whole / "thd.dat")
    vectors = {"time" if i == 0 else key: value for i, (key, value) in enumerate(vectors.items())}
    time = vectors["time"]
    start = time[-1] - THD_PERIODS / model.TONE
    if start < post.SETTLE_AFTER_CODE * (1 - 1e-6):
        raise MeasurementError(f"analysis starts {start * 1e6:.1f} us after the code is applied")
    thd = measure.thd_dbc(time, vectors["v(voutp)"] - vectors["v(voutn)"], model.TONE, THD_PERIODS)
    grid = start + np.arange(THD_PERIODS * POINTS_PER_PERIOD) / (model.TONE * POINTS_PER_PERIOD)
    window = {name: np.interp(grid, time, measure.column(vectors, f"v({name})", "thd.dat"))
              for name in ["vcm", "xdut.vg"] + [node for pair in NODE_PAIRS.values() for node in pair]}
    vg = float(np.mean(window["xdut.vg"]))
    return thd, (code, half, setting), vg, window


def spectrum_of(window, name, minus=None):
    """Peak amplitudes of the harmonics of one node about vcm (or of a difference) over the analysis window."""
    value = window[name] - (window[minus] if minus else window["vcm"])
    return np.fft.rfft(value) / value.size * 2


def transistor_figures(window):
    """Harmonics of the differential output and the common mode of each node pair, from the transistor run."""
    output = spectrum_of(window, "voutp", "voutn")
    fundamental = abs(output[THD_PERIODS])
    third = output[3 * THD_PERIODS] * fundamental ** 3 / output[THD_PERIODS] ** 3
    figures = {"hd2_transistor_dbc": 20 * math.log10(abs(output[2 * THD_PERIODS]) / fundamental),
               "hd3_transistor_dbc": 20 * math.log10(abs(third) / fundamental),
               "hd3_transistor_uv": abs(third) * 1e6, "hd3_transistor_deg": math.degrees(cmath.phase(third))}
    for name, (plus, minus) in NODE_PAIRS.items():
        middle = (spectrum_of(window, plus) + spectrum_of(window, minus)) / 2
        figures[f"{name}_cm_dc_transistor_mv"] = middle[0].real / 2 * 1e3
        figures[f"{name}_cm2_transistor_uv"] = abs(middle[2 * THD_PERIODS]) * 1e6
    return figures


# blocks

def run_blocks(folder, vg, setting):
    records = {}
    for name in BLOCK_DECKS:
        deck = write_deck(ROOT / f"tb/{name}.sp", folder, [(".param vgate=0", f".param vgate={vg:.6f}"),
                                                           (".param range=1", f".param range={setting}")])
        text = run_ngspice(deck)
        if abs(echoed(text, "vg_v", deck.name) - vg) > 1e-4:
            raise MeasurementError(f"{deck.name} ran at another vg")
        records[name] = text
    return records


class Record(dict):
    """Vectors of one wrdata file, the first under the name scale."""

    def __init__(self, folder, name):
        vectors = measure.read_wrdata(folder / name)
        super().__init__(("scale" if i == 0 else key, value) for i, (key, value) in enumerate(vectors.items()))
        self.name = name

    def __missing__(self, key):
        raise MeasurementError(f"{self.name}: no vector {key}")


def load(folder, name):
    return Record(folder, name)


def output_charge(folder, leftover):
    """The C node pin's charge, from the last two periods of the output deck's transient."""
    record = load(folder, "model_ddofa_output_tran.dat")
    time = record["scale"]
    stop = time[-1]
    if stop < 3 / model.TONE * (1 - 1e-6):
        raise MeasurementError("model_ddofa_output_tran.dat ends before three periods")
    points = 4096
    grid = stop - 2 / model.TONE + np.arange(points) * (2 / model.TONE / points)
    sampled = {name: np.interp(grid, time, record[name]) for name in ("v(vcm)", "v(c)", "i(viop)", "i(vion)")}
    output = sampled["v(c)"] - sampled["v(vcm)"]
    residual = sampled["i(vion)"] + sampled["i(viop)"] - leftover(output, sampled["i(viop)"])
    slope = np.gradient(output, grid)
    return model.charge_from_transient(output, slope, residual)


def fit_servo(folder):
    """The common-mode servo's Yt and Yo from the noise deck's two AC runs."""
    driven = load(folder, "model_ddofa_noise_servo_mid.dat")
    loaded = load(folder, "model_ddofa_noise_servo_cmr.dat")
    frequency = driven["scale"].real
    if frequency.shape != loaded["scale"].shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the servo's AC records differ in length or do not rise in frequency")
    transfer = driven["i(vsc)"] / driven["v(smid)"]
    admittance = -loaded["i(vsc)"] / (loaded["v(scmr)"] - loaded["v(scs)"])
    if not np.all(np.isfinite(transfer)) or not np.all(np.isfinite(admittance)):
        raise MeasurementError("the servo's AC records hold a value that is not a number")
    return model.Servo(frequency=frequency, transfer=transfer, admittance=admittance)


def fit_pair(folder, name, servo=None):
    """Rc of each pin from the common-mode sweep, then each side's H from the sweeps with the midpoint read."""
    common = load(folder, "model_passives_cm.dat")
    shunts = {pin: model.shunt_from_sweep(common[f"v({name}{pin})"] - common["v(vcm)"],
                                          common[f"i(vm{name[1]}{pin})"])
              for pin in ("p", "n")}
    record = load(folder, "model_passives_pairs.dat")
    vcm = record["v(vcm)"]
    mid = record[f"v(x{name}_mid)"] - vcm
    channel = {}
    for pin in ("p", "n"):
        voltage = record[f"v({name}{pin})"] - vcm
        channel[pin] = (voltage, record[f"i(vm{name[1]}{pin})"] - shunts[pin](voltage))
    inside = (np.abs(channel["p"][0]) <= 0.3) & (np.abs(channel["n"][0]) <= 0.3)
    if not np.any(inside):
        raise MeasurementError(f"model_passives_pairs.dat: no point of the {name} sweep within 0.3 V of vcm")
    # one current flows through both sides, so what the pins take beyond Rc must cancel
    leak = np.max(np.abs(channel["p"][1][inside] + channel["n"][1][inside]))
    if leak > CHANNEL_MISMATCH * np.max(np.abs(channel["p"][1][inside])):
        raise MeasurementError(f"{name} pair: {leak * 1e9:.3g} nA leaves the channel at its midpoint")
    sides = {pin: model.side_from_sweep(channel[pin][0], mid, channel[pin][1]) for pin in ("p", "n")}
    return model.Pair(p=sides["p"], n=sides["n"], shunt_p=shunts["p"], shunt_n=shunts["n"], servo=servo)


def fit_model(folder, temperature):
    figures = {}
    servo = fit_servo(folder)
    pairs = {name: fit_pair(folder, name, servo) for name in ("r1", "r2")}
    caps = load(folder, "model_passives_caps.dat")
    c1 = float(np.abs(caps["i(vc1)"][0])) / (2 * np.pi * caps["scale"][0].real)
    c2 = float(np.abs(caps["i(vc2)"][0])) / (2 * np.pi * caps["scale"][0].real)

    port = load(folder, "model_ddofa_port.dat")
    common = (port["v(pa1)"] + port["v(pa2)"]) / 2 - port["v(vcm)"]
    difference = port["v(pa2)"] - port["v(pa1)"]
    error = (port["v(r)"] - port["v(c)"]) - difference
    port_fit = model.port_from_sweep(common, difference, error)
    tracking = {}
    for level in (-0.04, 0.04):
        near = np.abs(difference - level) < 1e-3
        tracking[level] = (common[near], error[near])
    if tracking[0.04][0].size < 10 or tracking[0.04][0].size != tracking[-0.04][0].size:
        raise MeasurementError("model_ddofa_port.dat: the +/- 40 mV slices of the sweep are missing or uneven")
    port_slope = (tracking[0.04][1] - tracking[-0.04][1]) / 0.08
    port_range = model.working_range(tracking[0.04][0], port_slope)

    port_ac = load(folder, "model_ddofa_port_ac.dat")
    ac_error = (port_ac["v(r)"] - port_ac["v(c)"]) - (port_ac["v(pa2)"] - port_ac["v(pa1)"])
    impedance = model.impedance_from_ac(port_ac["scale"].real, ac_error, port_ac["i(viop)"])
    r1_capacitance = model.capacitance_from_ac(port_ac["scale"].real, port_ac["v(r)"], port_ac["i(viop)"])

    output = load(folder, "model_ddofa_output.dat")
    swing = output["v(c)"] - output["v(vcm)"]
    output_error = (output["v(r)"] - output["v(pb)"])
    output_fit, leftover = model.output_from_sweep(swing, output["i(viop)"], output["i(vion)"], output_error)
    quiet = np.abs(output["v(pb)"] - output["v(vcm)"]) < 1e-3
    if np.count_nonzero(quiet) < 10:
        raise MeasurementError("model_ddofa_output.dat: the slice with port A on vcm is missing")
    admittance = pairs["r2"].admittance()
    r2_ohm = 1 / (admittance[0, 0] - admittance[0, 1])
    referred = output_error[quiet] + (output["i(vion)"][quiet] + output["i(viop)"][quiet]) * r2_ohm
    output_range = model.working_range(swing[quiet], np.gradient(referred, swing[quiet]))

    output_ac = load(folder, "model_ddofa_output_ac.dat")
    output_capacitance = -model.capacitance_from_ac(output_ac["scale"].real, output_ac["v(c)"],
                                                    output_ac["i(vion)"] + output_ac["i(viop)"])
    charge = output_charge(folder, leftover)
    gm_ac = load(folder, "model_ddofa_gm_ac.dat")
    r2_capacitance = model.capacitance_from_ac(gm_ac["scale"].real, gm_ac["v(r)"], gm_ac["i(viop)"])

    port_noise = load(folder, "model_ddofa_noise_port.dat")
    cnode_noise = load(folder, "model_ddofa_noise_cnode.dat")
    frequency = port_noise["scale"].real
    voltage_noise = port_noise["onoise_spectrum"]
    cnode_current = cnode_noise["onoise_spectrum"] / NOISE_LOAD
    if cnode_current.shape != voltage_noise.shape:
        raise MeasurementError("the two noise records differ in length")
    current_noise = np.sqrt(np.maximum(cnode_current ** 2 - (voltage_noise / NOISE_LOAD) ** 2, 0.0))

    ddofa = model.Ddofa(port=port_fit, output_error=output_fit, leftover=leftover, charge=charge, impedance=impedance,
                        output_capacitance=output_capacitance,
                        voltage_noise=model.Noise(frequency, voltage_noise),
                        current_noise=model.Noise(frequency, current_noise))
    low = max(port_range[0], output_range[0])
    high = min(port_range[1], output_range[1])
    halves = {name: model.Half(r1_capacitance=r1_capacitance, r2_capacitance=r2_capacitance,
                               c1=c1 + model.WIRE_LOAD, c2=c2 + model.WIRE_LOAD + model.OUTPUT_LOAD, ddofa=ddofa,
                               swing=(low, high))
              for name in ("plus", "minus")}

    for name, pair in pairs.items():
        admittance = pair.admittance()
        gp, gn = pair.p.conductance, pair.n.conductance
        figures.update({
            f"{name}_kohm": 1e-3 / (admittance[0, 0] - admittance[0, 1]),
            f"{name}_side_kohm": 1e-3 / gp,
            f"{name}_rc_kohm": 1e-3 / pair.shunt_p[1],
            f"{name}_rc_ratio": (admittance[0, 0] - admittance[0, 1]) / pair.shunt_p[1],
            f"{name}_k2_per_v": pair.p.against_pin(2) / gp,
            f"{name}_k3_per_v2": pair.p.against_pin(3) / gp,
            f"{name}_side_balance_pct": 200 * (gp - gn) / (gp + gn),
        })
    transfer, admittance = servo.at(np.array([2j * np.pi * 2 * model.TONE]))
    figures.update({"servo_transfer_20k_us": abs(transfer[0]) * 1e6,
                    "servo_transfer_20k_deg": math.degrees(cmath.phase(transfer[0])),
                    "servo_output_us": admittance[0].real * 1e6})
    z0, z1, z2 = impedance
    figures.update({
        "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
        "r1_node_ff": r1_capacitance * 1e15, "r2_node_ff": r2_capacitance * 1e15,
        "ddofa_gm_us": 1e6 / z0, "ddofa_pole_khz": z0 / z1 / (2 * np.pi) / 1e3,
        "ddofa_excess_ns": z2 / z1 * 1e9,
        "ddofa_port_cm_diff_per_v": port_fit[1, 1],
        "ddofa_port_cm2_diff_per_v2": port_fit[2, 1],
        "ddofa_port_diff2_per_v": port_fit[0, 2],
        "ddofa_port_diff3_per_v2": port_fit[0, 3],
        "ddofa_output_e2_per_v": output_fit[2], "ddofa_output_e3_per_v2": output_fit[3],
        "ddofa_offset_uv": port_fit[0, 0] * 1e6,
        "ddofa_leftover_dc_na": leftover[0, 0] * 1e9,
        "ddofa_output_ns": -leftover[1, 0] * 1e9,
        "ddofa_ratio_error_pct": -leftover[0, 1] * 100,
        "ddofa_leftover_v2_na": leftover[2, 0] * 1e9 * 0.25 ** 2,
        "ddofa_leftover_v3_na": leftover[3, 0] * 1e9 * 0.25 ** 3,
        "ddofa_output_ff": output_capacitance * 1e15,
        "ddofa_output_tran_ff": charge[1] * 1e15,
        "ddofa_output_c1_ff_per_v": 2 * charge[2] * 1e15,
        "ddofa_output_c2_ff_per_v2": 3 * charge[3] * 1e15,
        "ddofa_vn_10k_nv": float(ddofa.voltage_noise(1e4)) * 1e9,
        "ddofa_in_10k_pa": float(ddofa.current_noise(1e4)) * 1e12,
        "swing_low_v": low, "swing_high_v": high,
    })
    return model.Filter(r1=pairs["r1"], r2=pairs["r2"], plus=halves["plus"], minus=halves["minus"],
                        temperature=temperature, figures=figures)


def model_figures(filter_model):
    """Harmonics of the differential output and the common mode of each node pair, from the model at 1 Vpp."""
    (plus, minus), waveforms = model.clipped_outputs(filter_model, model.HALF_AMPLITUDE)
    output = plus - minus
    fundamental = abs(model.harmonic(output, 1))
    third = model.third_harmonic(filter_model)
    figures = {"hd2_model_dbc": 20 * math.log10(abs(model.harmonic(output, 2)) / fundamental),
               "hd3_model_dbc": 20 * math.log10(abs(third) / fundamental),
               "hd3_model_uv": abs(third) * 1e6, "hd3_model_deg": math.degrees(cmath.phase(third))}
    for index, name in enumerate(NODE_PAIRS):
        middle = (waveforms[index] + waveforms[index + 4]) / 2
        figures[f"{name}_cm_dc_model_mv"] = model.harmonic(middle, 0).real * 1e3
        figures[f"{name}_cm2_model_uv"] = abs(model.harmonic(middle, 2)) * 1e6
    return figures


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))

    transistor_thd, (code, half, setting), vg, window = whole_circuit(folder)
    run_blocks(folder, vg, setting)
    filter_model = fit_model(folder, temperature)

    model_thd = model.thd_dbc(filter_model, model.HALF_AMPLITUDE)
    noise_uv, noise_frequency, noise_density, by_source = model.output_noise_uv(filter_model)
    full_scale = model.full_scale(filter_model)
    sweep = model.amplitude_sweep(filter_model, full_scale)
    frequency, spectrum = model.spectrum_dbc(filter_model, model.HALF_AMPLITUDE)
    split50 = model.thd_split(filter_model)
    split10 = model.thd_split(filter_model, frequency=model.TONE)

    # the earlier cuts' pairs, redrawn in the model at the same resistance a pin, the present ones held, and
    # the present ones with Rc on vcm in place of the servo
    earlier = {"rc21": model.rewired(filter_model, shunt_ratio=21.0), "tied": model.rewired(filter_model, tied=True),
               "held": replace(filter_model, r1=replace(filter_model.r1, tied=True),
                               r2=replace(filter_model.r2, tied=True)),
               "rc_on_vcm": replace(filter_model, r1=replace(filter_model.r1, servo=None),
                                    r2=replace(filter_model.r2, servo=None))}

    with open(folder / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["amplitude_dbfs", "amplitude_vpp", "thd_dbc", "model"])
        for level, value in sweep:
            amplitude_vpp = 4 * full_scale * 10 ** (level / 20)
            writer.writerow([f"{level:.1f}", f"{amplitude_vpp:.5g}", f"{value:.3f}", "model_tt"])
    harmonics = frequency <= 2e6
    np.savetxt(folder / "model_spectrum.csv", np.column_stack([frequency[harmonics], spectrum[harmonics]]),
               delimiter=",", header="frequency_hz,dbc", comments="", fmt="%.6g")
    np.savetxt(folder / "model_noise.csv",
               np.column_stack([noise_frequency, np.sqrt(noise_density)]
                               + [np.sqrt(density) for density in by_source.values()]),
               delimiter=",", header=",".join(["frequency_hz", "total"] + list(by_source)), comments="",
               fmt="%.6g")

    figures = {
        "thd_delta_db": model_thd - transistor_thd,
        "dr_db": model.dynamic_range_db(full_scale, noise_uv),
        "thd_model_dbc": model_thd,
        "thd_transistor_dbc": transistor_thd,
        "full_scale_vpp": 4 * full_scale,
        "one_vpp_dbfs": 20 * math.log10(model.HALF_AMPLITUDE / full_scale),
        "noise_model_uv": noise_uv,
        "noise_pairs_uv": measure.integrated_noise_uv(
            noise_frequency, np.sqrt(sum(value for name, value in by_source.items() if name.startswith("r"))),
            *model.NOISE_BAND),
        "vg_v": vg, "code": code, "half": half, "range": setting,
    }
    figures.update(model_figures(filter_model))
    figures.update(transistor_figures(window))
    figures.update({f"thd50_{name}_dbc": value for name, value in split50.items()})
    figures.update({f"thd10_{name}_dbc": value for name, value in split10.items()})
    figures.update({f"thd10_{name}_dbc": model.thd_dbc(redrawn, model.HALF_AMPLITUDE)
                    for name, redrawn in earlier.items()})
    for label, circuit in (("hd3", filter_model), ("hd3_tied", earlier["tied"])):
        for name, value in model.third_harmonic_split(circuit).items():
            figures[f"{label}_{name}_uv"] = abs(value) * 1e6
            figures[f"{label}_{name}_deg"] = math.degrees(cmath.phase(value))
    figures.update(filter_model.figures)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, np.linalg.LinAlgError) as error:
        sys.exit(f"model: {error}")
