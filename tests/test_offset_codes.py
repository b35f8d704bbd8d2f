import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import offset_codes  # noqa: E402


def test_largest_change_is_the_spread_of_the_codes():
    assert offset_codes.largest_change({0: 1e-3, 8: -2e-3, 15: 0.5e-3}) == pytest.approx(3e-3)
    assert offset_codes.largest_change({0: -2e-3, 8: 1e-3, 15: 0.5e-3}) == pytest.approx(3e-3)


@pytest.mark.parametrize("offsets", [{0: 1e-3}, {0: 1e-3, 8: float("nan")}, {}])
def test_change_of_too_few_or_garbled_offsets_raises(offsets):
    with pytest.raises(offset_codes.OffsetCodesError):
        offset_codes.largest_change(offsets)


def test_summary_picks_the_worst_draw_in_either_order():
    quiet = {0: 1e-3, 8: 1.1e-3, 15: 1.0e-3}
    moving = {0: -4e-3, 8: -1e-3, 15: -2e-3}
    for rows in ({"ash_chain": quiet, "birch_chain": moving},
                 {"birch_chain": moving, "ash_chain": quiet}):
        figures, worst = offset_codes.summary(rows, 5e-3)
        assert worst == "birch_chain"
        assert figures["change_worst_nv"] == pytest.approx(3e6)
        assert figures["change_worst_steps"] == pytest.approx(0.6)
        assert figures["offset_code0_rms_mv"] == pytest.approx(np.sqrt((1 + 16) / 2))


@pytest.mark.parametrize("step", [0.0, -5e-3, float("nan")])
def test_summary_needs_a_positive_trim_step(step):
    with pytest.raises(offset_codes.OffsetCodesError):
        offset_codes.summary({"ash_chain": {0: 0.0, 8: 1e-3}}, step)


def test_summary_of_no_draws_raises():
    with pytest.raises(offset_codes.OffsetCodesError):
        offset_codes.summary({}, 5e-3)


def test_deck_sets_every_code_before_its_operating_point():
    text = offset_codes.deck("* header", "* cells", "* chain", "code_chain_ash", 0.7)
    control = text.split(".control")[1].splitlines()
    writes = [index for index, line in enumerate(control) if line.startswith("write")]
    assert [control[index].split()[1] for index in writes] == ["code00.raw", "code08.raw",
                                                                 "code15.raw"]
    # code 15 raises every bit, code 8 only bit 3
    assert control[writes[1] - 2] == "alter @vcode3[dc] = 0.7"
    assert control[writes[1] - 3] == "alter @vcode2[dc] = 0"
    assert all(f"alter @vcode{bit}[dc] = 0.7" in control[writes[1] + 1:writes[2]]
               for bit in range(4))
