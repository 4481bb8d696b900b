#-------------------------------------------------------------------------------
# results.py  Results tables of README and datasheet from a run
#-------------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
CONFIG = ROOT / "signoff" / "pll.toml"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.rst"
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"
SHEET_BEGIN = ".. results: written by doc/results.py"
SHEET_END = ".. end of results"
TIMES_BEGIN = "<!-- bench times: written by doc/results.py -->"
TIMES_END = "<!-- end of bench times -->"
RANGE_BEGIN = ".. range: written by doc/results.py"
RANGE_END = ".. end of range"
CORNERS = ("tt", "ss", "ff")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# These benches simulate no transistors; every other row names its netlist.
SOURCES = {"model": "model", "logic": "RTL and model", "flow": "logic flow"}

# The specification's two runs: the settle bench is the settling run, the
# loop bench the transistor run.
RUNS = {"settle": "settling run: TDC {}, DCO and divider behavioural", "loop": "transistor run, {}"}


class ResultsError(RuntimeError):
    """The run's files are missing or can't be read."""


#-------------------------------------------------------------------------------
# signoff's files
#-------------------------------------------------------------------------------
def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run signoff run first")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec["notes"])
        figures = dict(report["figures"])
    except (ValueError, KeyError, TypeError) as garbled:
        raise ResultsError(f"{path} can't be read: {garbled!r}") from None
    return items, notes, figures


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run signoff run first")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            raise ResultsError(f"{path} has columns {reader.fieldnames}, not {COLUMNS}")
        for line, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path} line {line}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(value) or not entry["row"] or not entry["where"]:
                raise ResultsError(f"{path} line {line} can't be read")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    return values


#-------------------------------------------------------------------------------
# table
#-------------------------------------------------------------------------------
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def stretch_notes(notes):
    """Status of each stretch row, as signoff's notes give it."""
    found = {}
    for note in notes:
        match = re.match(r"stretch row (\w+), ([a-z ]+?):", note)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def worst_place(name, figure, text, values):
    """Where the worst figure was measured: the value that equals it, and the one signoff names."""
    places = [where for where, value, _, _ in values.get(name, []) if math.isclose(value, figure, rel_tol=1e-9)]
    if not places:
        raise ResultsError(f"{name}: the report's figure {figure:g} is not among the run's values")
    named = re.search(r"\) at ([^;]+)", text or "")
    if named and named.group(1) in places:
        return named.group(1)
    if named:
        raise ResultsError(f"{name}: the report names {named.group(1)!r}, but the values give {figure:g} at {places}")
    return places[0]


def row_fields(row, items, stretches, figures, values, run, drawn=None):
    """Row, limit, figure, where, run, source and status of one row of the limits."""
    name = row["name"]
    bench = row["figure"].split(".")[0]
    if row.get("stretch"):
        if name not in stretches:
            raise ResultsError(f"{name}: the report has no note on this stretch row")
        status, item = stretches[name] + ", stretch", None
    else:
        if name not in items:
            raise ResultsError(f"{name}: the report has no item for this row")
        item = items[name]
        status = {"pass": "met", "fail": "missed", "error": "error"}.get(item["status"])
        if status is None:
            raise ResultsError(f"{name}: unknown status {item['status']!r}")

    figure = figures.get(f"spec.{name}")
    if figure is None:
        if values.get(name):
            raise ResultsError(f"{name}: the run has values but the report no figure")
        shown, where = "not measured", ""
        if status == "missed":
            status = "not measured"
        source = SOURCES.get(bench, "schematic")
    else:
        shown = f"{figure:.4g}"
        where = worst_place(name, figure, item["text"] if item else None, values)
        netlist = next(entry[3] for entry in values[name] if entry[0] == where)
        source = SOURCES.get(bench, netlist)
        cells = (drawn or {}).get(bench)
        if netlist == "schematic" and cells and bench not in SOURCES and bench != "settle":
            source = f"{', '.join(cells)} extracted, other cells schematic"
    if bench in RUNS:
        source = RUNS[bench].format(source)
    if item and item.get("pending"):
        status += ", pending"
    return [name, limit_text(row), shown, where, f"{run}, bench {bench}", source, status]


