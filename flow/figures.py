"""flow/figures.py WORK: the figures of one OpenROAD flow run of naksar_logic (flow/run.sh).

Reads the flow's own reports under WORK/{reports,logs,results}/sky130hd/naksar_logic/base and
prints one `name = number` line a figure:
  setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
      worst slack at each corner (flow/slack.tcl's naksar_slack.rpt: the final database, the flow's
      SPEF, flow/constraint.sdc); setup_slack_ns and hold_slack_ns are the worse of the two corners.
  flow_setup_ws_ns, flow_hold_ws_ns
      the flow's own final report (6_report.json), both corners at once, beside them.
  electrical_violations
      pins over Liberty's slew, capacitance or fanout limits in the flow's final report (6_report.json).
  spef_unannotated_drivers
      drivers with loads whose nets the SPEF left without wires, wholly or partly (slack.tcl).
  drc_violations
      the detailed router's DRC count: 5_route_drc.rpt's violations, which must equal the metric
      detailedroute__route__drc_errors of 5_2_route.json.
  klayout_drc_violations
      items of the platform's KLayout DRC deck on the final GDS (6_drc.lyrdb, `make drc`).
  antenna_violations, antenna_nets
      violating pins and nets of the router's last antenna check (5_2_route.log, ANT-0001 and
      ANT-0002), which must equal the metrics of 5_2_route.json; drt_antennas.log must exist.
  cells, stdcell_area_um2, core_area_um2
      the final block's instances (taps included, fill cells not), their area and the core's
      (6_report.json).
A report that is missing, or a line or count that can't be read or doesn't agree with its twin,
stops the script with exit status 1 after saying which.
"""
import json
import pathlib
import re
import sys
import xml.etree.ElementTree as ET


class Unread(Exception):
    pass


def need(path):
    if not path.is_file():
        raise Unread(f"missing report {path}")
    return path


def last_int(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise Unread(f"no line for {what}")
    return int(found[-1])


def main(work):
    tail = pathlib.Path("sky130hd/naksar_logic/base")
    reports, logs, results = (work / d / tail for d in ("reports", "logs", "results"))
    fig = {}

    # Slack at each corner (flow/slack.tcl).
    text = need(reports / "naksar_slack.rpt").read_text()
    for kind in ("setup", "hold"):
        for corner in ("slow", "fast"):
            name = f"{kind}_slack_{corner}_ns"
            m = re.search(rf"^{name} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", text, re.M)
            if not m:
                raise Unread(f"naksar_slack.rpt has no line {name}")
            fig[name] = float(m.group(1))
        fig[f"{kind}_slack_ns"] = min(fig[f"{kind}_slack_slow_ns"], fig[f"{kind}_slack_fast_ns"])

    final = json.loads(need(logs / "6_report.json").read_text())
    for key, name in (("finish__timing__setup__ws", "flow_setup_ws_ns"),
                      ("finish__timing__hold__ws", "flow_hold_ws_ns")):
        if key not in final:
            raise Unread(f"6_report.json has no {key}")
        fig[name] = float(final[key])

    drv = 0
    for key in ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                "finish__timing__drv__max_fanout"):
        if key not in final:
            raise Unread(f"6_report.json has no {key}")
        drv += int(final[key])
    fig["electrical_violations"] = drv

    m = re.search(r"^unannotated_loaded_drivers = (\d+)$", text, re.M)
    if not m:
        raise Unread("naksar_slack.rpt has no line unannotated_loaded_drivers")
    fig["spef_unannotated_drivers"] = int(m.group(1))

    # The detailed router's DRC.
    route = json.loads(need(logs / "5_2_route.json").read_text())
    drc_text = need(reports / "5_route_drc.rpt").read_text()
    drc = len(re.findall(r"^\s*violation type", drc_text, re.M))
    if drc == 0 and drc_text.strip():
        raise Unread("5_route_drc.rpt is not empty but lists no 'violation type'")
    if "detailedroute__route__drc_errors" not in route:
        raise Unread("5_2_route.json has no detailedroute__route__drc_errors")
    if int(route["detailedroute__route__drc_errors"]) != drc:
        raise Unread(f"5_route_drc.rpt lists {drc} violations, the metric says "
                     f"{route['detailedroute__route__drc_errors']}")
    fig["drc_violations"] = drc

    # The platform's KLayout DRC deck.
    try:
        tree = ET.parse(need(reports / "6_drc.lyrdb"))
    except ET.ParseError as err:
        raise Unread(f"6_drc.lyrdb can't be read: {err}")
    items = tree.getroot().find("items")
    if items is None:
        raise Unread("6_drc.lyrdb has no <items>")
    fig["klayout_drc_violations"] = len(items.findall("item"))

    # Antennas: the router's last check.
    need(reports / "drt_antennas.log")
    route_log = need(logs / "5_2_route.log").read_text()
    nets = last_int(r"ANT-0002\] Found (\d+) net violations", route_log, "antenna nets (ANT-0002)")
    pins = last_int(r"ANT-0001\] Found (\d+) pin violations", route_log, "antenna pins (ANT-0001)")
    for key, value in (("detailedroute__antenna__violating__nets", nets),
                       ("detailedroute__antenna__violating__pins", pins)):
        if key not in route:
            raise Unread(f"5_2_route.json has no {key}")
        if int(route[key]) != value:
            raise Unread(f"5_2_route.log's last antenna check says {value}, {key} says {route[key]}")
    fig["antenna_violations"] = pins
    fig["antenna_nets"] = nets

    for key, name in (("finish__design__instance__count", "cells"),
                      ("finish__design__instance__area__stdcell", "stdcell_area_um2"),
                      ("finish__design__core__area", "core_area_um2")):
        if key not in final:
            raise Unread(f"6_report.json has no {key}")
        fig[name] = final[key]

    for name in ("6_final.gds", "6_final.odb", "6_final.def"):
        need(results / name)

    for name, value in fig.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow: final layout {results / '6_final.gds'} (and 6_final.odb, 6_final.def beside it)")


if __name__ == "__main__":
    try:
        main(pathlib.Path(sys.argv[1]).resolve())
    except Unread as err:
        print(f"flow: figures not read: {err}")
        sys.exit(1)
