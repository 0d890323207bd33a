import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAMP = ".venv/installed"


@pytest.fixture
def project(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    os.utime(tmp_path / "pyproject.toml", (1_000_000, 1_000_000))
    return tmp_path


def make(project, *arguments):
    # Under `make check` the outer make passes its flags and command-line variables down, which would change the plan.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-C", str(project), *arguments], capture_output=True, text=True, timeout=60,
                          env=environment)


def stamp(project, seconds):
    path = project / STAMP
    path.parent.mkdir(exist_ok=True)
    path.touch()
    os.utime(path, (seconds, seconds))


def test_missing_environment_is_set_up_before_the_build(project):
    assert make(project, "-q", STAMP).returncode == 1
    plan = make(project, "-n", "primitives").stdout
    assert "python3 -m venv .venv" in plan
    assert ".venv/bin/python -m pip install" in plan
    assert plan.index("pip install") < plan.index("locwell.build")


def test_second_make_installs_nothing(project):
    stamp(project, 2_000_000)
    assert make(project, "-q", STAMP).returncode == 0
    plan = make(project, "-n", "primitives").stdout
    assert "python3 -m venv" not in plan
    assert "pip install" not in plan
    assert ".venv/bin/python -m locwell.build" in plan


def test_environment_older_than_the_requirements_is_set_up_again(project):
    stamp(project, 999_999)
    assert make(project, "-q", STAMP).returncode == 1
    assert "pip install" in make(project, "-n", "primitives").stdout


@pytest.mark.parametrize("target", ["test", "check"])
def test_every_target_that_runs_python_sets_up_first(project, target):
    assert "python3 -m venv .venv" in make(project, "-n", target).stdout
