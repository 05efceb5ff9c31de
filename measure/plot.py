"""Tuning curves from a sweep run: a band-by-VTUNE table on standard output and a PNG."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_sweep(folder):
    found = sorted(Path(folder).rglob("sweep_table.csv"))
    if len(found) != 1:
        raise SystemExit(f"plot: expected one sweep_table.csv under {folder}, found {len(found)}")
    points = {}
    with open(found[0]) as stream:
        for row in csv.DictReader(stream):
            points.setdefault(int(row["band"]), []).append((float(row["vtune_v"]), float(row["freq_mhz"])))
    return found[0], points


def table(points):
    voltages = sorted({vtune for pairs in points.values() for vtune, _ in pairs})
    lines = ["BAND " + "".join(f"{vtune:>9.2f} V" for vtune in voltages)]
    for band, pairs in sorted(points.items()):
        values = dict(pairs)
        lines.append(f"{band:>4} " + "".join(f"{values.get(vtune, float('nan')):>7.1f} MHz" for vtune in voltages))
    return "\n".join(lines)


def tuning(folder, output, title):
    source, points = read_sweep(folder)
    print(f"tuning curves from {source}")
    print(table(points))
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band, pairs in sorted(points.items()):
        pairs = sorted(pairs)
        axes.plot([vtune for vtune, _ in pairs], [value for _, value in pairs], marker="o", markersize=3, label=f"BAND {band}")
    axes.axhspan(500, 750, color="0.9", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv):
    if len(argv) != 4 or argv[1] != "tuning":
        print("usage: python3 -m measure.plot tuning RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    tuning(argv[2], argv[3], "schematic, tt, 1.8 V, 27 C: make tuning (signoff sim sweep --corner tt)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
