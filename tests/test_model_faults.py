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
STUDY_PROOFS = Path(__file__).resolve().parent / "test_proofs.py"

# Each deliberate test bug and the proofs that must fail under it
MUST_FAIL = {
    "model_theta_reversed": {"test_lag_raises_q_as_eq8_says[10]", "test_lag_raises_q_as_eq8_says[30]"},
    "model_theta_doubled": {"test_lag_raises_q_as_eq8_says[30]"},
    "model_alpha_one": {"test_table1_omega0_shift", "test_amplitude_loop_of_fig4",
                        "test_frequency_sweep_dips_omega0_as_fig3"},
}

# Each deliberate test bug and the proofs against the transistor-level studies that must fail under it. Only
# these are run on a copy, to keep the fault runs short.
COPY_LAG = {f"test_tau_q_proof[q30-{corner}-0.5]" for corner in ("tt", "slow", "fast")}
STUDY_MUST_FAIL = {
    "model_theta_reversed": COPY_LAG,
    "model_theta_doubled": COPY_LAG,
    "model_alpha_one": {"test_reference_shift_is_the_cubic_share_of_the_describing_shift"},
    "model_describing_one": {f"test_shift_describing[{case}]" for case in
                             ("tt-nominal-100.0-up", "tt-nominal-150.0-up", "fast-trimmed-100.0-up",
                              "fast-trimmed-150.0-up")},
}


def copy(tmp_path, fault=None):
    shutil.copytree(ROOT / "yanora", tmp_path / "yanora", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(PROOFS, tmp_path / PROOFS.name)
    shutil.copy(STUDY_PROOFS, tmp_path / STUDY_PROOFS.name)
    for folder in ("design", "doc/data", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if fault:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{fault}.patch")],
                              cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr


def proofs(tmp_path, tests=(PROOFS.name,)):
    """Run the proofs on the copy in tmp_path; returns pytest's exit status and the names of the failed tests."""
    env = dict(os.environ, PYTHONPATH=str(tmp_path), PYTHONDONTWRITEBYTECODE="1")
    where = subprocess.run([sys.executable, "-c", "import yanora.model; print(yanora.model.__file__)"],
                           cwd=tmp_path, env=env, capture_output=True, text=True)
    assert Path(where.stdout.strip()).is_relative_to(tmp_path), where.stdout + where.stderr
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", *tests],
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


def study_tests(names):
    return sorted(f"{STUDY_PROOFS.name}::{name}" for name in names)


def test_study_proofs_pass_on_an_unpatched_copy(tmp_path):
    copy(tmp_path)
    status, failed, log = proofs(tmp_path, study_tests(set().union(*STUDY_MUST_FAIL.values())))
    assert status == 0 and not failed, log


@pytest.mark.parametrize("fault", sorted(STUDY_MUST_FAIL))
def test_fault_fails_its_study_proofs(tmp_path, fault):
    patch = (FAULTS / f"{fault}.patch").read_text()
    assert patch.startswith("This is a deliberate test bug")
    copy(tmp_path, fault)
    status, failed, log = proofs(tmp_path, study_tests(STUDY_MUST_FAIL[fault]))
    assert status == 1, log
    assert STUDY_MUST_FAIL[fault] <= failed, log
