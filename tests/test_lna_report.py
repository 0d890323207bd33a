from locwell.lna import report


# COMMITTED FIGURES

def test_committed_figures_are_those_of_the_design_point(tmp_path):
    out = tmp_path / "lna_figures.rst"
    assert report.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 0
    assert out.read_text() == report.OUT.read_text()
