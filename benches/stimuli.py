import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from dilvex.prbs import prbs7, write_include  # noqa: E402

# eye: one PRBS7 period to settle, two measured
EYE_START = 20e-9
EYE_BITS = 3 * 127

# link: supply ramp, start-up, dark window, then 64 bits
LINK_START = 5.5e-6
LINK_BITS = 64


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_include(folder / "eye.inc", prbs7(count=EYE_BITS), "iph", "vpd", "pd", start=EYE_START)
    write_include(folder / "link.inc", prbs7(count=LINK_BITS), "iph", "vpd", "pd", start=LINK_START)


if __name__ == "__main__":
    main(sys.argv[1])
