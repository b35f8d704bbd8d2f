import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane18  # noqa: E402

FIGURES = {name: 1 for name in lane18.FIGURES}


def write_log(folder, figures):
    (folder / "lane.txt").write_text("".join(f"{name} = {value}\n"
                                             for name, value in figures.items()))


def test_a_clean_run_is_met(tmp_path, capsys):
    write_log(tmp_path, {**FIGURES, "errors": 0, "ctle_code": 9, "ctle_pick": 9})
    assert lane18.main(["--workdir", str(tmp_path), "--collect-only"]) == 0
    printed = capsys.readouterr().out
    assert "ctle_code = 9" in printed and "ctle_pick = 9" in printed
    assert "lane18: met" in printed


def test_an_error_is_a_miss(tmp_path, capsys):
    write_log(tmp_path, {**FIGURES, "errors": 2})
    assert lane18.main(["--workdir", str(tmp_path), "--collect-only"]) == 1
    assert "lane18: missed, 2 errors" in capsys.readouterr().out


@pytest.mark.parametrize("figures", [None, {k: v for k, v in FIGURES.items() if k != "errors"}])
def test_a_missing_log_or_figure_fails(tmp_path, figures):
    if figures is not None:
        write_log(tmp_path, figures)
    assert lane18.main(["--workdir", str(tmp_path), "--collect-only"]) == 1
