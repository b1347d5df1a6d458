import math
import os
import re
import sys
import tomllib

LOAD = "cload_10p"

# Each edge of the step is drawn from 0.1 us before it to 1.99 us after it,
# the span over which benches/ota/slew.sp measures the swing
BEFORE = 0.1e-6
AFTER = 1.99e-6


class Failure(Exception):
    pass


def columns(path, names):
    if not os.path.isfile(path):
        raise Failure(f"{path} is missing")
    with open(path) as source:
        lines = [(number, line.split()) for number, line in enumerate(source, 1) if line.strip()]
    if not lines:
        raise Failure(f"{path} is empty")
    header = lines[0][1]
    for name in names:
        if name not in header:
            raise Failure(f"{path} has no column {name}")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise Failure(f"{path} line {number}: {len(fields)} fields under {len(header)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise Failure(f"{path} line {number}: not a number in {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise Failure(f"{path} line {number}: not a finite number in {' '.join(fields)}")
        rows.append([values[header.index(name)] for name in names])
    if not rows:
        raise Failure(f"{path} holds no data")
    return rows


def run(spec, bench, name):
    folder = os.path.join(spec, bench, name)
    if not os.path.isdir(folder):
        raise Failure(f"no run folder {folder}")
    return folder


# Samples 1 to the row's count, and no others
def samples(spec, bench, prefix, row):
    count = row["samples"]
    bench_folder = os.path.join(spec, bench)
    pattern = re.compile(re.escape(prefix) + r"_sample_(\d+)")
    found = set()
    if os.path.isdir(bench_folder):
        for name in os.listdir(bench_folder):
            match = pattern.fullmatch(name)
            if match:
                found.add(int(match.group(1)))
    for number in range(1, count + 1):
        if number not in found:
            raise Failure(f"no run folder {bench_folder}/{prefix}_sample_{number}, "
                          f"row {row['name']} says {count} samples")
    beyond = sorted(found - set(range(1, count + 1)))
    if beyond:
        raise Failure(f"{bench_folder}/{prefix}_sample_{beyond[0]} is beyond the {count} samples of row {row['name']}")
    return [run(spec, bench, f"{prefix}_sample_{number}") for number in range(1, count + 1)]


# The rows at which the input steps up and then down: the last row at its old
# level, within 1 % of the step, before it crosses the middle of the step
def edges(path, rows):
    inputs = [values[1] for values in rows]
    low, high = min(inputs), max(inputs)
    middle = (low + high) / 2
    found = []
    above = inputs[0] > middle
    for index in range(1, len(rows)):
        if (inputs[index] > middle) != above:
            above = not above
            old = low if above else high
            edge = index - 1
            while edge > 0 and abs(inputs[edge] - old) > 0.01 * (high - low):
                edge -= 1
            found.append((above, edge))
    if [rising for rising, _ in found] != [True, False]:
        raise Failure(f"{path}: the input does not step up once and back down")
    return [edge for _, edge in found]


def row(limits, name, *keys):
    for entry in limits.get("spec", []):
        if entry.get("name") == name:
            for key in keys:
                if key not in entry:
                    raise Failure(f"row {name} has no {key}")
            return entry
    raise Failure(f"no row {name}")


def number(value):
    return f"{value:.6g}"


def collect(limits_path, spec):
    with open(limits_path, "rb") as source:
        limits = tomllib.load(source)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise Failure(f"{limits_path} names no corner")
    gain = row(limits, "gain", "min")
    stretch = row(limits, "gain_74", "min")
    offset = row(limits, "offset_sigma", "max", "samples")
    low = row(limits, "yield_1v08", "samples", "at")
    vdd = low["at"].get("vdd")
    if vdd is None:
        raise Failure("row yield_1v08 sets no vdd")

    # Mismatch samples run at the row's corners, else at the first
    offset_corners = offset.get("corners", corners[:1])
    if len(offset_corners) != 1:
        raise Failure("row offset_sigma names more than one corner")
    offset_corner = offset_corners[0]
    gain_corners = low.get("corners", corners)
    files = {}

    # BODE PLOTS
    for corner in corners:
        rows = columns(os.path.join(run(spec, "loop", f"{corner}_{LOAD}"), "bode.txt"), ["frequency", "tdb", "tph"])
        lines = ["# frequency_hz gain_db phase_deg"]
        lines += [" ".join(number(value) for value in values) for values in rows]
        files[f"bode_{corner}.dat"] = lines

    # STEP RESPONSES
    # One gnuplot index for each edge, time from the edge, output less its
    # level at the edge
    for corner in corners:
        path = os.path.join(run(spec, "slew", f"{corner}_{LOAD}"), "step.txt")
        rows = columns(path, ["time", "v(inp)", "v(out)"])
        lines = ["# time_us output_mv"]
        for index, edge in enumerate(edges(path, rows)):
            if rows[-1][0] < rows[edge][0] + AFTER - 1e-12:
                raise Failure(f"{path} ends at {rows[-1][0] * 1e6:g} us, "
                              f"before {(rows[edge][0] + AFTER) * 1e6:g} us")
            if index:
                lines += ["", ""]
            start, level = rows[edge][0], rows[edge][2]
            for time, _, out in rows:
                if -BEFORE - 1e-12 <= time - start <= AFTER + 1e-12:
                    lines.append(f"{number((time - start) * 1e6)} {number((out - level) * 1e3)}")
        files[f"step_{corner}.dat"] = lines

    # OFFSET
    lines = ["# sample offset_mv"]
    for sample, folder in enumerate(samples(spec, "offset", f"{offset_corner}_{LOAD}", offset), 1):
        rows = columns(os.path.join(folder, "offset.txt"), ["vos_mv"])
        if len(rows) != 1:
            raise Failure(f"{folder}/offset.txt holds {len(rows)} rows, not one")
        lines.append(f"{sample} {number(rows[0][0])}")
    files["offset.dat"] = lines

    # GAIN AT THE LOW SUPPLY
    # A run's gain is the loop gain at the sweep's first frequency, as
    # benches/ota/loop.sp reads it
    for corner in gain_corners:
        lines = ["# sample gain_db"]
        for sample, folder in enumerate(samples(spec, "loop", f"{corner}_{LOAD}_vdd_{vdd:g}", low), 1):
            rows = columns(os.path.join(folder, "bode.txt"), ["tdb"])
            lines.append(f"{sample} {number(rows[0][0])}")
        files[f"gain_{corner}.dat"] = lines

    # LIMITS AND NAMES FOR GNUPLOT
    files["rows.gp"] = [
        f"corners = \"{' '.join(corners)}\"",
        f"gain_corners = \"{' '.join(gain_corners)}\"",
        f"offset_corner = \"{offset_corner}\"",
        f"gain_min = {gain['min']:g}",
        f"gain_stretch = {stretch['min']:g}",
        f"sigma_max = {offset['max']:g}",
        f"gain_vdd = {vdd:g}",
        f"offset_samples = {offset['samples']}",
        f"gain_samples = {low['samples']}",
    ]
    return files


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: collect.py LIMITS SPEC_DIR OUT_DIR")
    limits, spec, out = sys.argv[1:]

    # Every file is read before the first is written
    try:
        files = collect(limits, spec)
    except (Failure, OSError, tomllib.TOMLDecodeError) as problem:
        sys.exit(f"doc/plots/collect.py: {problem}")

    try:
        os.makedirs(out, exist_ok=True)
        for name, lines in files.items():
            with open(os.path.join(out, name), "w") as target:
                target.write(f"# Written by doc/plots/collect.py from {spec}\n")
                target.write("\n".join(lines) + "\n")
    except OSError as problem:
        sys.exit(f"doc/plots/collect.py: {problem}")


if __name__ == "__main__":
    main()
