# Deck runner for the bench tests

import os
import re
import subprocess
from pathlib import Path

# Same options as the sign-off runs, so a deck meets the same control language
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


def run_deck(path, folder):
    """Run ngspice on a deck in a folder of its own, keep its log there, and return the log."""
    path, folder = Path(path), Path(folder)
    print(f"running ngspice on {path.name}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / f"{path.stem}.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}:\n{log[-2000:]}"
    assert "fatal" not in log.lower(), log[-2000:]
    return log


def values(log):
    """Every 'name = number' line of a log, in order, by name."""
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def errors(log):
    return [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]


def deck_params(text):
    """The .param assignments of a deck as written, braced expressions whole, continuation lines joined."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                found[name.lower()] = value
    return found


def deck_values(text):
    """The .param values of a deck, each expression worked out from the ones before it."""
    found = {}
    for name, value in deck_params(text).items():
        found[name] = float(eval(value.strip("{}"), {"__builtins__": {}}, dict(found)))
    return found


def bench_on_stand_in(bench, cells, folder, text=None):
    """A bench deck, or text in its place, with its includes inlined as sign-off writes it, on stand-in cells."""
    bench, folder = Path(bench), Path(folder)
    title, body = (bench.read_text() if text is None else text).split("\n", 1)

    # Inline each include from the bench's folder, and refuse one that is not there
    def inline(match):
        path = bench.parent / match[1]
        assert path.is_file(), f"{bench.name} includes {match[1]}, which is not at {path} (run make build)"
        return path.read_text()

    body = re.sub(r"(?m)^[ \t]*\.include\s+(\S+)\s*$", inline, body)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.param vdd=3.3\n.include cells.spice\n{body}")
    (folder / "cells.spice").write_text(cells)
    return deck
