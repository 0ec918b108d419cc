#!/usr/bin/env python3
"""Write the datasheet's electrical characteristics from signoff runs.

usage: doc/datasheet_table.py [--config CONFIG ...] [--out FILE] VALUES_CSV [VALUES_CSV ...]
Each VALUES_CSV is the spec/values.csv of a `signoff run` or `signoff sim`. A row's status is
signoff's own, from the spec/table.md beside it, and its netlists are read from the cells.spice
of its run folders. Where several files hold a row, the first one given wins.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ["signoff/bias_driver.toml", "signoff/master.toml", "signoff/ota.toml", "signoff/fbnet.toml",
           "signoff/pdctl.toml", "signoff/macro.toml"]
OUT = "doc/datasheet_table.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic$")
SCHEMATIC = re.compile(r"^\* (\S+)$")
CLOAD = re.compile(r"^\.param\s+cload\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
SAMPLE_COUNT = re.compile(r"of (\d+) samples")
SAMPLE = re.compile(r"^(.*) sample (\d+)$")
PREFIXES = {"f": "fF", "p": "pF", "n": "nF", "u": "uF"}
STATISTICS = {"3sigma": "mean and 3 sigma", "sigma": "sigma", "mean": "mean",
              "sigma/mean": "sigma over mean"}
COLUMNS = ["Parameter", "Unit", "Conditions", "Limit min", "Limit typ", "Limit max",
           "Measured min", "Measured typ", "Measured max", "Bench", "Source", "Status"]
WIDTHS = "24 6 14 5 5 5 6 6 6 10 12 7"
NONE = "—"


def fail(message):
    raise SystemExit(f"datasheet_table: {message}")


# inputs

def load(path):
    """A configuration with its included files, in the order signoff reads them."""
    path = Path(path)
    if not path.is_file():
        fail(f"no {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")
    merged = {"kind": None, "corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    for part in [load(include) for include in includes] + [data]:
        for key in ("corner", "spec", "bench", "cell"):
            merged[key] += part.get(key, [])
        merged["library"].update(part.get("library", {}))
        merged["kind"] = part.get("kind") or merged["kind"]
    return merged


def read_values(path):
    path = Path(path)
    if not path.is_file():
        fail(f"no {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != HEADER:
            fail(f"{path}: header is not {','.join(HEADER)}")
        records = []
        for line, record in enumerate(reader, 2):
            if None in record or None in record.values():
                fail(f"{path}:{line}: not {len(HEADER)} fields")
            try:
                record["value"] = float(record["value"])
            except ValueError:
                fail(f"{path}:{line}: value {record['value']!r} is not a number")
            records.append(record)
    if not records:
        fail(f"{path} holds no rows")
    return records


def read_status(values):
    """{row's about: [signoff's status]} from the table.md beside a values.csv."""
    table = Path(values).parent / "table.md"
    if not table.is_file():
        fail(f"no {table} beside {values}")
    lines = table.read_text().splitlines()
    if not lines or lines[0].strip() != TABLE_HEADER:
        fail(f"{table}: header is not {TABLE_HEADER}")
    found = {}
    for line in lines[2:]:
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if len(fields) != 8:
            fail(f"{table}: garbled line {line!r}")
        found.setdefault(fields[0], []).append(fields[7])
    return found


def read_netlists(values, bench):
    """{cell: extracted or not} of a bench's runs, from the headers of their cells.spice."""
    found = {}
    for path in sorted((Path(values).parent / bench).glob("*/cells.spice")):
        lines = path.read_text().splitlines()
        for line, following in zip(lines, lines[1:]):
            match = EXTRACTED.match(line) or SCHEMATIC.match(line)
            if match and following.lower().startswith(f".subckt {match.group(1).lower()} "):
                found[match.group(1)] = match.re is EXTRACTED
    return found


# columns

