"""Tests of egal.corner's Corner and egal.oscfixture's oscillator fixture: missing or implausible
inputs fail, the fixture ties the band and code bits to the rails most significant bit first and starts
the idac's gate at its bias; and the measurements on the fixture (egal.ringisf, egal.dacnoise,
egal.ringnoise) refuse implausible inputs before any run."""

import numpy as np
import pytest

from egal import dacnoise, oscfixture, ringisf, ringnoise
from egal.corner import Corner


def test_corner_and_fixture_inputs(tmp_path):
    h = tmp_path / "h.sp"
    h.write_text("* header\n")
    with pytest.raises(ValueError):
        Corner(tmp_path / "nowhere", h, h, 0.7)
    with pytest.raises(ValueError):
        Corner(tmp_path, tmp_path / "missing.sp", h, 0.7)
    with pytest.raises(ValueError):
        Corner(tmp_path, h, h, 7.0)
    with pytest.raises(ValueError):
        oscfixture._osc_fixture(16, 0, 0.4, 0.7)
    with pytest.raises(ValueError):
        oscfixture._osc_fixture(0, 1024, 0.4, 0.7)
    with pytest.raises(ValueError):
        oscfixture._osc_fixture(0, 3, 0.9, 0.7)       # not a gate bias
    with pytest.raises(ValueError):
        oscfixture._osc_fixture(0, 3, 0.4, 7.0)       # not a supply
    text = oscfixture._osc_fixture(5, 0b1000000001, 0.41, 0.7)
    # band 0101 and code 1000000001 (10 bits), most significant bit first, tied to the rails
    assert "xdco osc_p osc_n 0 vdd 0 vdd itune 0 dco" in text
    assert "xidac vdd 0 0 0 0 0 0 0 0 vdd 0 itune vdd 0 idac" in text
    assert ".ic v(xidac.pg)=0.410000 v(xidac.pbias)=0.410000 v(vdd)=0.700000" in text
    # the link INVx4's output: a local net's 0.15 fF unless the caller (bench loop's DAC steps) gives another
    assert "Cw_clkb clk_b 0 {1.5e-16*wire_scale*cap_scale}" in text.splitlines()
    text = oscfixture._osc_fixture(5, 0b1000000001, 0.41, 0.7, link_out_f=1.0e-15)
    assert "Cw_clkb clk_b 0 {1e-15*wire_scale*cap_scale}" in text.splitlines()
    for bad in (0.0, -1e-15, 1e-9, float("nan")):
        with pytest.raises(ValueError):
            oscfixture._osc_fixture(5, 3, 0.41, 0.7, link_out_f=bad)
    c = Corner(tmp_path, h, h, 0.7)
    with pytest.raises(ValueError):
        ringisf.isf(c, 5, 120, 1e6, 0.4)              # not a ring frequency
    with pytest.raises(ValueError):
        ringisf.isf(c, 5, 120, 5e9, 0.4, q_kick=1e-13)  # not a small kick
    with pytest.raises(ValueError):
        dacnoise.dac_noise(c, 120, 2.0)               # outside the idac's range
    with pytest.raises(ValueError):
        ringnoise.ring_noise(c, 5, {"osc_p": np.zeros(4)}, np.zeros(4))