# signoff names a run's netlist "schematic" unless every cell in it is
# extracted, so the benches that hold a drawn cell say so themselves.
def drawn_cells(config=CONFIG):
    """Each bench of the configuration with the drawn cells that it simulates extracted."""
    text = tomllib.loads(Path(config).read_text())
    included = text.get("include", [])
    drawn = set()
    for name in [included] if isinstance(included, str) else included:
        for cell in tomllib.loads((ROOT / name).read_text()).get("cell", []):
            if cell.get("extracted") or cell.get("layout"):
                drawn.add(cell["name"])
    return {bench["name"]: sorted(drawn & set(bench.get("cell", []))) for bench in text.get("bench", [])}


def rows_of(folder, run, limits=LIMITS, config=CONFIG):
    """Each row of the limits with its fields, and the row as the limits give it."""
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    items, notes, figures = read_report(folder)
    values = read_values(folder)
    stretches = stretch_notes(notes)
    drawn = drawn_cells(config)
    return [(row, row_fields(row, items, stretches, figures, values, run, drawn)) for row in rows]


def table(folder, run, limits=LIMITS, config=CONFIG):
    lines = ["| row | limit | figure | where | run | from | status |",
             "|-----|-------|--------|-------|-----|------|--------|"]
    lines += ["| " + " | ".join(fields) + " |" for _, fields in rows_of(folder, run, limits, config)]
    return "\n".join(lines)


def sheet_table(folder, run, limits=LIMITS, config=CONFIG):
    """The same rows as a list-table of the datasheet, with each row's parameter."""
    lines = [".. list-table:: Table 8. Results", "   :header-rows: 1", ""]
    heads = ["row", "parameter", "limit", "figure", "corner", "run", "source", "status"]
    for fields in [heads] + [[f[0], row.get("about", "")] + f[1:] for row, f in rows_of(folder, run, limits, config)]:
        lines += [f"   {'*' if column == 0 else ' '} - {value}".rstrip() for column, value in enumerate(fields)]
    return "\n".join(lines)


#-------------------------------------------------------------------------------
# DCO range, extracted against schematic
#-------------------------------------------------------------------------------
def corner_value(values, row, corner, folder):
    found = [value for where, value, _, _ in values.get(row, []) if where == corner]
    if len(found) != 1:
        raise ResultsError(f"{folder}: {len(found)} values of {row} at {corner}, not one")
    return found[0]


# A run cut off by its time-out writes no values for any corner, so the
# schematic's figures may come from each corner's own log instead.
PRINTED = {"band_cover_low": "cover_low_mhz", "band_cover_high": "cover_high_mhz", "band_overlap": "overlap_min_pct"}


def printed_value(folder, row, corner):
    """A dco run's figure as its bench printed it, or None where the run gave none."""
    log = Path(folder) / "spec" / "dco" / corner / "command.log"
    if not log.is_file():
        return None
    found = re.findall(rf"^{PRINTED[row]} = (\S+)$", log.read_text(), re.M)
    return float(found[-1]) if found else None


def range_table(extracted, extracted_run, schematic, schematic_run):
    """Band-covered interval and least overlap at each corner, with the extracted cell's factor."""
    drawn, bare = read_values(extracted), read_values(schematic)
    lines = [f"Extracted: {extracted_run}. Schematic: {schematic_run}.", "",
             ".. list-table:: Table 10. DCO range, schematic and extracted", "   :header-rows: 1", ""]
    heads = ["corner", "interval, schematic (MHz)", "interval, extracted (MHz)",
             "factor, low and high end", "least overlap, schematic (%)", "least overlap, extracted (%)"]
    rows = [heads]
    for corner in CORNERS:
        figures = {"extracted": [corner_value(drawn, row, corner, extracted) for row in PRINTED]}
        if bare:
            figures["schematic"] = [corner_value(bare, row, corner, schematic) for row in PRINTED]
        else:
            figures["schematic"] = [printed_value(schematic, row, corner) for row in PRINTED]
        (low, high, overlap), (low_x, high_x, overlap_x) = figures["schematic"], figures["extracted"]
        if None in figures["schematic"]:
            rows.append([corner, "not measured", f"{low_x:.1f} to {high_x:.1f}", "", "not measured",
                         f"{overlap_x:.1f}"])
            continue
        rows.append([corner, f"{low:.1f} to {high:.1f}", f"{low_x:.1f} to {high_x:.1f}",
                     f"{low_x / low:.3f} and {high_x / high:.3f}", f"{overlap:.1f}", f"{overlap_x:.1f}"])
    for fields in rows:
        lines += [f"   {'*' if column == 0 else ' '} - {value}".rstrip() for column, value in enumerate(fields)]
    return "\n".join(lines)


