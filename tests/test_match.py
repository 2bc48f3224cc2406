import numpy as np
import pytest

import match
import spice

POINTS = [match.Point("lock", 2.5e9, 1, 9, 0.33, 0.2), match.Point("gain_low", 1.9e9, 3, 6, 0.34, 0.16),
          match.Point("gain_high", 2.05e9, 2, 8, 0.30, 0.23)]


def test_probes_split_each_drain_with_a_zero_volt_source():
    lines = ["Nxbias.nout nbias nbias 0 0 nmos_lvt l=42n nfin=4", "Nxctrl.nfix vbp nbias 0 0 nmos_lvt l=42n nfin=28",
             "Nxpump.nref_n xpump.pmirror nbias 0 0 nmos_lvt l=42n nfin=2",
             "Nxpreset.nrs xpreset.feed nbias 0 0 nmos_lvt l=42n nfin=6", "Rother a b 1k"]
    out = match.probed(lines)
    assert "Nxbias.nout probe_nbias_drain nbias 0 0 nmos_lvt l=42n nfin=4" in out
    assert "vprobe_nbias nbias probe_nbias_drain 0" in out
    assert "vprobe_pump_unit xpump.pmirror probe_pump_unit_drain 0" in out
    assert "Rother a b 1k" in out and len(out) == len(lines) + len(match.PROBES)
    with pytest.raises(RuntimeError, match="fixed"):
        match.probed([line for line in lines if "nfix" not in line])


def test_every_seed_takes_both_sides_at_every_point_and_the_probes_once():
    conditions = match.conditions(POINTS)
    assert [(index, side) for index, _, side in conditions] == [(0, "up"), (0, "dn"), (1, "up"), (1, "dn"), (2, "up"),
                                                                 (2, "dn")]
    nodeset = {(index, side): {"nbias": 0.3} for index, _, side in conditions}
    deck = match.op_deck(spice.corner("tt"), match.mismatch.subcircuits(match.mismatch.cell_text()), 1, POINTS, nodeset)
    control = deck.split(".control")[1]
    assert control.count("\nop") == 6 and control.count("echo probe_") == len(match.PROBES)
    # point 1 has code 6: bits 1 and 2 on
    block = control.split("alter vhold dc = 0.3400000")[1].split("\nop")[0]
    assert "alter vcode1 dc = 0.7" in block and "alter vcode2 dc = 0.7" in block and "alter vcode0 dc = 0" in block
    assert "delvtrand=" in deck.split(".control")[0] and ".nodeset v(nbias)=0.3" in deck


def test_zero_charge_between_the_cycles_around_it():
    errors = np.array([-6, -4, -2, 0, 2, 4]) * 1e-12
    charges = (errors + 1.5e-12) * 40e-6
    assert match.zero_charge(errors[::-1], charges[::-1]) == pytest.approx(-1.5e-12)
    with pytest.raises(RuntimeError, match="0 times"):
        match.zero_charge(errors, np.abs(charges) + 1e-18)


def test_estimate_from_the_currents():
    nominal = ({"lock": (45e-6, 45e-6), "gain_low": (30e-6, 30e-6), "gain_high": (40e-6, 40e-6)},
               {"nbias": 10e-6, "fixed": 70e-6, "pump_unit": 5e-6, "preset": 15e-6})
    currents = {"lock": (49.5e-6, 45e-6), "gain_low": (30e-6, 30e-6), "gain_high": (44e-6, 44e-6)}
    probes = {"nbias": 11e-6, "fixed": 77e-6, "pump_unit": 5e-6, "preset": 15e-6}
    seed = match.estimate(7, currents, probes, nominal, POINTS, 34e-12)
    assert seed.updn_pct == pytest.approx(200 * 4.5 / 94.5)
    # up 10% strong: the dn pulse is longer, by the reset pulse times 1 - dn/up
    assert seed.static_shift == pytest.approx(34e-12 * (45 / 49.5 - 1))
    assert seed.gains["gain_high"] == pytest.approx(0.23 * 1.1) and seed.gains["gain_low"] == pytest.approx(0.16)
    assert seed.probes_pct["nbias"] == pytest.approx(10) and seed.copies_pct["fixed"] == pytest.approx(0, abs=1e-9)
    assert seed.copies_pct["pump_unit"] == pytest.approx(100 * (1 / 1.1 - 1))
