#-------------------------------------------------------------------------------
# results.py  Writes the results table of README.md from a signoff run
#-------------------------------------------------------------------------------
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
PENDING = ROOT / "signoff" / "pending"
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def worst(row, values):
    def margin(value):
        room = []
        if "min" in row:
            room.append(value - row["min"])
        if "max" in row:
            room.append(row["max"] - value)
        return min(room)
    return min(values, key=lambda pair: margin(pair[1]))


def table(values_csv, run):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    found = {}
    with open(values_csv) as stream:
        for entry in csv.DictReader(stream):
            found.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["netlist"]))
    pending = {line.split()[0].split(":")[-1] for line in PENDING.read_text().splitlines()
               if line.strip() and not line.startswith("#") and line.startswith("pll:spec:")}
    lines = ["| row | limit | figure | where | run | from | status |",
             "|-----|-------|--------|-------|-----|------|--------|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        source = "model" if bench in ("model", "logic", "flow") else "schematic"
        if row["name"] in found:
            where, value, netlist = worst(row, found[row["name"]])
            ok = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
            status = "met" if ok else "missed"
            figure = f"{value:.4g}"
            source = netlist or source
        else:
            where, figure, status = "", "not measured", "not built"
        if row["name"] in pending:
            status = "met where measured, pending" if status == "met" else status + ", pending"
        if row.get("stretch"):
            status += ", stretch"
        lines.append(f"| {row['name']} | {limit_text(row)} | {figure} | {where} | {run}, bench {bench} | {source} | {status} |")
    return "\n".join(lines)


def main():
    values_csv, run = sys.argv[1], sys.argv[2]
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(head + BEGIN + "\n" + table(values_csv, run) + "\n" + END + tail)


if __name__ == "__main__":
    main()
