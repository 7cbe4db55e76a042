"""Wall time of every bench run that signoff left in its run folders, against the bench's time-out.

A run's folder holds the command line that signoff wrote as it launched the run (run.log.cmd for
a deck, command.log.cmd for a command) and the log that the run wrote to its end, then the log of
its post script, if the bench has one. The run's wall time is the time from the first file to the
last. The report prints, for each bench, its longest run and that run's share of the time-out. It
judges nothing: a share above a third is marked, and only a folder that cannot be read fails.
"""

import argparse
import sys
import tomllib
from pathlib import Path

# signoff's time-out for a run whose bench sets no minutes ('signoff help spec': "A run may take
# 30 minutes (minutes = N)")
DEFAULT_MINUTES = 30
# The project keeps every run under this share of its time-out, so that a machine of CI's kind
# 1.5 times slower still finishes each run with room to spare.
SHARE = 1 / 3
LAUNCHES = ("run.log.cmd", "command.log.cmd")


def bench_minutes(config):
    """Each [[bench]] of a configuration with its time-out in minutes."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    return {bench["name"]: float(bench.get("minutes", DEFAULT_MINUTES)) for bench in settings.get("bench", [])}


def run_seconds(folder):
    """Seconds from a run's launch to the last write of its log or of its post script's log."""
    folder = Path(folder)
    launches = [folder / name for name in LAUNCHES if (folder / name).is_file()]
    if len(launches) != 1:
        raise ValueError(f"{folder}: expected one of {', '.join(LAUNCHES)}, found {len(launches)}")
    launch = launches[0]
    log = launch.with_suffix("")
    if not log.is_file():
        raise ValueError(f"{folder}: {log.name} is missing, so the run has no end")
    ends = [path.stat().st_mtime for path in (log, folder / "post.log") if path.is_file()]
    seconds = max(ends) - launch.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{folder}: the log is older than the launch")
    return seconds


def bench_runs(spec):
    """(bench, run, seconds) for every run folder under a spec folder, in name order."""
    runs = []
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            if any((run / name).is_file() for name in LAUNCHES):
                runs.append((bench.name, run.name, run_seconds(run)))
    return runs


def longest(runs):
    """Each bench's longest run as {bench: (seconds, run, number of runs)}."""
    table = {}
    for bench, run, seconds in runs:
        table.setdefault(bench, []).append((seconds, run))
    return {bench: (*max(items), len(items)) for bench, items in table.items()}


def report(config, build):
    """Lines of the report for one configuration, and whether any run is above the share."""
    name = Path(config).stem
    minutes = bench_minutes(config)
    folder = Path(build) / name
    spec = folder / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec} is missing: run signoff on {config} first")
    groups = [(name, bench_runs(spec))]
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if (path / "run" / "spec").is_dir()):
            groups.append((f"{name} fault {fault.name}", bench_runs(fault / "run" / "spec")))
    lines, above = [], False
    for label, runs in groups:
        for bench, (seconds, run, count) in sorted(longest(runs).items(), key=lambda item: -item[1][0]):
            if bench not in minutes:
                raise ValueError(f"{config} has no [[bench]] named {bench}")
            share = seconds / (60 * minutes[bench])
            mark = "  above a third" if share > SHARE else ""
            above |= share > SHARE
            lines.append(f"wall time: {label} {bench} {seconds:.0f} s at {run}, {100 * share:.0f}% of "
                         f"{minutes[bench]:g} min ({count} run{'s' if count > 1 else ''}){mark}")
    return lines, above


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("configs", nargs="+", help="signoff configurations, signoff/NAME.toml")
    parser.add_argument("--build", default="build/signoff", help="signoff's run folders")
    arguments = parser.parse_args(argv)
    above = False
    for config in arguments.configs:
        try:
            lines, over = report(config, arguments.build)
        except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
            sys.exit(f"wall time: {error}")
        print("\n".join(lines))
        above |= over
    print("wall time: some run is above a third of its time-out" if above
          else "wall time: every run is under a third of its time-out")


if __name__ == "__main__":
    main()
