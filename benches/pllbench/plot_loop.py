import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_columns(path, names):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError("no rows in %s" % path)
    return [[float(row[n]) if row[n] != "" else float("nan") for row in rows] for n in names]


class RunFailed(RuntimeError):
    pass


def check_result(folder, name="loop_result.txt"):
    """A run is drawn only when it finished and passed; its csv files are written before that."""
    path = Path(folder) / name
    if not path.is_file():
        raise RunFailed("no result file %s: the run did not finish" % path)
    status = [line.split("=", 1)[1].strip() for line in path.read_text().splitlines()
              if line.split("=", 1)[0].strip() == "status"]
    if status != ["pass"]:
        raise RunFailed("%s: status %s" % (path, status[0] if status else "missing"))


def plot(folder, out, corner, run_name, prefix="loop"):
    folder = Path(folder)
    check_result(folder)
    cycles, errors = read_columns(folder / ("%s_errors.csv" % prefix), ["cycle", "error_ps"])
    times, vctrl = read_columns(folder / ("%s_vctrl.csv" % prefix), ["time_ns", "vctrl_v"])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100)
    top.plot(cycles, errors, marker=".", markersize=3, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_xlabel("reference cycle")
    top.set_ylabel("phase error (ps)")
    bottom.plot([t / 1e3 for t in times], vctrl, linewidth=0.8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("vctrl (V)")
    figure.suptitle("Phase step response, extracted ring, %s, %s" % (corner, run_name), fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="plot a loop run from its csv output")
    parser.add_argument("folder", help="run folder holding loop_errors.csv and loop_vctrl.csv")
    parser.add_argument("--out", default="doc/lock_transient_tt.png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="run name for the title")
    args = parser.parse_args(argv)
    try:
        plot(args.folder, args.out, args.corner, args.run)
    except (RunFailed, OSError, ValueError, KeyError) as failure:
        print("plot_loop: %s" % failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