#-------------------------------------------------------------------------------
# bench times
#-------------------------------------------------------------------------------
# Each run folder of spec/BENCH/CORNER holds command.log.cmd, written as the
# run starts, and command.log, written last as it ends.
def run_times(folder):
    """(bench, run, start s, end s) of every run, from the files' times."""
    runs = []
    for cmd in sorted((Path(folder) / "spec").glob("*/*/command.log.cmd")):
        log = cmd.with_suffix("")
        if not log.is_file():
            raise ResultsError(f"{log} is missing: the run did not end")
        runs.append((cmd.parent.parent.name, cmd.parent.name, cmd.stat().st_mtime, log.stat().st_mtime))
    if not runs:
        raise ResultsError(f"no bench runs under {folder}/spec")
    return runs


def times_table(folder):
    """Each bench's runs, first start, longest run and last end, in minutes from the first start."""
    runs = run_times(folder)
    zero = min(start for _, _, start, _ in runs)
    lines = ["| bench | runs | first start (min) | longest run (min) | last end (min) |",
             "|-------|------|-------------------|-------------------|----------------|"]
    order = sorted({bench for bench, *_ in runs}, key=lambda b: max(end for n, _, _, end in runs if n == b))
    for bench in order:
        own = [(run, start, end) for name, run, start, end in runs if name == bench]
        longest = max(own, key=lambda entry: entry[2] - entry[1])
        lines.append(f"| {bench} | {len(own)} | {(min(s for _, s, _ in own) - zero) / 60:.1f} | "
                     f"{(longest[2] - longest[1]) / 60:.1f} ({longest[0]}) | {(max(e for _, _, e in own) - zero) / 60:.1f} |")
    return "\n".join(lines)


def write_readme(readme, text, begin=BEGIN, end=END):
    readme = Path(readme)
    content = readme.read_text()
    if content.count(begin) != 1 or content.count(end) != 1:
        raise ResultsError(f"{readme} must hold each marker {begin} and {end} once")
    head, rest = content.split(begin)
    tail = rest.split(end)[1]
    readme.write_text(head + begin + "\n" + text + "\n" + end + tail)


def main():
    parser = argparse.ArgumentParser(description="Write the results table of README.md from a signoff run")
    parser.add_argument("folder", help="the run's folder, e.g. build/signoff/pll")
    parser.add_argument("run", help="what made the run, e.g. 'signoff run signoff/pll.toml (whole run of .ci/run on commit X)'")
    parser.add_argument("--schematic", nargs=2, metavar=("FOLDER", "RUN"),
                        help="a dco run on the schematic at tt, ss and ff, for the datasheet's range table")
    args = parser.parse_args()
    try:
        write_readme(README, table(args.folder, args.run))
        write_readme(README, times_table(args.folder), TIMES_BEGIN, TIMES_END)
        write_readme(DATASHEET, "\n" + sheet_table(args.folder, args.run) + "\n", SHEET_BEGIN, SHEET_END)
        if args.schematic:
            text = range_table(args.folder, args.run, *args.schematic)
            write_readme(DATASHEET, "\n" + text + "\n", RANGE_BEGIN, RANGE_END)
    except ResultsError as error:
        raise SystemExit(f"results: {error}")


if __name__ == "__main__":
    main()
