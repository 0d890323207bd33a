import pytest

from locwell.lna import mc_full
from locwell.lna.mc_full import ReportError

NETLISTS = ("layout", "schematic")


def write_runs(folder, samples, netlist):
    """A spec folder as signoff sim leaves it: values.csv naming the netlist and one run folder a sample, whose deck
    sets the seed and whose log holds what the yield bench printed. A sample is (seed, log text)."""
    (folder / "yield").mkdir(parents=True)
    if netlist is not None:
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                           f'yield_1v08,"tt vdd=1.08, mean of 3 samples",1.0,,{netlist}\n')
    for number, (seed, log) in enumerate(samples, start=1):
        run = folder / "yield" / f"tt_vdd_1.08_sample_{number}"
        run.mkdir()
        seed_line = f".option seed={seed} \n" if seed is not None else ""
        (run / "run.sp").write_text(f"* run at tt, 1.08 V, 27 C\n{seed_line}.param vdd=1.08\n")
        (run / "run.log").write_text(log)
    return folder


def log(s21, nf, flag):
    return f"Circuit: probe\ns21_1g_db = {s21}\nnf_max_db = {nf}\npass = {flag}\nNote: done\n"


def folders(tmp_path, layout, schematic=None, named=None):
    """Both spec folders, the schematic's samples being the layout's unless given. named says which netlist each
    folder's values.csv gives, None for no values.csv."""
    named = dict(zip(NETLISTS, NETLISTS)) | (named or {})
    samples = {"layout": layout, "schematic": layout if schematic is None else schematic}
    return {name: write_runs(tmp_path / name / "spec", samples[name], named[name]) for name in NETLISTS}


def report(tmp_path, layout, schematic=None, named=None, count=None):
    spec = folders(tmp_path, layout, schematic, named)
    out = tmp_path / "report.rst"
    code = mc_full.main(["--layout", str(spec["layout"]), "--schematic", str(spec["schematic"]), "--samples",
                         str(count or len(layout)), "--commit", "abc1234", "--out", str(out)])
    return code, out.read_text() if out.is_file() else ""


def one_side(netlist, bad, good):
    """The layout's and the schematic's samples, with bad on the named netlist and good on the other."""
    return [bad, good] if netlist == "layout" else [good, bad]


def summary(text, label):
    """The layout's and the schematic's cells of a row of the summary table."""
    lines = text.split(f"   * - {label}\n")[1].splitlines()
    return [line.removeprefix("     - ") for line in lines[:2]]


def rows(text, title):
    """The seeds of the first table under a title, in the order printed."""
    part = text.split(title + "\n")[1].split(".. list-table::")[1].split("\n\n")[1]
    return [int(line.split("- ")[1]) for line in part.splitlines() if line.startswith("   * - ") and
            line.split("- ")[1].isdigit()]


TITLES = {"layout": "extracted layout", "schematic": "schematic"}


# REPORT

def test_yield_of_passing_and_failing_samples(tmp_path):
    code, text = report(tmp_path, [(1, log(12.0, 3.0, 1)), (2, log(9.99, 3.0, 0)), (3, log(12.0, 4.51, 0))])
    assert code == 0
    assert summary(text, "passed") == ["1 (33.3 %)", "1 (33.3 %)"]
    assert summary(text, "seeds of the failing samples") == ["2, 3", "2, 3"]
    assert "on the design of commit abc1234" in text


@pytest.mark.parametrize("failing", NETLISTS)
def test_sample_passing_on_one_netlist_only_counts_for_each(tmp_path, failing):
    passing = [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1)), (3, log(12.0, 3.2, 1))]
    missing = [(1, log(12.0, 3.0, 1)), (2, log(9.5, 3.0, 0)), (3, log(12.0, 3.2, 1))]
    code, text = report(tmp_path, *one_side(failing, missing, passing))
    assert code == 0
    assert summary(text, "passed") == one_side(failing, "2 (66.7 %)", "3 (100.0 %)")
    assert summary(text, "seeds of the failing samples") == one_side(failing, "2", "none")


