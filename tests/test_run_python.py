"""Tests of the command benches' Python launcher."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAUNCHER = ROOT / "benches" / "run-python"


def project_copy(tmp_path, with_venv, installed=True):
    """A project tree holding the launcher, with or without a stand-in environment."""
    (tmp_path / "benches").mkdir(parents=True)
    shutil.copy(LAUNCHER, tmp_path / "benches" / "run-python")
    if with_venv:
        bin_dir = tmp_path / "build" / "venv" / "bin"
        bin_dir.mkdir(parents=True)
        python = bin_dir / "python3"
        python.write_text("#!/bin/sh\necho \"stand-in python: $*\"\n")
        python.chmod(0o755)
        if installed:
            (tmp_path / "build" / "venv" / ".installed").write_text("")
    return tmp_path


def launch(tree, *args, path="/usr/bin:/bin"):
    return subprocess.run(["sh", str(tree / "benches" / "run-python"), *args], cwd=tree,
                          env={"PATH": path}, capture_output=True, text=True)


def test_launcher_runs_the_project_environment(tmp_path):
    print("launcher with an environment in build/venv")
    tree = project_copy(tmp_path, with_venv=True)
    result = launch(tree, "-m", "tusqo.trim", "--jobs", "2")
    assert result.returncode == 0
    assert result.stdout.strip() == "stand-in python: -m tusqo.trim --jobs 2"


def test_launcher_ignores_a_python3_on_the_callers_path(tmp_path):
    print("launcher with another python3 first on PATH")
    tree = project_copy(tmp_path / "project", with_venv=True)
    other = tmp_path / "other"
    other.mkdir()
    decoy = other / "python3"
    decoy.write_text("#!/bin/sh\necho decoy\n")
    decoy.chmod(0o755)
    result = launch(tree, "-c", "pass", path=f"{other}:/usr/bin:/bin")
    assert result.returncode == 0
    assert "stand-in python" in result.stdout
    assert "decoy" not in result.stdout


def test_launcher_without_environment_stops_and_names_make_venv(tmp_path):
    print("launcher with no build/venv must stop and name the command that builds it")
    tree = project_copy(tmp_path, with_venv=False)
    result = launch(tree, "-m", "tusqo.trim")
    assert result.returncode != 0
    assert "build/venv" in result.stderr
    assert "make venv" in result.stderr
    assert result.stdout == ""


def test_launcher_with_an_unfinished_environment_stops(tmp_path):
    print("launcher with a build/venv whose install did not finish must stop")
    tree = project_copy(tmp_path, with_venv=True, installed=False)
    result = launch(tree, "-m", "tusqo.trim")
    assert result.returncode != 0
    assert "make venv" in result.stderr
