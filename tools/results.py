#!/usr/bin/env python3
"""Row tables of the README and the datasheet, from the signoff tables of one run."""

import argparse
import csv
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ("Row", "Limit", "Worst", "Where", "Bench", "Status")
WIDTHS = "24 16 14 24 12 14"
PARTS = ("spec", "project")
BEGIN = {".md": re.compile(r"<!-- results: (.+?) -->"), ".rst": re.compile(r"\.\. results: (.+)")}
END = {".md": "<!-- end results -->", ".rst": ".. end results"}
PLACE = re.compile(r"(\S+)((?: [^\s=]+=\S+)*)(?: sample (\d+))?")


class ResultsError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    part: str = "project"


@dataclasses.dataclass
class Value:
    number: float
    where: str
    unit: str


# limits

def read_rows(root, name):
    rows = []

    def visit(path, part, seen):
        if path in seen:
            raise ResultsError(f"{path} includes itself")
        try:
            settings = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise ResultsError(f"{path}: no such configuration")
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"{path}: {error}")
        # an included file holds the specification's rows, the configuration itself the project's
        included = settings.get("include", [])
        for include in [included] if isinstance(included, str) else included:
            visit(root / include, "spec", seen | {path})
        for entry in settings.get("spec", []):
            if not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure"), str):
                raise ResultsError(f"{path}: a [[spec]] row without a name or a figure")
            for bound in ("min", "max"):
                if bound in entry and (isinstance(entry[bound], bool) or not isinstance(entry[bound], (int, float))):
                    raise ResultsError(f"{path}: the {bound} of {entry['name']} is not a number")
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), bool(entry.get("stretch", False)), part))

    visit(root / "signoff" / f"{name}.toml", "project", frozenset())
    names = [row.name for row in rows]
    if repeated := sorted({row for row in names if names.count(row) > 1}):
        raise ResultsError(f"signoff/{name}.toml: the rows {', '.join(repeated)} are defined twice")
    return rows


# one run's values

def read_values(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ResultsError(f"{path}: no such file; the run's spec/values.csv belongs there")
    except (OSError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path}: {error}")
    table = csv.reader(lines)
    header = next(table, None)
    if header != HEADER:
        raise ResultsError(f"{path} line 1: the header is {','.join(header or [])!r}, not {','.join(HEADER)!r}")
    values = {}
    for number, fields in enumerate(table, 2):
        if len(fields) != len(HEADER):
            raise ResultsError(f"{path} line {number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, _ = fields
        if not row or not where:
            raise ResultsError(f"{path} line {number}: no row or no corner")
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path} line {number}: the value {text!r} is not a number")
        if not math.isfinite(value):
            raise ResultsError(f"{path} line {number}: the value {text!r} is not finite")
        values.setdefault(row, []).append(Value(value, where, unit))
    return values


def check(name, rows, values, path):
    known = {row.name: row for row in rows}
    if stray := [row for row in values if row not in known]:
        raise ResultsError(f"{path}: {', '.join(stray)} is no [[spec]] row of signoff/{name}.toml")
    if missing := [row.name for row in rows if row.name not in values]:
        raise ResultsError(f"{path}: no value for the row {', '.join(missing)} of signoff/{name}.toml")
    for row in rows:
        if wrong := {value.unit for value in values[row.name]} - {row.unit}:
            raise ResultsError(f"{path}: {row.name} is in {', '.join(sorted(wrong))}, "
                               f"and signoff/{name}.toml gives it in {row.unit!r}")


# worst value

def margin(row, number):
    margins = []
    if row.minimum is not None:
        margins.append(number - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - number)
    return min(margins, default=0.0)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value.number))


def status(row, value):
    word = "measured" if row.minimum is None and row.maximum is None else "met" if margin(row, value.number) >= 0 else "unmet"
    return word + " (stretch)" * row.stretch


# words

