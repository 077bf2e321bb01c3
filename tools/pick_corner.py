"""Name of the locked corner for a process (and temperature), or the corner named."""
import argparse
import sys
import tomllib


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("limits")
    parser.add_argument("corner", help="a corner name, or a process such as tt, ss, ff")
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()

    with open(args.limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        sys.exit(f"{args.limits}: no corners")

    named = [c for c in corners if c["name"] == args.corner]
    if named:
        print(named[0]["name"])
        return

    matching = [c for c in corners if c.get("process") == args.corner]
    if not matching:
        known = sorted({c.get("process") for c in corners})
        sys.exit(f"no corner of process '{args.corner}' in {args.limits} (processes: {', '.join(known)})")
    if args.temp is not None:
        matching.sort(key=lambda c: abs(c["temp"] - args.temp))
    print(matching[0]["name"])


if __name__ == "__main__":
    main()
