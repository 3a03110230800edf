#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
BEGIN = "<!-- results: written by scripts/readme_results.py from signoff's spec/table.md; rerun it, do not edit -->"
END = "<!-- end of results -->"


class TableError(Exception):
    pass


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    text = Path(path).read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: no rows")
    if cells(lines[0]) != HEADER:
        raise TableError(f"{path}: header {cells(lines[0])} is not {HEADER}")
    if any(set(cell) - set("-:") for cell in cells(lines[1])):
        raise TableError(f"{path}: second line is not the table's rule")
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(HEADER):
            raise TableError(f"{path}: {len(row)} cells in {line!r}, {len(HEADER)} expected")
        row = dict(zip(HEADER, row))
        for key in ("Row", "Limit", "Status"):
            if not row[key]:
                raise TableError(f"{path}: empty {key} in {line!r}")
        rows.append(row)
    return rows


def with_unit(value, unit):
    return f"{value} {unit}" if value and unit and value != "-" else (value or "-")


def section(rows, run):
    out = [
        BEGIN,
        "",
        f"Written by scripts/readme_results.py from spec/table.md of `signoff run signoff/ashmod.toml` in {run}.",
        "Worst is the least favourable figure over every corner and sample the row names, at the corner in Where.",
        "",
        "| row | limit | worst | where | least to greatest | status |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        unit = row["Unit"]
        spread = "-"
        if row["Least"] and row["Greatest"]:
            spread = f"{row['Least']} to {with_unit(row['Greatest'], unit)}"
        limit = with_unit(row["Limit"], unit) if re.search(r"\d", row["Limit"]) else row["Limit"]
        out.append(f"| {row['Row']} | {limit} | {with_unit(row['Worst'], unit)} | {row['Where'] or '-'} | "
                   f"{spread} | {row['Status']} |")
    out += ["", END]
    return "\n".join(out)


def rewrite(readme, text):
    old = Path(readme).read_text()
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise TableError(f"{readme}: the results markers are missing or out of order")
    head = old[:old.index(BEGIN)]
    tail = old[old.index(END) + len(END):]
    Path(readme).write_text(head + text + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the README's results table from signoff's spec/table.md.")
    parser.add_argument("--table", required=True, help="spec/table.md of a whole signoff run")
    parser.add_argument("--run", required=True, help="the run that made it, e.g. 'CI of commit 1234abc (...)'")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    if not args.run.strip():
        print("readme_results: --run must name the run", file=sys.stderr)
        return 1
    try:
        rewrite(args.readme, section(read_table(args.table), args.run.strip()))
    except (OSError, TableError) as error:
        print(f"readme_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
