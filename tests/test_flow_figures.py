"""Tests of the sequencer flow figures."""

import json

import pytest

from flow.flow_figures import (DELAY_CORNERS, OUTPUTS, FlowError, corner_figures, main,
                               parse_paths, route_violations, worst_slack)

CHECKS = {
    "setup": "library setup time",
    "hold": "library hold time",
    "recovery": "library recovery time",
    "removal": "library removal time",
    "output": "output external delay",
    "bound": "max_delay",
}


def path(endpoint, path_type, check, slack, launch=0.0, edge="rise", arrival=None, output=False):
    """One path in the layout of OpenSTA's full report."""
    arrival = launch + 0.5 if arrival is None else arrival
    kind = "output port clocked by clk" if output else "rising edge-triggered flip-flop clocked by clk"
    return f"""Startpoint: start_reg (rising edge-triggered flip-flop clocked by clk)
Endpoint: {endpoint} ({kind})
Path Group: clk
Path Type: {path_type}

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       {launch:.4f}    {launch:.4f}   clock clk ({edge} edge)
                       0.3000    {launch + 0.3:.4f}   clock network delay (propagated)
   0.0100    0.0500    {arrival - launch - 0.3:.4f}    {arrival:.4f} ^ {endpoint} (out)
                                 {arrival:.4f}   data arrival time

                       2.5000    2.5000   clock clk (rise edge)
                      -0.1000    2.4000   {CHECKS[check]}
                                 2.4000   data required time
-------------------------------------------------------------------------------
                                 2.4000   data required time
                                -{arrival:.4f}   data arrival time
-------------------------------------------------------------------------------
                                 {slack:.4f}   slack (MET)

"""


def outputs(path_type, late_delay=0.7, early_delay=0.6, slow_port="wl_en"):
    """A path to every output port, slow_port launched on the falling edge and latest."""
    text = ""
    for port in OUTPUTS:
        launch = 1.25 if port == slow_port else 0.0
        delay = late_delay if path_type == "max" else early_delay
        if port != slow_port:
            delay -= 0.1
        text += path(port, path_type, "output", 0.3, launch=launch, edge="fall" if launch else "rise",
                     arrival=launch + delay, output=True)
    return text


def test_known_slacks_and_delays():
    late = path("x_reg/D", "max", "setup", 0.25) + path("y_reg/RESET_B", "max", "recovery", 0.6)
    late += outputs("max")
    early = path("x_reg/D", "min", "hold", 0.07) + path("y_reg/RESET_B", "min", "removal", 0.15)
    early += outputs("min")
    figures = corner_figures(late, early, "slow")
    assert figures["late_setup"] == pytest.approx(0.25)
    assert figures["late_recovery"] == pytest.approx(0.6)
    assert figures["early_hold"] == pytest.approx(0.07)
    assert figures["early_removal"] == pytest.approx(0.15)
    # wl_en leaves on the falling edge at 1.25 ns, which is taken off its arrival
    assert figures["delays"]["wl_en"]["late"] == pytest.approx(0.7)
    assert figures["delays"]["wl_en"]["early"] == pytest.approx(0.6)
    assert figures["delays"]["pc_b"]["late"] == pytest.approx(0.6)


def test_worst_slack_in_either_corner():
    for slow, fast in ((0.1, 0.4), (0.4, 0.1)):
        corners = {"slow": {"late_setup": slow, "late_output": 0.9},
                   "fast": {"late_setup": fast, "late_output": 0.8}}
        assert worst_slack(corners, "late", ("setup", "output")) == pytest.approx(0.1)
    corners = {"slow": {"late_setup": 0.5, "late_recovery": -0.02}, "fast": {"late_setup": 0.3}}
    assert worst_slack(corners, "late", ("setup", "recovery")) == pytest.approx(-0.02)


def test_latest_output_in_either_order():
    for port in ("pc_b", "d[3]"):
        late = outputs("max", late_delay=0.9, slow_port=port.split("[")[0])
        figures = corner_figures(late, outputs("min"), "fast")
        assert max(pair["late"] for pair in figures["delays"].values()) == pytest.approx(0.9)


def test_route_violations():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert route_violations(metrics) == 5
    with pytest.raises(FlowError):
        route_violations({"detailedroute__route__drc_errors": 0})
    with pytest.raises(FlowError):
        route_violations({"detailedroute__route__drc_errors": "none",
                          "detailedroute__antenna__violating__nets": 0})


def test_garbled_reports_fail():
    with pytest.raises(FlowError):
        parse_paths("")
    broken = path("x_reg/D", "max", "setup", 0.25).replace("slack (MET)", "")
    with pytest.raises(FlowError):
        parse_paths(broken)
    with pytest.raises(FlowError):
        parse_paths(path("x_reg/D", "max", "setup", 0.25).replace("0.2500   slack", "n/a   slack"))
    # a missing output port fails
    late = outputs("max").split("Startpoint:")
    with pytest.raises(FlowError):
        corner_figures("Startpoint:".join(late[:-1]), outputs("min"), "slow")


def write_run(folder, setup_note="", reset_checks=True):
    timing = folder / "timing"
    timing.mkdir()
    for corner in DELAY_CORNERS:
        late = path("x_reg/D", "max", "setup", 0.2) + outputs("max")
        early = path("x_reg/D", "min", "hold", 0.05) + outputs("min")
        if reset_checks:
            late += path("x_reg/RESET_B", "max", "recovery", 0.6)
            early += path("x_reg/RESET_B", "min", "removal", 0.15)
        (timing / f"{corner}.setup").write_text(setup_note)
        (timing / f"{corner}.max").write_text(late)
        (timing / f"{corner}.min").write_text(early)
    (folder / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0,
                                                   "detailedroute__antenna__violating__nets": 0}))


def test_run_prints_figures_and_delays(tmp_path, capsys):
    write_run(tmp_path)
    delays = tmp_path / "delays.inc"
    assert main([str(tmp_path), "--write-delays", str(delays)]) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 0.2000" in printed
    assert "hold_slack_ns = 0.0500" in printed
    assert "recovery_slack_ns = 0.6000" in printed
    assert "removal_slack_ns = 0.1500" in printed
    assert "route_violations = 0" in printed
    assert "clock_to_output_slow_ns = 0.7000" in printed
    assert ".param seq_delay_slow=0.700n seq_delay_typical=0.700n seq_delay_fast=0.700n" in \
        delays.read_text()
    assert main([str(tmp_path), "--compare-delays", str(delays)]) == 0
    delays.write_text(delays.read_text().replace("0.700n", "0.701n", 1))
    assert main([str(tmp_path), "--compare-delays", str(delays)]) == 1


def test_missing_or_unclean_run_fails(tmp_path):
    assert main([str(tmp_path)]) == 1
    write_run(tmp_path)
    (tmp_path / "timing" / "fast.min").unlink()
    assert main([str(tmp_path)]) == 1


def test_untimed_reset_fails(tmp_path):
    write_run(tmp_path, reset_checks=False)
    assert main([str(tmp_path)]) == 1


def test_check_setup_warning_fails(tmp_path):
    write_run(tmp_path, "Warning: There is 1 input port missing set_input_delay.\n  rst_n\n")
    assert main([str(tmp_path)]) == 1


def test_unreadable_route_metrics_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "route.json").write_text("{not json")
    assert main([str(tmp_path)]) == 1
