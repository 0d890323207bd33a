import pytest

from locwell import spice
from locwell.lna import benches
from locwell.magic import ROOT

PRESENT = ROOT / "tests" / "cases" / "startup_present.sp"
PRINTED = ["idd_op_ma", "branch_ratio", "ratio_fast", "ratio_slow", "settle_ratio"]


# CHEAPER STEP AGAINST THE BENCH IT REPLACED
# The start-up bench once bounded its time steps at 20 ns and 100 ns. Both decks run the schematic at the typical
# corner at the cold, low-supply point of the startup rows.

def test_coarser_step_bound_gives_the_figures_of_the_finer_one(tmp_path, lna_cells):
    conditions = dict(temp=-40, vdd=1.08, models=spice.model_lines())
    cheaper = benches.run("startup", lna_cells, tmp_path / "cheaper", PRINTED, **conditions)
    present = spice.run(benches.deck("startup", lna_cells, path=PRESENT, **conditions), tmp_path / "present", PRINTED)
    assert cheaper["idd_op_ma"] == present["idd_op_ma"]
    assert cheaper["branch_ratio"] == present["branch_ratio"]
    for name in ("ratio_fast", "ratio_slow", "settle_ratio"):
        assert cheaper[name] == pytest.approx(present[name], abs=1e-4)


def test_deck_that_is_not_there_fails(lna_cells):
    with pytest.raises(spice.SpiceError, match="no bench"):
        benches.deck("startup", lna_cells, path=ROOT / "tests" / "cases" / "no_such_bench.sp")
