"""Datasheet curves from the runs of `make datasheet`; the PNGs are generated files.

python3 tools/plot_datasheet.py build/datasheet doc [--model build/model/sweep.csv]
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tools"))
import plot_calib  # noqa: E402
import post  # noqa: E402
from ovarc import measure  # noqa: E402
from ovarc.measure import MeasurementError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FULL_SCALE = 0.25
THD_LIMIT = -40.0
THD_50K_TARGET = -50.0
SOFTWARE = {"Software": "tools/plot_datasheet.py (make datasheet), generated"}


def printed(path, name):
    """A figure that a run printed as 'name = number'."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.MULTILINE)
    if not match:
        raise MeasurementError(f"{path} has no line '{name} = number'")
    return float(match.group(1))


def run_folder(runs, bench, name):
    folder = runs / bench / "spec" / bench / name
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata=SOFTWARE)
    plt.close(figure)


def read_model_sweep(path):
    """Amplitude (dB re 1 Vpp) and THD (dBc) of the model's sweep, or None when it is not built."""
    if not path.is_file():
        return None
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"amplitude_vpp", "thd_dbc"} <= set(rows[0]):
        raise MeasurementError(f"{path}: needs the columns amplitude_vpp and thd_dbc")
    try:
        table = np.array([[float(row["amplitude_vpp"]), float(row["thd_dbc"])] for row in rows])
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0):
        raise MeasurementError(f"{path}: holds nan, inf or an amplitude that is not positive")
    table[:, 0] = 20 * np.log10(table[:, 0])
    order = np.argsort(table[:, 0])
    return table[order, 0], table[order, 1]


# frequency response at the four corners

def plot_response(runs, picture):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    found = {}
    kinds = set()
    for corner in CORNERS:
        folder = run_folder(runs, "ac", corner)
        frequency, response = measure.load_ac_response(folder / "ac.dat", "output", "input")
        f0 = printed(folder / "post.log", "f0_khz")
        q = printed(folder / "post.log", "q")
        code = int(printed(folder / "run.log", "trim_code"))
        half = int(printed(folder / "run.log", "trim_half"))
        found[corner] = (code, half, f0, q)
        kinds.add(plot_calib.netlist(folder))
        label = f"{corner}: code {code}, half {half}, f0 {f0:.1f} kHz, Q {q:.3f}"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(response)), linewidth=1, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), linewidth=1)

    magnitude.axhline(-3, color="grey", linewidth=0.5, linestyle=":")
    magnitude.set_ylim(-60, 5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.legend(loc="lower left", fontsize=7)
    phase.axhline(-90, color="grey", linewidth=0.5, linestyle=":")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_yticks([0, -45, -90, -135, -180, -225])
    for axes in (magnitude, phase):
        axes.axvline(100e3, color="grey", linewidth=0.5, linestyle=":")
        axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"ac bench after the trim search\n{' or '.join(sorted(kinds))}", fontsize=9)
    save(figure, picture)
    return found


# THD against amplitude

