#!/usr/bin/env python3
"""Print the crossings record as an RST table: each row's worst figure over its loads, per corner.

usage: crossings/table.py RUN_FOLDER SATURATION_FOLDER WAKE_FOLDER TITLE [BLOCK_FOLDER ...]
The folders are the --out folders of the `signoff sim` runs of `make crossings`: the macro's
benches, its saturation margins, its release into 10 pF (ds_wake), and the drawn blocks' own
benches. Rows come from signoff's
spec/values.csv; the printed extras (the worst saturation margin and the wake overshoot at
10 pF) from the decks' own run logs.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def rows():
    """{row name: (min, max)} of every row, in the order of the files."""
    found = {}
    for path in sorted(Path("signoff").glob("*.toml")):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"))
    return found


def worst(values, low, high):
    if low is not None and high is None:
        return min(values)
    if high is not None and low is None:
        return max(values)
    return max(values, key=abs)


def printed(log, name):
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            return float(match.group(2))
    raise SystemExit(f"table: no {name} in {log}")


def main(argv):
    if len(argv) < 5:
        raise SystemExit(__doc__)
    runs, saturation, light, title = Path(argv[1]), Path(argv[2]), Path(argv[3]), argv[4]

    table, corners, netlists = {}, [], set()
    for folder in [runs] + [Path(extra) for extra in argv[5:]]:
        values = folder / "spec" / "values.csv"
        if not values.is_file():
            raise SystemExit(f"table: no {values}")
        with values.open() as handle:
            records = list(csv.DictReader(handle))
        if not records:
            raise SystemExit(f"table: {values} holds no rows")
        for record in records:
            corner = re.split(r"[ ,]", record["where"])[0]
            if corner not in corners:
                corners.append(corner)
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            netlists.add(record["netlist"])
    limits = rows()

    extras = {"wake overshoot at 10 pF (mV)": {}, "worst saturation margin (mV)": {}}
    for corner in corners:
        wake = light / "spec" / "ds_wake" / f"{corner}_cload_10p" / "run.log"
        if wake.is_file():
            extras["wake overshoot at 10 pF (mV)"][corner] = printed(wake, "overshoot_mv")
        margin = saturation / "spec" / "saturation" / corner / "run.log"
        if margin.is_file():
            extras["worst saturation margin (mV)"][corner] = printed(margin, "sat_mv_worst")

    print(f".. list-table:: {title} ({', '.join(sorted(netlists))})")
    print("   :header-rows: 1")
    print("   :stub-columns: 1")
    print()
    print("   * - Row")
    for corner in corners:
        print(f"     - {corner}")
    for name, per_corner in table.items():
        low, high = limits.get(name, (None, None))
        print(f"   * - {name}")
        for corner in corners:
            found = per_corner.get(corner)
            print(f"     - {worst(found, low, high):.4g}" if found else "     - not run")
    for name, per_corner in extras.items():
        print(f"   * - {name}")
        for corner in corners:
            print(f"     - {per_corner[corner]:.4g}" if corner in per_corner else "     - not run")


if __name__ == "__main__":
    main(sys.argv)
