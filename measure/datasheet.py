"""Result tables of the datasheet, from the folders of a sign-off run.

python3 -m measure.datasheet [--run build/signoff] [--out doc/results.rst]
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

# what each bench simulates
ORIGIN = {
    "vtoi_dc": "schematic",
    "mux_settle": "schematic",
    "model": "extracted core and model",
    "logic": "model",
    "flow": "routed test logic",
    "ring_quad": "extracted core",
}
WHOLE_VCO = "extracted core"

CONFIGURATIONS = ("diaring", "ring_core")


class ResultError(Exception):
    pass


def rows_of(config):
    """Rows of a configuration and the files it includes, in file order."""
    path = Path(config)
    if not path.is_file():
        raise ResultError(f"no configuration {config}")
    data = tomllib.loads(path.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += rows_of(include)
    return rows + data.get("spec", [])


def read_values(path):
    """{row: [(where, value)]} from a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"no values table {path}")
    values = defaultdict(list)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultError(f"{path} lacks the columns row, where and value")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultError(f"{path}: unreadable value {line['value']!r} of row {line['row']}") from None
            values[line["row"]].append((line["where"], value))
    return values


def margin(row, value):
    """Share of the limit by which a value clears it, negative when it misses; the nearer limit for a range.
    Against a limit of zero the margin is the difference itself, in the row's unit."""
    def share(difference, limit):
        return difference / abs(limit) if limit else difference

    shares = []
    if "max" in row:
        shares.append(share(row["max"] - value, row["max"]))
    if "min" in row:
        shares.append(share(value - row["min"], row["min"]))
    if not shares:
        raise ResultError(f"row {row['name']} has no limit")
    return min(shares)


def margin_text(row, value):
    share = margin(row, value)
    if math.isnan(share):
        return "no figure"
    if any(row.get(key) == 0 for key in ("min", "max")):
        return f"{number(value)} ({share:+.4g} {row.get('unit', '')})".replace(" )", ")")
    return f"{number(value)} ({share:+.1%})"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def corner_of(where):
    return where.split(",")[0].split(" ")[0]


def worst(row, entries):
    """The entry with the least margin."""
    return min(entries, key=lambda entry: margin(row, entry[1]))


REPORTED_CPU = re.compile(r"^transistor runs: (\d+) CPU seconds", re.M)


def run_seconds(folder):
    """CPU seconds of a run: the time from its first written input to its last log, which is CPU time for a
    one-thread run, or the CPU that a bench with several processes reports in its command log."""
    log = folder / "command.log"
    if log.is_file():
        reported = REPORTED_CPU.findall(log.read_text(errors="replace"))
        if len(reported) == 1:
            return float(reported[0])
    files = [path for path in folder.iterdir() if path.is_file()]
    inputs = [path.stat().st_mtime for path in files if path.suffix in (".sp", ".spice") or path.name.endswith(".cmd")]
    logs = [path.stat().st_mtime for path in files if path.suffix == ".log"]
    if not inputs or not logs:
        raise ResultError(f"{folder} holds no deck or no log")
    return max(logs) - min(inputs)


def cpu_table(spec_folder):
    """{bench: {corner: seconds}}, mismatch samples summed into their corner."""
    table = defaultdict(lambda: defaultdict(float))
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for run in bench.iterdir():
            if run.is_dir():
                table[bench.name][run.name.split("_sample_")[0]] += run_seconds(run)
    return table


def sample_figures(bench_folder, corner="tt"):
    """{figure: [value of each mismatch sample]} from the post logs of a bench's sample runs."""
    figures = defaultdict(list)
    runs = sorted(bench_folder.glob(f"{corner}_sample_*"))
    if not runs:
        raise ResultError(f"no mismatch samples in {bench_folder}")
    for run in runs:
        log = run / "post.log"
        if not log.is_file():
            raise ResultError(f"{run} has no post.log")
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name.strip()].append(float(value))
    return figures


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return count, mean, sigma


def number(value):
    return f"{value:.4g}"


def rst_table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + line[0])
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def write(run, out):
    lines = []
    cpu = defaultdict(dict)
    for name in CONFIGURATIONS:
        spec = run / name / "spec"
        values = read_values(spec / "values.csv")
        rows = rows_of(f"signoff/{name}.toml")
        cpu[name] = cpu_table(spec)
        table = []
        for row in rows:
            bench = row["figure"].split(".")[0]
            by_corner = defaultdict(list)
            for where, value in values.get(row["name"], []):
                by_corner[corner_of(where)].append((where, value))
            cells = []
            for corner in CORNERS:
                if not by_corner[corner]:
                    cells.append("")
                    continue
                where, value = worst(row, by_corner[corner])
                cells.append(margin_text(row, value))
            label = row["name"] + (" (stretch)" if row.get("stretch") else "")
            unit = f" {row['unit']}" if row.get("unit") else ""
            table.append([label, limit_text(row) + unit, ORIGIN.get(bench, WHOLE_VCO), bench] + cells)
        lines += rst_table(f"Rows of signoff/{name}.toml", ["Row", "Limit", "Origin", "Bench"] + list(CORNERS), table)

    for name in CONFIGURATIONS:
        for fault in sorted((run / name / "faults").glob("*/run/spec")):
            for bench, corners in sorted(cpu_table(fault).items()):
                cpu[f"{name} fault"][f"{bench}, fault {fault.parent.parent.name}"] = corners
    table = []
    for name in cpu:
        for bench, corners in sorted(cpu[name].items()):
            table.append([bench] + [f"{corners[corner]:.0f}" if corner in corners else "" for corner in CORNERS])
    total = sum(sum(corners.values()) for name in cpu for corners in cpu[name].values())
    lines += rst_table("CPU time per bench and corner, in seconds", ["Bench"] + list(CORNERS), table)
    lines += [f"The times in the table add up to {total / 60:.1f} minutes.", ""]

    table = []
    spec = run / "diaring" / "spec"
    for bench, names in (("quad", ("error_deg", "ring_error_deg", "freq_mhz")), ("run", ("freq_mhz",))):
        figures = sample_figures(spec / bench)
        for name in names:
            count, mean, sigma = statistics(figures[name])
            table.append([f"{bench}.{name}", str(count), number(mean), number(sigma), number(mean + 3 * sigma),
                          number(min(figures[name])), number(max(figures[name]))])
    lines += rst_table("Mismatch samples at tt", ["Figure", "Samples", "Mean", "Sigma", "Mean + 3 sigma", "Least", "Greatest"], table)

    header = [".. generated by python3 -m measure.datasheet from the folders that a sign-off run leaves in build/signoff; do not edit", ""]
    Path(out).write_text("\n".join(header + lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet")
    parser.add_argument("--run", default="build/signoff")
    parser.add_argument("--out", default="doc/results.rst")
    args = parser.parse_args(argv)
    try:
        write(Path(args.run), args.out)
    except ResultError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