def blocks(config):
    """The configuration's cells in order, and those simulated from a layout."""
    cells = list(config["library"].get("cells", []))
    drawn = []
    for cell in config["cell"]:
        if cell["name"] not in cells:
            cells.append(cell["name"])
        if cell.get("layout", config["library"].get("layout", "")):
            drawn.append(cell["name"])
    return cells, drawn


def source(netlists, found, config):
    """Which blocks were extracted: the run's own cells first, else the configuration."""
    if "model" in netlists:
        return "model"
    cells, drawn = blocks(config)
    if not any(cell in found for cell in cells):
        found = {cell: netlists == {"layout"} or cell in drawn for cell in cells}
    extracted = [cell for cell in cells if found.get(cell) is True]
    schematic = [cell for cell in cells if found.get(cell) is False]
    parts = (["extracted " + ", ".join(extracted)] if extracted else []) + \
            (["schematic " + ", ".join(schematic)] if schematic else [])
    return "; ".join(parts)


def status(words, stretch):
    verdicts = [word.split()[0] if word else "" for word in words]
    if any(verdict not in ("met", "missed") for verdict in verdicts):
        return "; ".join(dict.fromkeys(words))
    verdict = "missed" if "missed" in verdicts else "met"
    stretch = stretch or any("(stretch)" in word for word in words)
    return f"stretch {verdict}" if stretch else verdict


def corner_of(where):
    return re.split(r"[ ,]", where)[0]


