# Bench log reader

import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# A figure name may follow the name of its plot, as in op1.id_p1_ma
PLOT_NAME = r"[A-Za-z_][\w.]*"


# Simulator messages that void a run
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|warning from checkvalid|simulation\(s\) aborted|timestep too small", re.I)

# Same options as the sign-off runs, with one thread
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class CheckError(Exception):
    pass


def run_ngspice(folder, deck, what, files=None):
    """Run ngspice on a deck in folder, beside files ({name: text}), and keep its log as run.log there.

    Returns the log. A missing ngspice, a non-zero exit or an error line fails.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)),
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise CheckError(f"ngspice failed on the {what} (exit {done.returncode}): {'; '.join(errors[:3])}")
    return log


def read_figures(path, key, what="bench output", errors=None, name=PLOT_NAME):
    """Values of the lines 'name = number' of a bench log, as {key(name): value}.

    Lines whose key is None are passed over. A line that errors matches fails the read.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no {what} at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise CheckError(f"{path} is empty")
    leading_name = re.compile(rf"\s*({name})")
    # A measure of a maximum or a minimum adds the time of its extreme, as in "v = 1.2 at= 3e-09"
    figure_line = re.compile(rf"\s*({name})\s*=\s*(\S+)(?:\s+at=\s*{NUMBER.pattern})?\s*")

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if errors and errors.search(line):
            raise CheckError(f"{path}:{number}: the simulator reported '{line.strip()}'")
        leading = leading_name.match(line)
        figure = key(leading[1]) if leading else None
        if figure is None:
            continue
        match = figure_line.fullmatch(line)
        if not match or not NUMBER.fullmatch(match[2]):
            raise CheckError(f"{path}:{number}: garbled line '{line.strip()}'")
        value = float(match[2])
        if not math.isfinite(value):
            raise CheckError(f"{path}:{number}: {match[1]} is not a finite number")
        if figure in values and values[figure] != value:
            raise CheckError(f"{path}:{number}: {match[1]} is printed twice with different values")
        values[figure] = value
    return values


def read_named(path, names, qualified=False):
    """The figures named in names, in any case, every one of which must be there.

    With qualified, a name may also follow its plot's name.
    """
    def figure(name):
        name = name.lower()
        if qualified:
            name = name.rsplit(".", 1)[-1]
        return name if name in names else None

    values = read_figures(path, figure)
    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"{path} has no {', '.join(missing)}")
    return values


def verdict(report, results, furthest):
    """Report each comparison and the furthest, then PASS or FAIL; return the exit code."""
    passed = True
    for text, agrees in results:
        passed &= agrees
        report(f"{text}: " + ("agrees" if agrees else "disagrees"))
    report(furthest)
    report("PASS" if passed else "FAIL")
    return 0 if passed else 1
