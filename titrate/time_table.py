"""Simulation time and time points of each bench, from the ngspice logs of sign-off runs."""
import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

POINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$", re.MULTILINE)
SECONDS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)
RUN_FILES = ("run.log", "run.log.cmd", "run.sp")


class LogError(ValueError):
    """A run whose log gives no usable account."""


def read_account(path):
    """(analysis seconds, time points) of one run.log, summed over its rusage accounts.

    ngspice counts from the last reset of the circuit, so a deck that resets
    between analyses prints one account after each, and those add up.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LogError(f"cannot read: {error}") from error
    points, seconds = POINTS.findall(text), SECONDS.findall(text)
    if not points and not seconds:
        raise LogError("no rusage account")
    if len(points) != len(seconds):
        raise LogError(f"{len(points)} time point counts against {len(seconds)} analysis times")
    try:
        total_points = sum(int(word) for word in points)
        total_seconds = sum(float(word) for word in seconds)
    except ValueError as error:
        raise LogError(f"unreadable account: {error}") from error
    return total_seconds, total_points


def load_config(path):
    """Output name and {bench: 'deck' or 'command'} of a configuration and its includes."""
    path = Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    benches = {}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        benches.update(load_config(include)[1])
    for bench in config.get("bench", []):
        benches[bench["name"]] = "command" if "command" in bench else "deck"
    return config.get("name", path.stem), benches


def walk(top):
    """os.walk through linked folders, each real folder once."""
    seen = set()
    for folder, subfolders, files in os.walk(top, followlinks=True):
        real = os.path.realpath(folder)
        if real in seen:
            subfolders.clear()
            continue
        seen.add(real)
        yield folder, subfolders, files


def find_runs(bench_dir):
    """Every folder below a bench's folder that holds a run, in name order."""
    runs = [Path(folder) for folder, _, files in walk(bench_dir)
            if any(name in files for name in RUN_FILES)]
    return sorted(runs)


def spec_folders(config_root):
    """The run's own spec folder first, then those of the faults planted in copies of the project."""
    main = config_root / "spec"
    others = []
    for folder, subfolders, _ in walk(config_root):
        if "spec" in subfolders:
            subfolders.remove("spec")
            if Path(folder) / "spec" != main:
                others.append(Path(folder) / "spec")
    return [main] + sorted(others)


def gather(out_root, configs, sim=False):
    """Rows of the table, runs that gave no account, and command benches that ran no ngspice.

    out_root holds one folder for each configuration, as `signoff run` leaves
    them, or with sim the runs of one `signoff sim`.
    """
    rows, missing, silent = [], [], []
    for config_path in configs:
        name, benches = load_config(config_path)
        root = Path(out_root) if sim else Path(out_root) / name
        for spec_dir in spec_folders(root):
            where = name + "".join(f"/{part}" for part in spec_dir.parent.relative_to(root).parts)
            for bench in sorted(benches):
                runs = find_runs(spec_dir / bench)
                if not runs:
                    continue
                seconds, points, counted, lacking = 0.0, 0, 0, []
                for run in runs:
                    try:
                        run_seconds, run_points = read_account(run / "run.log")
                    except LogError as error:
                        lacking.append((run / "run.log", str(error)))
                        continue
                    seconds += run_seconds
                    points += run_points
                    counted += 1
                if benches[bench] == "command" and counted == 0:
                    silent.append(f"{where}/{bench}")
                    continue
                rows.append({"config": where, "bench": bench, "runs": len(runs), "counted": counted,
                             "seconds": seconds, "points": points, "missing": len(lacking)})
                missing.extend(lacking)
    return rows, missing, silent


def format_table(rows, missing, silent):
    header = ("config", "bench", "runs", "missing", "analysis (s)", "time points")
    lines = [header]
    for row in rows:
        lines.append((row["config"], row["bench"], str(row["runs"]), str(row["missing"]),
                      f"{row['seconds']:.1f}" if row["counted"] else "-",
                      f"{row['points']:,}" if row["counted"] else "-"))
    lines.append(("all", "", str(sum(row["runs"] for row in rows)),
                  str(sum(row["missing"] for row in rows)),
                  f"{sum(row['seconds'] for row in rows):.1f}",
                  f"{sum(row['points'] for row in rows):,}"))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = []
    for line in lines:
        cells = [cell.ljust(width) if column < 2 else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(line, widths))]
        text.append("  ".join(cells).rstrip())
    text.append("analysis (s) is ngspice's own clock, which also counts time spent waiting for a "
                "shared core; time points do not depend on the machine")
    for path, reason in missing:
        text.append(f"missing: {path}: {reason}")
    if silent:
        text.append("command benches without an ngspice account: " + ", ".join(silent))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out_root", help="folder that holds each configuration's output (build/signoff)")
    parser.add_argument("configs", nargs="+", help="sign-off configurations whose runs are counted")
    parser.add_argument("--sim", action="store_true",
                        help="out_root is the --out folder of one `signoff sim`")
    args = parser.parse_args(argv)
    try:
        rows, missing, silent = gather(args.out_root, args.configs, args.sim)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"time_table: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"time_table: no runs under {args.out_root}", file=sys.stderr)
        return 1
    print(format_table(rows, missing, silent))
    # a run without its account leaves the bench's sum short, so the table cannot be trusted
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
