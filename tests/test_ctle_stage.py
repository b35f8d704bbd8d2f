"""The CTLE cell's stage parameter, on one CTLE at tt."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from characterise import spice


def ctle_deck(stage, code=15):
    header = spice.header("tt")
    cells = spice.cells(["bias", "ctle"])
    bits = "\n".join(f"Vcode{bit} code{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}"
                     for bit in range(4))
    return ("* one CTLE, AC\n" + header + cells + "\n"
            "Vdd vdd 0 {vdd}\nIref vdd iref 20u\n"
            "xbias iref ictle igain ibase vcm_in vdd 0 bias\n" + bits + "\n"
            "Vinp inp vcm_in dc 0 ac 0.5\nVinn inn vcm_in dc 0 ac -0.5\n"
            f"xctle inp inn outp outn code3 code2 code1 code0 ictle vdd 0 ctle stage={stage}\n"
            "Cloadp outp 0 20f\nCloadn outn 0 20f\n"
            ".control\nac dec 20 10meg 40g\n"
            "let gain = abs(v(outp) - v(outn))\n"
            "meas ac gain_low find gain at=50meg\n"
            "meas ac gain_nyquist find gain at=8g\n"
            ".endc\n.end\n")


def peaking_db(stage, workdir, code=15):
    _, figures = spice.run(ctle_deck(stage, code), workdir, name="ctle")
    return 20 * np.log10(figures["gain_nyquist"] / figures["gain_low"])


@pytest.mark.parametrize("stage", [4, 0, 2.5])
def test_unknown_stage_fails(stage, tmp_path):
    # ngspice exits 1 on the first load, whose value is infinite
    with pytest.raises(spice.SpiceError, match=r"unknown parameter \(inf\)"):
        spice.run(ctle_deck(stage), tmp_path, name="ctle")


def test_stage3_is_not_stage2(tmp_path):
    second = peaking_db(2, tmp_path / "second")
    third = peaking_db(3, tmp_path / "third")
    assert third > second + 3.0


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_known_stages_peak_more_at_code15_than_at_code0(stage, tmp_path):
    assert peaking_db(stage, tmp_path / "high", 15) > peaking_db(stage, tmp_path / "low", 0) + 0.3