def test_each_netlist_keeps_its_own_failing_seeds(tmp_path):
    layout = [(1, log(12.0, 3.0, 1)), (2, log(9.5, 3.0, 0)), (3, log(12.0, 3.2, 1))]
    schematic = [(1, log(12.0, 3.0, 1)), (2, log(12.5, 3.0, 1)), (3, log(12.0, 4.6, 0))]
    code, text = report(tmp_path, layout, schematic)
    assert code == 0
    assert summary(text, "passed") == ["2 (66.7 %)", "2 (66.7 %)"]
    assert summary(text, "seeds of the failing samples") == ["2", "3"]


@pytest.mark.parametrize("netlist", NETLISTS)
@pytest.mark.parametrize("order", [(11.0, 12.0, 10.5), (10.5, 12.0, 11.0)])
def test_lowest_s21_comes_first_wherever_it_lies(tmp_path, netlist, order):
    tested = [(seed, log(s21, 3.0, 1)) for seed, s21 in zip((7, 8, 9), order)]
    other = [(seed, log(s21, 3.0, 1)) for seed, s21 in zip((7, 8, 9), order[::-1])]
    code, text = report(tmp_path, *one_side(netlist, tested, other))
    assert code == 0
    seeds = {s21: seed for seed, s21 in zip((7, 8, 9), order)}
    assert rows(text, f"Lowest S21 on the {TITLES[netlist]}")[:3] == [seeds[10.5], seeds[11.0], seeds[12.0]]


@pytest.mark.parametrize("netlist", NETLISTS)
@pytest.mark.parametrize("order", [(3.0, 4.0, 3.5), (4.0, 3.5, 3.0)])
def test_highest_noise_figure_comes_first_wherever_it_lies(tmp_path, netlist, order):
    tested = [(seed, log(12.0 + nf / 10, nf, 1)) for seed, nf in zip((4, 5, 6), order)]
    other = [(seed, log(12.0 + nf / 10, nf, 1)) for seed, nf in zip((4, 5, 6), order[::-1])]
    code, text = report(tmp_path, *one_side(netlist, tested, other))
    assert code == 0
    seeds = {nf: seed for seed, nf in zip((4, 5, 6), order)}
    assert rows(text, f"Highest NF on the {TITLES[netlist]}")[:3] == [seeds[4.0], seeds[3.5], seeds[3.0]]


def test_sample_on_both_limits_passes(tmp_path):
    code, text = report(tmp_path, [(1, log(10.0, 4.5, 1)), (2, log(12.0, 3.0, 1))])
    assert code == 0
    assert summary(text, "passed") == ["2 (100.0 %)", "2 (100.0 %)"]


@pytest.mark.parametrize("netlist", NETLISTS)
def test_void_run_counts_as_a_failure(tmp_path, netlist):
    void = "Circuit: probe\nError: no such vector nf_max_db\n"
    good = [(1, log(12.0, 3.0, 1)), (2, log(11.5, 3.1, 1)), (3, log(11.0, 3.2, 1))]
    code, text = report(tmp_path, *one_side(netlist, [good[0], (2, void), good[2]], good))
    assert code == 0
    assert summary(text, "void runs") == one_side(netlist, "1", "0")
    assert summary(text, "seeds of the failing samples") == one_side(netlist, "2", "none")


@pytest.mark.parametrize("netlist", NETLISTS)
def test_nan_noise_figure_counts_as_a_failure(tmp_path, netlist):
    good = [(1, log(12.0, 3.0, 1)), (2, log(11.5, 3.1, 1)), (3, log(11.0, 3.2, 1))]
    code, text = report(tmp_path, *one_side(netlist, [good[0], (2, log(12.0, "nan", 0)), good[2]], good))
    assert code == 0
    assert summary(text, "seeds of the failing samples") == one_side(netlist, "2", "none")


# GARBLED RUNS

