"""Reads the tune-step logs and prints the half step as a share of the code step, per case and code.

python3 tools/tune_step.py build/tune_step/*.log
"""
import math
import sys
from pathlib import Path

CODES = (0, 4, 8, 12, 16, 20, 24, 28, 30)


def read_log(path):
    rows = {"low": {}, "high": {}}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in rows:
            rows[words[0]][int(words[1])] = (float(words[2]), float(words[3]))
    if len(rows["low"]) != 32 or len(rows["high"]) != 32:
        raise SystemExit(f"{path}: {len(rows['low'])} and {len(rows['high'])} of 32 codes in the log")
    return rows


def main(paths):
    if not paths:
        raise SystemExit("usage: tune_step.py LOG...")
    print("| case | vg, code 0 to 31 (V) | code step (%) | " + " | ".join(f"half, code {c}" for c in CODES) + " |")
    print("|---|---|---|" + "---|" * len(CODES))
    for path in paths:
        rows = read_log(path)
        low, high = rows["low"], rows["high"]
        steps = [low[c + 1][1] / low[c][1] for c in range(31)]
        shares = [math.log(high[c][1] / low[c][1]) / math.log(low[c + 1][1] / low[c][1]) for c in CODES]
        print(f"| {Path(path).stem} | {low[0][0]:.3f} to {low[31][0]:.3f} | "
              f"{100 * (min(steps) - 1):.2f} to {100 * (max(steps) - 1):.2f} | "
              + " | ".join(f"{share:.3f}" for share in shares) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
