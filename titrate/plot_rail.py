"""Plot VOUT and READY of one rail run."""
import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from titrate.rail_figures import COLUMNS, read_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_dir", help="a bench's run folder from signoff, holding one folder per run")
    parser.add_argument("png")
    parser.add_argument("--runs", default="tt_*", help="pattern of run folders to plot")
    args = parser.parse_args(argv)
    runs = sorted(glob.glob(os.path.join(args.bench_dir, args.runs, "rail.txt")))
    if not runs:
        print(f"plot_rail: no rail.txt under {args.bench_dir}", file=sys.stderr)
        return 1
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    for path in runs:
        waves = read_wrdata(path, COLUMNS)
        label = os.path.basename(os.path.dirname(path))
        top.plot(waves["time"] * 1e6, waves["vout"], linewidth=0.8, label=label)
        bottom.plot(waves["time"] * 1e6, waves["ready"], linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
