import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import crossings  # noqa: E402


def test_summary_figures():
    summary = "errors=0, errors4=0, errors5=3, vpin_mv=298.5, bias_v=-1.5e-03"
    assert crossings.summary_figures(summary) == {
        "errors": 0, "errors4": 0, "errors5": 3, "vpin_mv": 298.5, "bias_v": -1.5e-3}


def test_summary_of_failed_run_has_no_figures():
    summary = "the command of bench trim exited 1; see build/crossings/sf_cold/trim/spec"
    assert crossings.summary_figures(summary) == {}


def test_trim_figures_and_complaints(tmp_path):
    (tmp_path / "command.log").write_text(
        "trial 1: /4 at 2.75 GHz code 4: holds\n"
        "recorded_code = 3\n"
        "code_low = 5\n"
        "code_high = 2\n"
        "prescaler.trim: the search's codes crossed\n")
    figures, complaints = crossings.trim_figures(tmp_path)
    assert figures == {"recorded_code": 3, "code_low": 5, "code_high": 2}
    assert complaints == ["the search's codes crossed"]


def test_missing_trim_log(tmp_path):
    figures, complaints = crossings.trim_figures(tmp_path)
    assert figures == {} and complaints == ["no log of the trim search"]


def test_configuration_is_outside_ci():
    root = Path(__file__).resolve().parents[1]
    assert (root / crossings.CONFIG).is_file()
    assert not crossings.CONFIG.startswith("signoff/")
