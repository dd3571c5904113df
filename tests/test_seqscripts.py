# ==============================================================================
# test_seqscripts.py   report readers of seqbench.py and seqflow.py
# ==============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import seqbench  # noqa: E402
import seqflow  # noqa: E402


# worst slack over corners

def report(values):
    lines = []
    for (corner, delay), slacks in values.items():
        lines.append(f"paths {corner} {delay}")
        for slack in slacks:
            state = "MET" if slack >= 0 else "VIOLATED"
            lines.append(f"Startpoint: a\n  {slack:.4f}   slack ({state})")
    return "\n".join(lines)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_per_corner_in_both_orders(order):
    values = {("slow", "max"): [1.5, -0.25][::order], ("slow", "min"): [0.2, 0.1][::order],
              ("fast", "max"): [2.0, 3.0][::order], ("fast", "min"): [-0.05, 0.3][::order]}
    worst = seqflow.slacks(report(values))
    assert worst == {("slow", "max"): -0.25, ("slow", "min"): 0.1,
                     ("fast", "max"): 2.0, ("fast", "min"): -0.05}


def test_missing_corner_fails():
    values = {("slow", "max"): [1.0], ("slow", "min"): [0.1], ("fast", "max"): [1.0]}
    with pytest.raises(seqflow.FlowError, match="min path"):
        seqflow.slacks(report(values))


def test_garbled_slack_report_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.slacks("paths slow max\nslack (MET)\n")


def test_drc_and_router_counts(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text("violation type: Short\n  srcs: a b\nviolation type: EOL\n  srcs: c\n")
    assert seqflow.drc_count(drc) == 2
    with pytest.raises(seqflow.FlowError, match="not written"):
        seqflow.drc_count(tmp_path / "none.rpt")
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert seqflow.route_drc(metrics) == 3
    metrics.write_text(json.dumps({"detailedroute__route__wirelength": 3}))
    with pytest.raises(seqflow.FlowError):
        seqflow.route_drc(metrics)


def test_antenna_line():
    assert seqflow.antenna_nets("x\nantenna_nets 4\n") == 4
    with pytest.raises(seqflow.FlowError):
        seqflow.antenna_nets("antenna_nets\n")


# reset test inputs

NETLIST = """\
  sg13g2_dfrbpq_1 _10_ (
    .CLK(clk),
    .D(one),
    .Q(first),
    .RESET_B(rst_n)
  );
  sg13g2_sdfbbp_1 _11_ (
    .CLK(clk),
    .D(first),
    .RESET_B(one),
    .SET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _12_ (
    .CLK(clk),
    .D(first),
    .RESET_B(running)
  );
"""


def sdf(recovery, removal):
    cells = []
    for (name, pin), late, early in zip((("_10_", "RESET_B"), ("_11_", "SET_B")), recovery, removal):
        cells.append(f""" (CELL
  (CELLTYPE "cell")
  (INSTANCE {name})
  (TIMINGCHECK
    (REMOVAL (posedge {pin}) (posedge CLK) ({early}:{early}:{early}))
    (RECOVERY (posedge {pin}) (posedge CLK) ({late}:{late}:{late}))
  )
 )
""")
    return "(DELAYFILE\n" + "".join(cells) + ")\n"


def test_flops_released_by_rst_n():
    assert seqbench.reset_flops(NETLIST) == [("sg13g2_dfrbpq_1", "_10_", "int_fwire_r"),
                                             ("sg13g2_sdfbbp_1", "_11_", "int_fwire_s")]
    with pytest.raises(seqbench.BenchError):
        seqbench.reset_flops(NETLIST.replace("rst_n", "other"))


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_widest_in_both_orders(order):
    flops = seqbench.reset_flops(NETLIST)
    text = sdf([0.2, 0.3][::order], [-0.25, -0.1][::order])
    assert seqbench.release_window(text, flops) == (0.3, -0.1)


def test_window_without_check_fails():
    flops = seqbench.reset_flops(NETLIST)
    text = sdf([0.2, 0.3], [-0.25, -0.1]).replace("RECOVERY", "SETUP")
    with pytest.raises(seqbench.BenchError, match="RECOVERY"):
        seqbench.release_window(text, flops)


def test_figure_lines():
    assert seqbench.figure("a\nfailures = 7\n", "failures", "log") == 7
    for text in ("failures = x\n", "", "failures = 1\nfailures = 2\n"):
        with pytest.raises(seqbench.BenchError):
            seqbench.figure(text, "failures", "log")