def number(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def limit(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {quantity(row.maximum, row.unit)}"
    if row.minimum is not None:
        return f"at least {quantity(row.minimum, row.unit)}"
    if row.maximum is not None:
        return f"at most {quantity(row.maximum, row.unit)}"
    return "none"


def split(where):
    """(corner and conditions, sample or None)."""
    match = PLACE.fullmatch(where)
    if not match:
        return where, None
    corner, changes, sample = match.groups()
    words = []
    for change in changes.split():
        name, _, setting = change.partition("=")
        words.append(f"{setting} C" if name == "temp" else f"{setting} V" if name == "vdd" else f"{name} = {setting}")
    return corner + " at " * bool(words) + " and ".join(words), sample and int(sample)


def place(where, values):
    """The corner and sample of one value, with the count of samples at that corner."""
    point, sample = split(where)
    if sample is None:
        return point
    samples = {split(value.where)[1] for value in values if split(value.where)[0] == point}
    return f"{point}, sample {sample} of {len(samples)}"


def everywhere(values):
    """Every corner of a row whose values are all alike, with its count of samples."""
    groups = {}
    for value in values:
        point, sample = split(value.where)
        groups.setdefault(point, set()).add(sample)
    words = [point + f", {len(samples)} sample{'s' * (len(samples) > 1)}" * (None not in samples) for point, samples in groups.items()]
    return ("; " if any(None not in samples for samples in groups.values()) else ", ").join(words)


def line(row, values):
    chosen = worst(row, values)
    alike = [value for value in values if value.number == chosen.number]
    if len(alike) == len(values) and len(values) > 1:
        where = everywhere(values)
    else:
        where = place(chosen.where, values) + f" and {len(alike) - 1} more" * (len(alike) > 1)
    return [row.name, limit(row), quantity(chosen.number, row.unit), where, row.figure.rpartition(".")[0], status(row, chosen)]


# tables

def markdown(lines):
    rows = ["| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |" for cells in [COLUMNS, *lines]]
    return [rows[0], "|---" * len(COLUMNS) + "|", *rows[1:]]


def restructured(lines):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {WIDTHS}", ""]
    for cells in [COLUMNS, *lines]:
        text += [f"   * - {cells[0]}".rstrip(), *(f"     - {cell}".rstrip() for cell in cells[1:])]
    return text


def selection(words, root, folder, loaded):
    """The table's lines and the files that they came from, for selectors NAME, NAME/spec and NAME/project."""
    lines, files = [], []
    for word in words:
        name, _, part = word.partition("/")
        if part and part not in PARTS:
            raise ResultsError(f"the selector {word!r} takes /spec, /project or nothing after the configuration")
        if name not in loaded:
            path = folder / f"{name}.csv"
            rows, values = read_rows(root, name), read_values(path)
            check(name, rows, values, path)
            loaded[name] = rows, values, path
        rows, values, path = loaded[name]
        lines += [line(row, values[row.name]) for row in rows if not part or row.part == part]
        files.append(path)
    return lines, list(dict.fromkeys(files))


def rewrite(path, root, folder, label, loaded):
    suffix = path.suffix
    if suffix not in BEGIN:
        raise ResultsError(f"{path}: neither Markdown (.md) nor reStructuredText (.rst)")
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"{path}: {error}")
    written, inside, tables = [], None, 0
    for number, old in enumerate(text.splitlines(), 1):
        if inside is None:
            written.append(old)
            if match := BEGIN[suffix].fullmatch(old.strip()):
                inside = number
                lines, files = selection(match.group(1).split(), root, folder, loaded)
                if not lines:
                    raise ResultsError(f"{path} line {number}: {match.group(1)!r} selects no row")
                sources = " and ".join(str(file) for file in files)
                table = markdown(lines) if suffix == ".md" else restructured(lines)
                written += ["", f"Written by tools/results.py from the signoff tables of {label}, kept in {sources}.",
                            "", *table, ""]
                tables += 1
        elif old.strip() == END[suffix]:
            written.append(old)
            inside = None
        elif BEGIN[suffix].fullmatch(old.strip()):
            raise ResultsError(f"{path} line {number}: a results table begins inside the one of line {inside}")
    if inside is not None:
        raise ResultsError(f"{path} line {inside}: the results table has no {END[suffix]!r} after it")
    if not tables:
        raise ResultsError(f"{path}: no results table is marked")
    return "\n".join(written) + "\n" * text.endswith("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of NAME.csv, each a run's spec/values.csv for signoff/NAME.toml")
    parser.add_argument("run", help="the run that gave them, as the documents will name it")
    parser.add_argument("documents", type=Path, nargs="+")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root, where signoff/ lies")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("the run needs a name")
    loaded = {}
    try:
        texts = {path: rewrite(path, args.root, args.folder, args.run.strip(), loaded) for path in args.documents}
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.write_text(text)
        print(f"{path}: rewritten")
    return 0


if __name__ == "__main__":
    sys.exit(main())
