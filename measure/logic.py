"""Calibration logic bench"""

import argparse
import os
import subprocess
import sys

from measure import logic_report


def run(command, log=None):
    print("logic:", " ".join(command), flush=True)
    if log is None:
        subprocess.run(command, check=True)
        return
    with open(log, "w") as handle:
        subprocess.run(command, check=True, stdout=handle)
    with open(log, errors="replace") as handle:
        sys.stdout.write(handle.read())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and run the calibration logic testbench and reset test.")
    parser.add_argument("--corners", default="model/corner_params.csv", help="CSV of block-run parameters")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    arguments = parser.parse_args(argv)

    out = os.path.abspath(arguments.out)
    if not os.path.isfile(arguments.corners):
        print(f"logic: no corner parameters at {arguments.corners}", file=sys.stderr)
        return 1

    # Rebuild every time, so that a patched RTL copy is what runs
    try:
        run(["make", "-s", "-B", f"LOGIC_DIR={out}", f"CORNER_PARAMS={arguments.corners}", "logic-build"])
        run(["vvp", "-n", f"{out}/cal_bench.vvp", f"+cases={out}/cases.txt"], f"{out}/cal_bench.log")
        run(["vvp", "-n", f"{out}/reset_test.vvp"], f"{out}/reset_test.log")
    except subprocess.CalledProcessError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    return logic_report.main(["--cases", f"{out}/cases.txt", f"{out}/cal_bench.log", f"{out}/reset_test.log"])


if __name__ == "__main__":
    sys.exit(main())
