"""ngspice CPU time of each bench of a signoff run, from the "Total analysis time" that every deck prints."""
import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def run_seconds(folder):
    """Analysis time of one run folder: the last figure of each ngspice log in it, summed. None where no log has one."""
    found = []
    for log in sorted(Path(folder).glob("*.log")):
        times = ANALYSIS.findall(log.read_text(errors="replace"))
        if times:
            found.append(float(times[-1]))
    return sum(found) if found else None


def benches(spec):
    """{bench: [(run folder name, seconds or None)]} of a spec folder."""
    table = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        table[bench.name] = [(run.name, run_seconds(run)) for run in sorted(bench.iterdir()) if run.is_dir()]
    return table


def tally(signoff_folder):
    """Rows (part, runs, seconds, runs without a time) of one configuration's signoff folder."""
    folder = Path(signoff_folder)
    parts = []
    if (folder / "spec").is_dir():
        parts += [(name, runs) for name, runs in benches(folder / "spec").items()]
    for fault in sorted((folder / "faults").glob("*/run/spec")):
        name = fault.parent.parent.name
        parts += [(f"fault {name}: {bench}", runs) for bench, runs in benches(fault).items()]
    if not parts:
        raise FileNotFoundError(f"{folder} holds no spec runs")
    return [(name, len(runs), sum(s for _, s in runs if s is not None), [r for r, s in runs if s is None])
            for name, runs in parts]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quadmix.cputime", description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff run folders, such as build/signoff/mixer")
    args = parser.parse_args(argv)

    missing = 0
    total = 0.0
    print("| Configuration | Bench | Runs | ngspice CPU (s) |")
    print("|---|---|---|---|")
    for folder in args.folders:
        try:
            rows = tally(folder)
        except (OSError, ValueError) as error:
            print(f"cputime: {error}", file=sys.stderr)
            return 1
        for name, runs, seconds, untimed in rows:
            note = f" ({len(untimed)} without a time: {', '.join(untimed)})" if untimed else ""
            print(f"| {Path(folder).name} | {name} | {runs} | {seconds:.0f}{note} |")
            total += seconds
            missing += len(untimed)
    print(f"| all | | | {total:.0f} ({total / 60:.1f} min) |")
    if missing:
        print(f"cputime: {missing} runs printed no analysis time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
