"""The sequencer through the stock OpenROAD flow: routing and DRC violations, and slack at slow and fast."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from lorgate import waves

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
# The kit's fullest KLayout deck, without its density rules (densityRules=false). Those bind a whole
# chip after its fill, and this bare block fails all 15 of them.
DRC_DECK = "platforms/ihp-sg13g2/drc/sg13g2_maximal.lydrc"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
LIBERTY = re.compile(r"^read_liberty -corner (\w+) (\S+)\s*$")


class FlowError(Exception):
    """A flow step failed, or a report it should have written is missing or unreadable."""


def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no {what}")
    return path


def folders(work):
    """Results and logs of the flow run under work."""
    tail = Path("ihp-sg13g2") / DESIGN / "base"
    return Path(work) / "orfs" / "results" / tail, Path(work) / "orfs" / "logs" / tail


# Readers

def read_slack(path):
    """Worst slack of every path in an OpenSTA report_checks report, setup (max) and hold (min) alike."""
    text = need_file(path, "timing report").read_text()
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise FlowError(f"{path}: no timing path in it")
    worst = {}
    for block in blocks:
        kinds = [match.group(1) for line in block.splitlines() if (match := PATH_TYPE.match(line))]
        slacks = [float(match.group(1)) for line in block.splitlines() if (match := SLACK.match(line))]
        if len(kinds) != 1 or len(slacks) != 1:
            raise FlowError(f"{path}: a path without one path type and one slack line")
        worst[kinds[0]] = min(slacks[0], worst.get(kinds[0], slacks[0]))
    if set(worst) != {"max", "min"}:
        raise FlowError(f"{path}: has {' and '.join(sorted(worst))} paths only, setup and hold are both needed")
    return min(worst.values())


def read_derate(path):
    """Derate in percent from the set_timing_derate lines of a written SDC, the smaller of early and late."""
    text = need_file(path, "written SDC").read_text()
    margins = {"early": [], "late": []}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in margins if f"-{side}" in words]
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"{path}: unread derate line '{line.strip()}'") from None
        if len(sides) != 1:
            raise FlowError(f"{path}: derate line '{line.strip()}' is neither early nor late")
        margins[sides[0]].append(1 - value if sides[0] == "early" else value - 1)
    missing = [side for side, values in margins.items() if not values]
    if missing:
        raise FlowError(f"{path}: no {' or '.join(missing)} derate")
    return round(100 * min(min(values) for values in margins.values()), 6)


def read_route_drc(path):
    """The detailed router's final violation count, from the flow's metrics of the route step."""
    path = need_file(path, "route metrics")
    try:
        count = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no detailed-route violation count ({error})") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: violation count {count!r} is not a count")
    return count


def read_klayout_drc(path):
    """Markers in a KLayout report database."""
    path = need_file(path, "KLayout DRC report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a report database ({error})") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None or not len(categories):
        raise FlowError(f"{path}: a report database without rules or items")
    return len(items.findall("item"))


def measure(work):
    route = read_route_drc(folders(work)[1] / "5_2_route.json")
    klayout = read_klayout_drc(Path(work) / "drc.lyrdb")
    print(f"DRC: {route} from the detailed router, {klayout} from KLayout", file=sys.stderr)
    figures = {"drc_violations": route + klayout}
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = read_slack(Path(work) / f"timing_{corner}.rpt")
    figures["derate_pct"] = min(read_derate(Path(work) / f"timing_{corner}.sdc") for corner in CORNERS)
    return figures


# Flow

def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise FlowError(f"{command[0]} {command[-1]} exited with {status}, see {log}\n{tail}")


def corner_libraries(log):
    """{corner: Liberty} as the flow's final report read them."""
    libraries = {}
    for line in need_file(log, "final report log").read_text().splitlines():
        if match := LIBERTY.match(line):
            libraries.setdefault(match.group(1), []).append(match.group(2))
    if sorted(libraries) != sorted(CORNERS) or any(len(files) != 1 for files in libraries.values()):
        raise FlowError(f"{log}: expected one Liberty each for {', '.join(CORNERS)}, read {libraries}")
    return {corner: files[0] for corner, files in libraries.items()}


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "klayout", "sta"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the PATH")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = Path(work).resolve()
    if work.is_relative_to(flow_home) or (work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build")):
        raise FlowError(f"{work}: build under build/ or outside the repository and FLOW_HOME")

    base = work / "orfs"
    shutil.rmtree(base, ignore_errors=True)
    base.mkdir(parents=True)
    for corner in CORNERS:
        for suffix in ("rpt", "sdc"):
            (work / f"timing_{corner}.{suffix}").unlink(missing_ok=True)
    (work / "drc.lyrdb").unlink(missing_ok=True)
    results, logs = folders(work)

    # synthesis to GDS, on one thread
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(DESIGN_CONFIG=str(FLOW / "config.mk"), WORK_HOME=str(base), FLOW_VARIANT="base",
               NUM_CORES="1", TMPDIR="/tmp")
    run(["make", "-f", str(flow_home / "Makefile"), "finish"], work / "flow.log", base, env)

    # DRC of the final GDS
    run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={work / 'drc.lyrdb'}",
         "-rd", "densityRules=false", "-rd", "threads=1", "-r", str(flow_home / DRC_DECK)], work / "drc.log", work)

    # LVS: the flow's own make lvs fails as installed, so none is run here.

    # each corner on its own Liberty, the flow's netlist, SDC and parasitics
    for corner, library in corner_libraries(logs / "6_report.log").items():
        corner_env = dict(env, RESULTS_DIR=str(results), CORNER_LIB=library,
                          CORNER_REPORT=str(work / f"timing_{corner}.rpt"), CORNER_SDC=str(work / f"timing_{corner}.sdc"))
        run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "corner.tcl")], work / f"sta_{corner}.log", work,
            corner_env)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        work = waves.run_folder(argv)
        run_flow(work)
        figures = measure(work)
    except (FlowError, waves.WaveError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
    waves.report(figures)


if __name__ == "__main__":
    main()
