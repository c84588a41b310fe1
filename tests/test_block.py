# ----------------------------------------------------------------------------
# test_block.py
# Cells of the routed block and its timing report
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT
from updownflops import block
from updownflops.block import TimingError


NETLIST = ROOT / "block" / "central" / "block.v"
CONFIG  = ROOT / "signoff" / "updownflops.toml"
REPORT  = CASES / "sta_two_paths.rpt"


# ---- cells of the block ----------------------------------------------------------

def test_the_block_instantiates_every_library_cell():
    block.check_uses(NETLIST, CONFIG)


def test_a_library_cell_the_block_lacks_fails(tmp_path):
    config = tmp_path / "updownflops.toml"
    config.write_text(CONFIG.read_text().replace('cells     = ["detclkdrv_2", "detffq_1"]',
                                                 'cells     = ["detclkdrv_2", "detffq_1", '
                                                 '"detffq_2"]'))
    assert "detffq_2" in config.read_text()
    with pytest.raises(TimingError, match="no instance of detffq_2"):
        block.check_uses(NETLIST, config)


def test_comments_and_declarations_are_no_instances():
    text = ("module top (input a, output y);\n  wire w;\n  // detffq_1 u_x (\n"
            "  /* detclkdrv_2 u_y ( */\n  sg13g2_inv_1 u_z (.A(a), .Y(y));\nendmodule\n")
    assert block.masters(text) == {"sg13g2_inv_1"}


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(TimingError, match="no netlist"):
        block.check_uses(tmp_path / "block.v", CONFIG)


# ---- timing report -----------------------------------------------------------------

def _paths_swapped(text):
    """The report with its paths in the other order."""
    head, *paths = text.split("Startpoint:")
    tail = paths[-1].split("end of report")
    paths[-1] = tail[0]
    return head + "".join("Startpoint:" + path for path in reversed(paths)) + "end of report\n"


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_the_worst_slack_of_each_type_is_picked_in_both_orders(order):
    text = REPORT.read_text()
    if order == "reversed":
        text = _paths_swapped(text)
    corner, libraries, paths = block.read_report(text)
    assert corner == "ss 1.08 V 125 C" and len(libraries) == 2
    setup, hold = block.worst(paths, "max"), block.worst(paths, "min")
    assert (setup.slack, setup.end) == (0.391, "dout[3] (output port clocked by clk)")
    assert (hold.slack, hold.start) == (0.076, "u_d (positive level-sensitive latch clocked by "
                                               "clk')")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("                                     0.391   slack (MET)\n", ""),
     "no slack line"),
    (lambda text: text.replace("end of report\n", ""), "before its end"),
    (lambda text: text.replace("corner ss 1.08 V 125 C\n", ""), "0 corner lines"),
    (lambda text: text.replace("0.391   slack (MET)", "0.39l   slack (MET)"), "unparsed"),
    (lambda text: text.replace("0.391   slack (MET)", "-0.391   slack (MET)"), "marked MET"),
    (lambda text: text.replace("Path Type: min", "Path Type: typ"), "path type"),
])
def test_a_garbled_report_fails(change, message):
    with pytest.raises(TimingError, match=message):
        block.read_report(change(REPORT.read_text()))


def test_a_missing_report_fails(tmp_path, capsys):
    assert block.main([str(tmp_path / "sta_ss.rpt")]) == 1
    assert "no timing report" in capsys.readouterr().err


def test_a_negative_slack_fails_the_command(tmp_path, capsys):
    report = tmp_path / "sta_ss.rpt"
    report.write_text(REPORT.read_text().replace("0.076   slack (MET)",
                                                 "-0.012   slack (VIOLATED)"))
    assert block.main([str(report)]) == 1
    assert "hold worst slack -0.012 ns (VIOLATED)" in capsys.readouterr().out
    assert block.main([str(REPORT)]) == 0
