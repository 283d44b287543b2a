# ============================================================================
# test_make.py                      Python environment made by make
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mastro import environment

REPO = Path(__file__).resolve().parents[1]

PYPROJECT = """\
[project]
name         = "probe"
dependencies = {dependencies}

[project.optional-dependencies]
test = {test}
"""

# the venv that a fake base python makes: its python runs nothing
BROKEN_PYTHON = """\
#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then
    mkdir -p "$3/bin"
    printf '#!/bin/sh\\nexit 1\\n' > "$3/bin/python"
    chmod +x "$3/bin/python"
    exit 0
fi
exit 1
"""


def _pyproject(tmp_path, dependencies, test=()):
    path = tmp_path / "pyproject.toml"
    path.write_text(PYPROJECT.format(dependencies=list(dependencies), test=list(test)))
    return path


def _project(tmp_path):
    tmp_path.mkdir()
    shutil.copy(REPO / "Makefile", tmp_path)
    shutil.copy(REPO / "pyproject.toml", tmp_path)
    (tmp_path / "mastro").mkdir()
    (tmp_path / "schematic").mkdir()
    shutil.copy(REPO / "mastro" / "environment.py", tmp_path / "mastro")
    return tmp_path


def _make(project, *arguments):
    env = {name: value for name, value in os.environ.items()
           if name not in ("VENV", "MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=project,
                          env=env, capture_output=True, text=True, timeout=120)


def _script(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.chmod(0o755)
    return path


# ----------------------------------------------------------------------------
# requirements of pyproject.toml
# ----------------------------------------------------------------------------

def test_project_lists_the_packages_it_imports():
    names = environment.requirements(REPO / "pyproject.toml")
    assert sorted(names) == ["jinja2", "klayout", "numpy", "pytest", "scipy"]


def test_names_are_read_past_versions_and_extras(tmp_path):
    path = _pyproject(tmp_path, ["klayout>=0.30", "numpy [extra] ==2.0"], ["pytest ; python_version>'3'"])
    assert environment.requirements(path) == ["klayout", "numpy", "pytest"]


def test_this_environment_holds_every_package():
    assert environment.main([str(REPO / "pyproject.toml")]) == 0


def test_a_missing_package_is_named(tmp_path, capsys):
    path = _pyproject(tmp_path, ["numpy", "nokit-package"])
    assert environment.main([str(path)]) == 1
    assert "nokit-package" in capsys.readouterr().err


def test_a_missing_pyproject_fails(tmp_path, capsys):
    assert environment.main([str(tmp_path / "pyproject.toml")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_a_garbled_pyproject_fails(tmp_path, capsys):
    (tmp_path / "pyproject.toml").write_text("[project\nname = ")
    assert environment.main([str(tmp_path / "pyproject.toml")]) == 2
    assert "can be read" in capsys.readouterr().err


def test_a_garbled_requirement_fails(tmp_path):
    path = _pyproject(tmp_path, [">=1.0"])
    with pytest.raises(environment.RequirementError, match="can't be read"):
        environment.requirements(path)


def test_an_empty_list_fails(tmp_path):
    with pytest.raises(environment.RequirementError, match="no package"):
        environment.requirements(_pyproject(tmp_path, []))


# ----------------------------------------------------------------------------
# make and a broken environment
# ----------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    return _project(tmp_path / "project")


def _left_behind(project):
    return sorted(path.name for path in project.iterdir()
                  if path.name not in ("Makefile", "pyproject.toml", "mastro", "schematic"))


def test_a_base_python_that_fails_stops_make(project):
    result = _make(project, "PYTHON3=false")
    assert result.returncode != 0
    assert "could not be installed with false" in result.stderr
    assert _left_behind(project) == []


def test_a_package_that_fails_to_install_stops_make(project, tmp_path):
    fake = _script(tmp_path / "fake" / "python3.11", BROKEN_PYTHON)
    result = _make(project, f"PYTHON3={fake}")
    assert result.returncode != 0
    assert "installing the Python environment" in result.stdout
    assert "could not be installed" in result.stderr
    assert _left_behind(project) == []


def test_a_venv_whose_python_is_gone_is_made_again(project):
    (project / ".venv" / "bin").mkdir(parents=True)
    (project / ".venv" / "ready").touch()
    result = _make(project, "PYTHON3=false")
    assert "installing the Python environment" in result.stdout
    assert result.returncode != 0
    assert _left_behind(project) == []


def _working_venv(project):
    python = _script(project / ".venv" / "bin" / "python",
                     f'#!/bin/sh\nexec "{sys.executable}" "$@"\n')
    (project / ".venv" / "ready").touch()
    now = python.stat().st_mtime
    for path, age in ((project / "pyproject.toml", 120), (project / ".venv" / "ready", 60)):
        os.utime(path, (now - age, now - age))


def test_a_working_venv_is_kept(project):
    _working_venv(project)
    result = _make(project, "-n", "test")
    assert result.returncode == 0, result.stderr
    assert "installing" not in result.stdout
    assert "-m pytest" in result.stdout


def test_a_newer_pyproject_makes_the_venv_again(project):
    _working_venv(project)
    (project / "pyproject.toml").touch()
    result = _make(project, "-n", "test")
    assert "installing the Python environment" in result.stdout


def test_a_venv_missing_a_package_is_made_again(project):
    _working_venv(project)
    text = (project / "pyproject.toml").read_text().replace(
        'test = ["pytest"]', 'test = ["pytest", "nokit-package"]')
    (project / "pyproject.toml").write_text(text)
    past = (project / ".venv" / "ready").stat().st_mtime - 60
    os.utime(project / "pyproject.toml", (past, past))
    assert _make(project, "-q", str(project / ".venv" / "ready")).returncode == 1
    result = _make(project, "-n", "test")
    assert "installing the Python environment" in result.stdout


def test_recipes_find_the_venv_first_on_path(project):
    _working_venv(project)
    result = _make(project, "-p", "-n", "test")
    path = next(line for line in result.stdout.splitlines() if line.startswith("PATH :="))
    assert path.split(":= ")[1].split(":")[0] == str(project / ".venv" / "bin")


def test_a_copy_called_from_make_uses_the_callers_venv(project, tmp_path):
    caller = tmp_path / "caller"
    caller.mkdir()
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env["VENV"] = str(caller / "absent")
    result = subprocess.run(["make", "--no-print-directory", "test"], cwd=project, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no usable Python environment in " + str(caller / "absent") in result.stderr
    assert "installing" not in result.stdout
    assert not (caller / "absent").exists()
