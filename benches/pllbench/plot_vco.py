import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curves(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames is None or not {"band", "vctrl_v", "freq_hz"} <= set(reader.fieldnames):
            raise ValueError("%s lacks the band, vctrl_v and freq_hz columns" % path)
        for row in reader:
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["freq_hz"])))
    if not curves:
        raise ValueError("%s holds no curves" % path)
    return {band: sorted(points) for band, points in curves.items()}


def plot(curves, title, output):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis
    last = max(curves)
    for band, points in sorted(curves.items()):
        volts = [v for v, _ in points]
        ghz = [f / 1e9 for _, f in points]
        axes.plot(volts, ghz, color=colours(band / max(last, 1)), linewidth=0.9,
                  label="band %d" % band if band in (0, last) else None)
    axes.axhspan(0.8, 1.2, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out (GHz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="tuning curves of the oscillator bands")
    parser.add_argument("curves", help="vco_curves.csv written by the vco bench")
    parser.add_argument("--output", default=str(Path(__file__).resolve().parents[2] / "doc" / "vco_tuning_tt.png"))
    parser.add_argument("--title", default="Oscillator tuning curves, 32 bands (extracted ring and banks, tt, 1.8 V, 27 C)")
    args = parser.parse_args(argv)
    plot(read_curves(args.curves), args.title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
