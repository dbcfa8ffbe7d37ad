import os
import re
import subprocess
import sys
from pathlib import Path

SIMULATIONS = ["build/logic/trim_decoder_rtl.vvp", "build/logic/trim_decoder_gates.vvp"]


def main():
    built = subprocess.run(["make", "-s", *SIMULATIONS], capture_output=True, text=True)
    if built.returncode != 0:
        sys.exit(f"logic: the benches did not build\n{built.stdout}{built.stderr}")

    # each simulation's own output goes to its log, so that only the total is printed as a figure
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    total = 0
    for simulation in SIMULATIONS:
        done = subprocess.run(["vvp", "-n", simulation], capture_output=True, text=True, timeout=300)
        log = folder / f"{Path(simulation).stem}.log"
        log.write_text(done.stdout + done.stderr)
        found = re.findall(r"^failures = (\d+)$", done.stdout, re.M)
        if len(found) != 1:
            sys.exit(f"logic: {simulation} printed no failure count (exit {done.returncode}), see {log}")
        print(f"{Path(simulation).stem}: {found[0]} failed checks, see {log}")
        total += int(found[0])
    print(f"failures = {total}")


main()
