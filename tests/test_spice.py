import math

import pytest

from sim import spice


def test_print_figures_prints_each_and_refuses_nan(capsys):
    spice.print_figures({"count_err": 0, "power_mw": 29.0278}, "lock")
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert lines[:2] == ["count_err = 0", "power_mw = 29.0278"]
    assert len(lines) == 3 and lines[2].startswith("cpu_s = ") and float(lines[2].split()[-1]) > 0
    assert "=" not in err
    spice.print_figures({"cpu_s": 12.5}, "lock")
    assert capsys.readouterr()[0].splitlines() == ["cpu_s = 12.5"]
    with pytest.raises(spice.SpiceError):
        spice.print_figures({"power_mw": math.nan}, "lock")


def test_bench_main_fails_with_one_line_and_no_figures(capsys):
    def broken():
        raise ValueError("margin = -3 MHz")

    with pytest.raises(SystemExit) as stop:
        spice.bench_main(broken, "vco")
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "=" not in err and "vco bench failed" in err


def test_values_reads_echoed_figures_only():
    log = "Note: no compatibility mode\nmargin_mhz = 74.4\nvctrl =\nratio4 = 4.00000\n"
    assert spice.values(log) == {"margin_mhz": 74.4, "ratio4": 4.0}


def test_corner_files_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.corner_files()
