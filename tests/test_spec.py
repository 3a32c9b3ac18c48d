"""The one list of what is not met (apscan.spec, `make unmet`): judged from this build's
results, never typed by hand; every limit with its case at and just past it; a stale row
reported; release refused while a row is listed."""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from apscan import spec

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "spec_small.yaml"
REPO = Path(__file__).resolve().parents[1]


@pytest.fixture
def small():
    return spec.load(SMALL), spec.results(CASES / "results_small", fp="case")


def test_unmet_lists_exactly_the_rows_not_met(small):
    rows, res = small
    bad = {r.id for r, _ in spec.unmet(rows, res)}
    assert bad == {r.id for r in rows if r.id.startswith("unmet.")}
    assert {r.id for r in rows} - bad == {r.id for r in rows if r.id.startswith("met.")}


def test_each_reason_names_the_figure_and_the_target(small):
    rows, res = small
    why = {r.id: w for r, w in spec.unmet(rows, res)}
    assert why["unmet.failed"] == ["failed: t.py::test_c"]
    assert why["unmet.skipped"] == ["skipped: t.py::test_skipped"]
    assert why["unmet.not_run"] == ["1 of 1 tests did not run in this build: t_new.py::*"]
    assert why["unmet.max_just_past"] == ["delay/past = 250 ps, target <= 250 ps"]
    assert why["unmet.min_just_past"] == ["margin/past = 0.4999 V, target >= 0.5 V"]
    assert why["unmet.ratio_just_past"] == ["ps/ours_past = 110 ps, target <= 110 ps (ps/kit = 100 ps, x 1.1)"]
    assert why["unmet.not_measured"] == ["area/none not measured in this build (target <= 1)"]
    assert why["unmet.from_failed_test"] == ["delay/from_failed not measured in this build (target <= 250)"]


def test_a_stale_row_marked_met_is_reported(small):
    """The spec says met; this build's measurement misses: the row is listed, marked stale."""
    rows, res = small
    why = dict((r.id, w) for r, w in spec.unmet(rows, res))["unmet.stale"]
    assert why[0].startswith("STALE") and "area/stale = 21.77 um2, target <= 18.14 um2" in why[1]
    text = spec.report(rows, res, SMALL)
    assert "unmet.stale" in text and "STALE" in text


@pytest.mark.parametrize("op,bound,inside,past", [
    ("max", 250.0, 250.0, 250.0 * (1 + 1e-9)),
    ("min", 0.5, 0.5, 0.5 * (1 - 1e-9)),
])
def test_limits_at_and_just_past(op, bound, inside, past):
    row = lambda: spec.Row("r", "goal", "w", ("t::a",), (spec.Limit("f", op, value=bound),))  # noqa: E731
    for value, met in ((inside, True), (past, False)):
        res = spec.Results({"t::a": "passed"}, {"f": {"value": value, "unit": "", "test": "t::a"}})
        assert (spec.judge(row(), res) == []) is met, (op, value)


def test_ratio_limit_at_and_just_past():
    lim = spec.Limit("ours", "max", ref="kit", times=1.1)
    for value, met in ((110.0, True), (110.0 + 1e-6, False), (109.0, True)):
        figs = {"ours": {"value": value, "unit": "ps", "test": "t::a"},
                "kit": {"value": 100.0, "unit": "ps", "test": "t::a"}}
        res = spec.Results({"t::a": "passed"}, figs)
        assert (spec.judge(spec.Row("r", "goal", "w", ("t::a",), (lim,)), res) == []) is met, value


def test_results_of_other_sources_are_ignored(tmp_path):
    data = json.loads((CASES / "results_small" / "session.json").read_text())
    (tmp_path / "old.json").write_text(json.dumps(data | {"fingerprint": "other"}))
    assert spec.results(tmp_path, fp="case").outcomes == {}
    assert spec.results(tmp_path, fp="other").outcomes["t.py::test_a"] == "passed"


def test_a_failure_in_any_session_wins(tmp_path):
    spec.write_results(tmp_path / "a.json", "fp", {"t::x": "passed"}, {})
    spec.write_results(tmp_path / "b.json", "fp", {"t::x": "failed"}, {})
    assert spec.results(tmp_path, fp="fp").outcomes == {"t::x": "failed"}


def test_release_refuses_while_a_row_is_unmet(small, capsys):
    rows, res = small
    assert spec.release(rows, res, dry_run=True) == 1
    out = capsys.readouterr().out
    assert "release refused: 9 row(s)" in out and "unmet.stale" in out


