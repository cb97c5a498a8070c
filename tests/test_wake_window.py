# ----------------------------------------------------------------------------
# test_wake_window.py    lead sweep figures and table
# ----------------------------------------------------------------------------
from benches import wake_window

OUTPUT = """first_edge_steps = 0.05
cold_low_first_edge_steps = 0.39
cold_low_gap_edge_steps = 0.1
worst_first_edge_steps = 0.39
"""


def test_figure_of_each_case():
    assert wake_window.first_edge_steps(OUTPUT, "corner") == 0.05
    assert wake_window.first_edge_steps(OUTPUT, "cold_low") == 0.39


def test_missing_or_garbled_figure_is_none():
    assert wake_window.first_edge_steps(OUTPUT, "hot_low") is None
    assert wake_window.first_edge_steps("first_edge_steps = nan?\n", "corner") is None
    assert wake_window.first_edge_steps("", "corner") is None


def test_table_keeps_failures(tmp_path):
    results = {(case, lead): (0.5, None) for case in wake_window.CASES for lead in wake_window.LEADS}
    results[wake_window.CASES[0], wake_window.LEADS[0]] = (None, "no figure (exit 1, x.log)")
    path = tmp_path / "window.rst"
    wake_window.write(results, path, "abc1234")
    text = path.read_text()
    assert "commit abc1234" in text
    assert "failed: no figure (exit 1, x.log)" in text
    assert text.count("     - 0.5") == len(results) - 1
