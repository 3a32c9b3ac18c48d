"""Planted faults: a patch applied to a copy of the sources, and the check that owns the
fault run in that copy, which must fail there for the fault's own reason.

A fault is a patch file whose first line starts with "Deliberate test bug" (the patches we
wrote are in tests/cases/faults/, those taken from the tracker's case folders in tests/fixtures/faults/).
The product carries no switch for any of them: the copy is every file git tracks or would
track (as it is in the working tree), made a git checkout of its own (spec.fingerprint reads
`git ls-files`), and the patch goes in with `git apply` (so `git diff` in the copy shows it). A patch that does not apply, a
missing patch or one without the header stops the test: a fault that cannot be planted is
never counted as caught.

The owning check runs in the copy with the same Python (PYTHONPATH the copy, its own build/):
- Steps(cell, [...]): `python -m apscan <step> <cell> [corners]`, each in turn; every step
  before the last must pass, the last must fail and say `expect`;
- Pytest([...]): pytest on those test ids in the copy; each must be reported FAILED;
- Command([...]): any command of the product, which must exit non-zero and say `expect`.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "faults"
FIXTURES = REPO / "tests" / "fixtures" / "faults"
HEADER = "Deliberate test bug"
# the child runs alone: none of the parent's pytest-xdist or results settings
DROP_ENV = ("PYTEST_XDIST_WORKER", "PYTEST_XDIST_WORKER_COUNT", "PYTEST_CURRENT_TEST", "APSCAN_RESULTS",
            "PYTEST_ADDOPTS")


class PlantError(RuntimeError):
    """The fault could not be planted (so nothing can be said of the check)."""


@dataclass(frozen=True)
class Steps:
    cell: str
    steps: tuple[str, ...]
    expect: str  # a regular expression the failing step must print
    corners: tuple[str, ...] = ()  # for a last `sim` step: its corners (default: the CI corners)


@dataclass(frozen=True)
class Pytest:
    tests: tuple[str, ...]  # test ids in the copy, each must fail


@dataclass(frozen=True)
class Command:
    argv: tuple[str, ...]  # run with the copy's Python: ("-m", "apscan.flow.views", "--check")
    expect: str


@dataclass(frozen=True)
class Fault:
    id: str
    patch: Path
    check: Steps | Pytest | Command
    what: str = ""
    files: tuple[str, ...] = field(default=())  # files the patch must touch (read from its diff)


def header(patch: Path) -> str:
    """The patch's first line, which must say it is a deliberate test bug."""
    if not patch.is_file():
        raise PlantError(f"no patch {patch}")
    first = patch.read_text().splitlines()[:1]
    if not first or not first[0].startswith(HEADER):
        raise PlantError(f"{patch.name}: its first line must start with '{HEADER}', it reads {first!r}")
    return first[0]


def touched(patch: Path) -> list[str]:
    return re.findall(r"^diff --git a/(\S+) b/", patch.read_text(), re.M)


def _git(args: list[str], cwd: Path) -> subprocess.CompletedProcess:
    env = {**os.environ, "GIT_CONFIG_NOSYSTEM": "1", "GIT_CONFIG_GLOBAL": os.devnull}
    return subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True, env=env,
                          stdin=subprocess.DEVNULL)


def source_copy(dst: Path) -> Path:
    """Every file git tracks or would track in this checkout (as spec.fingerprint counts them:
    ignored files, build/ among them, left out), as it is in the working tree, copied to dst,
    which becomes a git checkout with those files in its index."""
    listed = _git(["ls-files", "-z", "--cached", "--others", "--exclude-standard"], REPO)
    if listed.returncode != 0:
        raise PlantError(f"git ls-files failed in {REPO}: {listed.stderr.strip()}")
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    for rel in sorted(set(listed.stdout.split("\0")) - {""}):
        src = REPO / rel
        if src.is_file():  # a file deleted in the working tree stays deleted
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / rel)
    for args in (["init", "-q"], ["add", "-A"]):
        proc = _git(args, dst)
        if proc.returncode != 0:
            raise PlantError(f"git {args[0]} in {dst}: {proc.stderr.strip()}")
    return dst


def plant(fault: Fault, dst: Path) -> Path:
    """A copy of the sources at dst with the fault's patch applied."""
    header(fault.patch)
    files = touched(fault.patch)
    if not files:
        raise PlantError(f"{fault.patch.name}: no 'diff --git' section")
    source_copy(dst)
    proc = _git(["apply", str(fault.patch.resolve())], dst)
    if proc.returncode != 0:
        raise PlantError(f"{fault.patch.name} does not apply to this checkout: {proc.stderr.strip()}")
    changed = _git(["diff", "--name-only"], dst).stdout.split()  # the working tree against the index
    if sorted(changed) != sorted(set(files)):
        raise PlantError(f"{fault.patch.name}: the copy differs in {changed}, the patch names {files}")
    return dst


def _env(copy: Path) -> dict[str, str]:
    env = {k: v for k, v in os.environ.items() if k not in DROP_ENV}
    return env | {"PYTHONPATH": str(copy), "PYTHONHASHSEED": "0", "PDK": "ihp-sg13g2"}


def run(copy: Path, argv: list[str]) -> subprocess.CompletedProcess:
    """The copy's Python on argv, in the copy (its own build/ and caches)."""
    return subprocess.run([sys.executable, *argv], cwd=copy, env=_env(copy), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def _text(proc: subprocess.CompletedProcess) -> str:
    return proc.stdout + proc.stderr


def check(fault: Fault, copy: Path) -> tuple[bool, str]:
    """Run the fault's owning check in the planted copy: (caught, what it printed). Caught
    means it failed where and as it must; anything else (a step before the last failing,
    the wrong message, a test that passed or did not run) is not."""
    c = fault.check
    if isinstance(c, Steps):
        log = []
        for k, step in enumerate(c.steps):
            argv = ["-m", "apscan", step, c.cell, *(c.corners if step == "sim" else ())]
            proc = run(copy, argv)
            log.append(f"$ python {' '.join(argv)} (exit {proc.returncode})\n{_text(proc)}")
            last = k == len(c.steps) - 1
            if not last and proc.returncode != 0:
                return False, "\n".join(log) + f"\nstep {step} failed before the owning step {c.steps[-1]}"
            if last:
                caught = proc.returncode != 0 and re.search(c.expect, _text(proc)) is not None
                return caught, "\n".join(log)
    if isinstance(c, Pytest):
        proc = run(copy, ["-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:randomly", *c.tests])
        out = _text(proc)
        failed = set(re.findall(r"^FAILED (\S+)", out, re.M))
        missed = [t for t in c.tests if t not in failed]
        return proc.returncode == 1 and not missed, out + (f"\nnot reported FAILED: {missed}" if missed else "")
    if isinstance(c, Command):
        proc = run(copy, list(c.argv))
        out = _text(proc)
        return proc.returncode != 0 and re.search(c.expect, out) is not None, out
    raise PlantError(f"{fault.id}: unknown check {c!r}")
