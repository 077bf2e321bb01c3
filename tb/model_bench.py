"""Model bench: the whole-circuit THD run, the block decks at its vg, the fit and the model's figures."""
import csv
import math
import os
import re
import subprocess
import sys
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


def run_ngspice(deck):
    for stale in deck.parent.glob(f"{deck.stem}*.dat"):
        stale.unlink()
    log = deck.with_suffix(".log")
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

def whole_circuit(folder):
    """THD of the transistors as the thd bench measures it, the trimmed code, and vg over the analysis window."""
    vectors_line = "v(voutp) v(voutn)"
    (folder / "thd.dat").unlink(missing_ok=True)
    deck = write_deck(ROOT / "tb/thd.sp", folder, [
        (f"save {vectors_line}", f"save v(xdut.vg) {vectors_line}"),
        (f"wrdata thd.dat {vectors_line}", f"wrdata thd.dat v(xdut.vg) {vectors_line}")])
    text = run_ngspice(deck)
    code = echoed(text, "trim_code", deck.name)
    half = echoed(text, "trim_half", deck.name)
    vectors = measure.read_wrdata(folder / "thd.dat")
    vectors = {"time" if i == 0 else key: value for i, (key, value) in enumerate(vectors.items())}
    time = vectors["time"]
    start = time[-1] - THD_PERIODS / model.TONE
    if start < post.SETTLE_AFTER_CODE * (1 - 1e-6):
        raise MeasurementError(f"analysis starts {start * 1e6:.1f} us after the code is applied")
    thd = measure.thd_dbc(time, vectors["v(voutp)"] - vectors["v(voutn)"], model.TONE, THD_PERIODS)
    window = time >= start
    vg = float(np.mean(measure.column(vectors, "v(xdut.vg)", "thd.dat")[window]))
    return thd, code, half, vg


# blocks

def run_blocks(folder, vg):
    records = {}
    for name in BLOCK_DECKS:
        deck = write_deck(ROOT / f"tb/{name}.sp", folder, [(".param vgate=0", f".param vgate={vg:.6f}")])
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


def fit_model(folder, temperature):
    figures = {}
    pairs = load(folder, "model_passives_pairs.dat")
    vcm = pairs["v(vcm)"]
    sides = {}
    for pair in ("1", "2"):
        for pin in ("p", "n"):
            sides[pair + pin] = model.triode_from_sweep(pairs[f"v(r{pair}{pin})"] - vcm, pairs[f"i(vm{pair}{pin})"])
    tied = {pin: model.triode_from_sweep(pairs[f"v(s2{pin})"] - vcm, pairs[f"i(vs2{pin})"]).conductance
            for pin in ("p", "n")}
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
    r2_ohm = 2 / (sides["2p"].conductance + sides["2n"].conductance)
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
    halves = {}
    for name, pin in (("plus", "p"), ("minus", "n")):
        halves[name] = model.Half(r1=sides["1" + pin], r2=sides["2" + pin], r1_capacitance=r1_capacitance,
                                  r2_capacitance=r2_capacitance, c1=c1 + model.WIRE_LOAD,
                                  c2=c2 + model.WIRE_LOAD + model.OUTPUT_LOAD, ddofa=ddofa, swing=(low, high))

    z0, z1, z2 = impedance
    figures.update({
        "r1_kohm": 2e-3 / (sides["1p"].conductance + sides["1n"].conductance),
        "r2_kohm": r2_ohm / 1e3,
        "r1_k2_per_v": sides["1p"].current[2] / sides["1p"].conductance,
        "r1_k3_per_v2": sides["1p"].current[3] / sides["1p"].conductance,
        "r2_k2_per_v": sides["2p"].current[2] / sides["2p"].conductance,
        "r2_k3_per_v2": sides["2p"].current[3] / sides["2p"].conductance,
        "r2_balance_pct": 200 * (tied["p"] - tied["n"]) / (tied["p"] + tied["n"]),
        "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
        "r1_node_ff": r1_capacitance * 1e15, "r2_node_ff": r2_capacitance * 1e15,
        "ddofa_gm_us": 1e6 / z0, "ddofa_pole_khz": z0 / z1 / (2 * np.pi) / 1e3,
        "ddofa_excess_ns": z2 / z1 * 1e9,
        "ddofa_port_cm_diff_per_v": port_fit[1, 1],
        "ddofa_port_cm2_diff_per_v2": port_fit[2, 1],
        "ddofa_port_diff2_per_v": port_fit[0, 2],
        "ddofa_port_diff3_per_v2": port_fit[0, 3],
        "ddofa_output_e2_per_v": output_fit[2], "ddofa_output_e3_per_v2": output_fit[3],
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
    return model.Filter(plus=halves["plus"], minus=halves["minus"], temperature=temperature, figures=figures)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))

    transistor_thd, code, half, vg = whole_circuit(folder)
    run_blocks(folder, vg)
    filter_model = fit_model(folder, temperature)

    model_thd = model.thd_dbc(filter_model, model.HALF_AMPLITUDE)
    noise_uv, noise_frequency, noise_density, by_source = model.output_noise_uv(filter_model)
    full_scale = model.full_scale(filter_model)
    sweep = model.amplitude_sweep(filter_model, full_scale)
    frequency, spectrum = model.spectrum_dbc(filter_model, model.HALF_AMPLITUDE)
    split = model.thd_split(filter_model)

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
        "vg_v": vg, "code": code, "half": half,
    }
    figures.update({f"thd50_{name}_dbc": value for name, value in split.items()})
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