def plot_thd(runs, model_sweep, picture):
    bench = runs / "thd" / "spec" / "thd"
    if not bench.is_dir():
        raise MeasurementError(f"{bench}: no such folder")
    points = []
    kinds = set()
    for folder in sorted(bench.iterdir()):
        match = re.fullmatch(r"tt_amplitude_([0-9.eE+-]+)", folder.name)
        if not match:
            raise MeasurementError(f"{folder}: not a run at tt with an amplitude")
        amplitude = float(match.group(1))
        kinds.add(plot_calib.netlist(folder))
        points.append((20 * math.log10(amplitude / FULL_SCALE), printed(folder / "post.log", "thd_dbc")))
    if len(points) < 2:
        raise MeasurementError(f"{bench}: {len(points)} amplitude runs, the curve needs two or more")
    points.sort()
    level, thd = np.array(points).T

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.plot(level, thd, "o-", linewidth=1, label="transistors")
    sweep = read_model_sweep(model_sweep)
    if sweep is None:
        axes.set_title(f"Python model not built yet (no {model_sweep})", fontsize=8, color="firebrick")
    else:
        axes.plot(sweep[0], sweep[1], linewidth=1, label="Python model, tt")
    axes.axhline(THD_LIMIT, color="grey", linewidth=0.6, linestyle="--", label="specification, -40 dBc")
    axes.set_xlabel("input amplitude (dB re 1 Vpp differential)")
    axes.set_ylabel("THD at 10 kHz (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.set_ylim(top=-30)
    axes.legend(loc="upper left", fontsize=7)
    figure.suptitle(f"thd bench at tt, calibrated, 10 kHz\n{' or '.join(sorted(kinds))}", fontsize=9)
    save(figure, picture)
    return points


# THD against tone frequency

def plot_thd_frequency(runs, picture):
    """THD of one 1 Vpp differential tone against its frequency, from the thd50 runs at tt and ff_cold."""
    bench = runs / "thd50" / "spec" / "thd50"
    if not bench.is_dir():
        raise MeasurementError(f"{bench}: no such folder")
    curves, kinds, failed = {}, set(), []
    for folder in sorted(bench.iterdir()):
        match = re.fullmatch(r"(tt|ff_cold)_tone_([0-9]+)k", folder.name)
        if not match:
            raise MeasurementError(f"{folder}: not a run at tt or ff_cold with a tone frequency in kHz")
        corner, tone = match.group(1), float(match.group(2))
        kinds.add(plot_calib.netlist(folder))
        # A run whose post script refused the record (no THD figure) is drawn as a gap and named on the plot.
        try:
            curves.setdefault(corner, []).append((tone, printed(folder / "post.log", "thd_dbc")))
        except MeasurementError:
            failed.append(f"{corner} {tone:g} kHz")
    for corner in ("tt", "ff_cold"):
        if len(curves.get(corner, [])) < 2:
            raise MeasurementError(f"{bench}: {len(curves.get(corner, []))} runs at {corner}, the curve needs two or more")

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, points in sorted(curves.items()):
        points.sort()
        tone, thd = np.array(points).T
        axes.plot(tone, thd, "o-", linewidth=1, label=corner)
    axes.axhline(THD_50K_TARGET, color="grey", linewidth=0.6, linestyle="--", label="project target at 50 kHz, -50 dBc")
    axes.axhline(THD_LIMIT, color="grey", linewidth=0.6, linestyle=":", label="specification at 10 kHz, -40 dBc")
    axes.set_xlabel("tone frequency (kHz)")
    axes.set_ylabel("THD at the output (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=7)
    if failed:
        axes.set_title(f"no THD figure: {', '.join(failed)} (see the datasheet)", fontsize=8, color="firebrick")
    figure.suptitle(f"thd50 bench, 1 Vpp differential, code from the trim search\n{' or '.join(sorted(kinds))}",
                    fontsize=9)
    save(figure, picture)
    return {corner: sorted(points) for corner, points in curves.items()}, failed


# output noise density

def plot_noise(runs, picture):
    folder = run_folder(runs, "noise", "tt")
    deck = (folder / "run.sp").read_text()
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", deck, re.MULTILINE)
    if not match:
        raise MeasurementError(f"{folder / 'run.sp'} has no .temp line")
    frequency, raw_power, corrected, _ = post.noise_spectrum(folder, float(match.group(1)))
    total = printed(folder / "post.log", "vn_uv")
    kit = printed(folder / "post.log", "vn_kit_uv")

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.loglog(frequency, 1e9 * np.sqrt(corrected), linewidth=1,
                label=f"with the triode units' missing share, {total:.1f} uV rms")
    axes.loglog(frequency, 1e9 * np.sqrt(np.abs(raw_power)), linewidth=0.8, linestyle="--",
                label=f"the kit's .noise alone, {kit:.1f} uV rms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential output noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.suptitle(f"noise bench at tt, integrated from 100 Hz to 1 MHz\n{plot_calib.netlist(folder)}", fontsize=9)
    save(figure, picture)
    return total


# figures printed beside the curves

def uncalibrated_f0(runs):
    return {corner: printed(run_folder(runs, "spread", corner) / "post.log", "f0_khz") for corner in CORNERS}


def untrimmed_offset(runs):
    """Mean and three sigma of the output offset, from the two bounds that signoff writes for the 3sigma row."""
    table = runs / "offset" / "spec" / "values.csv"
    if not table.is_file():
        raise MeasurementError(f"{table}: no such file")
    with table.open(newline="") as handle:
        bounds = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "output_offset_untrimmed"]
    if len(bounds) != 2:
        raise MeasurementError(f"{table}: {len(bounds)} values of output_offset_untrimmed, mean +/- 3 sigma needs 2")
    low, high = sorted(bounds)
    return (low + high) / 2, (high - low) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path)
    parser.add_argument("pictures", type=Path)
    parser.add_argument("--model", type=Path, default=ROOT / "build" / "model" / "sweep.csv")
    arguments = parser.parse_args(argv)
    pictures = arguments.pictures

    try:
        response = plot_response(arguments.runs, pictures / "datasheet_response.png")
        thd = plot_thd(arguments.runs, arguments.model, pictures / "datasheet_thd.png")
        thd_frequency, thd_frequency_failed = plot_thd_frequency(arguments.runs, pictures / "datasheet_thd_frequency.png")
        noise = plot_noise(arguments.runs, pictures / "datasheet_noise.png")
        plot_calib.main(run_folder(arguments.runs, "calib", "tt") / "calib.dat", pictures / "calib_tt.png")
        spread = uncalibrated_f0(arguments.runs)
        offset_mean, offset_3sigma = untrimmed_offset(arguments.runs)
    except MeasurementError as error:
        sys.exit(f"plot_datasheet: {error}")

    print("corner   code half  f0 (kHz)  Q      f0 at code 10000 (kHz)")
    for corner, (code, half, f0, q) in response.items():
        print(f"{corner:8} {code:4} {half:4}  {f0:8.2f}  {q:.3f}  {spread[corner]:8.2f}")
    print("input (dB re 1 Vpp)  THD (dBc)")
    for level, value in thd:
        print(f"{level:19.1f}  {value:9.1f}")
    print("tone (kHz)  " + "  ".join(f"{corner:>8}" for corner in sorted(thd_frequency)) + "  THD (dBc)")
    for index, (tone, _) in enumerate(thd_frequency["tt"]):
        values = [dict(points).get(tone) for _, points in sorted(thd_frequency.items())]
        print(f"{tone:10.0f}  " + "  ".join(f"{value:8.1f}" if value is not None else "       -" for value in values))
    for name in thd_frequency_failed:
        print(f"no THD figure at {name}")
    print(f"output noise at tt: {noise:.1f} uV rms")
    print(f"untrimmed output offset at tt: {offset_mean:.2f} mV mean, {offset_3sigma:.2f} mV three sigma")


if __name__ == "__main__":
    main()
