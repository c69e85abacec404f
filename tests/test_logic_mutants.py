import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")
COPIED = ("rtl", "tb", "model", os.path.join("tests", "cases"))

# deliberate test bugs of the design review, R-33, and the case that must catch each
MUTANTS = {"logic_restart_decode.patch": "restart_locked",
           "logic_lol_clear.patch": "clear_loss_of_lock"}
PLANTED = "logic_search_compare.patch"


def project_copy(folder):
    for name in COPIED:
        shutil.copytree(os.path.join(ROOT, name), os.path.join(folder, name),
                        ignore=shutil.ignore_patterns("__pycache__", "sim_build"))
    os.makedirs(os.path.join(folder, "benches"))
    shutil.copy(os.path.join(ROOT, "benches", "logic.py"), os.path.join(folder, "benches"))


def apply(folder, patch):
    subprocess.run(["git", "apply", os.path.join(FAULTS, patch)], cwd=folder, check=True,
                   capture_output=True, text=True)


def run_bench(folder):
    # cocotb's runner turns a failing case into a pytest failure when it sees pytest's variable
    env = {name: value for name, value in os.environ.items() if name != "PYTEST_CURRENT_TEST"}
    env["SIGNOFF_DIR"] = os.path.join(folder, "run")
    run = subprocess.run([sys.executable, os.path.join(folder, "benches", "logic.py")], cwd=folder,
                         env=env, capture_output=True, text=True)
    return run.returncode, run.stdout, run.stderr


def failures(stdout, stderr):
    lines = re.findall(r"^failures = (\d+)$", stdout, re.M)
    assert len(lines) == 1, f"the bench printed {len(lines)} failures lines\n{stdout}\n{stderr[-2000:]}"
    return int(lines[0])


@pytest.mark.parametrize("patch", sorted(MUTANTS) + [PLANTED])
def test_fault_patch_applies(patch):
    subprocess.run(["git", "apply", "--check", os.path.join(FAULTS, patch)], cwd=ROOT, check=True)


@pytest.mark.parametrize("patch", sorted(MUTANTS) + [PLANTED])
def test_fault_patch_says_it_is_a_test_bug(patch):
    with open(os.path.join(FAULTS, patch)) as f:
        assert f.readline().startswith("This is a deliberate test bug")


def test_mutants_fail_the_bench(tmp_path):
    folders = {}
    for patch in MUTANTS:
        folder = tmp_path / patch.removesuffix(".patch")
        folder.mkdir()
        project_copy(str(folder))
        apply(str(folder), patch)
        folders[patch] = str(folder)
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        results = dict(zip(folders, pool.map(run_bench, folders.values())))
    for patch, (status, stdout, stderr) in results.items():
        assert failures(stdout, stderr) > 0, f"{patch}: the bench passed\n{stdout}\n{stderr}"
        assert f"logic: case {MUTANTS[patch]} failed" in stderr, f"{patch}: {MUTANTS[patch]} passed\n{stderr}"
