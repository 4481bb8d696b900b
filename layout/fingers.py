#-------------------------------------------------------------------------------
# fingers.py  Merges parallel fingers of an extracted netlist
#-------------------------------------------------------------------------------
import re
import sys
from collections import OrderedDict

# Magic writes one device for every gate finger, so the extracted DCO core
# holds ten times the schematic's instances and simulates about five times
# slower. Fingers with the same model, nets, w and l are one device with m
# here, with mult beside m for the mismatch model. Each finger's junction
# area and perimeter go to the net it touches, so the merged device keeps
# every net's totals. Capacitors, MIMs and resistors are copied unchanged.
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise SystemExit(f"fingers: unread number {text}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def parameters(words):
    values = OrderedDict()
    for word in words:
        key, value = word.split("=", 1)
        values[key] = value
    return values


def merge(lines):
    devices = OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            kept.append(("line", line))
            continue
        models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise SystemExit(f"fingers: no single model on line: {line.strip()}")
        at = models[0]
        nets, model, values = words[1:at], words[at], parameters(words[at + 1:])
        if "m" in values or "mult" in values or "nf" in values:
            raise SystemExit(f"fingers: device already multiplied: {line.strip()}")
        if MOS.fullmatch(model):
            drain, gate, source, body = nets
            ends = tuple(sorted((drain, source)))
            shape = tuple((k, v) for k, v in values.items() if k not in JUNCTION)
            key = ("mos", model, gate, body, ends, shape)
            group = devices.get(key)
            if group is None:
                group = devices[key] = {"name": words[0], "count": 0, "area": {}, "perimeter": {}}
                kept.append(("device", key))
            group["count"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + number(values.get(area, "0"))
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(values.get(perimeter, "0"))
        else:
            kept.append(("line", line))

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = devices[item]
        count = group["count"]
        _, model, gate, body, (drain, source), shape = item
        sides = 2 if drain == source else 1
        area = {net: value / (count * sides) for net, value in group["area"].items()}
        perimeter = {net: value / (count * sides) for net, value in group["perimeter"].items()}
        sizes = " ".join(f"{k}={v}" for k, v in shape)
        junction = (f"ad={area[drain]:.6g} pd={perimeter[drain]:.6g} "
                    f"as={area[source]:.6g} ps={perimeter[source]:.6g}")
        out.append(f"{group['name']} {drain} {gate} {source} {body} {model} {sizes} {junction} "
                   f"m={count} mult={count}\n")
    return out, sum(g["count"] for g in devices.values()), len(devices)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: fingers.py EXTRACTED MERGED")
    with open(sys.argv[1]) as source:
        lines = source.readlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit("fingers: continuation lines are not read")
    out, before, after = merge(lines)
    with open(sys.argv[2], "w") as target:
        target.write(f"* written by layout/fingers.py from {sys.argv[1]}\n")
        target.writelines(out)
    print(f"fingers: {before} devices as {after}")


if __name__ == "__main__":
    main()
