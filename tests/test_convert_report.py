import pytest

from unazca import convert_report
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def frames_for(codes):
    inputs = [0.4, 0.4, 0.41, 0.60, 0.80, 1.00, 1.19]
    return "\n".join(f"frame {index} code {code} vin {vin}" for index, (code, vin) in enumerate(zip(codes, inputs)))


def test_logged_run():
    frames = convert_report.read_frames((CASES / "convert_run.log").read_text())
    result = convert_report.figures(frames)
    assert result["offset_mv"] == pytest.approx((245 - 204.8) * 1000 / 2048, abs=1e-9)
    # worst input is 1.19 V: (1863 - 245) x 5/8 = 1011.25 against 1011.2 LSB
    assert result["code_error_lsb"] == pytest.approx(0.5, abs=1e-6)


def test_ideal_codes_give_zero_error_and_offset():
    codes = [0, 205, 225, 614, 1024, 1434, 1823]
    result = convert_report.figures(convert_report.read_frames(frames_for(codes)))
    assert result["offset_mv"] == pytest.approx(0.2 * 1000 / 2048, abs=1e-9)
    assert result["code_error_lsb"] < 0.7


def test_negative_offset_has_its_sign():
    codes = [0, 164, 184, 573, 983, 1393, 1782]
    result = convert_report.figures(convert_report.read_frames(frames_for(codes)))
    assert result["offset_mv"] == pytest.approx(-40.8 * 1000 / 2048, abs=1e-9)


@pytest.mark.parametrize("bad", [2, 6])
def test_one_wrong_code_sets_the_worst_wherever_it_is(bad):
    codes = [0, 205, 225, 614, 1024, 1434, 1823]
    codes[bad] += 8
    result = convert_report.figures(convert_report.read_frames(frames_for(codes)))
    assert 4.5 < result["code_error_lsb"] < 5.7


def test_missing_frame_fails():
    text = "\n".join(line for line in frames_for([0] * 7).splitlines() if not line.startswith("frame 4"))
    with pytest.raises(ValueError, match="missing"):
        convert_report.read_frames(text)


def test_repeated_frame_fails():
    text = frames_for([0, 205, 225, 614, 1024, 1434, 1823]) + "\nframe 3 code 600 vin 0.6"
    with pytest.raises(ValueError, match="twice"):
        convert_report.read_frames(text)


def test_garbled_code_fails():
    text = frames_for([0, 205, 225, 614, 1024, 1434, 1823]).replace("code 614", "code nan")
    with pytest.raises(ValueError):
        convert_report.figures(convert_report.read_frames(text))


def test_trim_frame_at_another_input_fails():
    text = frames_for([0, 205, 225, 614, 1024, 1434, 1823]).replace("frame 1 code 205 vin 0.4", "frame 1 code 205 vin 0.5")
    with pytest.raises(ValueError, match="trim"):
        convert_report.figures(convert_report.read_frames(text))


def test_analysis_time_is_read():
    assert convert_report.analysis_seconds((CASES / "convert_run.log").read_text()) == pytest.approx(1743.78)


def test_missing_analysis_time_fails():
    with pytest.raises(ValueError, match="analysis"):
        convert_report.analysis_seconds(frames_for([0] * 7))


def test_shorter_deck_reads_its_own_frame_count():
    text = "\n".join(["frame 0 code 0 vin 0.4", "frame 1 code 205 vin 0.4", "frame 2 code 1168 vin 0.87",
                      "frame 3 code 1331 vin 0.95"])
    frames = convert_report.read_frames(text, 4)
    # 0.87 V: (1168 - 205) x 5/8 = 601.875 against 601.6 LSB
    assert convert_report.figures(frames)["code_error_lsb"] == pytest.approx(0.275, abs=1e-6)
    with pytest.raises(ValueError, match="missing"):
        convert_report.read_frames(text)
    with pytest.raises(ValueError, match="more than"):
        convert_report.read_frames(text, 3)
