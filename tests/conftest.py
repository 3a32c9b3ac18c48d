"""Shared fixtures: every cell built once per session into build/test/<worker>/cells.

Under pytest-xdist (`make test` runs two workers, one per CI core) each worker
has its own run folder, build/test/<worker>/ (cells, the kit cells' extractions,
the latch benches, the glitch sweep, the schematic checks), and the tests of one cell go to one
worker (xdist_group by the cell parameter), so a cell is extracted once.

The session's results (every test's outcome, the figures tests record with the
`figure` fixture) go to build/results/<APSCAN_RESULTS or "pytest">.json, stamped
with the sources' fingerprint: `make unmet` (apscan.spec) judges the specification
by them.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from apscan import spec
from apscan.cells import CELLS
from apscan.flow import cell as flow
from apscan.flow import glitch, kitref, latchrep

WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
REPO = Path(__file__).resolve().parents[1]
WORK = REPO / "build" / "test" / WORKER  # this worker's run folder
TEST_BUILD = WORK / "cells"
CELL_PARAMS = ("name", "cell", "fault")  # a planted fault (test_planted.py) is a group of its own

# outputs of the report modules go to this worker's folder, not the shared build/
kitref.OUT = WORK / "kit"
latchrep.OUT = WORK / "latchrep"
glitch.OUT = WORK / "glitch"


# --- results of the session, for apscan.spec ------------------------------------------------
_outcomes: dict[str, str] = {}
_figures: dict[str, dict] = {}
_RANK = {"passed": 0, "skipped": 1, "failed": 2}


def pytest_sessionstart(session):
    session.config.apscan_fingerprint = spec.fingerprint()


def pytest_runtest_logreport(report):
    """Outcome per test (the worst of its phases; passed only if its call passed) and the
    figures it recorded. Under xdist the controller sees every worker's reports."""
    if report.when == "call" or report.outcome != "passed":
        prev = _outcomes.get(report.nodeid)
        if prev is None or _RANK[report.outcome] >= _RANK[prev]:
            _outcomes[report.nodeid] = report.outcome
    for name, value in report.user_properties:
        if name == "figure":
            _figures[value["key"]] = {**value, "test": report.nodeid}


def pytest_sessionfinish(session):
    if hasattr(session.config, "workerinput") or not _outcomes:
        return  # a worker, or nothing ran: the controller writes the session's results
    name = os.environ.get("APSCAN_RESULTS", "pytest")
    spec.write_results(spec.RESULTS / f"{name}.json", session.config.apscan_fingerprint, _outcomes, _figures)


@pytest.fixture
def figure(request):
    """Record a measured figure for the specification: figure(key, value, unit)."""
    def record(key: str, value: float, unit: str = "") -> None:
        request.node.user_properties.append(("figure", {"key": key, "value": float(value), "unit": unit}))
    return record


@pytest.fixture(scope="session")
def work() -> Path:
    """This worker's run folder."""
    WORK.mkdir(parents=True, exist_ok=True)
    return WORK


# modules of the longest single groups (minutes each on one worker: the block's flow, the kit
# abutment batches, the via-stack sheet, the planted copies that search a placement again): collected first, so that the workers start on
# them and the many short groups fill in around them, not the other way round
LONG_FIRST = ("test_block", "test_abutment", "test_via_stack", "test_planted")


def pytest_collection_modifyitems(items):
    """Group every test by the cell it checks (its `name` or `cell` parameter); the long
    groups' modules first (xdist hands the groups out in this order)."""
    for item in items:
        params = getattr(getattr(item, "callspec", None), "params", {})
        group = next((params[p] for p in CELL_PARAMS if p in params), None)
        if group is None:
            group = item.module.__name__
        item.add_marker(pytest.mark.xdist_group(str(group)))
    rank = {m: k for k, m in enumerate(LONG_FIRST)}
    items.sort(key=lambda it: rank.get(it.module.__name__, len(LONG_FIRST)))


@pytest.fixture(scope="session")
def build() -> Path:
    """Fresh build folder with every cell's GDS and CDL (the inputs of all checks)."""
    if TEST_BUILD.exists():
        shutil.rmtree(TEST_BUILD)
    for name in CELLS:
        flow.run_step("gds", name, TEST_BUILD)
        flow.run_step("cdl", name, TEST_BUILD)
    return TEST_BUILD


_done: dict[tuple[str, str], str] = {}


@pytest.fixture(scope="session")
def step(build):
    """Run a flow step of a cell once per session (a failing step raises each time)."""
    def run(name: str, what: str) -> str:
        if (name, what) not in _done:
            _done[(name, what)] = flow.run_step(what, name, build)
        return _done[(name, what)]
    return run


@pytest.fixture(scope="session")
def extracted(build, step):
    """Extracted netlist of a cell (LVS first: an unmatched layout is never simulated)."""
    def get(name: str) -> Path:
        step(name, "lvs")
        step(name, "pex")
        return flow.paths(name, build)["pex"]
    return get