def margin(value, low, high):
    """Distance to the nearer limit: the smallest is the worst."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    return min(distances) if distances else 0


def typical(records, spec):
    """The tt figure: the worst over the row's loads, and a 3 sigma row's mean."""
    if spec.get("statistic") == "3sigma":
        pairs = {}
        for record in records:
            pairs.setdefault(record["where"], []).append(record["value"])
        figures = [sum(pair) / len(pair) for pair in pairs.values()]
    else:
        figures = [record["value"] for record in records]
    return min(figures, key=lambda value: margin(value, spec.get("min"), spec.get("max")))


def capacitance(value):
    match = re.fullmatch(r"([0-9.]+)([fpnu])", value)
    return (match.group(1), PREFIXES[match.group(2)]) if match else (value, "")


def load_text(spec, deck_text):
    loads = spec.get("at", {}).get("cload")
    if loads is None:
        found = CLOAD.search(deck_text)
        if not found:
            return ""
        loads = found.group(1)
    pairs = [capacitance(value) for value in ([loads] if isinstance(loads, str) else loads)]
    text = (", ".join(number for number, _ in pairs) + " " + pairs[-1][1]).strip()
    return "clocked delay line, " + text if "delay_load" in deck_text else text


def sample_count(records, spec):
    """Samples in the run: signoff names them in the where of each figure."""
    for record in records:
        found = SAMPLE_COUNT.search(record["where"])
        if found:
            return int(found.group(1))
    samples = {}
    for record in records:
        found = SAMPLE.match(record["where"])
        if found:
            samples.setdefault(found.group(1), set()).add(found.group(2))
    if samples:
        return max(len(numbers) for numbers in samples.values())
    return 0 if records else spec.get("samples", 0)


def conditions(spec, config, corners, samples, deck_text):
    parts = []
    if corners and corners != [corner["name"] for corner in config["corner"]]:
        parts.append(", ".join(corners) + " only")
    if config["kind"] == "analog":
        parts.append(", ".join(blocks(config)[0]) + " alone")
    load = load_text(spec, deck_text)
    if load:
        parts.append(load)
    for key, value in spec.get("at", {}).items():
        if key != "cload":
            value = ", ".join(map(str, value)) if isinstance(value, list) else value
            parts.append(f"{key} {value}")
    if samples and spec.get("statistic"):
        statistic = spec["statistic"]
        parts.append(f"{STATISTICS.get(statistic, statistic)} of {samples} mismatch samples")
    elif samples:
        parts.append(f"each of {samples} mismatch samples")
    return "; ".join(parts)


def number(value):
    return f"{value:.4g}"


def limit(value):
    return "any" if value is None else f"{value:g}"


# rows

def entry(spec, config, runs):
    bench = spec["figure"].split(".")[0]
    decks = {bench["name"]: bench.get("deck", "") for bench in config["bench"]}
    deck = decks.get(bench)
    deck_text = Path(deck).read_text() if deck and Path(deck).is_file() else ""

    records, path, statuses = [], None, {}
    for path, values, statuses in runs:
        records = [record for record in values if record["row"] == spec["name"]]
        if records:
            break
    if "corners" in spec:
        records = [record for record in records if corner_of(record["where"]) in spec["corners"]]
    unit = spec.get("unit", "")
    for record in records:
        if record["unit"] != unit:
            fail(f"{path}: {spec['name']} in {record['unit']!r}, the row's unit is {unit!r}")

    corners = list(dict.fromkeys(corner_of(record["where"]) for record in records))
    row = {"name": spec["name"], "about": spec.get("about", spec["name"]), "unit": unit,
           "conditions": conditions(spec, config, corners or spec.get("corners"),
                                    sample_count(records, spec), deck_text),
           "limit": (limit(spec.get("min")), "any", limit(spec.get("max"))),
           "bench": spec["figure"]}
    if not records:
        row.update(measured=(NONE, NONE, NONE), source=NONE,
                   status="not run" if deck is not None else "not built")
        return row

    values = [record["value"] for record in records]
    at_typical = [record for record in records if corner_of(record["where"]) == "tt"]
    row["measured"] = (number(min(values)),
                       number(typical(at_typical, spec)) if at_typical else NONE,
                       number(max(values)))
    words = statuses.get(row["about"])
    if not words:
        fail(f"{Path(path).parent / 'table.md'} gives no status for {spec['name']}")
    row["status"] = status(words, spec.get("stretch", False))
    netlists = {record["netlist"] for record in records}
    row["source"] = source(netlists, read_netlists(path, bench), config)
    if bench == "model":
        # the model bench compares the model with the macro that its netlists make
        row["source"] = f"model against {row['source']}"
    return row


def rows(configs, values_files):
    """Every row of the configurations, with its figures from the first file that holds it."""
    runs = [(Path(path), read_values(path), read_status(path)) for path in values_files]
    table, seen = [], set()
    for config_path in configs:
        config = load(config_path)
        for spec in config["spec"]:
            if spec["name"] not in seen:
                seen.add(spec["name"])
                table.append(entry(spec, config, runs))
    return table


def render(table, command, values_files):
    lines = [f".. Generated by `{command}` from the values.csv named there; "
             "edit doc/datasheet_table.py, not this file.",
             "",
             ".. list-table:: Electrical characteristics, from " + ", ".join(map(str, values_files)),
             "   :header-rows: 1",
             f"   :widths: {WIDTHS}",
             ""]
    cells = [COLUMNS] + [[f"{row['about']} (``{row['name']}``)", row["unit"], row["conditions"],
                          *row["limit"], *row["measured"], f"``{row['bench']}``", row["source"],
                          row["status"]] for row in table]
    for fields in cells:
        for index, field in enumerate(fields):
            lines.append(f"   {'* -' if index == 0 else '  -'} {field}".rstrip())
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/datasheet_table.py",
                                     description="Electrical characteristics from signoff runs")
    parser.add_argument("values", nargs="+", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", action="append",
                        help=f"configuration (default: {' '.join(CONFIGS)})")
    parser.add_argument("--out", default=OUT, help=f"table to write (default: {OUT})")
    options = parser.parse_args(argv[1:])
    table = rows(options.config or CONFIGS, options.values)
    command = " ".join(["python3", "doc/datasheet_table.py", *argv[1:]])
    Path(options.out).write_text(render(table, command, options.values))


if __name__ == "__main__":
    main(sys.argv)
