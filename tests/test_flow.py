import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def slack_table(groups):
    lines = ["Group                                   Slack", "---------------------------------------------"]
    lines += [f"{name:<37}{value:>8.3f}" for name, value in groups.items()]
    return lines


def corner_report(setup_slow, hold_slow, setup_fast, hold_fast, unit="ps"):
    lines = ["read_db 6_final.odb", f" time 1{unit}", " capacitance 1fF", " power 1pW"]
    for corner, setup, hold in (("slow", setup_slow, hold_slow), ("fast", setup_fast, hold_fast)):
        lines.append(f"setup {corner}")
        lines += slack_table({"asynchronous": 1250.838, "clk": setup})
        lines.append(f"hold {corner}")
        lines += slack_table({"asynchronous": 88.424, "clk": hold})
        lines.append(f"power {corner}")
        lines += POWER_TABLE.splitlines()
    lines += ["cells"] + CELLS.splitlines()
    lines += ["die 0.0 0.0 20.99 20.99", "report finished"]
    return "\n".join(lines) + "\n"


POWER_TABLE = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           9.1914e-05 1.1573e-05 2.2341e-08 1.0351e-04  36.6%
Clock                4.9810e-05 5.0170e-05 7.1055e-09 9.9987e-05  35.3%
----------------------------------------------------------------
Total                1.8481e-04 9.8096e-05 1.0006e-07 2.8301e-04 100.0%
                          65.3%      34.7%       0.0%"""

CELLS = """\
Cell type report:                       Count       Area
  Fill cell                              1441     136.83
  Tap cell                                124       3.62
  Sequential cell                         139      52.69
  Multi-Input combinational cell          500      52.07
  Total                                  2204     245.21"""


def test_slack_in_ps_is_converted_to_ns():
    by_corner, worst = flow.slacks_ns(corner_report(82.031, 41.284, 90.080, 24.022))
    assert by_corner["slow"]["setup"] == pytest.approx(0.082031)
    assert by_corner["fast"]["hold"] == pytest.approx(0.024022)
    assert worst == pytest.approx({"setup": 0.082031, "hold": 0.024022})


def test_slack_in_ns_is_kept():
    _, worst = flow.slacks_ns(corner_report(0.5, 0.04, 0.6, 0.03, unit="ns"))
    assert worst == pytest.approx({"setup": 0.5, "hold": 0.03})


def test_negative_slack_keeps_its_sign():
    _, worst = flow.slacks_ns(corner_report(-1598.4, 41.0, 90.0, -12.5))
    assert worst == pytest.approx({"setup": -1.5984, "hold": -0.0125})


def test_worse_group_is_taken():
    text = corner_report(82.0, 41.0, 90.0, 24.0).replace("88.424", "-5.000", 1)
    _, worst = flow.slacks_ns(text)
    assert worst["hold"] == pytest.approx(-0.005)


@pytest.mark.parametrize("slow, fast, expected", [(30.0, 70.0, 0.030), (70.0, 30.0, 0.030)])
def test_worse_corner_in_either_order(slow, fast, expected):
    _, worst = flow.slacks_ns(corner_report(slow, slow, fast, fast))
    assert worst == pytest.approx({"setup": expected, "hold": expected})


def test_missing_time_unit_fails():
    with pytest.raises(flow.ReportError):
        flow.slacks_ns(corner_report(82.0, 41.0, 90.0, 24.0).replace(" time 1ps\n", ""))


def test_missing_corner_fails():
    text = corner_report(82.0, 41.0, 90.0, 24.0)
    with pytest.raises(flow.ReportError):
        flow.slacks_ns(text[:text.index("setup fast")])


def test_garbled_slack_line_fails():
    text = corner_report(82.0, 41.0, 90.0, 24.0).replace("82.000", "82.0x0")
    with pytest.raises(flow.ReportError):
        flow.slacks_ns(text)


def test_power_total_in_milliwatts():
    assert flow.power_mw(corner_report(82.0, 41.0, 90.0, 24.0), "slow") == pytest.approx(0.28301)


def test_power_without_total_fails():
    text = corner_report(82.0, 41.0, 90.0, 24.0).replace("Total                1.8481e-04", "Sum 1.8481e-04")
    with pytest.raises(flow.ReportError):
        flow.power_mw(text, "fast")


def test_cells_leave_out_fill_and_tap():
    count, area = flow.cell_usage(corner_report(82.0, 41.0, 90.0, 24.0))
    assert count == 639
    assert area == pytest.approx(104.76)


def test_die_area():
    assert flow.die_area_um2(corner_report(82.0, 41.0, 90.0, 24.0)) == pytest.approx(440.5801)


ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO DRT-0180] Post processing.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

DRC_ENTRY = """\
violation type: Metal Spacing
\tsrcs: inst:regs.pump_table\\[21\\]$_DFFE_PN0P_ net:clknet_4_8_0_clk
\tbbox = (3.5820, 11.1760) - (3.5980, 11.1770) on Layer M1
"""


def test_violations_add_drc_and_last_antenna_check():
    assert flow.route_violations(DRC_ENTRY * 2, ROUTE_LOG.format(drc=2, antenna=1)) == 3


def test_clean_route():
    assert flow.route_violations("", ROUTE_LOG.format(drc=0, antenna=0)) == 0


def test_drc_report_disagreeing_with_log_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("", ROUTE_LOG.format(drc=2, antenna=0))


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in ROUTE_LOG.format(drc=0, antenna=0).splitlines() if "ANT-" not in line)
    with pytest.raises(flow.ReportError):
        flow.route_violations("", log)
