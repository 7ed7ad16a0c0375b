# ----------------------------------------------------------------------------
# test_plot_rssi.py: inputs of the indicator plot
# ----------------------------------------------------------------------------
from pathlib import Path

from aarhop.plot_rssi import main

CASES = Path(__file__).resolve().parent / "cases"


def test_missing_file_fails_the_command(tmp_path):
    assert main([str(tmp_path / "out.png"), "--curve", "tt", str(tmp_path / "none.txt")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_garbled_sweep_fails_the_command(tmp_path):
    assert main([str(tmp_path / "out.png"), "--curve", "tt", str(CASES / "rssi_ideal.txt"),
                 "--curve", "ss_cold", str(CASES / "rssi_garbled.txt")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_falling_reading_fails_the_command(tmp_path):
    assert main([str(tmp_path / "out.png"), "--curve", "tt", str(CASES / "rssi_falling.txt")]) == 1
