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


def read_model(path):
    """{band: [(vtune, frequency)]} from the model sweep's table."""
    curves = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            curves.setdefault(int(row["band"]), []).append((float(row["vtune_v"]), float(row["freq_mhz"])))
    if len(curves) != 8:
        raise SystemExit(f"plot: {path} holds {len(curves)} bands, not 8")
    return curves


def tuning(folder, output, title, model=None):
    source, points = read_sweep(folder)
    print(f"tuning curves from {source}")
    print(table(points))
    curves = read_model(model) if model else {}
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band, pairs in sorted(points.items()):
        pairs = sorted(pairs)
        marker = axes.plot([vtune for vtune, _ in pairs], [value for _, value in pairs], marker="o", markersize=3,
                           linestyle="none" if curves else "-", label=f"BAND {band}")
        if band in curves:
            line = sorted(curves[band])
            axes.plot([vtune for vtune, _ in line], [value for _, value in line], color=marker[0].get_color(), linewidth=0.8)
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
    if len(argv) not in (4, 5) or argv[1] != "tuning":
        print("usage: python3 -m measure.plot tuning RUN_FOLDER OUTPUT.png [MODEL_SWEEP.csv]", file=sys.stderr)
        return 2
    if len(argv) == 5:
        title = "points: extracted core (sweep bench), lines: model (make sweep), tt"
        tuning(argv[2], argv[3], title, argv[4])
    else:
        tuning(argv[2], argv[3], "extracted core, tt, 1.8 V, 27 C: make tuning (signoff sim sweep --corner tt)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