def test_release_cli_refuses_with_the_list():
    """`make release` runs this command: refused, the list printed, exit 1."""
    p = subprocess.run([sys.executable, "-m", "apscan.spec", "release", "--dry-run", "--spec", str(SMALL),
                        "--results", str(CASES / "results_small")], capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 1 and "release refused" in p.stdout and "== Unmet: 13 of 13" in p.stdout


def test_malformed_spec_stops_with_one_line():
    with pytest.raises(spec.SpecError, match=r"bad.row: unknown key\(s\) limts"):
        spec.load(CASES / "spec_bad_key.yaml")
    p = subprocess.run([sys.executable, "-m", "apscan.spec", "unmet", "--spec", str(CASES / "spec_bad_key.yaml")],
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 1 and p.stderr.strip().count("\n") == 0 and "Traceback" not in p.stderr
    for case, msg in (("spec_bad_kind.yaml", "kind 'wish'"), ("spec_bad_notest.yaml", "no test decides it"),
                      ("spec_bad_limit.yaml", "a limit is")):
        with pytest.raises(spec.SpecError, match=msg):
            spec.load(CASES / case)


def test_fingerprint_follows_the_sources_not_the_build(tmp_path):
    def git(*a):
        subprocess.run(["git", *a], cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / ".gitignore").write_text("build/\n")
    (tmp_path / "a.py").write_text("x = 1\n")
    first = spec.fingerprint(tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "out.json").write_text("{}")
    assert spec.fingerprint(tmp_path) == first  # build output is not a source
    (tmp_path / "a.py").write_text("x = 2\n")
    assert spec.fingerprint(tmp_path) != first  # an edited source is


def test_the_project_spec_names_real_tests():
    """Every row of spec/targets.yaml loads; each test pattern of a row not planned in an
    issue and not a cell still to build matches a collected test (a typo would keep a met
    row on the list forever), and every cell of the library has its row."""
    from apscan.cells import CELLS
    rows = spec.load()
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider"],
                       capture_output=True, text=True, cwd=REPO)
    collected = [ln for ln in p.stdout.splitlines() if "::" in ln]
    assert len(collected) > 100, p.stdout[-2000:]
    for row in rows:
        if row.issue is None and (row.kind != "cell" or row.cell in CELLS):
            for pattern in row.tests:
                assert spec._matches(pattern, collected), f"{row.id}: no collected test matches {pattern}"
    assert set(CELLS) <= {r.cell for r in rows if r.kind == "cell"}
    assert {r.cell for r in rows if r.kind == "cell" and r.cell not in CELLS} >= {
        "apscan_smutex_1", "apscan_tcelem_1", "apscan_celem_2"}  # the brief's cells not built yet


def test_unmet_prints_the_heading_and_exits_zero():
    """An unmet row does not fail CI: `make unmet` prints and exits 0."""
    p = subprocess.run([sys.executable, "-m", "apscan.spec", "unmet"], capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 0, p.stderr
    assert re.match(r"== Unmet: \d+ of \d+ rows of spec/targets.yaml", p.stdout)


CI_ROW = {"rows": [{"id": "check.ci_budget", "kind": "check", "issue": 12, "what": "CI within the hour",
                    "tests": [spec.CI_NODE], "limits": [{"figure": spec.CI_FIGURE, "max": 3600}]}]}


@pytest.mark.parametrize("seconds,rc,cores,met", [(3599, 0, 2, True), (3601, 0, 2, False), (3599, 2, 2, False),
                                                  (900, 0, 8, False)])
def test_ci_time_against_the_budget(tmp_path, seconds, rc, cores, met):
    """.ci/run's record of itself: within the hour on 2 cores meets the row; a second past it,
    a failed make test, or a run on more cores (nothing measured on 2) does not."""
    path = tmp_path / "spec.yaml"
    path.write_text(json.dumps(CI_ROW))
    p = subprocess.run([sys.executable, "-m", "apscan.spec", "ci-time", "--seconds", str(seconds), "--rc", str(rc),
                        "--cores", str(cores), "--results", str(tmp_path / "results")],
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 0, p.stderr
    why = spec.judge(spec.load(path)[0], spec.results(tmp_path / "results"))
    assert (why == []) == met, why


def test_ci_time_needs_its_numbers():
    p = subprocess.run([sys.executable, "-m", "apscan.spec", "ci-time", "--seconds", "10"],
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 2 and p.stderr.strip() == "error: ci-time needs --seconds, --rc and --cores", p.stderr
