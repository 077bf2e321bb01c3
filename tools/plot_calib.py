"""Plots a calib bench record: replica output and code through calibration, then the filtered tones.

python3 tools/plot_calib.py build/signoff/ovarc/spec/calib/tt/calib.dat doc/calib_tt.png
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ovarc import measure  # noqa: E402
from ovarc.measure import MeasurementError  # noqa: E402

BITS = ("v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)")


def netlist(folder):
    """Which cells of a run were extracted, from the headers of its cells.spice."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells}: no such file, so the run's netlist is unknown")
    extracted = re.findall(r"^\* (\S+), extracted by Magic", cells.read_text(), re.MULTILINE)
    if not extracted:
        return "schematic"
    return f"extracted {' and '.join(extracted)}, the rest schematic"


def main(record, picture):
    vectors = measure.read_wrdata(record)
    time = next(iter(vectors.values())) * 1e6
    vddd = float(np.max(vectors["v(rst_n)"]))
    code = sum((vectors[name] > vddd / 2).astype(int) << (4 - k) for k, name in enumerate(BITS))
    code = code + 0.5 * (vectors["v(half)"] > vddd / 2)
    replica = 1e3 * (vectors["v(xdut.crp)"] - vectors["v(xdut.crn)"])

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    top.plot(time, replica, linewidth=0.7)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("replica out (mV)")
    top.set_ylim(-600, 600)
    middle.step(time, code, where="post", linewidth=0.9)
    middle.set_ylabel("code + half / 2")
    bottom.plot(time, vectors["v(vinp)"] - vectors["v(vinn)"], linewidth=0.6, label="input")
    bottom.plot(time, vectors["v(voutp)"] - vectors["v(voutn)"], linewidth=0.8, label="output")
    bottom.set_ylabel("differential (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right", fontsize=8)
    folder = Path(record).parent
    figure.suptitle(f"calib bench at {folder.name}\n{netlist(folder)}", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90, metadata={"Software": "tools/plot_calib.py (make datasheet), generated"})


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
