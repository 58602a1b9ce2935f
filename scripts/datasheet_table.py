#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

CORNERS = ("typ", "slow", "fast")
N_RANGE = range(6, 13)
F_REF_MHZ = 50
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CODES_BEGIN = "<!-- stored codes: written by scripts/datasheet_table.py, do not edit -->"
CODES_END = "<!-- end of stored codes -->"

SOURCES = {
    "dco": "DCO bench",
    "esed": "ESED bench",
    "esed_design": "ESED design bench",
    "loop": "loop bench",
    "model": "model bench",
    "logic": "logic bench, RTL in Icarus",
    "flow": "OpenROAD flow",
}


class SheetError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SheetError(f"{path}: {error.strerror}") from None


# LIMITS

def read_limits(paths):
    """The specification's rows, then the project's own from its configuration."""
    limits = {}
    for path in paths:
        try:
            rows = tomllib.loads(read_text(path)).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise SheetError(f"{path}: {error}") from None
        if not rows and not limits:
            raise SheetError(f"{path}: no [[spec]] rows")
        for row in rows:
            limits[row.get("about", row["name"])] = row
    return limits


def requirement(row, limits):
    if "about" in row:
        return row["about"]
    for other in limits.values():
        if other["figure"] == row["figure"] and "about" in other:
            return f"{other['about']} (stretch)"
    return ""


# SIGNOFF TABLE AND VALUES

def read_table(path):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise SheetError(f"{path}: no rows")

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise SheetError(f"{path}: line {number} is not a table row")
        parts = [part.strip() for part in line[1:-1].split("|")]
        if len(parts) != len(HEADER):
            raise SheetError(f"{path}: line {number} has {len(parts)} columns, expected {len(HEADER)}")
        return parts

    if cells(lines[0], 1) != HEADER:
        raise SheetError(f"{path}: header is not {' | '.join(HEADER)}")
    if not all(set(part) <= set("-:") and part for part in cells(lines[1], 2)):
        raise SheetError(f"{path}: line 2 is not the header's rule")
    return [dict(zip(HEADER, cells(line, number)))
            for number, line in enumerate(lines[2:], start=3)]


def read_values(path):
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise SheetError(f"{path}: header is not row,where,value,unit,netlist")
    values = {}
    for number, record in enumerate(reader, start=2):
        if None in record or None in record.values():
            raise SheetError(f"{path}: line {number} does not have five fields")
        try:
            value = float(record["value"])
        except ValueError:
            raise SheetError(f"{path}: line {number}: {record['value']!r} is not a number") from None
        corner = record["where"].split(" sample ")[0]
        if corner not in CORNERS:
            raise SheetError(f"{path}: line {number}: unknown corner {record['where']!r}")
        values.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    return values


def worst(samples, row):
    """Worst of a corner's samples against the row's limit."""
    numbers = [value for value, _ in samples]
    if "max" in row:
        return max(numbers)
    if "min" in row:
        return min(numbers)
    raise SheetError(f"row {row['name']} has neither min nor max")


def number(value):
    """Three significant digits, halves rounded away from zero as printed."""
    if value == int(value):
        return str(int(value))
    exact = Decimal(repr(value))
    rounded = exact.quantize(Decimal(1).scaleb(exact.adjusted() - 2), rounding=ROUND_HALF_UP)
    return f"{rounded:f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row and "min" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    return f"at least {number(row['min'])}{unit}"


def source_text(row, samples):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise SheetError(f"row {row['name']}: no source known for the bench {bench!r}")
    netlists = ", ".join(sorted({netlist for corner in samples.values() for _, netlist in corner}))
    if bench == "logic" or not netlists:
        return SOURCES[bench]
    if bench == "model":
        return f"{SOURCES[bench]}, model on {netlists} block runs"
    return f"{SOURCES[bench]}, {netlists}"


