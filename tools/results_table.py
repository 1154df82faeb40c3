"""Markdown table of every row's figure at each corner, from signoff's values.csv."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "sf_cold", "ss_hot", "fs_hot", "ff_hot"]


class TableError(Exception):
    pass


def read_rows(config):
    """Rows of a configuration and the files it includes, in order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from None
    rows = []
    if "include" in data:
        rows += read_rows(Path(data["include"]))
    return rows + data.get("spec", [])


def split_where(where):
    """Corner, the at-values and the kind of a values.csv place.

    A place is "CORNER [AT ...]" for one run, "CORNER [AT ...] sample N" for one
    mismatch sample, or "CORNER [AT ...], 3sigma of N samples" for the two
    bounds of a statistic.
    """
    kind = "run"
    if "," in where:
        where, statistic = where.split(",", 1)
        if not statistic.strip().endswith("samples"):
            raise TableError(f"unknown statistic in {where!r}")
        kind = "bounds"
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise TableError(f"unknown corner in {where!r}")
    if len(words) >= 2 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise TableError(f"bad sample number in {where!r}")
        words, kind = words[:-2], "samples"
    return words[0], " ".join(words[1:]), kind


def read_values(path):
    """{(row, at): {corner: (kind, [values])}} from values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    with path.open() as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: needs the columns row, where and value")
        for line in reader:
            corner, at, kind = split_where(line["where"])
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
            found.setdefault((line["row"], at), {}).setdefault(corner, (kind, []))[1].append(value)
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def cell(kind, values):
    """One value as printed, the bounds of a statistic, or the spread of samples."""
    if kind == "run" and len(values) == 1:
        return f"{values[0]:.4g}"
    if kind == "bounds" and len(values) == 2:
        return f"{min(values):.4g} to {max(values):.4g} (3 sigma)"
    if kind == "samples" and values:
        return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"
    raise TableError(f"{len(values)} values of kind {kind} at one place")


def table(rows, values):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for row in rows:
        places = sorted(at for name, at in values if name == row["name"]) or [""]
        for at in places:
            found = values.get((row["name"], at), {})
            name = row["name"] + (f" ({at})" if at else "") + (" (stretch)" if row.get("stretch") else "")
            cells = [cell(*found[c]) if c in found else "" for c in CORNERS]
            lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/papshift.toml")
    args = parser.parse_args()
    try:
        print(table(read_rows(args.config), read_values(args.values)))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
