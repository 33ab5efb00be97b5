# ---------------------------------------------------------------------------
# flow_bench.py      logic flow, violations, corner slack and area
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = "sky130hd/menta_logic/base"

DRC_KEYS = ("violation type:", "srcs:", "congestion information:", "bbox")
ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
LOGIC = re.compile(r"^logic (cells|area) (\S+)\s*$")


def drc_violations(text):
    """Violations in a detailed-routing DRC report (an empty report has none)."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not line.startswith(DRC_KEYS):
            raise ValueError(f"unread DRC report line: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def antenna_violations(text):
    """Pin violations of the last check_antennas in an openroad log."""
    found = {}
    for match in ANTENNA.finditer(text):
        found[match.group(3)] = int(match.group(2))
    if set(found) != {"pin", "net"}:
        raise ValueError("no check_antennas summary in the log")
    if found["net"] > found["pin"]:
        raise ValueError("more violating nets than pins")
    return found["pin"]


def worst_slacks(text):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        match = WORST.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise ValueError(f"worst slack {kind} reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"unread slack: {line.strip()!r}") from None
        if not math.isfinite(slack):
            raise ValueError(f"no constrained path for worst slack {kind}")
        found[kind] = slack
    if set(found) != {"max", "min"}:
        raise ValueError("worst slack max and min not both in the log")
    return found["max"], found["min"]


def logic_size(text):
    """(cell count, area in um^2) of the logic cells from the area script's log."""
    found = {}
    for line in text.splitlines():
        match = LOGIC.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise ValueError(f"logic {kind} reported twice")
        try:
            found[kind] = int(value) if kind == "cells" else float(value)
        except ValueError:
            raise ValueError(f"unread logic {kind}: {line.strip()!r}") from None
    if set(found) != {"cells", "area"}:
        raise ValueError("logic cells and area not both in the log")
    if found["cells"] <= 0 or not math.isfinite(found["area"]) or found["area"] <= 0:
        raise ValueError("no logic cell in the final database")
    return found["cells"], found["area"]


def read_figures(work):
    """Figures from a finished run in the folder work."""
    reports = work / "reports" / RESULTS
    sta = work / "sta"
    figures = {}
    figures["drc_violations"] = drc_violations((reports / "5_route_drc.rpt").read_text())
    figures["antenna_violations"] = antenna_violations((sta / "antenna.log").read_text())
    figures["violations"] = figures["drc_violations"] + figures["antenna_violations"]
    for corner in ("slow", "fast"):
        setup, hold = worst_slacks((sta / f"{corner}.log").read_text())
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
        figures[f"slack_{corner}_ns"] = min(setup, hold)
    figures["cells"], figures["area_um2"] = logic_size((sta / "area.log").read_text())
    return figures


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    else:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    work = work.resolve()

    # The flow's own output could read as figures, so it goes to a log
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as out:
        status = subprocess.call(["bash", str(ROOT / "flow" / "run_flow.sh"), str(work)],
                                 cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow_bench: error: flow exited with {status}, see {log}", file=sys.stderr)
        return 1
    try:
        figures = read_figures(work)
    except (OSError, ValueError) as error:
        print(f"flow_bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