def results(table, values, limits, run):
    lines = [
        "# Results",
        "",
        "Written by `scripts/datasheet_table.py` (`make datasheet`) from spec/table.md and "
        f"spec/values.csv of `signoff run signoff/reatick.toml`, {run}. Do not edit.",
        "",
        "Every corner column holds the worst sample of that corner. "
        "A model row is the phase-domain model fed by block runs of the netlist named.",
        "",
        "| row | requirement | limit | typ | slow | fast | status | source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in table:
        row = limits.get(entry["Row"])
        if row is None:
            raise SheetError(f"table row {entry['Row']!r} matches no [[spec]] row")
        samples = values.get(row["name"], {})
        unit = f" {row['unit']}" if row.get("unit") else ""
        figures = [f"{number(worst(samples[corner], row))}{unit}" if corner in samples else ""
                   for corner in CORNERS]
        cells = [row["name"], requirement(row, limits), limit_text(row), *figures,
                 entry["Status"], source_text(row, samples)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# STORED CODES

def figures(path, names):
    text = read_text(path)
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (-?[0-9.]+)\s*$", text, re.M)
        if len(match) != 1:
            raise SheetError(f"{path}: {name} is {'missing' if not match else 'printed twice'}")
        found[name] = float(match[0])
    return found


def read_code_file(path):
    text = read_text(path)
    codes = {}
    for corner, body in re.findall(r"^\s*(\w+)\s*\{([^}]*)\}\s*$", text, re.M):
        fields = body.split()
        if len(fields) % 3 or not all(field.isdigit() for field in fields):
            raise SheetError(f"{path}: {corner} is not a list of N, BAND and FINE")
        numbers = list(map(int, fields))
        codes[corner] = {numbers[i]: (numbers[i + 1], numbers[i + 2]) for i in range(0, len(numbers), 3)}
    for corner in CORNERS:
        if corner not in codes:
            raise SheetError(f"{path}: no codes for {corner}")
    return codes


def stored_codes(spec, code_file, run):
    spec = Path(spec)
    chosen = {}
    for corner in CORNERS:
        names = [f"{kind}_n{n}" for n in N_RANGE for kind in ("band", "fine")]
        chosen[corner] = figures(spec / "dco" / corner / "command.log", names)
    whole_core = read_code_file(code_file)

    lines = [
        CODES_BEGIN,
        "",
        f"Start-up rule on the DAC's DC table, DCO bench, {run}, schematic:",
        "",
        "| N | output (MHz) | " + " | ".join(f"{corner} BAND | {corner} FINE" for corner in CORNERS) + " |",
        "|---|---|" + "---|---|" * len(CORNERS),
    ]
    for n in N_RANGE:
        cells = [str(n), str(n * F_REF_MHZ)]
        for corner in CORNERS:
            cells += [f"{chosen[corner][f'band_n{n}']:.0f}", f"{chosen[corner][f'fine_n{n}']:.0f}"]
        lines.append("| " + " | ".join(cells) + " |")

    lines += [
        "",
        "Whole-core search from `benches/lib/codes.tcl`, with the frequency error and balance trims "
        f"of the ESED design bench, {run}, schematic:",
        "",
        "| corner | N | BAND | FINE | frequency error (%) | frequency trim | distortion trim |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for n in sorted(whole_core[corner], reverse=True):
            band, fine = whole_core[corner][n]
            esed = figures(spec / "esed_design" / corner / "command.log",
                           [f"code_error_n{n}_pct", f"balance_freq_n{n}", f"balance_dist_n{n}"])
            lines.append(f"| {corner} | {n} | {band} | {fine} | {esed[f'code_error_n{n}_pct']:+.3f} | "
                         f"{esed[f'balance_freq_n{n}']:.0f} | {esed[f'balance_dist_n{n}']:.0f} |")
    lines += ["", CODES_END]
    return "\n".join(lines)


def replace_block(text, block, path):
    begin, end = text.count(CODES_BEGIN), text.count(CODES_END)
    if begin != 1 or end != 1:
        raise SheetError(f"{path}: expected one pair of stored-code markers, found {begin} and {end}")
    head, rest = text.split(CODES_BEGIN)
    _, tail = rest.split(CODES_END)
    return head + block + tail


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="results table and stored-code table of the datasheet, from a signoff run")
    parser.add_argument("spec", help="spec folder of a signoff run, e.g. build/signoff/reatick/spec")
    parser.add_argument("--run", required=True, help="name of the run, e.g. 'whole CI run of commit 2ff5774'")
    parser.add_argument("--limits", nargs="+", default=["signoff/reatick.limits.toml", "signoff/reatick.toml"],
                        help="the specification's limits, then files with the project's own rows")
    parser.add_argument("--codes", default="benches/lib/codes.tcl")
    parser.add_argument("--results", help="file for the results table, standard output without it")
    parser.add_argument("--datasheet", help="datasheet whose stored-code table is rewritten")
    args = parser.parse_args(argv)

    try:
        spec = Path(args.spec)
        table = read_table(spec / "table.md")
        values = read_values(spec / "values.csv")
        limits = read_limits(args.limits)
        text = results(table, values, limits, args.run)
        sheet = None
        if args.datasheet:
            block = stored_codes(spec, args.codes, args.run)
            sheet = replace_block(read_text(args.datasheet), block, args.datasheet)
    except SheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1

    if args.results:
        Path(args.results).write_text(text)
    else:
        sys.stdout.write(text)
    if sheet is not None:
        Path(args.datasheet).write_text(sheet)
    return 0


if __name__ == "__main__":
    sys.exit(main())
