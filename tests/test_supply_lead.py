import pytest

from locwell import spice
from locwell.lna import benches, supply_lead
from locwell.lna.supply_lead import SupplyLeadError

RF = {"s21_1g_db": 12.5, "f3db_ghz": 2.2, "s11_max_db": -10.7, "nf_max_db": 3.2, "idd_ma": 8.1, "mu_min": 1.34,
      "s22_max_db": -11.4, "s12_max_db": -30.2}
STARTUP = {"settle_ratio": 1.0, "branch_ratio": 0.004}
PROBED = dict(RF, s21_departure_db=0.2, departure_ghz=0.6)


def run_folder(folder, bench, name, temp, vdd, log, printed):
    """One run of a bench as signoff sim leaves it: the deck with its temperature and supply, and the log."""
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "run.sp").write_text(f"* run at {name}\n.temp {temp}\n.param vdd={vdd}\n.include cells.spice\n")
    (path / log).write_text("".join(f"{key} = {value}\n" for key, value in printed.items()))
    return path


def folders(tmp_path, lead_rf=PROBED, lead_startup=STARTUP, skip=(), departures=None):
    for corner, temp in (("tt", 27), ("ss_hot", 85)):
        probed = dict(lead_rf, s21_departure_db=departures[corner]) if departures else lead_rf
        for bench, printed in (("rf", RF), ("supply_lead", probed), ("supply_lead_board", RF)):
            if (bench, corner) not in skip:
                run_folder(tmp_path / "rf", bench, corner, temp, 1.2, "post.log", printed)
        for bench, printed in (("startup", STARTUP), ("supply_lead_startup", lead_startup)):
            for point_temp in (-40, 85):
                run_folder(tmp_path / "startup", bench, f"{corner}_temp_{point_temp}.0_vdd_1.08", point_temp, 1.08,
                           "run.log", printed)
    return tmp_path


# READING

def test_every_bench_is_read_at_every_point(tmp_path):
    specs, names, rf, startup = supply_lead.read(folders(tmp_path))
    assert set(rf["supply_lead"]) == {("tt", 27.0, 1.2), ("ss_hot", 85.0, 1.2)}
    assert set(rf["supply_lead_board"]) == set(rf["supply_lead"])
    assert rf["supply_lead"][("tt", 27.0, 1.2)]["s21_departure_db"] == 0.2
    assert len(startup["supply_lead_startup"]) == 4
    assert rf["supply_lead"][("tt", 27.0, 1.2)]["nf_max_db"] == 3.2


@pytest.mark.parametrize("bench", ["supply_lead", "supply_lead_board"])
def test_lead_bench_missing_at_a_corner_fails(tmp_path, bench):
    with pytest.raises(SupplyLeadError, match="different points"):
        supply_lead.read(folders(tmp_path, skip=[(bench, "ss_hot")]))


def test_departure_missing_from_the_probed_log_fails(tmp_path):
    lead = dict(PROBED)
    del lead["s21_departure_db"]
    with pytest.raises(SupplyLeadError, match="s21_departure_db"):
        supply_lead.read(folders(tmp_path, lead_rf=lead))


def test_figure_missing_from_a_log_fails(tmp_path):
    lead = dict(PROBED)
    del lead["mu_min"]
    with pytest.raises(SupplyLeadError, match="mu_min"):
        supply_lead.read(folders(tmp_path, lead_rf=lead))


def test_figure_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(SupplyLeadError, match="not finite"):
        supply_lead.read(folders(tmp_path, lead_startup=dict(STARTUP, settle_ratio="nan")))


def test_run_without_a_log_fails(tmp_path):
    folders(tmp_path)
    (tmp_path / "rf" / "spec" / "supply_lead" / "tt" / "post.log").unlink()
    with pytest.raises(SupplyLeadError, match="no .*post.log"):
        supply_lead.read(tmp_path)


def test_run_of_an_unknown_corner_fails(tmp_path):
    folders(tmp_path)
    run_folder(tmp_path / "rf", "supply_lead", "fs_cold", -40, 1.2, "post.log", PROBED)
    with pytest.raises(SupplyLeadError, match="names no corner"):
        supply_lead.read(tmp_path)


# REPORT

@pytest.mark.parametrize("figure,value,bold", [("f3db_ghz", 1.999, True), ("f3db_ghz", 2.0, False),
                                               ("nf_max_db", 4.001, True), ("nf_max_db", 4.0, False)])
def test_figure_just_past_its_limit_is_bold(tmp_path, figure, value, bold):
    text = supply_lead.write(*supply_lead.read(folders(tmp_path, lead_rf=dict(PROBED, **{figure: value}))))
    assert (f"**{value:.4g}**" in text) == bold


@pytest.mark.parametrize("tt, ss_hot", [(0.31, 0.47), (0.47, 0.31)])
def test_unequal_departures_at_two_corners_report_the_larger_in_either_order(tmp_path, tt, ss_hot):
    specs, names, rf, startup = supply_lead.read(folders(tmp_path, departures={"tt": tt, "ss_hot": ss_hot}))
    departure, frequency, key = supply_lead.largest_departure(rf["supply_lead"])
    assert departure == 0.47
    assert key[0] == ("tt" if tt > ss_hot else "ss_hot")
    assert "at most 0.470 dB" in supply_lead.write(specs, names, rf, startup)


# SUPPLY CURRENT AGAINST A HAND VALUE
# A 10 ohm stand-in across the supply draws 1.2 V over 10.4 ohm through the two leads, and its VDD pin sits both
# leads' drop below 1.2 V against its own VSS, the ground of the probed tile.

STAND_IN = """.subckt lna IN OUT VDD VSS
RL VDD VSS 10
RI IN VSS 50
RO OUT VSS 50
.ends lna
"""


def test_supply_current_through_both_leads_by_hand(tmp_path):
    spice.run(benches.deck("supply_lead", STAND_IN), tmp_path, [])
    idd_ma, vdd_v = (float(word) for word in (tmp_path / "op.txt").read_text().split("\n")[1].split()[-2:])
    assert idd_ma == pytest.approx(1.2 / 10.4 * 1e3, rel=1e-6)
    assert vdd_v == pytest.approx(1.2 - 0.4 * 1.2 / 10.4, rel=1e-6)
