import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).resolve().parent / "faults"
PROOFS = Path(__file__).resolve().parent / "test_model_proofs.py"

# Each deliberate test bug and the proofs that must fail under it
MUST_FAIL = {
    "model_theta_reversed": {"test_lag_raises_q_as_eq8_says[10]", "test_lag_raises_q_as_eq8_says[30]"},
    "model_theta_doubled": {"test_lag_raises_q_as_eq8_says[30]"},
    "model_alpha_one": {"test_table1_omega0_shift", "test_amplitude_loop_of_fig4",
                        "test_frequency_sweep_dips_omega0_as_fig3"},
}


def copy(tmp_path, fault=None):
    shutil.copytree(ROOT / "yanora", tmp_path / "yanora", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(PROOFS, tmp_path / PROOFS.name)
    if fault:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{fault}.patch")],
                              cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr


def proofs(tmp_path):
    """Run the proofs on the copy in tmp_path; returns pytest's exit status and the names of the failed tests."""
    env = dict(os.environ, PYTHONPATH=str(tmp_path), PYTHONDONTWRITEBYTECODE="1")
    where = subprocess.run([sys.executable, "-c", "import yanora.model; print(yanora.model.__file__)"],
                           cwd=tmp_path, env=env, capture_output=True, text=True)
    assert Path(where.stdout.strip()).is_relative_to(tmp_path), where.stdout + where.stderr
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", PROOFS.name],
                          cwd=tmp_path, env=env, capture_output=True, text=True)
    failed = set(re.findall(r"^FAILED \S+::(\S+)", done.stdout, re.M))
    return done.returncode, failed, done.stdout


def test_proofs_pass_on_an_unpatched_copy(tmp_path):
    copy(tmp_path)
    status, failed, log = proofs(tmp_path)
    assert status == 0 and not failed, log


@pytest.mark.parametrize("fault", sorted(MUST_FAIL))
def test_fault_fails_its_proofs(tmp_path, fault):
    patch = (FAULTS / f"{fault}.patch").read_text()
    assert patch.startswith("This is a deliberate test bug")
    copy(tmp_path, fault)
    status, failed, log = proofs(tmp_path)
    assert status == 1, log
    assert MUST_FAIL[fault] <= failed, log
