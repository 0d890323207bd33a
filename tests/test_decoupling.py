import pytest

from locwell.lna import decoupling
from locwell.lna.decoupling import DecouplingError

FIGURES = {"s21_departure_db": 0.2, "s21_1g_db": 12.2, "f3db_ghz": 2.1, "s11_max_db": -9.5, "nf_max_db": 3.5,
           "mu_min": 1.3}


def ideal_run(folder, corner, cdec, rdec, figures=FIGURES):
    """One run of the ideal sweep as signoff sim leaves it: the deck's .param lines and the post script's log."""
    path = folder / "ideal" / "spec" / "decoupling_study" / f"{corner}_cdec_{cdec}_rdec_{rdec}"
    path.mkdir(parents=True)
    (path / "run.sp").write_text(f"* study\n.param vdd=1.2\n.param cdec={cdec}\n.param rdec={float(rdec)}\n")
    (path / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return path


def sweep(folder, skip=(), changed=None):
    for c in decoupling.CAPACITANCES:
        for r in decoupling.RESISTANCES:
            for corner in decoupling.CORNERS:
                if (c, r, corner) not in skip:
                    figures = (changed or {}).get((c, r, corner), FIGURES)
                    ideal_run(folder, corner, c, r, figures)
    return folder


# READING THE IDEAL SWEEP

def test_every_point_of_the_sweep_is_read_at_both_corners(tmp_path):
    found = decoupling.ideal(sweep(tmp_path))
    assert len(found) == len(decoupling.CAPACITANCES) * len(decoupling.RESISTANCES)
    assert found["50p", 1.0]["ss_hot"]["s21_1g_db"] == 12.2


def test_sweep_missing_a_corner_of_one_point_fails(tmp_path):
    with pytest.raises(DecouplingError, match="lacks"):
        decoupling.ideal(sweep(tmp_path, skip=[("50p", "1", "ss_hot")]))


def test_run_without_its_log_fails(tmp_path):
    sweep(tmp_path)
    (tmp_path / "ideal" / "spec" / "decoupling_study" / "tt_cdec_20p_rdec_6" / "post.log").unlink()
    with pytest.raises(DecouplingError, match="no .*post.log"):
        decoupling.ideal(tmp_path)


def test_run_whose_deck_lacks_rdec_fails(tmp_path):
    sweep(tmp_path)
    deck = tmp_path / "ideal" / "spec" / "decoupling_study" / "tt_cdec_20p_rdec_6" / "run.sp"
    deck.write_text(deck.read_text().replace(".param rdec", "* rdec"))
    with pytest.raises(DecouplingError, match="single cdec and rdec"):
        decoupling.ideal(tmp_path)


def test_garbled_figure_in_a_log_fails(tmp_path):
    with pytest.raises(DecouplingError, match="mu_min"):
        decoupling.ideal(sweep(tmp_path, changed={("5p", "2", "tt"): dict(FIGURES, mu_min="x1.3")}))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(DecouplingError, match="no runs"):
        decoupling.ideal(tmp_path)


# JUDGING

@pytest.mark.parametrize("tt, ss_hot", [(0.3, 0.45), (0.45, 0.3)])
def test_worst_departure_of_two_corners_is_the_larger_in_either_order(tt, ss_hot):
    figures = {"tt": {"s21_departure_db": tt}, "ss_hot": {"s21_departure_db": ss_hot}}
    assert decoupling.worst(figures, "s21_departure_db", {"max": 0.5}) == 0.45


@pytest.mark.parametrize("tt, ss_hot", [(12.2, 11.99), (11.99, 12.2)])
def test_worst_gain_of_two_corners_is_the_smaller_in_either_order(tt, ss_hot):
    figures = {"tt": {"s21_1g_db": tt}, "ss_hot": {"s21_1g_db": ss_hot}}
    assert decoupling.worst(figures, "s21_1g_db", {"min": 12}) == 11.99
    assert decoupling.misses(figures, {"s21_1g_db": {"min": 12}}) == ["s21_1g_db"]


@pytest.mark.parametrize("value, missed", [(0.51, True), (0.49, False)])
def test_departure_each_side_of_the_flatness_row(value, missed):
    limits = decoupling.rows()
    figures = {"tt": dict(FIGURES, s21_departure_db=value), "ss_hot": FIGURES}
    assert ("s21_departure_db" in decoupling.misses(figures, limits)) == missed


def test_report_marks_a_missed_point_in_bold(tmp_path):
    found = decoupling.ideal(sweep(tmp_path, changed={("20p", "6", "ss_hot"): dict(FIGURES, s21_1g_db=11.95)}))
    text = decoupling.write(found, {}, decoupling.rows(), "abc1234")
    assert "**11.95**" in text and "commit abc1234" in text


# THE ARRAY ACROSS THE SUPPLY

def test_array_goes_in_ahead_of_the_analyses(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\nXdut in out vdd 0 lna\n.control\nop\n.endc\n.end\n")
    cell = decoupling.candidates()[0]
    text = decoupling.array_deck(deck, cell)
    assert text.index(f"Xdecap vdd 0 {cell.name}") < text.index(".control")
    assert f".include {cell.name}.spice" in text


def test_deck_without_the_lna_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.control\nop\n.endc\n.end\n")
    with pytest.raises(DecouplingError, match="not a deck of the probed tile"):
        decoupling.array_deck(deck, decoupling.candidates()[0])
