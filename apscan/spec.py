"""The specification (spec/targets.yaml, described in docs/spec.md) against this build's
results: `make unmet` prints every row not met, `make release` refuses while one is.

A row is met only when every test it names passed in this build and every figure it
limits was measured in this build and keeps its limit. The results come from the test
runs themselves: each pytest session writes build/results/<session>.json
(tests/conftest.py) with the outcome of every test and the figures the tests measured,
stamped with the fingerprint of the sources it ran on; results of other sources are
ignored. Nothing in the list is typed by hand: a row the spec marks `status: met` is
judged like any other, and reported as stale when its results miss.

    python -m apscan.spec unmet [--spec FILE] [--results DIR]
    python -m apscan.spec release [--dry-run]
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import kit, tools

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "spec" / "targets.yaml"
RESULTS = REPO / "build" / "results"
KINDS = ("cell", "view", "check", "fault", "goal")
ROW_KEYS = {"id", "kind", "what", "issue", "cell", "tests", "limits", "status"}
LIMIT_KEYS = {"figure", "max", "min"}

# the flow's tests every cell walks through, by exact node id ({cell}, {corner}: kit.CI_CORNERS)
CELL_TESTS = (
    "tests/test_cells.py::test_drc_clean[{cell}]",
    "tests/test_cells.py::test_schematic_devices_are_the_drawn_ones[{cell}]",
    "tests/test_cells.py::test_abutment_clean[{cell}]",
    "tests/test_views.py::test_lef_pins_and_obs_are_the_gds[{cell}]",
    "tests/test_models.py::test_datasheet_page_and_picture[{cell}]",
)
DEVICE_TESTS = (  # and those of a cell with transistors
    "tests/test_cells.py::test_lvs_matches_xschem[{cell}]",
    "tests/test_cells.py::test_function_after_extraction[{cell}-{corner}]",
    "tests/test_liberty.py::test_spot_check_three_points_per_cell[{cell}]",
)
CHECK_TESTS = ("tests/test_cells.py::test_scan_codes_and_algorithm1[{cell}-{check}-{corner}]",)


class SpecError(ValueError):
    """The specification file is malformed."""


@dataclass(frozen=True)
class Limit:
    """figure <= bound (max) or >= bound (min); bound a number or another figure times a factor."""
    figure: str
    op: str  # "max" or "min"
    value: float | None = None
    ref: str | None = None
    times: float = 1.0

    def text(self) -> str:
        sym = "<=" if self.op == "max" else ">="
        if self.ref is None:
            return f"{sym} {self.value:g}"
        return f"{sym} {self.ref}" + ("" if self.times == 1.0 else f" x {self.times:g}")


@dataclass(frozen=True)
class Row:
    id: str
    kind: str
    what: str
    tests: tuple[str, ...] = ()
    limits: tuple[Limit, ...] = ()
    issue: int | None = None
    cell: str | None = None
    status: str | None = None


# --- the specification ------------------------------------------------------------------
def _limit(row_id: str, d) -> Limit:
    if not isinstance(d, dict) or set(d) - LIMIT_KEYS or "figure" not in d or len({"max", "min"} & set(d)) != 1:
        raise SpecError(f"{row_id}: a limit is {{figure: KEY, max|min: NUMBER or {{figure: KEY, times: F}}}}: {d}")
    op = "max" if "max" in d else "min"
    bound = d[op]
    if isinstance(bound, (int, float)) and not isinstance(bound, bool):
        return Limit(str(d["figure"]), op, value=float(bound))
    if isinstance(bound, dict) and "figure" in bound and not set(bound) - {"figure", "times"}:
        return Limit(str(d["figure"]), op, ref=str(bound["figure"]), times=float(bound.get("times", 1.0)))
    raise SpecError(f"{row_id}: bound of {d['figure']} must be a number or {{figure: KEY, times: F}}: {bound}")


def cell_tests(name: str) -> list[str]:
    """The exact tests a cell must pass: every cell's, a device cell's, its named checks'.
    A cell not built yet is taken as a device cell with no named checks."""
    from .cells import CELLS
    c = CELLS.get(name)
    tests = list(CELL_TESTS)
    if c is None or c.function is not None:
        tests += DEVICE_TESTS
    out = []
    for t in tests:
        out += [t.format(cell=name, corner=k) for k in kit.CI_CORNERS] if "{corner}" in t else [t.format(cell=name)]
    for check in (c.checks if c else ()):
        out += [t.format(cell=name, check=check, corner=k) for t in CHECK_TESTS for k in kit.CI_CORNERS]
    return list(dict.fromkeys(out))


def read_yaml(path: Path, what: str, error: type[Exception]):
    """A YAML file, or `error` with one line: missing, or not YAML (its first line of complaint)."""
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"no {what} at {path}") from None
    except yaml.YAMLError as err:
        raise error(f"{path}: not YAML: {str(err).splitlines()[0]}") from None


def load(path: Path = SPEC) -> list[Row]:
    data = read_yaml(path, "specification", SpecError)
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list):
        raise SpecError(f"{path}: expected a mapping with a list `rows`")
    rows, seen = [], set()
    for d in data["rows"]:
        if not isinstance(d, dict) or not {"id", "kind", "what"} <= set(d):
            raise SpecError(f"{path}: every row needs id, kind and what: {d}")
        rid = str(d["id"])
        if set(d) - ROW_KEYS:
            raise SpecError(f"{rid}: unknown key(s) {', '.join(sorted(set(d) - ROW_KEYS))}")
        if rid in seen:
            raise SpecError(f"{rid}: the id is used twice")
        seen.add(rid)
        if d["kind"] not in KINDS:
            raise SpecError(f"{rid}: kind {d['kind']!r} is none of {', '.join(KINDS)}")
        tests = [str(t) for t in d.get("tests") or []]
        if d.get("cell"):
            tests = cell_tests(str(d["cell"])) + tests
        limits = tuple(_limit(rid, x) for x in d.get("limits") or [])
        if not tests:
            raise SpecError(f"{rid}: no test decides it (give tests or cell)")
        if d.get("status") not in (None, "met", "unmet"):
            raise SpecError(f"{rid}: status is met or unmet, not {d['status']!r}")
        rows.append(Row(rid, d["kind"], " ".join(str(d["what"]).split()), tuple(dict.fromkeys(tests)), limits,
                        d.get("issue"), d.get("cell"), d.get("status")))
    return rows


# --- results of this build ---------------------------------------------------------------------
def fingerprint(root: Path = REPO) -> str:
    """Hash of the sources: every file git tracks or would track (ignored files, build/
    among them, left out), by path and content."""
    proc = tools.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                     kit_env=False)
    if proc.returncode != 0:
        raise SpecError(f"{root} is not a git checkout: {proc.stderr.strip()}")
    h = hashlib.sha256()
    for rel in sorted(set(proc.stdout.split("\0")) - {""}):
        p = root / rel
        if p.is_file():
            h.update(rel.encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()[:16]


@dataclass
class Results:
    outcomes: dict[str, str] = field(default_factory=dict)  # node id -> passed / failed / skipped
    figures: dict[str, dict] = field(default_factory=dict)  # key -> {value, unit, test}
    sessions: list[str] = field(default_factory=list)  # "test.json: 210 passed, 0 failed"


def write_results(path: Path, fp: str, outcomes: dict[str, str], figures: dict[str, dict]) -> Path:
    counts = {k: sum(1 for v in outcomes.values() if v == k) for k in ("passed", "failed", "skipped")}
    data = {"fingerprint": fp, "counts": counts, "outcomes": outcomes, "figures": figures}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(tmp, path)
    return path


def results(folder: Path = RESULTS, fp: str | None = None) -> Results:
    """The results in folder whose fingerprint is fp (default: these sources). A test that
    failed in one session counts as failed; a figure is taken from a passing test only."""
    fp = fp or fingerprint()
    res = Results()
    for p in sorted(Path(folder).glob("*.json")):
        data = json.loads(p.read_text())
        if data.get("fingerprint") != fp:
            continue
        c = data["counts"]
        res.sessions.append(f"{p.name}: {c['passed']} passed, {c['failed']} failed, {c['skipped']} skipped")
        for node, outcome in data["outcomes"].items():
            if res.outcomes.get(node) != "failed":
                res.outcomes[node] = outcome
        for key, fig in data["figures"].items():
            if data["outcomes"].get(fig["test"]) == "passed":
                res.figures[key] = fig
    return res


# --- judging ------------------------------------------------------------------------------------
def _matches(pattern: str, nodes) -> list[str]:
    """Node ids matching pattern, where * is the only wildcard ([ and ] are literal)."""
    rx = re.compile("^" + ".*".join(re.escape(p) for p in pattern.split("*")) + "$")
    return [n for n in nodes if rx.match(n)]


def _fmt(fig: dict) -> str:
    return f"{fig['value']:.4g}" + (f" {fig['unit']}" if fig.get("unit") else "")


def judge(row: Row, res: Results) -> list[str]:
    """Why the row is not met in this build (empty: met)."""
    why, missing = [], []
    for pattern in row.tests:
        found = _matches(pattern, res.outcomes)
        if not found:
            missing.append(pattern)
        why += [f"{res.outcomes[n]}: {n}" for n in found if res.outcomes[n] != "passed"]
    if missing:
        more = f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""
        why.insert(0, f"{len(missing)} of {len(row.tests)} tests did not run in this build: {missing[0]}{more}")
    for lim in row.limits:
        fig, ref = res.figures.get(lim.figure), res.figures.get(lim.ref) if lim.ref else None
        if fig is None:
            why.append(f"{lim.figure} not measured in this build (target {lim.text()})")
            continue
        if lim.ref and ref is None:
            why.append(f"{lim.ref} not measured in this build ({lim.figure} = {_fmt(fig)})")
            continue
        bound = lim.value if lim.ref is None else ref["value"] * lim.times
        ok = fig["value"] <= bound if lim.op == "max" else fig["value"] >= bound
        if not ok:
            of = f" ({lim.ref} = {_fmt(ref)}" + ("" if lim.times == 1.0 else f", x {lim.times:g}") + ")" if ref else ""
            unit = f" {fig['unit']}" if fig.get("unit") else ""
            why.append(f"{lim.figure} = {_fmt(fig)}, target {'<=' if lim.op == 'max' else '>='} "
                       f"{bound:.4g}{unit}{of}")
    if why and row.status == "met":
        why.insert(0, "STALE: the spec marks this row met, but this build does not")
    return why


def unmet(rows: list[Row], res: Results) -> list[tuple[Row, list[str]]]:
    return [(r, why) for r in rows for why in [judge(r, res)] if why]


def report(rows: list[Row], res: Results, spec_path: Path = SPEC, limit: int = 4) -> str:
    """The unmet list as CI prints it: a heading, then each row with its reasons."""
    bad = unmet(rows, res)
    src = "; ".join(res.sessions) or "none for these sources: run `make test`"
    lines = [f"== Unmet: {len(bad)} of {len(rows)} rows of {_rel(spec_path)} (results of this build: {src})"]
    for row, why in bad:
        issue = f", issue {row.issue}" if row.issue else ""
        lines.append(f"{row.id} [{row.kind}{issue}] {row.what}")
        lines += [f"    {w}" for w in why[:limit]]
        if len(why) > limit:
            lines.append(f"    ... and {len(why) - limit} more")
    if not bad:
        lines.append("every row is met")
    return "\n".join(lines)


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(REPO))
    except ValueError:
        return str(p)


# --- release --------------------------------------------------------------------------------------
def version() -> str:
    m = re.search(r'^version = "([^"]+)"', (REPO / "pyproject.toml").read_text(), re.M)
    if not m:
        raise SpecError("no version in pyproject.toml")
    return m.group(1)


def release(rows: list[Row], res: Results, dry_run: bool = False) -> int:
    """Tag v<version> and archive views/ (build/release/): refused while a row is unmet or
    the checkout has changes."""
    bad = unmet(rows, res)
    if bad:
        print(report(rows, res))
        print(f"release refused: {len(bad)} row(s) of the specification unmet")
        return 1
    status = tools.run(["git", "status", "--porcelain"], cwd=REPO, kit_env=False).stdout
    if status.strip():
        print("release refused: the checkout has uncommitted changes")
        return 1
    tag = f"v{version()}"
    out = REPO / "build" / "release" / f"apscan-{version()}-views.tar.gz"
    if dry_run:
        print(f"would tag {tag} and write {_rel(out)}")
        return 0
    out.parent.mkdir(parents=True, exist_ok=True)
    for cmd in (["git", "tag", "-a", tag, "-m", f"Apscan {version()}"],
                ["git", "archive", "-o", str(out), tag, "views", "docs/datasheets"]):
        proc = tools.run(cmd, cwd=REPO, kit_env=False)
        if proc.returncode != 0:
            raise SpecError(f"{' '.join(cmd[:2])} failed: {proc.stderr.strip()}")
    print(f"released {tag}: {_rel(out)}")
    return 0


# --- the CI's own time ----------------------------------------------------------------------------
CI_NODE = ".ci/run::make test"
CI_FIGURE = "ci/make_test_s_2cores"
CI_CORES = 2


def ci_time(seconds: float, passed: bool, cores: int, folder: Path = RESULTS) -> Path:
    """.ci/run's record of its `make test`: passed or failed, and its wall time as the figure
    the 60-minute budget is judged by, when it ran on the brief's 2 cores (on more cores the
    figure is not measured, and the row stays unmet)."""
    figures = {}
    if cores == CI_CORES:
        figures[CI_FIGURE] = {"key": CI_FIGURE, "value": float(seconds), "unit": "s", "test": CI_NODE}
    return write_results(Path(folder) / "ci.json", fingerprint(), {CI_NODE: "passed" if passed else "failed"}, figures)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.spec", description=__doc__.split("\n")[0])
    ap.add_argument("command", choices=("unmet", "release", "ci-time"))
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--results", type=Path, default=RESULTS)
    ap.add_argument("--dry-run", action="store_true")
    ap.add_argument("--seconds", type=float, help="ci-time: make test's wall time")
    ap.add_argument("--rc", type=int, help="ci-time: make test's exit code")
    ap.add_argument("--cores", type=int, help="ci-time: the cores it ran on (nproc)")
    a = ap.parse_args(argv)
    if a.command == "ci-time":
        if a.seconds is None or a.rc is None or a.cores is None:
            print("error: ci-time needs --seconds, --rc and --cores", file=sys.stderr)
            return 2
        print(f"recorded {_rel(ci_time(a.seconds, a.rc == 0, a.cores, a.results))}")
        return 0
    rows, res = load(a.spec), results(a.results)
    if a.command == "release":
        return release(rows, res, a.dry_run)
    print(report(rows, res, a.spec))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
