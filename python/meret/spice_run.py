"""ngspice decks run inside a signoff command bench: the deck's own includes of the cells are
replaced by the run's header (models, corner, temperature) and netlist (the cells, extracted where
drawn), as signoff does for a plain deck; the figures it prints as `name = number` are returned."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPICE = ROOT / "spice"
# the leaf cells: the run's netlist holds them (spice/modulator.spice, their parent, is kept)
CELLS = {p.stem for p in SPICE.glob("*.spice")} - {"modulator", "params"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# what ngspice prints when a run went wrong but it still exits 0
TROUBLE = re.compile(r"(?i)\berror\b|\bfailed\b|singular matrix|timestep too small|"
                     r"no such vector|unknown subckt|could not find|not found")
# one homotopy giving way to the next within a converged operating point: ngspice's dynamic gmin
# stepping failed and its true gmin stepping then completed (a failed true gmin or source stepping,
# or the transient-op fallback after them, stays trouble)
DYNAMIC_GMIN_FAILED = re.compile(r"(?i)dynamic gmin stepping failed")
TRUE_GMIN_DONE = re.compile(r"(?i)true gmin stepping completed")


def trouble(log):
    """The lines of an ngspice log that show a run gone wrong."""
    lines = log.splitlines()
    bad = []
    for i, line in enumerate(lines):
        if not TROUBLE.search(line):
            continue
        if DYNAMIC_GMIN_FAILED.search(line):
            after = next((l for l in lines[i + 1:] if "gmin stepping" in l.lower() and "starting true" not in l.lower()), "")
            if TRUE_GMIN_DONE.search(after):
                continue
        bad.append(line)
    return bad


class SpiceError(RuntimeError):
    pass


def _lines(lines, folder, cells):
    """Deck lines with the cells' includes dropped and other includes resolved; an included bench
    file (a .spice outside spice/, such as mod_bench.spice) is inlined the same way."""
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            out.append(line)
            continue
        target = (folder / match[1]).resolve()
        if target.parent == SPICE and target.stem in cells:
            continue
        if not target.exists():
            raise SpiceError(f"{folder}: an include of {match[1]}, which is not there")
        if target.suffix == ".spice" and target.parent != SPICE:
            out.append(f"* {target.name}, inlined")
            out.extend(_lines(target.read_text().splitlines(), target.parent, cells))
        else:
            out.append(f".include {target}")
    return out


def make_deck(source, header, netlist, params=None, before_endc=()):
    """The text of `source` made runnable here: its title, the run's header and netlist, `params`
    (a dict) as .param lines after its own, and `before_endc` lines at the end of its .control."""
    source = pathlib.Path(source)
    title = source.read_text().splitlines()[0]
    body = _lines(source.read_text().splitlines()[1:], source.parent, CELLS)
    lines = [title, f".include {header}", f".include {netlist}"]
    for line in body:
        if line.strip().lower() == ".endc":
            lines.extend(before_endc)
        if line.strip().lower() == ".end":
            break
        lines.append(line)
    # .param lines after the deck's own override them (the last definition holds)
    for name, value in (params or {}).items():
        lines.insert(len(lines) - _control_length(lines), f".param {name}={value}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _control_length(lines):
    """How many lines from the end belong to the .control block (params go before it)."""
    for k in range(len(lines) - 1, -1, -1):
        if lines[k].strip().lower() == ".control":
            return len(lines) - k
    return 0


def figures(text):
    out = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            out[match[1]] = float(match[2])
    return out


def run(source, folder, header=None, netlist=None, params=None, before_endc=(), timeout=1800,
        need=()):
    """Run one deck in `folder` (made if missing); return its figures. Raises SpiceError when
    ngspice fails, its log shows trouble, or a figure named in `need` is missing."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = pathlib.Path(source)
    deck = folder / (source.stem + ".sp")
    deck.write_text(make_deck(source, header, netlist, params, before_endc))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {done.returncode} (log: {folder / 'run.log'})")
    bad = trouble(log)
    if bad:
        raise SpiceError(f"{deck}: " + "; ".join(bad[:3]) + f" (log: {folder / 'run.log'})")
    found = figures(log)
    missing = [name for name in need if name not in found]
    if missing:
        raise SpiceError(f"{deck}: no figure {', '.join(missing)} (log: {folder / 'run.log'})")
    return found
