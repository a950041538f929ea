from pathlib import Path

import pytest

from kersamp.flow_bench import (NetlistError, ReportError, outputs_not_from_flop, parse_route_check, parse_timing,
                                read_liberty, worst_over_corners)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_one_corner_report():
    assert parse_timing(case("flow_sta_slow.txt")) == {"setup": 11.159, "hold": 0.3425}
    assert parse_timing(case("flow_sta_fast.txt")) == {"setup": 12.0058, "hold": 0.1897}


def test_negative_slack_keeps_its_sign():
    assert parse_timing(case("flow_sta_violated.txt")) == {"setup": -1.25, "hold": 0.04}


def test_worst_of_slow_and_fast_in_both_orders():
    slow, fast, violated = case("flow_sta_slow.txt"), case("flow_sta_fast.txt"), case("flow_sta_violated.txt")

    # slow has the worse setup, fast the worse hold
    assert worst_over_corners({"slow": slow, "fast": fast}) == (11.159, 0.1897)
    assert worst_over_corners({"fast": fast, "slow": slow}) == (11.159, 0.1897)

    # now fast has the worse setup, slow the worse hold
    assert worst_over_corners({"slow": fast, "fast": slow}) == (11.159, 0.1897)
    assert worst_over_corners({"slow": slow, "fast": violated}) == (-1.25, 0.04)
    assert worst_over_corners({"slow": violated, "fast": fast}) == (-1.25, 0.04)


def test_missing_corner_fails():
    with pytest.raises(ReportError):
        worst_over_corners({"slow": case("flow_sta_slow.txt")})


@pytest.mark.parametrize("text", [
    "",
    case("flow_sta_truncated.txt"),
    case("flow_sta_unconstrained.txt"),
    "worst slack max INF\nworst slack min INF\n",
    case("flow_sta_fast.txt") + case("flow_sta_slow.txt"),
])
def test_garbled_timing_fails(text):
    with pytest.raises(ReportError):
        parse_timing(text)


def test_route_check_counts_drc_and_antenna():
    assert parse_route_check(case("flow_drc_two.rpt"), case("flow_antenna_one.log")) == 3
    assert parse_route_check("", "[INFO ANT-0002] Found 0 net violations.\n") == 0


def test_garbled_route_check_fails():
    with pytest.raises(ReportError):
        parse_route_check(case("flow_drc_two.rpt"), "")
    with pytest.raises(ReportError):
        parse_route_check("no markers here\n", case("flow_antenna_one.log"))


# Sequencer outputs in the final netlist

def netlist_check(text):
    return outputs_not_from_flop(text, case("flow_cells.lib"))


def test_liberty_cells():
    cells = read_liberty(case("flow_cells.lib"))
    assert cells["sg13g2_dfrbp_1"] == ("flop", {"Q": "IQ", "Q_N": "IQN"}, ["CLK", "D", "RESET_B"], ("IQ", "IQN"))
    assert cells["sg13g2_buf_2"] == ("logic", {"X": "A"}, ["A"], ())
    with pytest.raises(NetlistError):
        read_liberty("library (empty) {\n}\n")


def test_every_output_from_a_flop():
    # busy from Q, phi through a hold delay cell and a buffer, code[0] from Q_N, code[1] by an assign
    assert netlist_check(case("flow_netlist_clean.v")) == {}


def test_gate_between_flop_and_output():
    assert netlist_check(case("flow_netlist_gate.v")) == {"phi": "output1 (sg13g2_nand2_1)"}


@pytest.mark.parametrize("change, offending", [
    (("assign code[1] = \\code_q[1] ;", "assign code[1] = start;"), {"code[1]": "input start"}),
    (("assign code[1] = \\code_q[1] ;", "assign code[1] = 1'b0;"), {"code[1]": "constant 1'b0"}),
    (("sg13g2_buf_2 output1 (.A(net2),\n    .X(phi));", "sg13g2_inv_1 output1 (.A(net2),\n    .Y(phi));"),
     {"phi": "output1 (sg13g2_inv_1)"}),
])
def test_outputs_from_an_inverter_an_input_or_a_constant(change, offending):
    text = case("flow_netlist_clean.v").replace(*change)
    assert text != case("flow_netlist_clean.v")
    assert netlist_check(text) == offending


@pytest.mark.parametrize("text", [
    case("flow_netlist_garbled.v"),
    case("flow_netlist_clean.v").replace("endmodule", ""),
    case("flow_netlist_clean.v").replace(".Q(busy),", ".Q(busy),\n    .D(start),"),
    case("flow_netlist_clean.v").replace("sg13g2_buf_2 output1", "sg13g2_buf_9 output1"),
    case("flow_netlist_clean.v").replace("hold1 (.A(net1),", "hold1 (.A(net2),"),
    case("flow_netlist_clean.v").replace(" output busy;", ""),
    case("flow_netlist_clean.v").replace(".Q_N(code[0])", ".Q_N(_5_)"),
    case("flow_netlist_clean.v").replace(".X(phi)", ".Y(phi)"),
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ReportError):
        netlist_check(text)
