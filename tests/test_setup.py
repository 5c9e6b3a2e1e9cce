import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / ".venv/bin/python"


def make_dry(folder):
    env = {name: value for name, value in os.environ.items() if not name.startswith("MAKE")}
    return subprocess.run(["make", "-n", "-C", str(folder), "venv"], env=env, capture_output=True, text=True)


def dry_run(folder):
    done = make_dry(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.fixture
def project(tmp_path):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / ".venv").mkdir()
    return tmp_path


def set_ages(project, stamp_age, pyproject_age):
    stamp = project / ".venv/installed.stamp"
    stamp.touch()
    now = 1_900_000_000
    os.utime(stamp, (now - stamp_age, now - stamp_age))
    os.utime(project / "pyproject.toml", (now - pyproject_age, now - pyproject_age))


def test_venv_imports_the_packages():
    assert VENV_PYTHON.exists(), f"{VENV_PYTHON} is missing; make creates it"
    done = subprocess.run([str(VENV_PYTHON), "-c", "import numpy, scipy, optuna, spicelib, klayout.db, pytest"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_tests_run_in_the_venv():
    assert Path(sys.prefix).resolve() == (ROOT / ".venv").resolve()


@pytest.mark.parametrize("stamp_age", [100, 11])
def test_stamp_older_than_pyproject_reinstalls(project, stamp_age):
    set_ages(project, stamp_age=stamp_age, pyproject_age=10)
    commands = dry_run(project)
    assert "-m venv .venv" in commands
    assert 'pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"' in commands


@pytest.mark.parametrize("pyproject_age", [100, 11])
def test_stamp_newer_than_pyproject_does_nothing(project, pyproject_age):
    set_ages(project, stamp_age=10, pyproject_age=pyproject_age)
    assert "pip install" not in dry_run(project)


def test_missing_stamp_installs(project):
    commands = dry_run(project)
    assert "-m venv .venv" in commands
    assert "pip install" in commands


def test_missing_pyproject_fails(project):
    (project / "pyproject.toml").unlink()
    done = make_dry(project)
    assert done.returncode != 0
    assert "pyproject.toml" in done.stderr
