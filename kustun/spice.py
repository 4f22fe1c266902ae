# ----------------------------------------------------------------------------
# spice.py
# Deck writing and ngspice runs for the testbenches
# ----------------------------------------------------------------------------
"""Write an ngspice deck, run it in batch mode and read its printed figures.

A run fails with SimulationError on a non-zero exit, a time-out, an error
line or a "timestep too small" in the log, or a missing output file.
Figures are the ``name = value`` lines of the log, as written by ``echo``,
``print`` or ``.measure``.
"""

from dataclasses import dataclass
import os
from pathlib import Path
import re
import signal
import subprocess

from .errors import SimulationError

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

ERROR_LINE = re.compile(r"^\s*error\b|error:", re.IGNORECASE)
TIMESTEP_LINE = re.compile(r"timestep too small", re.IGNORECASE)
FIGURE_LINE = re.compile(
    r"^\s*([A-Za-z_][\w.()\[\]#:]*)\s*=\s*"
    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)"
)


# ---- Deck -------------------------------------------------------------------

def osdi_paths(pdk_root=None):
    """Paths of the kit's OSDI models under PDK_ROOT."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return [folder / f"{name}.osdi" for name in OSDI_MODELS]


def write_spiceinit(folder, pdk_root=None, osdi=()):
    """Write the .spiceinit that ngspice reads from its working folder.

    osdi names compiled models to load after the kit's own.
    """
    lines = ["set num_threads=1"]
    lines += [f"osdi '{path}'" for path in osdi_paths(pdk_root)]
    for path in osdi:
        if not Path(path).is_file():
            raise SimulationError(f"compiled model {path} not found")
        lines.append(f"osdi '{Path(path).resolve()}'")
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(folder, name, header, netlist, body, title=None, pdk_root=None, osdi=()):
    """Write folder/name.sp and the .spiceinit beside it, and return the deck's path.

    header and netlist are files to include (the corner header and the
    circuit), and body holds the sources, loads, analyses and control block.
    The first line is the deck's title, as SPICE requires.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"include file {path} not found")

    lines = [
        f"{title or name}",
        f".include '{Path(header).resolve()}'",
        f".include '{Path(netlist).resolve()}'",
        body.strip("\n"),
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    write_spiceinit(folder, pdk_root, osdi)
    return deck


# ---- Run --------------------------------------------------------------------

@dataclass(frozen=True)
class SimulationResult:
    """Log path, log text and the figures printed in it."""

    deck: Path
    log: Path
    text: str
    figures: dict

    def __getitem__(self, name):
        try:
            return self.figures[name]
        except KeyError:
            raise SimulationError(f"{self.log}: no figure {name!r}") from None


def parse_figures(text):
    """Every ``name = value`` line of a log as a dict; a repeated name keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def log_faults(text):
    """Lines of a log that report an error or a timestep failure."""
    return [line.strip() for line in text.splitlines()
            if ERROR_LINE.search(line) or TIMESTEP_LINE.search(line)]


def run(deck, timeout, outputs=(), executable="ngspice"):
    """Run ``ngspice -b deck.sp -o deck.log`` in the deck's folder.

    timeout is in seconds.  outputs names files, relative to the folder,
    that the run must leave behind.  Returns a SimulationResult.
    """
    deck = Path(deck)
    folder = deck.parent
    log = deck.with_suffix(".log")
    for path in [log] + [folder / name for name in outputs]:
        path.unlink(missing_ok=True)

    # ngspice is started in its own session so that a time-out can stop it
    # together with any child it spawned
    command = [executable, "-b", deck.name, "-o", log.name]
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, start_new_session=True)
    except OSError as error:
        raise SimulationError(f"cannot start {executable}: {error}") from None
    try:
        _, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        process.communicate()
        raise SimulationError(f"{deck.name}: ngspice ran past its {timeout} s limit") from None

    text = log.read_text(errors="replace") if log.is_file() else ""
    if process.returncode != 0:
        detail = "; ".join(log_faults(text + "\n" + stderr)[:5]) or stderr.strip()[-500:]
        raise SimulationError(f"{deck.name}: ngspice exit code {process.returncode}: {detail}")
    if not log.is_file():
        raise SimulationError(f"{deck.name}: ngspice left no log")
    faults = log_faults(text)
    if faults:
        raise SimulationError(f"{deck.name}: {'; '.join(faults[:5])}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"{deck.name}: output missing: {', '.join(missing)}")
    return SimulationResult(deck, log, text, parse_figures(text))


def simulate(folder, name, header, netlist, body, timeout, outputs=(), title=None, osdi=()):
    """Write a deck and run it; see write_deck and run."""
    deck = write_deck(folder, name, header, netlist, body, title=title, osdi=osdi)
    return run(deck, timeout, outputs)
