import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from dilvex.overload import pattern  # noqa: E402
from dilvex.prbs import prbs7, pwl_source, write_include  # noqa: E402

# eye: one PRBS7 period to settle, two measured
EYE_START = 20e-9
EYE_BITS = 3 * 127

# link: supply ramp, start-up, dark window, then 64 bits
LINK_START = 5.5e-6
LINK_BITS = 64

# overload: 10 uA preamble, 1 mA burst, 10 uA after it, one PRBS7 pattern
OVERLOAD_START = 20e-9
OVERLOAD_PERIOD = 2.5e-9
OVERLOAD_HIGH = 10e-6
OVERLOAD_BURST_HIGH = 1e-3


def write_overload(path):
    preamble, burst, after = pattern()
    # the burst has its own source, dark outside the burst, so the two sum to one pattern;
    # the dark bit after the burst ends its closing run of ones
    light = pwl_source(preamble + [0] * len(burst) + after, "iph", "vpd", "pd", start=OVERLOAD_START,
                       high=OVERLOAD_HIGH, period=OVERLOAD_PERIOD)
    overload = pwl_source(burst + [0], "iburst", "vpd", "pd", start=OVERLOAD_START + len(preamble) * OVERLOAD_PERIOD,
                          high=OVERLOAD_BURST_HIGH, period=OVERLOAD_PERIOD)
    with open(path, "w") as handle:
        handle.write(f"* {len(preamble)} bits at {OVERLOAD_HIGH * 1e6:g} uA, {len(burst)} at {OVERLOAD_BURST_HIGH * 1e3:g} mA, "
                     f"{len(after)} at {OVERLOAD_HIGH * 1e6:g} uA from {OVERLOAD_START:g} s\n")
        handle.write(light + overload)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_include(folder / "eye.inc", prbs7(count=EYE_BITS), "iph", "vpd", "pd", start=EYE_START)
    write_include(folder / "link.inc", prbs7(count=LINK_BITS), "iph", "vpd", "pd", start=LINK_START)
    write_overload(folder / "overload.inc")


if __name__ == "__main__":
    main(sys.argv[1])
