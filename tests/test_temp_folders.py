import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from yanora import kit

KLAYOUT = re.compile(r"(?<![\w/.$-])(?:klayout|\$\(KLAYOUT\))(?=\s|$)")
ENVIRONMENT = re.compile(r"(?:[A-Za-z_]\w*=\S+\s+)*$")
RUN_ROOT = re.compile(r"^(?:\$\(CURDIR\)|\$PWD|\$\{PWD\})/")


def command_lines(makefile, configurations):
    """(place, line) of every Makefile recipe line and every shell line of the signoff configurations."""
    lines = [(f"{makefile.name}:{number}", line.strip()) for number, line in enumerate(makefile.read_text().splitlines(), 1)
             if line.startswith("\t")]
    for path in configurations:
        config = tomllib.loads(path.read_text())
        for table in ("fault", "bench"):
            for entry in config.get(table, []):
                lines += [(f"{path.name}:{table} {entry.get('name', '?')}:{key}", entry[key]) for key in ("build", "command") if key in entry]
    return lines


def temp_folder_faults(lines):
    """Each KLayout command that does not set TMPDIR to a folder of its own, made first, inside the run's build folder."""
    faults, owners = [], {}
    for place, line in lines:
        for start in KLAYOUT.finditer(line):
            before = line[:start.start()]
            setting = re.search(r"\bTMPDIR=(\S+)", ENVIRONMENT.search(before)[0])
            if not setting:
                faults.append(f"{place}: KLayout starts without a TMPDIR of its own")
                continue
            folder = RUN_ROOT.sub("", setting[1])
            if folder == setting[1] or not folder.startswith("build/"):
                faults.append(f"{place}: TMPDIR={setting[1]} is not a folder under the run's build/")
                continue
            if not re.search(rf"\bmkdir -p {re.escape(folder)}(?=[\s;&])", before):
                faults.append(f"{place}: {folder} is not made before KLayout starts")
            if folder in owners:
                faults.append(f"{place}: TMPDIR {folder} is shared with {owners[folder]}")
            owners.setdefault(folder, place)
    return faults


# STATIC
def project_lines():
    return command_lines(ROOT / "Makefile", sorted((ROOT / "signoff").glob("*.toml")))


def test_project_starts_klayout_somewhere():
    assert sum(bool(KLAYOUT.search(line)) for _, line in project_lines()) >= 3


def test_every_klayout_command_has_a_temp_folder_of_its_own():
    assert temp_folder_faults(project_lines()) == []


OWN = "mkdir -p build/tmp/one && TMPDIR=$PWD/build/tmp/one KLAYOUT_PATH=kit klayout -zz -r build.py"


