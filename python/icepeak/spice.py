# =============================================================================
# spice.py  ngspice runs and result parsing
# =============================================================================
"""Run ngspice decks built from the sign-off header and netlist, and read results."""

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """A simulation that failed or printed something unreadable."""


def parse_figures(text, names):
    """Return {name: float} for each wanted name printed as 'name = number'.

    A wanted name that is missing, printed twice with different values, or
    not a finite number raises SpiceError.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"{name} is not a number: {raw!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise SpiceError(f"{name} is not finite: {raw!r}")
        if name in found and found[name] != value:
            raise SpiceError(f"{name} printed twice: {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"not printed: {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Read a wrdata file (x y pairs) into {name: column} with one shared time axis."""
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"unreadable waveform file {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def sign_off_inputs():
    """The header and netlist that signoff hands a command bench."""
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise SpiceError(f"{key} is not set to a file")
        paths.append(Path(value))
    return paths


def run_deck(body, workdir, name, timeout=600, netlist=True):
    """Write header, netlist and body into one deck, run it, return its output.

    netlist=False leaves the sign-off netlist out, for a body that includes
    its own patched copy of it.
    """
    header, cells = sign_off_inputs()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    # Benches run decks in parallel threads in one folder: a half-written
    # .spiceinit would leave ngspice without ng_nomodcheck, so it is
    # replaced in one step and only when it differs.
    if not init.exists() or init.read_text() != SPICEINIT:
        staged = workdir / f".spiceinit.{name}"
        staged.write_text(SPICEINIT)
        os.replace(staged, init)
    deck = workdir / f"{name}.sp"
    cells_line = f".include {cells}\n" if netlist else ""
    deck.write_text(f"* {name}\n.include {header}\n{cells_line}{body}\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name} ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode != 0 or "fatal error" in output.lower():
        raise SpiceError(f"{name} failed; see {workdir / (name + '.log')}")
    return output
