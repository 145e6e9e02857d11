"""Merge the parallel fingers of an extracted netlist into multiplied devices."""
import re
import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")


def merge(lines):
    groups = OrderedDict()
    others = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() != "X" or len(words) < 6 or "=" in words[5]:
            others.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        key = (model, gate, bulk, frozenset((drain, source)), params.get("w"), params.get("l"))
        groups.setdefault(key, []).append((words[0], drain, source, params))
    return groups, others


def device_line(name, drain, gate, source, bulk, model, fingers):
    params = dict(fingers[0][3])
    count = len(fingers)

    # Junctions take the mean, so m restores each net's own total. A finger
    # drawn the other way round gives its drain junction to our source.
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    for key in JUNCTION:
        if key in params:
            total = 0.0
            for _, finger_drain, _, finger_params in fingers:
                total += float(finger_params[key if finger_drain == drain else swap[key]])
            params[key] = f"{total / count:.6g}"
    text = " ".join(f"{key}={value}" for key, value in params.items())
    if count > 1:
        text += f" m={count} mult={count}"
    return f"{name} {drain} {gate} {source} {bulk} {model} {text}"


def main(source_path, target_path):
    with open(source_path) as handle:
        lines = handle.read().splitlines()
    groups, others = merge(lines)
    devices = []
    for index, (key, fingers) in enumerate(groups.items()):
        model, gate, bulk = key[0], key[1], key[2]
        _, drain, source, _ = fingers[0]
        devices.append(device_line(f"XM{index}", drain, gate, source, bulk, model, fingers))

    # Devices go in after the .subckt line, ahead of the capacitors.
    body = []
    for line in others:
        body.append(line)
        if re.match(r"\.subckt\s", line, re.IGNORECASE):
            body.extend(devices)
    with open(target_path, "w") as handle:
        handle.write("\n".join(body) + "\n")
    print(f"{sum(len(f) for f in groups.values())} devices merged into {len(devices)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
