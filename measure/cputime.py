import argparse
import sys
from pathlib import Path

from .errors import MeasurementError

# a deck's run records its command in run.log.cmd, a command bench's in
# command.log.cmd
COMMAND_FILES = ("run.log.cmd", "command.log.cmd")


def run_folders(base):
    folders = sorted({path.parent for name in COMMAND_FILES for path in Path(base).rglob(name)})
    if not folders:
        raise MeasurementError(f"{base}: no run folders")
    return folders


def file_times(folder):
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file()]
    if not times:
        raise MeasurementError(f"{folder}: no files")
    return min(times), max(times)


def run_seconds(folder):
    # every file of a run is written between its start and its end
    first, last = file_times(folder)
    return last - first


def bench_table(out):
    """Runs and summed run time of each bench of the spec phase, longest first."""
    base = Path(out) / "spec"
    if not base.is_dir():
        raise MeasurementError(f"{base}: no spec phase")
    rows = []
    for bench in sorted(path for path in base.iterdir() if path.is_dir()):
        folders = run_folders(bench)
        rows.append((bench.name, len(folders), sum(run_seconds(folder) for folder in folders)))
    if not rows:
        raise MeasurementError(f"{base}: no benches")
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def fault_table(out):
    """Bench runs and wall time of each fault, from its patch to its last file.

    A fault's folder holds its patch and its own signoff run, and that run's
    bench runs lie under run/spec; a fault that fails LVS has no bench runs.
    """
    base = Path(out) / "faults"
    if not base.is_dir():
        return []
    rows = []
    for fault in sorted(path for path in base.iterdir() if path.is_dir()):
        if not (fault / COMMAND_FILES[0]).is_file():
            raise MeasurementError(f"{fault}: no signoff run")
        spec = fault / "run" / "spec"
        runs = run_folders(spec) if spec.exists() else []
        spans = [file_times(folder) for folder in [fault] + runs]
        wall = max(last for _, last in spans) - min(first for first, _ in spans)
        rows.append((fault.name, len(runs), wall))
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def report(out):
    lines = [f"run times of {out}", f"{'bench':<24} {'runs':>5} {'summed_s':>9}"]
    benches = bench_table(out)
    lines += [f"{name:<24} {runs:>5} {seconds:>9.0f}" for name, runs, seconds in benches]
    lines.append(f"{'spec total':<24} {sum(row[1] for row in benches):>5} {sum(row[2] for row in benches):>9.0f}")
    faults = fault_table(out)
    if faults:
        lines.append(f"{'fault':<24} {'runs':>5} {'wall_s':>9}")
        lines += [f"{name:<24} {runs:>5} {seconds:>9.0f}" for name, runs, seconds in faults]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cputime", description="run times of a signoff run, from its run folders")
    parser.add_argument("runs", nargs="+", help="signoff output folders, such as build/signoff/jundac")
    args = parser.parse_args(argv)
    try:
        for out in args.runs:
            sys.stdout.write(report(out))
    except (MeasurementError, OSError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
