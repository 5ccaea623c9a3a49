# ------------------------------------------------------------------------------
# spicerun.py    ngspice runs for command benches
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from windoubler import slots

ROOT = Path(__file__).resolve().parents[1]

# Runs start at a lower priority than the serial chains of the loop bench,
# which set the length of the sign-off run and ask for niceness 0.
NICENESS = slots.NICENESS[slots.BACKGROUND]


class RunError(Exception):
    """A simulation that did not run to its end."""


def environment():
    """Run folder, sign-off includes and environment of a command bench.

    The run folder gets the kit's .spiceinit, with the project's root on the
    source path so that decks can include spice/ files by their project path.
    """
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise RunError(f"{name} is not set; run the bench through signoff")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    includes = [Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])]
    for path in includes:
        if not path.is_file():
            raise RunError(f"missing {path}")

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    init = run_dir / ".spiceinit"
    shutil.copy(kit_init, init)
    with open(init, "a") as handle:
        handle.write(f"setcs sourcepath = ( $sourcepath {ROOT} )\n")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    return run_dir, includes, env


def _check(name, status, log):
    if status != 0:
        raise RunError(f"{name}: ngspice exited with {status}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise RunError(f"{name}: {line.strip()} (see {log})")


def run(run_dir, env, decks, niceness=None):
    """Runs every deck of the dict name -> text side by side, one thread each.

    Niceness 0 makes the runs urgent; otherwise they take the thread's class.
    """
    rank = slots.URGENT if niceness == 0 else slots.current()
    niceness = slots.NICENESS[rank]
    started = {}
    for name, text in decks.items():
        path = run_dir / f"{name}.sp"
        path.write_text(text)
        log = open(run_dir / f"{name}.log", "w")
        command = ["nice", "-n", str(niceness), "ngspice", "-b", path.name]
        slot = slots.acquire(rank)
        try:
            process = subprocess.Popen(command, cwd=run_dir, env=env, pass_fds=(slot,),
                                       stdout=log, stderr=subprocess.STDOUT)
        finally:
            os.close(slot)
        started[name] = (process, log)
    failures = []
    for name, (process, log) in started.items():
        status = process.wait()
        log.close()
        try:
            _check(name, status, run_dir / f"{name}.log")
        except RunError as error:
            failures.append(str(error))
    if failures:
        raise RunError("; ".join(failures))


def measured(log_text, name):
    """The value of an ngspice measure line 'name = value', or an error."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, re.M)
    if not match:
        raise RunError(f"measure {name} failed or was not printed")
    return float(match.group(1))


def cpu(log_text):
    """CPU seconds and time points of the last transient run in a log."""
    seconds = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text)
    points = re.findall(r"Transient timepoints\s*=\s*([0-9]+)", log_text)
    if not seconds or not points:
        raise RunError("no transient statistics in the log")
    return float(seconds[-1]), int(points[-1])


def kit_cells(run_dir, netlist, sources):
    """A file with the kit's standard cells that sources use and netlist lacks.

    A source is a file's path or a deck's text.

    Returns its path, or None when nothing is missing.
    """
    defined = set(re.findall(r"^\.subckt\s+(sg13g2_\w+)", netlist.read_text(), re.M | re.I))
    used = set()
    for source in sources:
        text = source.read_text() if isinstance(source, Path) else source
        used |= set(re.findall(r"\b(sg13g2_\w+)\s*$", text, re.M | re.I))
    missing = sorted(used - defined)
    if not missing:
        return None
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = library.read_text()
    blocks = []
    for name in missing:
        match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise RunError(f"{name} is not a cell of {library}")
        blocks.append(match.group(0))
    path = run_dir / "kit_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return path