@pytest.mark.parametrize("lines, fault", [
    ([("a", OWN), ("b", OWN.replace("one", "two"))], None),
    ([("a", "mkdir -p build/tmp/one && TMPDIR=$(CURDIR)/build/tmp/one $(KLAYOUT) -zz -r build.py")], None),
    ([("a", "python3 -m yanora.checks.structure x.gds x")], None),
    ([("a", OWN), ("b", OWN)], "b: TMPDIR build/tmp/one is shared with a"),
    ([("a", "KLAYOUT_PATH=kit klayout -zz -r build.py")], "a: KLayout starts without a TMPDIR of its own"),
    ([("a", "$(KLAYOUT) -zz -r build.py")], "a: KLayout starts without a TMPDIR of its own"),
    ([("a", "TMPDIR=/tmp klayout -zz -r build.py")], "a: TMPDIR=/tmp is not a folder under the run's build/"),
    ([("a", "mkdir -p tmp/one && TMPDIR=$PWD/tmp/one klayout -zz")], "a: TMPDIR=$PWD/tmp/one is not a folder under the run's build/"),
    ([("a", "TMPDIR=$PWD/build/tmp/one klayout -zz -r build.py")], "a: build/tmp/one is not made before KLayout starts"),
    ([("a", "mkdir -p build/tmp/one && TMPDIR=$PWD/build/tmp/one2 klayout -zz")], "a: build/tmp/one2 is not made before KLayout starts"),
    ([("a", "mkdir -p build/tmp/one && KLAYOUT_PATH=kit TMPDIR=$PWD/build/tmp/one klayout -zz")], None),
    ([("a", OWN + " && klayout -zz -r other.py")], "a: KLayout starts without a TMPDIR of its own"),
    ([("a", OWN + " && TMPDIR=$PWD/build/tmp/one klayout -zz -r other.py")], "a: TMPDIR build/tmp/one is shared with a"),
    ([("a", "mkdir -p build/tmp/one && TMPDIR=$PWD/build/tmp/one true && klayout -zz")], "a: KLayout starts without a TMPDIR of its own"),
])
def test_temp_folder_cases(lines, fault):
    assert temp_folder_faults(lines) == ([fault] if fault else [])


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "Makefile").write_text("all:\n\ttrue\n")
    (tmp_path / "broken.toml").write_text("[[fault]\nbuild = 'klayout'\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        command_lines(tmp_path / "Makefile", [tmp_path / "broken.toml"])
    with pytest.raises(FileNotFoundError):
        command_lines(tmp_path / "Makefile", [tmp_path / "missing.toml"])


# RUN WITH THE SYSTEM TEMP FOLDER BLOCKED
# A folder stands in for the system temp folder, with a folder in place of every file that the kit's autorun writes
# there. A build that writes to it loses SG13_dev's PCells, so the test does not depend on two runs meeting by chance.
@pytest.fixture
def blocked(tmp_path):
    folder = tmp_path / "system"
    library = kit.path("libs.tech/klayout/python/sg13g2_pycell_lib/ihp")
    modules = [path.stem for path in sorted(library.glob("*_code.py")) if re.search(r"^#ifdef\s+\w+", path.read_text(), re.M)]
    assert modules, f"no module of {library} is preprocessed"
    for module in modules:
        (folder / f"{module}_pre.py").mkdir(parents=True)
    return folder


def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "yanora").symlink_to(ROOT / "yanora")
    return folder


def environment(temp):
    """The test's environment with temp as the system temp folder, and no KLayout or make settings of the caller."""
    env = {key: value for key, value in os.environ.items() if key not in ("KLAYOUT_PATH", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return env | {"TMPDIR": str(temp)}


def shell(line, folder, temp):
    return subprocess.run(["bash", "-eo", "pipefail", "-c", line], cwd=folder, env=environment(temp), capture_output=True, text=True)


def settled(blocked):
    return sorted(path.name for path in blocked.iterdir())


def test_makefile_build_keeps_out_of_the_system_temp_folder(tmp_path, blocked):
    folder, before = run_folder(tmp_path), settled(blocked)
    make = ["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "layouts", "CELLS=pair_interdigitated_small"]
    done = subprocess.run(make, cwd=folder, env=environment(blocked), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (folder / "build/gds/pair_interdigitated_small.gds").exists()
    assert settled(blocked) == before
    assert list((folder / "build/tmp/layouts").iterdir()) == []

    # just past: the same build with the system temp folder put back
    shared = subprocess.run([*make, f"KLAYOUT=env TMPDIR={blocked} klayout"], cwd=folder, env=environment(blocked),
                            capture_output=True, text=True)
    assert shared.returncode != 0
    assert "has no PCell" in shared.stdout + shared.stderr


FAULT_BUILDS = [(place, line) for place, line in project_lines() if ":build" in place and KLAYOUT.search(line)]


# An empty list would leave the test below with nothing to run, so it fails here instead.
def test_fault_builds_are_found():
    assert len(FAULT_BUILDS) >= 2, FAULT_BUILDS


@pytest.mark.parametrize("place, line", FAULT_BUILDS, ids=[place for place, _ in FAULT_BUILDS])
def test_fault_build_keeps_out_of_the_system_temp_folder(tmp_path, blocked, place, line):
    folder, before = run_folder(tmp_path), settled(blocked)
    done = shell(line, folder, blocked)
    assert done.returncode == 0, done.stdout + done.stderr
    assert settled(blocked) == before
    assert list((folder / "build/gds").glob("*.gds"))

    # just past: the line as it stood before, with no TMPDIR of its own
    today = re.sub(r"^mkdir -p \S+ && TMPDIR=\S+ ", "", line)
    assert today != line
    shared = shell(today, folder, blocked)
    assert shared.returncode != 0
    assert "has no PCell" in shared.stdout + shared.stderr
