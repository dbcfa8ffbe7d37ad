import re
import subprocess
import sys

SIMULATIONS = ["build/logic/trim_decoder_rtl.vvp", "build/logic/trim_decoder_gates.vvp"]


def main():
    built = subprocess.run(["make", "-s", *SIMULATIONS], capture_output=True, text=True)
    if built.returncode != 0:
        sys.exit(f"logic: the benches did not build\n{built.stdout}{built.stderr}")

    total = 0
    for simulation in SIMULATIONS:
        done = subprocess.run(["vvp", "-n", simulation], capture_output=True, text=True, timeout=300)
        print(done.stdout, end="", file=sys.stderr)
        found = re.findall(r"^failures = (\d+)$", done.stdout, re.M)
        if len(found) != 1:
            sys.exit(f"logic: {simulation} printed no failure count (exit {done.returncode})")
        total += int(found[0])
    print(f"failures = {total}")


main()
