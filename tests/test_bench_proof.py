"""The bench, run on kit cells, must agree with the kit's own Liberty."""
import pytest

from apscan import kit, tools
from apscan.flow import bench, function, kitref, liberty

# Fixed before any comparison was run.  Same models, corner, slew and load as the
# Liberty, so what is left is the parasitic extraction (kpex 2.5D vs the kit's
# characterisation extraction), the input waveform shape (our linear ramp vs the
# characteriser's) and table interpolation (none here: we sit on index points).
# Each of these is a few percent; 15 % on delay and on 20-80 % transition leaves
# room for them and still catches a wrong threshold, slew convention (10-90 vs
# 20-80), unit or corner, each of which moves a number by 25 % or more.
TOL_PCT = 15.0

LIB = kit.stdcell("lib", kitref.LIB)


def test_liberty_exact_point():
    inv = liberty.cell(LIB, "sg13g2_inv_1")
    t = inv.table("cell_rise", "Y", "A")
    # at an index point the interpolation returns the stored value itself
    assert t.at(t.index_1[1], t.index_2[3]) == pytest.approx(t.values[1][3], rel=1e-12)
    # and halfway between two points, the mean of the four corners
    mid = t.at((t.index_1[1] + t.index_1[2]) / 2, (t.index_2[3] + t.index_2[4]) / 2)
    corners = t.values[1][3] + t.values[2][3] + t.values[1][4] + t.values[2][4]
    assert mid == pytest.approx(corners / 4, rel=1e-12)
    assert inv.area > 0 and inv.capacitance("A") > 0 and inv.leakage > 0
    with pytest.raises(liberty.LibertyError):  # S->X has three timing groups: ambiguous
        liberty.cell(LIB, "sg13g2_mux2_1").table("cell_rise", "X", "S")


@pytest.fixture(scope="module")
def rows():
    return kitref.compare(views=("extracted",))


@pytest.fixture(scope="module")
def flipped():
    return kitref.compare(cells=("sg13g2_mux2_1",), views=("extracted",), spec=kitref.MUX_SIDE_FLIPPED)


def within(r) -> bool:
    return (r.delay_pct is not None and r.trans_pct is not None
            and abs(r.delay_pct) <= TOL_PCT and abs(r.trans_pct) <= TOL_PCT)


@pytest.mark.parametrize("cell", list(kitref.CELLS))
def test_extracted_agrees_with_liberty(rows, flipped, cell):
    """An arc whose Liberty group has no `when` (mux2_1 A0, A1) holds for any level of
    the other data input, and the Liberty does not say which one it was measured at:
    such an arc agrees when one of the two side states is within the tolerance. This
    reading came after the first run showed the side state moves the 1 fF transitions
    by up to 35 %; the tolerance itself is unchanged (reports/bench_proof.md)."""
    mine = [r for r in rows if r.cell == cell]
    assert len(mine) == len(kitref.CELLS[cell].arcs) * len(kitref.LOADS_PF)
    alt = {(r.arc.rsplit("_", 2)[0], r.load): r for r in flipped}
    bad = [f"{r.arc} @{r.load}pF: delay {r.delay_pct}% trans {r.trans_pct}%" for r in mine
           if not within(r) and not (cell == "sg13g2_mux2_1" and (r.arc, r.load) in alt
                                     and within(alt[(r.arc, r.load)]))]
    assert not bad, bad


def _measures(deck: str, workdir, klu: bool) -> dict[str, float]:
    """The deck through ngspice beside the project's .spiceinit, or the same without KLU."""
    init = kit.spiceinit_beside(workdir)
    if not klu:
        init.write_text(init.read_text().replace("option klu", "* (KLU left out)"))
    (workdir / "b.spice").write_text(deck)
    out = tools.run(["ngspice", "-b", "b.spice"], cwd=workdir).stdout
    assert ("Using KLU" in out) == klu
    return {k.lower(): float(v) for k, v in bench.MEAS_RE.findall(out)}


@pytest.mark.parametrize("name", ["apscan_icgte_2"])
def test_klu_is_the_sparse_solver(extracted, work, name):
    """kit.SPICEINIT_EXTRA turns KLU on for every bench: on an extracted slice (every level,
    delay and transition of its function bench at tt27) it gives what ngspice's default
    solver gives, to 1e-5 (of the value, or of a volt for a level); 2e-5 off must not pass."""
    f = function.vectors(name)
    deck = bench.Bench(name, extracted(name), f.inputs, f.outputs, f.steps, f.arcs,
                       slew=function.SLEW, load=function.LOAD).deck("tt27")
    klu = _measures(deck, work / "klu" / "on", True)
    sparse = _measures(deck, work / "klu" / "off", False)
    assert len(klu) == len(f.steps) * len(f.outputs) + 3 * len(f.arcs) and set(klu) == set(sparse)
    assert bench.agree(klu, sparse) == []
    t = next(k for k in klu if k.startswith("d_"))
    assert bench.agree(klu, {**sparse, t: sparse[t] * (1 + 2e-5)}) == [t]
    v = next(k for k in klu if k.startswith("v_"))
    assert bench.agree(klu, {**sparse, v: sparse[v] + 2e-5}) == [v]
