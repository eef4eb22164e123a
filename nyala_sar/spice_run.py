# spice_run.py -----------------------------------------------------------
# Block decks through ngspice inside a command bench
# ------------------------------------------------------------------------
"""Deck runner for command benches.

A deck's own .include of a file that defines a cell of $SIGNOFF_NETLIST is
left out, so the netlist's copy is simulated, as signoff does for deck
benches. ngspice finds the kit's .spiceinit (OSDI for PSP) through
SPICE_USERINIT_DIR, which signoff sets for command benches to the run's
spice/ folder. Outside signoff it must be set by hand.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

INCLUDE   = re.compile(r"""^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)["']?\s*$""", re.I)
PARAM     = re.compile(r"^(\s*\.param\s+)(\w+)(\s*=\s*)(\S.*?)\s*$", re.I)
SUBCKT    = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
FAILURE   = re.compile(r"^\s*error|timestep too small", re.I)
ROOT_NAME = re.compile(r"\$ROOT\b|\$\{ROOT\}")
SIM_ARGS  = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.I)


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------

def _given_file(variable):
    name = os.environ.get(variable, "")
    if not name:
        raise SpiceError(f"${variable} is not set; run inside a signoff command bench")
    path = Path(name)
    if not path.is_file():
        raise SpiceError(f"${variable} names {path}, which does not exist")
    return path


def _start_file():
    folder = os.environ.get("SPICE_USERINIT_DIR", "")
    if not folder or not Path(folder, ".spiceinit").is_file():
        raise SpiceError("SPICE_USERINIT_DIR holds no .spiceinit, so ngspice would start without the "
                         "kit's OSDI models; signoff sets it for command benches")
    return Path(folder, ".spiceinit")


def defined_cells(text):
    """Lower-case names of the subcircuits that a netlist defines."""
    return {name.lower() for name in SUBCKT.findall(text)}


# ------------------------------------------------------------------------
# Wrapper deck
# ------------------------------------------------------------------------

def _expanded(path, cells, root, first, depth=0):
    """Lines of path with $ROOT replaced and its includes resolved.

    An include of a cell that the netlist defines is left out. A file that
    names $ROOT is read in, because ngspice does not expand it; others stay
    as .include lines with absolute paths.
    """
    if depth > 10:
        raise SpiceError(f"{path}: includes nest more than 10 deep")
    lines = ROOT_NAME.sub(str(root), path.read_text()).split("\n")[first:]
    result = []
    for line in lines:
        include = INCLUDE.match(line)
        if not include:
            result.append(line)
            continue
        target = Path(include[1])
        if not target.is_absolute():
            target = path.parent / target
        if not target.is_file():
            raise SpiceError(f"{path}: included file {target} does not exist")
        text = target.read_text()
        shared = sorted(defined_cells(text) & cells)
        if shared:
            result.append(f"* {target.name} left out, the netlist defines {', '.join(shared)}")
        elif ROOT_NAME.search(text):
            result.append(f"* {target.name} read in")
            result.extend(_expanded(target, cells, root, 0, depth + 1))
        else:
            result.append(f'.include "{target.resolve()}"')
    return result


def wrapper_text(deck_path, header, netlist, params=None, root=ROOT):
    """Text of the wrapper deck for one run of deck_path."""
    deck_path = Path(deck_path)
    cells = defined_cells(Path(netlist).read_text())
    wanted = {name.lower(): value for name, value in (params or {}).items()}
    found = set()

    body = []
    for line in _expanded(deck_path, cells, root, 1):
        param = PARAM.match(line)
        if param and param[2].lower() in wanted:
            name = param[2].lower()
            if name in found:
                raise SpiceError(f"{deck_path}: parameter {param[2]} is set twice")
            if "=" in param[4]:
                raise SpiceError(f"{deck_path}: {param[2]} shares its .param line with another parameter")
            found.add(name)
            line = f"{param[1]}{param[2]}{param[3]}{wanted[name]}"
        body.append(line)

    missing = sorted(set(wanted) - found)
    if missing:
        raise SpiceError(f"{deck_path}: no .param line for {', '.join(missing)}")
    if not any(line.strip().lower() == ".end" for line in body):
        body.append(".end")

    corner = os.environ.get("SIGNOFF_CORNER", "no corner")
    head = [f"* {deck_path.name} at {corner}", f'.include "{header}"', f'.include "{netlist}"']
    return "\n".join(head + body) + "\n"


def local_cosim(text, folder):
    """Text with each d_cosim program copied into folder and named there.

    ngspice lower-cases a .model line outside file="...", so an absolute
    sim_args path with a capital letter in it (a project cloned below
    /home/Ann, say) names no file, and the Icarus shim then waits for ever.
    The program is copied beside the deck and named relative to it.
    """
    def copy(match):
        program = Path(match[2])
        if not program.is_file():
            raise SpiceError(f"d_cosim program {program} does not exist; build it with make")
        if program.name != program.name.lower():
            raise SpiceError(f"d_cosim program {program.name} has a capital letter, which ngspice drops")
        shutil.copyfile(program, Path(folder) / program.name)
        return f"{match[1]}./{program.name}{match[3]}"

    return SIM_ARGS.sub(copy, text)


# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------

def failures(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.split("\n") if FAILURE.search(line)]


def run_deck(deck_path, folder, params=None):
    """Run deck_path in folder at the bench's corner, return the log text."""
    header = _given_file("SIGNOFF_HEADER")
    netlist = _given_file("SIGNOFF_NETLIST")
    _start_file()

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = Path(deck_path).stem
    wrapper = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    wrapper.write_text(local_cosim(wrapper_text(deck_path, header, netlist, params), folder))

    # stdbuf keeps stderr from landing inside a printed number
    try:
        with open(log, "w") as output:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", wrapper.name], cwd=folder,
                                  stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SpiceError(f"cannot start ngspice: {error}") from None

    text = log.read_text(errors="replace")
    found = failures(text)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {wrapper}: "
                         f"{found[0] if found else 'no error line'}; see {log}")
    if found:
        raise SpiceError(f"ngspice failed on {wrapper}: {found[0]}; see {log}")
    return text
