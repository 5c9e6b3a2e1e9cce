import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import kit

ROOT = Path(__file__).resolve().parents[2]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

# An error inside a .control block leaves the exit status at 0, so the log is searched too.
ERROR = re.compile(r"^\s*error\b|\berror!|\baborted\b|timestep too small", re.I)


class SimError(Exception):
    pass


def corner_lines(process, vdd, temp, cap="typ", res="typ", mismatch=False, seed=None):
    """Model, supply and temperature lines that signoff would supply for a corner."""
    if process not in PROCESSES or cap not in PASSIVES or res not in PASSIVES:
        raise SimError(f"unknown corner: process {process}, cap {cap}, res {res}")
    models = kit.path(kit.MODELS)
    suffix = "_mismatch" if mismatch else ""
    lines = [f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
             f".lib {models}/cornerRES.lib res_{res}{suffix}",
             f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
             f".param vdd={vdd:g}",
             f".temp {temp:g}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return lines


def run(deck, figures, parent, lines=(), cells=()):
    """Run deck with lines and cell includes put after its title; return its printed figures.

    $ROOT in the deck becomes the project's root, as signoff writes it, so that a deck can source the shared control
    scripts in benches/.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimError("ngspice is not on the PATH")
    stdbuf = shutil.which("stdbuf")
    if stdbuf is None:
        raise SimError("stdbuf is not on the PATH")
    spiceinit = kit.path(kit.SPICEINIT).read_text()
    deck = Path(deck)
    title, _, body = deck.read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))

    # RUN FOLDER
    Path(parent).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{deck.stem}-", dir=parent))
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    includes = [f".include {Path(cell).resolve()}" for cell in cells]
    (folder / "deck.sp").write_text("\n".join([title, *lines, *includes, body]))

    # NGSPICE
    # ngspice writes its notes to stderr at once but buffers stdout in blocks, so a note can land
    # inside a line of the log. Line-buffered stdout, as signoff runs it, keeps lines whole.
    env = dict(os.environ, PDK=kit.KIT, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([stdbuf, "-oL", ngspice, "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / "run.log"
    log.write_text(done.stdout)
    errors = [line.strip() for line in done.stdout.splitlines() if ERROR.search(line)]
    if done.returncode != 0:
        raise SimError(f"ngspice exited with {done.returncode} in {log}: {(errors or ['no error line'])[0]}")
    if errors:
        raise SimError(f"ngspice error in {log}: {errors[0]}")
    return parse(done.stdout, figures, log)


def finite(text, where, error=SimError):
    """text as a finite float; raises error naming where for a garbled or non-finite value."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not a finite number")
    return value


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse(text, figures, source):
    """Every 'name = number' line of text; each name in figures must be printed once, as a finite number."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_]\w*)\s*=(.*)$", text, re.M):
        if _number(value) is not None:
            found[name] = _number(value)

    for name in figures:
        printed = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.M)
        if not printed:
            raise SimError(f"{name} was not printed in {source}")
        if len(printed) > 1:
            raise SimError(f"{name} was printed {len(printed)} times in {source}")
        if _number(printed[0]) is None:
            raise SimError(f"{name} = {printed[0].strip()} in {source} is not a number")
    return found
