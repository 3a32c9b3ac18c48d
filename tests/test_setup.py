"""Set-up that stands alone, and bad input that stops with one line.

- scripts/python312 finds Python 3.12 through PYENV_ROOT with an empty HOME, and without
  one stops with a message naming where it looked;
- an unknown cell, corner or kit, a missing ngspice, PDK_ROOT pointing nowhere: one line,
  no traceback, nothing half-written;
- no verdict rests on a wall-clock timeout: the one guard is apscan.tools.HUNG_S.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from apscan import tools

REPO = Path(__file__).resolve().parents[1]
FIND = REPO / "scripts" / "python312"
STUB = Path(__file__).parent / "cases" / "apscan_celem_1_stub.spice"


def _env(**kw) -> dict[str, str]:
    env = dict(os.environ, PYTHONPATH=str(REPO), PDK="sky130A")  # the shell's PDK must not matter
    env.update(kw)
    return env


def one_line(p: subprocess.CompletedProcess, *words: str) -> str:
    """The run failed with exactly one line on stderr, naming every word, and no traceback."""
    err = p.stderr.strip()
    assert p.returncode != 0, (p.stdout, err)
    assert "Traceback" not in err and len(err.splitlines()) == 1, err
    for w in words:
        assert w in err, (w, err)
    return err


def _pyenv_root() -> str:
    root = os.environ.get("PYENV_ROOT") or subprocess.run(["pyenv", "root"], capture_output=True,
                                                            text=True).stdout.strip()
    assert root and list(Path(root).glob("versions/3.12*/bin/python3.12")), "this machine's pyenv has a 3.12"
    return root


def test_python312_found_with_an_empty_home(tmp_path):
    env = _env(HOME=str(tmp_path), PYENV_ROOT=_pyenv_root())
    env.pop("PY312", None)
    p = subprocess.run([str(FIND)], capture_output=True, text=True, env=env)
    assert p.returncode == 0, p.stderr
    found = p.stdout.strip()
    assert not found.startswith(str(tmp_path))
    v = subprocess.run([found, "-c", "import sys; print(sys.version_info[:2])"], capture_output=True, text=True)
    assert v.stdout.strip() == "(3, 12)"
    assert list(tmp_path.iterdir()) == []  # nothing written into HOME


def test_python312_missing_gives_one_line(tmp_path):
    """A PYENV_ROOT without 3.12 and a PATH without python3.12: the clear message."""
    root, home, path = tmp_path / "pyenv", tmp_path / "home", tmp_path / "bin"
    for d in (root / "versions" / "3.11.7" / "bin", home, path):
        d.mkdir(parents=True)
    for tool in ("ls", "sort"):  # what the script itself runs
        (path / tool).symlink_to(shutil.which(tool))
    env = {"HOME": str(home), "PYENV_ROOT": str(root), "PATH": str(path)}
    p = subprocess.run(["/bin/sh", str(FIND)], capture_output=True, text=True, env=env)
    one_line(p, "no Python 3.12 found", str(root))
    assert p.stdout == ""


def test_unknown_cell_one_line():
    p = subprocess.run([sys.executable, "-m", "apscan", "gds", "apscan_nope"], capture_output=True, text=True,
                       env=_env(), cwd=REPO)
    one_line(p, "apscan_nope", "apscan_celem_1")  # names the bad cell and the known ones


def test_unknown_corner_one_line(tmp_path):
    p = subprocess.run([sys.executable, "-m", "apscan.flow.function", "apscan_celem_1", str(STUB), str(tmp_path),
                        "tt99"], capture_output=True, text=True, env=_env(), cwd=REPO)
    one_line(p, "unknown corner 'tt99'", "ss125")
    assert list(tmp_path.iterdir()) == []


def test_pdk_root_nowhere_one_line(tmp_path):
    p = subprocess.run([sys.executable, "-m", "apscan.flow.function", "apscan_celem_1", str(STUB),
                        str(tmp_path / "sim"), "tt27"], capture_output=True, text=True,
                       env=_env(PDK_ROOT=str(tmp_path / "nowhere")), cwd=REPO)
    one_line(p, "kit not found", str(tmp_path / "nowhere"))
    assert not list(tmp_path.rglob("*.json"))  # no result that looks finished


def test_ngspice_missing_one_line(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    p = subprocess.run([sys.executable, "-m", "apscan.flow.function", "apscan_celem_1", str(STUB),
                        str(tmp_path / "sim"), "tt27"], capture_output=True, text=True,
                       env=_env(PATH=str(empty)), cwd=REPO)
    one_line(p, "tool 'ngspice' not found on PATH")
    assert not list(tmp_path.rglob("*.json"))


def test_unknown_kit_nokit():
    """A kit other than ihp-sg13g2 given to make (make PDK=nokit ...) stops at once."""
    p = subprocess.run(["make", "-s", "-n", "PDK=nokit", "venv"], capture_output=True, text=True, cwd=REPO)
    one_line(p, "unknown kit 'nokit'", "ihp-sg13g2")
    ok = subprocess.run(["make", "-s", "-n", "PDK=ihp-sg13g2", "venv"], capture_output=True, text=True, cwd=REPO)
    assert ok.returncode == 0, ok.stderr  # the kit's own name passes


def test_make_cell_unknown_cell_one_line():
    p = subprocess.run(["make", "-s", "cell", "CELL=apscan_nope"], capture_output=True, text=True, cwd=REPO,
                       env={k: v for k, v in os.environ.items() if not k.startswith("MAKE")})
    err = p.stdout + p.stderr
    assert p.returncode != 0 and "error: unknown cell 'apscan_nope'; cells: apscan_tap" in err, err


def test_tools_missing_and_hung_are_named(tmp_path, monkeypatch):
    with pytest.raises(tools.ToolError, match="tool 'no-such-tool' not found on PATH"):
        tools.run(["no-such-tool"])
    monkeypatch.setattr(tools, "HUNG_S", 0.2)  # the guard itself, shortened: it reports, never passes
    with pytest.raises(tools.ToolError, match=r"hung: `sleep 5`"):
        tools.run(["sleep", "5"], kit_env=False)


def test_no_verdict_rests_on_a_wall_clock_timeout():
    """Runs are bounded by their own counts; the only timeout is the hung guard in tools.py."""
    found = [f"{p.relative_to(REPO)}:{n}" for base in ("apscan", "tests") for p in (REPO / base).rglob("*.py")
             if p.name != "tools.py" and p.name != Path(__file__).name
             for n, line in enumerate(p.read_text().splitlines(), 1) if re.search(r"\btimeout\s*=", line)]
    assert found == [], found


CORES = REPO / "scripts" / "cores"


@pytest.mark.parametrize("files,want", [
    ({"cpu.max": "max 100000"}, "nproc"),
    ({"cpu.max": "200000 100000"}, 2),
    ({"cpu.max": "200001 100000"}, 3),  # just past two cores: a third worker
    ({"cpu.max": "50000 100000"}, 1),
    ({"cpu/cpu.cfs_quota_us": "-1", "cpu/cpu.cfs_period_us": "100000"}, "nproc"),
    ({"cpu/cpu.cfs_quota_us": "200000", "cpu/cpu.cfs_period_us": "100000"}, 2),
    ({}, "nproc"),
])
def test_cores_capped_by_the_cgroup_quota(tmp_path, files, want):
    """make's workers (scripts/cores): nproc, or fewer where a CPU quota allows fewer."""
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text + "\n")
    nproc = int(subprocess.run(["nproc"], capture_output=True, text=True).stdout)
    p = subprocess.run([str(CORES)], capture_output=True, text=True, env={**os.environ, "APSCAN_CGROUP": str(tmp_path)})
    assert p.returncode == 0 and int(p.stdout) == min(nproc, nproc if want == "nproc" else want), p.stdout


def test_a_tool_reading_its_input_ends():
    """Tools get no terminal input: one that reads it sees its end, never waits on CI's."""
    p = tools.run(["cat"], kit_env=False)
    assert p.returncode == 0 and p.stdout == ""
