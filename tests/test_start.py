# ----------------------------------------------------------------------------
# test_start.py: eye-run start check
# ----------------------------------------------------------------------------
import pytest

from aarhop import start

SETTLED = "Doing analysis at TEMP = 27\nstart_fb_mv = 2.2e-10\nNo. of Data Rows : 31000\n"


def test_settled_start_passes():
    assert start.check_start(SETTLED) == pytest.approx(2.2e-10)


@pytest.mark.parametrize("value", ["41.3", "-41.3", "2.5", "-2.5"])
def test_stored_first_bit_fails_either_sign(value):
    with pytest.raises(start.StartError):
        start.check_start(f"start_fb_mv = {value}\n")


def test_limit_is_inclusive_and_not_doubled():
    assert start.check_start("start_fb_mv = 1.99\n") == pytest.approx(1.99)
    with pytest.raises(start.StartError):
        start.check_start("start_fb_mv = 4.0\n")


def test_transient_fallback_fails():
    with pytest.raises(start.StartError, match="transient"):
        start.check_start("Transient op started\n" + SETTLED)


@pytest.mark.parametrize("text", ["", "start_fb_mv = \n", "start_fb_mv = abc\n",
                                  "start_fb_mv = nan\n", SETTLED + SETTLED])
def test_missing_or_garbled_start_fails(text):
    with pytest.raises(start.StartError):
        start.check_start(text)


def test_command_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SETTLED)
    assert start.main([str(log)]) == 0
    log.write_text("start_fb_mv = 40\n")
    assert start.main([str(log)]) == 1
    assert start.main([str(tmp_path / "absent.log")]) == 1
