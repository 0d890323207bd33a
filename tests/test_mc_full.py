import pytest

from locwell.lna import mc_full
from locwell.lna.mc_full import ReportError

VALUES = 'row,where,value,unit,netlist\nyield_1v08,"tt vdd=1.08, mean of 3 samples",1.0,,schematic\n'


def write_runs(folder, samples, values=VALUES):
    """A spec folder as signoff sim leaves it: values.csv and one run folder a sample, whose deck sets the seed
    and whose log holds what the yield bench printed. A sample is (seed, log text)."""
    (folder / "yield").mkdir(parents=True)
    if values is not None:
        (folder / "values.csv").write_text(values)
    for number, (seed, log) in enumerate(samples, start=1):
        run = folder / "yield" / f"tt_vdd_1.08_sample_{number}"
        run.mkdir()
        seed_line = f".option seed={seed} \n" if seed is not None else ""
        (run / "run.sp").write_text(f"* run at tt, 1.08 V, 27 C\n{seed_line}.param vdd=1.08\n")
        (run / "run.log").write_text(log)
    return folder


def log(s21, nf, flag):
    return f"Circuit: probe\ns21_1g_db = {s21}\nnf_max_db = {nf}\npass = {flag}\nNote: done\n"


def report(tmp_path, samples, **keywords):
    folder = write_runs(tmp_path / "spec", samples, **keywords)
    out = tmp_path / "report.rst"
    code = mc_full.main([str(folder), "--samples", str(len(samples)), "--out", str(out)])
    return code, out.read_text() if out.is_file() else ""


def rows(text, title):
    """The seeds of a table under its title, in the order printed."""
    part = text.split(title)[1].split("\n\n", 3)[2]
    return [int(line.split("- ")[1]) for line in part.splitlines() if line.startswith("   * - ") and
            line.split("- ")[1].isdigit()]


# REPORT

def test_yield_of_passing_and_failing_samples(tmp_path):
    code, text = report(tmp_path, [(1, log(12.0, 3.0, 1)), (2, log(9.99, 3.0, 0)), (3, log(12.0, 4.51, 0))])
    assert code == 0
    assert "1 (33.3 %)" in text
    assert "   * - seeds of the failing samples\n     - 2, 3" in text
    assert "schematic netlist" in text


@pytest.mark.parametrize("order", [(11.0, 12.0, 10.5), (10.5, 12.0, 11.0)])
def test_lowest_s21_comes_first_wherever_it_lies(tmp_path, order):
    code, text = report(tmp_path, [(seed, log(s21, 3.0, 1)) for seed, s21 in zip((7, 8, 9), order)])
    assert code == 0
    seeds = {s21: seed for seed, s21 in zip((7, 8, 9), order)}
    assert rows(text, "Lowest S21")[:3] == [seeds[10.5], seeds[11.0], seeds[12.0]]


@pytest.mark.parametrize("order", [(3.0, 4.0, 3.5), (4.0, 3.5, 3.0)])
def test_highest_noise_figure_comes_first_wherever_it_lies(tmp_path, order):
    code, text = report(tmp_path, [(seed, log(12.0, nf, 1)) for seed, nf in zip((4, 5, 6), order)])
    assert code == 0
    seeds = {nf: seed for seed, nf in zip((4, 5, 6), order)}
    assert rows(text, "Highest NF")[:3] == [seeds[4.0], seeds[3.5], seeds[3.0]]


def test_sample_on_both_limits_passes(tmp_path):
    code, text = report(tmp_path, [(1, log(10.0, 4.5, 1)), (2, log(12.0, 3.0, 1))])
    assert code == 0
    assert "2 (100.0 %)" in text


def test_void_run_counts_as_a_failure(tmp_path):
    void = "Circuit: probe\nError: no such vector nf_max_db\n"
    code, text = report(tmp_path, [(1, log(12.0, 3.0, 1)), (2, void), (3, log(11.0, 3.2, 1))])
    assert code == 0
    assert "   * - void runs\n     - 1" in text
    assert "   * - seeds of the failing samples\n     - 2" in text


def test_nan_noise_figure_counts_as_a_failure(tmp_path):
    code, text = report(tmp_path, [(1, log(12.0, 3.0, 1)), (2, log(12.0, "nan", 0)), (3, log(11.0, 3.2, 1))])
    assert code == 0
    assert "   * - seeds of the failing samples\n     - 2" in text


# GARBLED RUNS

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
def test_garbled_sample_fails_the_report(tmp_path, bad, message, capsys):
    code, text = report(tmp_path, [(1, log(12.0, 3.0, 1)), (2, bad)])
    assert code == 1 and text == ""
    assert message in capsys.readouterr().err


def test_missing_sample_fails(tmp_path):
    folder = write_runs(tmp_path / "spec", [(1, log(12.0, 3.0, 1)), (2, log(12.0, 3.0, 1))])
    with pytest.raises(ReportError, match="not 1 to 3"):
        mc_full.read_samples(folder / "yield", 3)


def test_sample_without_a_seed_fails(tmp_path):
    code, _ = report(tmp_path, [(1, log(12.0, 3.0, 1)), (None, log(12.0, 3.0, 1))])
    assert code == 1


def test_two_samples_on_one_seed_fail(tmp_path):
    code, _ = report(tmp_path, [(4, log(12.0, 3.0, 1)), (4, log(11.0, 3.0, 1))])
    assert code == 1


def test_missing_values_file_fails(tmp_path):
    code, _ = report(tmp_path, [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1))], values=None)
    assert code == 1


def test_run_without_a_log_fails(tmp_path):
    folder = write_runs(tmp_path / "spec", [(1, log(12.0, 3.0, 1)), (2, log(11.0, 3.0, 1))])
    (folder / "yield" / "tt_vdd_1.08_sample_2" / "run.log").unlink()
    with pytest.raises(ReportError, match="no run.sp or run.log"):
        mc_full.read_samples(folder / "yield", 2)
