#!/usr/bin/env python3
import argparse
import csv
import re
import statistics
import sys
import tomllib

SOURCES = {
    "loop": "extracted core",
    "gm_match": "extracted core",
    "gm_chop": "extracted core",
    "chop_clock": "schematic",
    "int1_loop": "extracted core",
    "noise": "extracted core",
    "int2_loop": "schematic",
    "model": "model (extracted core)",
    "agree": "model and extracted core",
    "model_chop": "model (extracted core)",
    "agree_chop": "model and extracted core",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "logic_flow": "routed layout",
}
SAMPLE = re.compile(r"\bsample (\d+)\b")
BEGIN = ".. BEGIN FIGURES"
END = ".. END FIGURES"


class FigureError(Exception):
    pass


def read_rows(paths):
    rows = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                document = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise FigureError(f"cannot read {path}: {error}") from None
        rows += document.get("spec", [])
    if not rows:
        raise FigureError("no [[spec]] rows in " + ", ".join(paths))
    return rows


def read_values(paths):
    values = {}
    for path in paths:
        try:
            with open(path, newline="") as handle:
                reader = csv.DictReader(handle)
                if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                    raise FigureError(f"{path} has no row, where and value columns")
                for number, record in enumerate(reader, start=2):
                    try:
                        value = float(record["value"])
                    except (TypeError, ValueError):
                        raise FigureError(f"{path} line {number}: '{record['value']}' is not a number") from None
                    values.setdefault(record["row"], []).append((record["where"], value))
        except OSError as error:
            raise FigureError(f"cannot read {path}: {error.strerror}") from None
    return values


def number(value):
    return f"{value:.4g}"


def limit(row):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "reported"
    parts = []
    if "min" in row:
        parts.append(f">= {number(row['min'])}")
    if "max" in row:
        parts.append(f"<= {number(row['max'])}")
    text = " and ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def summary(row, measured):
    """Least, typical and greatest value of a row; typical is the typical corner's, or the median of samples."""
    values = [value for _, value in measured]
    sampled = [value for where, value in measured if SAMPLE.search(where)]
    typical = [value for where, value in measured if where.split()[0] == "typical" and not SAMPLE.search(where)]
    if sampled:
        middle = statistics.median(sampled)
        spread = f"sigma {number(statistics.stdev(sampled))} over {len(sampled)}" if len(sampled) > 1 else ""
    else:
        nominal = [value for where, value in measured if where in ("typical", "typical temp=27")]
        middle = (nominal or typical or [None])[0]
        spread = ""
    return min(values), middle, max(values), spread


def table(rows, values, missing="not run"):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Mismatch spread",
        "     - Unit",
        "     - From",
    ]
    for row in rows:
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench)
        if source is None:
            raise FigureError(f"row {row['name']}: no source is known for bench {bench}")
        measured = values.get(row["name"])
        if measured:
            least, middle, greatest, spread = summary(row, measured)
            cells = [number(least), number(middle) if middle is not None else "", number(greatest), spread]
        else:
            cells = [missing, "", "", ""]
        lines += [f"   * - {row['name']}", f"     - {limit(row)}", *[f"     - {cell}" for cell in cells],
                  f"     - {row.get('unit', '')}", f"     - {source}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's table of rows from signoff's values.csv")
    parser.add_argument("--limits", nargs="+", required=True, help="limits and configuration files with [[spec]] rows")
    parser.add_argument("--values", nargs="+", required=True, help="spec/values.csv of each signoff run")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the output")
    parser.add_argument("--document", required=True, help="the datasheet, whose marked table is replaced")
    args = parser.parse_args(argv)
    try:
        text = table(read_rows(args.limits), read_values(args.values))
        document = replace_table(args.document, text, args.run)
    except FigureError as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        return 1
    with open(args.document, "w") as handle:
        handle.write(document)
    return 0


def replace_table(path, text, run):
    try:
        with open(path) as handle:
            document = handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise FigureError(f"{path} must hold one '{BEGIN}' line before one '{END}' line")
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{BEGIN}\n.. The table below is generated by doc/datasheet_figures.py from {run}.\n\n{text}\n{END}{tail}"


if __name__ == "__main__":
    sys.exit(main())
