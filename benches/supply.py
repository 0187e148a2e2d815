import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from inufold import chain_staircase, post  # noqa: E402
from inufold.bench import SPICEINIT, Bench  # noqa: E402
from inufold.measure import DataError  # noqa: E402

BENCH = Bench("supply")
fail = BENCH.fail
environment = BENCH.environment


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    work = Path(environment("SIGNOFF_DIR"))
    try:
        factor = chain_staircase.stair_factor(header.read_text())
    except (OSError, ValueError) as error:
        fail(f"{header}: {error}")
    stair = chain_staircase.STAIR * factor
    print(f"stair_us = {stair * 1e6:.6g}")

    # three one-thread runs side by side, each in its own folder
    runs = {}
    for level in post.SUPPLIES:
        folder = work / f"supply_{level}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "supply.sp").write_text(chain_staircase.deck(header, netlist, level, stair, f"supply_{level}.dat"))
        log = open(folder / "supply.log", "w")
        runs[level] = (folder, log, subprocess.Popen(["ngspice", "-b", "supply.sp"], cwd=folder,
                                                     stdout=log, stderr=subprocess.STDOUT))
    for level, (folder, log, process) in runs.items():
        status = process.wait()
        log.close()
        if status != 0:
            fail(f"ngspice at {level} V exited with {status}, see {folder / 'supply.log'}")
        for line in (folder / "supply.log").read_text().splitlines():
            if line.strip().lower().startswith("error"):
                fail(f"ngspice at {level} V: {line.strip()}")

    try:
        figures = post.supply(work)
    except DataError as error:
        fail(str(error))
    for name, value in figures:
        print(f"{name} = {post.number(value)}")


if __name__ == "__main__":
    main()
