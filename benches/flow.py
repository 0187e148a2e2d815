import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from inufold import flow  # noqa: E402
from inufold.bench import Bench  # noqa: E402
from inufold.flow import ReportError  # noqa: E402

STAGE = Path("sky130hd") / "capture" / "base"

BENCH = Bench("flow")
fail = BENCH.fail


def main():
    work = Path(BENCH.environment("SIGNOFF_DIR")).resolve() / "flow"
    began = time.monotonic()
    with open(work.parent / "flow.log", "w") as log:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"flow/run.sh exited with {result.returncode}, see flow.log")

    reports, logs = work / "reports" / STAGE, work / "logs" / STAGE
    try:
        slacks = flow.read_corners(reports / "6_corners.rpt")
        route = flow.read_route(logs / "5_2_route.json")
        markers = flow.read_drc(reports / "6_drc.lyrdb")
    except ReportError as error:
        fail(str(error))

    print(f"violations = {sum(route.values()) + markers}")
    for corner in flow.CORNERS:
        print(f"slack_{corner}_ns = {flow.worst_slack(slacks, corner):.4f}")
    for corner, delay in sorted(slacks):
        print(f"{'setup' if delay == 'max' else 'hold'}_slack_{corner}_ns = {slacks[(corner, delay)]:.4f}")
    print(f"route_drc_errors = {route['detailedroute__route__drc_errors']}")
    print(f"antenna_nets = {route['detailedroute__antenna__violating__nets']}")
    print(f"antenna_pins = {route['detailedroute__antenna__violating__pins']}")
    print(f"drc_markers = {markers}")
    print(f"flow_minutes = {(time.monotonic() - began) / 60:.1f}")


if __name__ == "__main__":
    main()
