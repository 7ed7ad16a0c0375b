# ----------------------------------------------------------------------------
# test_plot_ac.py: reading the AC magnitude file
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from aarhop.plot_ac import ResponseError, main, read_response

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_frequency_and_gain_in_order():
    frequency, gain = read_response(CASES / "ac_response.txt")
    assert np.allclose(frequency, [1e3, 1e6, 1e9])
    assert np.allclose(gain, [20.0, 40.0, 37.0])


@pytest.mark.parametrize("text", [
    "",
    " frequency gain\n",
    " gain frequency\n 1e3 20\n 1e6 40\n",
    " frequency gain\n 1e3 20\n 1e6 forty\n",
    " frequency gain\n 1e3 20\n 1e6 nan\n",
    " frequency gain\n 1e6 20\n 1e3 40\n",
])
def test_garbled_response_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ResponseError):
        read_response(path)


def test_missing_file_fails_the_command(tmp_path):
    assert main([str(tmp_path / "out.png"), "--curve", "fast", str(tmp_path / "none.txt")]) == 1
