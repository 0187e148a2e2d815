import os
import re
import subprocess
import sys

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class Bench:
    def __init__(self, name):
        self.name = name

    def fail(self, message):
        print(f"{self.name}: {message}", file=sys.stderr)
        sys.exit(1)

    def environment(self, key):
        value = os.environ.get(key)
        if not value:
            self.fail(f"{key} is not set")
        return value

    # one deck in batch mode, its log kept beside it; any error line fails the bench
    def ngspice(self, work, name):
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (work / f"{name}.log").write_text(log)
        if result.returncode != 0:
            self.fail(f"ngspice exited with {result.returncode}, see {name}.log")
        errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
        if errors:
            self.fail(f"{name}: {errors[0].strip()}")
        return result.stdout
