# ------------------------------------------------------------------------------
# reset_test.py    Icarus reset test of the logic
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
RTL = ROOT / "rtl"

# The bench checks the outputs at five moments and finishes within seconds.
CHECKS = 5
TIME_LIMIT = 120

UNKNOWN = re.compile(r"^unknown (\S+) (\S+)\[(\d+)\] = ([xz])$")
CHECK_COUNT = re.compile(r"^checks = (\d+) of (\d+)$")
TOTAL = re.compile(r"^unknown_bits = (\d+)$")
FINISH = re.compile(r"\$finish called at \d+")


class ResetTestError(Exception):
    """A reset test that could not be run or read."""


def parse(text):
    """Number of unknown output bits reported by the bench."""
    listed = 0
    checks = None
    total = None
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if UNKNOWN.match(line):
            listed += 1
        elif match := CHECK_COUNT.match(line):
            if checks is not None:
                raise ResetTestError("check count printed twice")
            checks = (int(match.group(1)), int(match.group(2)))
        elif match := TOTAL.match(line):
            if total is not None:
                raise ResetTestError("unknown_bits printed twice")
            total = int(match.group(1))
        elif FINISH.search(line):
            finished = True
        else:
            raise ResetTestError(f"unparsed line: {line!r}")

    if checks is None or total is None or not finished:
        raise ResetTestError("the bench did not run to its end")
    if checks != (CHECKS, CHECKS):
        raise ResetTestError(f"{checks[0]} of {checks[1]} checks ran, {CHECKS} expected")
    if listed != total:
        raise ResetTestError(f"{listed} unknown bits listed but {total} counted")
    return total


def run(build_dir):
    """Compiles and runs the reset bench in build_dir and returns the unknown bits."""
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} not found")

    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no sources in {RTL}")
    image = build_dir / "reset_tb.vvp"

    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
         *map(str, sources), str(BENCH)],
        capture_output=True, text=True, timeout=TIME_LIMIT)
    (build_dir / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed: {compile_run.stderr.strip()}")

    try:
        sim = subprocess.run(["vvp", "-n", str(image)], cwd=build_dir,
                             capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise ResetTestError(f"vvp ran past {TIME_LIMIT} s") from None
    (build_dir / "reset_tb.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResetTestError(f"vvp exited with {sim.returncode}")
    return parse(sim.stdout)


def main(argv):
    build_dir = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "logic" / "reset"
    try:
        unknown_bits = run(build_dir)
    except (ResetTestError, OSError, subprocess.SubprocessError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknown_bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