@pytest.mark.parametrize("netlist", NETLISTS)
@pytest.mark.parametrize("bad,message", [
    (log(12.0, 3.0, 1).replace("nf_max_db = 3.0", "nf_max_db = 3.O"), "not a number"),
    (log(12.0, 3.0, 1) + "pass = 1\n", "printed 2 times"),
    (log(9.99, 3.0, 1), "disagrees"),
    (log(12.0, 4.51, 1), "disagrees"),
    (log(12.0, 3.0, 0), "disagrees"),
    (log(12.0, "nan", 1), "disagrees"),
    ("pass = 1\n", "without both figures"),
    (log(12.0, 3.0, 0.5), "not 0 or 1"),
])
def test_garbled_sample_fails_the_report(tmp_path, netlist, bad, message, capsys):
    good = [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1))]
    code, text = report(tmp_path, *one_side(netlist, [good[0], (2, bad)], good))
    assert code == 1 and text == ""
    error = capsys.readouterr().err
    assert message in error and TITLES[netlist] in error


@pytest.mark.parametrize("netlist", NETLISTS)
def test_missing_sample_fails(tmp_path, netlist, capsys):
    good = [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1)), (3, log(11.5, 3.0, 1))]
    code, text = report(tmp_path, *one_side(netlist, good[:2], good), count=3)
    assert code == 1 and text == ""
    assert "not 1 to 3" in capsys.readouterr().err


@pytest.mark.parametrize("netlist", NETLISTS)
def test_sample_without_a_seed_fails(tmp_path, netlist):
    good = [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1))]
    code, _ = report(tmp_path, *one_side(netlist, [good[0], (None, log(11.0, 3.0, 1))], good))
    assert code == 1


@pytest.mark.parametrize("netlist", NETLISTS)
def test_two_samples_on_one_seed_fail(tmp_path, netlist, capsys):
    good = [(4, log(12.0, 3.0, 1)), (5, log(11.0, 3.0, 1))]
    code, _ = report(tmp_path, *one_side(netlist, [good[0], (4, log(11.0, 3.0, 1))], good))
    assert code == 1
    assert "same seed" in capsys.readouterr().err


def test_netlists_on_different_seeds_for_one_sample_fail(tmp_path, capsys):
    layout = [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1)), (3, log(11.5, 3.0, 1))]
    schematic = [(1, log(12.0, 3.0, 1)), (5, log(11.0, 3.0, 1)), (3, log(11.5, 3.0, 1))]
    code, text = report(tmp_path, layout, schematic)
    assert code == 1 and text == ""
    assert "sample 2 ran seed 2 on the extracted layout and seed 5 on the schematic" in capsys.readouterr().err


@pytest.mark.parametrize("netlist", NETLISTS)
def test_folder_given_as_the_wrong_netlist_fails(tmp_path, netlist, capsys):
    other = "schematic" if netlist == "layout" else "layout"
    code, text = report(tmp_path, [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1))], named={netlist: other})
    assert code == 1 and text == ""
    assert f"on the {other} netlist, not the {netlist}" in capsys.readouterr().err


def test_missing_schematic_folder_fails(tmp_path, capsys):
    spec = write_runs(tmp_path / "layout" / "spec", [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1))], "layout")
    out = tmp_path / "report.rst"
    code = mc_full.main(["--layout", str(spec), "--schematic", str(tmp_path / "schematic" / "spec"), "--samples", "2",
                         "--commit", "abc1234", "--out", str(out)])
    assert code == 1 and not out.exists()
    assert "no schematic run in" in capsys.readouterr().err


@pytest.mark.parametrize("netlist", NETLISTS)
def test_missing_values_file_fails(tmp_path, netlist):
    code, _ = report(tmp_path, [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1))], named={netlist: None})
    assert code == 1


def test_run_without_a_log_fails(tmp_path):
    folder = write_runs(tmp_path / "spec", [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1))], "schematic")
    (folder / "yield" / "tt_vdd_1.08_sample_2" / "run.log").unlink()
    with pytest.raises(ReportError, match="no run.sp or run.log"):
        mc_full.read_samples(folder / "yield", 2)
