import pytest

import datasheet_plots


def test_sweep_figures_are_read_by_cycles(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_db = 30.1\nsndr_c013_db = 31.5\nsndr_median_c013_db = 33.0\n"
                   "sndr_c509_db = 28.0\nsndr_median_c509_db = 30.5\n")
    worst, median = datasheet_plots.sweep_figures(log)
    assert worst == {13: 31.5, 509: 28.0}
    assert median == {13: 33.0, 509: 30.5}


def test_an_incomplete_sweep_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_c013_db = 31.5\nsndr_median_c013_db = 33.0\nsndr_c509_db = 28.0\n")
    with pytest.raises(ValueError):
        datasheet_plots.sweep_figures(log)
    log.write_text("sndr_db = 30.1\n")
    with pytest.raises(ValueError):
        datasheet_plots.sweep_figures(log)
