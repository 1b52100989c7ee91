import json
import os
from pathlib import Path

import pytest

from commands import run_module
from fustap import flow_report

# a 4 ns input delay into a flop through two buffers on a 10 ns clock
CHAIN_NETLIST = """\
module chain (clock, data);
  input clock;
  input data;
  wire high;
  wire first_out;
  wire second_out;
  wire captured;

  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_buf_1 first (.A(data), .X(first_out));
  sg13g2_buf_1 second (.A(first_out), .X(second_out));
  sg13g2_dfrbpq_1 capture (.CLK(clock), .D(second_out), .RESET_B(high), .Q(captured));
endmodule
"""

CHAIN_SDC = """\
create_clock -name clock -period 10.0 [get_ports clock]
set_input_delay 4.0 -clock clock [get_ports data]
"""

STA_OUTPUT = """\
worst slack max 1.6928
worst slack min -0.0421
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             8.30e-05   2.55e-06   6.85e-08   8.56e-05  59.3%
Total                  1.22e-04   2.24e-05   1.54e-07   1.44e-04 100.0%
                          84.4%      15.5%       0.1%
"""


def libraries():
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME must point at OpenROAD-flow-scripts"
    return Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"


def chain_slack(folder, corner, derate):
    netlist = folder / "chain.v"
    sdc = folder / "chain.sdc"
    netlist.write_text(CHAIN_NETLIST)
    sdc.write_text(CHAIN_SDC)
    return flow_report.run_sta(libraries() / flow_report.LIBERTY[corner], netlist, sdc,
                               derate=derate, design="chain")


def test_parse_known_answer():
    figures = flow_report.parse_sta(STA_OUTPUT)
    assert figures == {"setup": 1.6928, "hold": -0.0421, "power": 1.44e-4}


@pytest.mark.parametrize("text", [
    STA_OUTPUT.replace("worst slack min -0.0421\n", ""),
    STA_OUTPUT.replace("worst slack max 1.6928\n", ""),
    STA_OUTPUT.replace("1.6928", "abc"),
    STA_OUTPUT.replace("-0.0421", "INF"),
    STA_OUTPUT + "worst slack max 0.5\n",
    STA_OUTPUT.replace("Total                  1.22e-04   2.24e-05   1.54e-07   1.44e-04 100.0%\n", ""),
    STA_OUTPUT.replace("1.44e-04 100.0%", "0.00e+00 100.0%"),
    "",
])
def test_parse_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        flow_report.parse_sta(text)


@pytest.mark.parametrize("values, corner, least", [
    ({"slow": -0.10, "fast": 0.20}, "slow", -0.10),
    ({"slow": 0.20, "fast": -0.10}, "fast", -0.10),
    ({"fast": 0.30, "slow": 0.05}, "slow", 0.05),
])
def test_worst_in_either_order(values, corner, least):
    assert flow_report.worst(values) == (corner, least)


def test_worst_of_nothing():
    with pytest.raises(ValueError):
        flow_report.worst({})


def write_metrics(work, violations=0, cells=133, area=2543.79):
    logs = work / "logs" / "ihp-sg13g2" / "los_logic" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": cells,
        "finish__design__instance__area__stdcell": area,
    }))
    return logs


def fake_sta(by_corner):
    def sta(liberty, netlist, sdc, spef):
        assert Path(netlist).name == "6_final.v" and Path(spef).name == "6_final.spef"
        corner = next(name for name, file in flow_report.LIBERTY.items() if Path(liberty).name == file)
        return by_corner[corner]
    return sta


@pytest.mark.parametrize("slow, fast, setup_worst, hold_worst", [
    ({"setup": 1.5, "hold": 0.30, "power": 1.4e-4}, {"setup": 1.9, "hold": 0.08, "power": 2.2e-4},
     1.5, 0.08),
    ({"setup": 1.9, "hold": 0.08, "power": 1.4e-4}, {"setup": 1.5, "hold": 0.30, "power": 2.2e-4},
     1.5, 0.08),
])
def test_figures_of_a_run(tmp_path, slow, fast, setup_worst, hold_worst):
    write_metrics(tmp_path, violations=0)
    rows = flow_report.flow_figures(tmp_path, "/nowhere", sta=fake_sta({"slow": slow, "fast": fast}))
    figures = {name: value for name, value, _ in rows}
    assert figures == {
        "setup_slow_ns": slow["setup"], "setup_fast_ns": fast["setup"], "setup_worst_ns": setup_worst,
        "hold_slow_ns": slow["hold"], "hold_fast_ns": fast["hold"], "hold_worst_ns": hold_worst,
        "drc_violations": 0, "cells": 133, "area_um2": 2543.79,
        "power_slow_mw": pytest.approx(0.14), "power_fast_mw": pytest.approx(0.22),
    }


@pytest.mark.parametrize("damage", ["no route metrics", "no report metrics", "garbled json",
                                    "missing key", "text value", "fractional count"])
def test_figures_reject_broken_metrics(tmp_path, damage):
    logs = write_metrics(tmp_path)
    route = logs / "5_2_route.json"
    report = logs / "6_report.json"
    if damage == "no route metrics":
        route.unlink()
    elif damage == "no report metrics":
        report.unlink()
    elif damage == "garbled json":
        route.write_text('{"detailedroute__route__drc_errors": ')
    elif damage == "missing key":
        report.write_text(json.dumps({"finish__design__instance__count__stdcell": 133}))
    elif damage == "text value":
        route.write_text(json.dumps({"detailedroute__route__drc_errors": "0"}))
    else:
        report.write_text(json.dumps({"finish__design__instance__count__stdcell": 132.5,
                                      "finish__design__instance__area__stdcell": 2543.79}))
    corner = {"setup": 1.0, "hold": 0.1, "power": 1e-4}
    with pytest.raises(ValueError):
        flow_report.flow_figures(tmp_path, "/nowhere", sta=fake_sta({"slow": corner, "fast": corner}))


def test_command_rejects_an_empty_folder(tmp_path):
    result = run_module("fustap.flow_report", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_sta_known_path(tmp_path, corner):
    figures = chain_slack(tmp_path, corner, flow_report.DERATE)
    assert 5.5 < figures["setup"] < 5.95
    assert 4.0 < figures["hold"] < 4.3
    assert figures["power"] > 0


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_derate_narrows_both_checks(tmp_path, corner):
    plain = chain_slack(tmp_path, corner, 0.0)
    derated = chain_slack(tmp_path, corner, flow_report.DERATE)
    assert 0.001 < plain["setup"] - derated["setup"] < 0.05
    assert 0.001 < plain["hold"] - derated["hold"] < 0.05


def test_sta_rejects_a_missing_netlist(tmp_path):
    sdc = tmp_path / "chain.sdc"
    sdc.write_text(CHAIN_SDC)
    with pytest.raises(ValueError):
        flow_report.run_sta(libraries() / flow_report.LIBERTY["slow"], tmp_path / "none.v", sdc,
                            design="chain")
