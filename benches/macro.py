import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from dilvex.burst import column, read_table  # noqa: E402
from dilvex.trim import trim_offset  # noqa: E402
from dilvex.wake import enable_edges  # noqa: E402
from session import Session, SessionError  # noqa: E402

TRIM_SUPPLY = 1.8
TRIM_TEMP = 27
TRIM_TOLERANCE_MV = 3.0
BIAS_WINDOW = (0.8, 1.25)

# a sleep from the trimmed operating point, the offset read 20 ns after enable rises
SLEEP_AT = 20e-9
WAKE_AT = 320e-9
ENABLE_EDGE = 150e-12
WAKE_AFTER = 20e-9
WAKE_STOP = 345e-9
# 1 ns steps give the offset of a 20 ps run within 1 uV
WAKE_MAX_STEP = 1e-9

CIRCUIT = """
.param supply={vdd}
.param trim_code=0
.option reltol=1e-5 vntol=1e-7

vsup vdd 0 dc {supply} ac 0
vpd vpd 0 dc 1.8 ac 0
xiref vdd iref iref_source
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code={trim_code}
* enable follows vdd while high, as a gate on the same supply; it falls to 0 V only in the wake transient
venable enable_drive vdd dc 0 pwl(0 0 {sleep_at} 0 {sleep_at + enable_edge} {-supply} {wake_at} {-supply} {wake_at + enable_edge} 0)
renable enable_drive enable 1k
xdut vdd 0 pad_in pad_rep vpd outp outn iref t4 t3 t2 t1 t0 enable dilvex
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad route={pad_route}
xpadrep pad_rep ring_pad route={rep_route}
iph vpd pd dc 0
cloadp outp 0 150f
cloadn outn 0 150f

* design bias current: a second bias_gen held live by a small current into its core,
* read by a meter equal to its vbtail reference; 0.05 uA moves its current by under 1%
xirefdesign vdd irefdesign iref_source
xdesign vdd 0 irefdesign vbcgd vbsinkd vbtaild vbsfd vcmrefd vclampd vdd 0 vdd 0 bias_gen
ikeep vdd xdesign.vbn 0.05u
xmeterdesign meterdesign vbtaild 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vmeterdesign vdd meterdesign 0

* the macro's own bias current, read from its vbtail line by a meter equal to the vbtail reference
ecopy vbtailcopy 0 xdut.vbtail 0 1
xmeterdut meterdut vbtailcopy 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vmeterdut vdd meterdut 0
"""


class BenchError(RuntimeError):
    pass


def write_deck(folder, title):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = Path(folder) / f"{title}.sp"
    deck.write_text(
        f"{title} session\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {ROOT / 'spice' / 'dilvex.spice'}\n"
        f".include {ROOT / 'benches' / 'fixture.spice'}\n"
        # a longer chip route on one pin, set by --at pad_route=2e-14 or rep_route=2e-14
        f".param pad_route={os.environ.get('SIGNOFF_PAD_ROUTE', '0')}\n"
        f".param rep_route={os.environ.get('SIGNOFF_REP_ROUTE', '0')}\n"
        f".param sleep_at={SLEEP_AT} wake_at={WAKE_AT} enable_edge={ENABLE_EDGE}\n"
        f"{CIRCUIT}\n.end\n")
    return deck


class Macro:
    """The macro in one ngspice session: one mismatch sample, any code, supply and temperature."""

    def __init__(self, folder, title):
        self.session = Session(write_deck(folder, title), Path(folder) / f"{title}.session.log")
        self.code = None
        self.condition = None

    def set(self, code, supply, temp):
        # reset brings back the deck's temperature, so it is set again after every reset
        self.session.run(f"alterparam trim_code={code}", f"alterparam supply={supply}", "reset",
                         f"option temp={temp}")
        self.code = code
        self.condition = (supply, temp)

    def bias_ratio(self):
        dut, design = self.session.values("i(vmeterdut)", "i(vmeterdesign)")
        if not design > 1e-6:
            raise BenchError(f"design bias current is {design:.3g} A, so the reference copy did not start")
        return dut / design

    def offset_mv(self, code, supply=TRIM_SUPPLY, temp=TRIM_TEMP):
        self.set(code, supply, temp)
        self.session.run("op")
        ratio = self.bias_ratio()
        if not BIAS_WINDOW[0] <= ratio <= BIAS_WINDOW[1]:
            raise BenchError(f"bias current is {ratio:.3f} of its design value at code {code}, "
                             f"{supply} V, {temp} C")
        (offset,) = self.session.values("(v(outp)-v(outn))*1000")
        return offset

    def offset_after_wake_mv(self, code, supply, temp, path):
        """Offset 20 ns after a wake, from the operating point at the code, supply and temperature."""
        self.offset_mv(code, supply, temp)
        self.session.run("set wr_singlescale", "set wr_vecnames", f"tran 10p {WAKE_STOP} 0 {WAKE_MAX_STEP}",
                         f"wrdata {path} v(outp)-v(outn) v(enable)")
        table = read_table(path)
        time, offset, enable = table[:, 0], column(table, 2), column(table, 3)
        edges = enable_edges(time, enable)
        if len(edges.rising) != 1 or len(edges.falling) != 1:
            raise BenchError(f"enable fell {len(edges.falling)} and rose {len(edges.rising)} times, once each expected")
        instant = edges.rising[0] + WAKE_AFTER
        if not instant <= time[-1]:
            raise BenchError(f"the transient stops at {time[-1]:.4g} s, before {instant:.4g} s")
        return 1000 * float(np.interp(instant, time, offset))

    def trim(self):
        return trim_offset(lambda code: self.offset_mv(code), TRIM_TOLERANCE_MV)

    def close(self):
        self.session.close()


def corner_conditions():
    """The corner's own supply and temperature, then the four extremes of the ranges."""
    own = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    extremes = [(1.71, -40), (1.71, 85), (1.89, -40), (1.89, 85)]
    return [own] + [condition for condition in extremes if condition != own]


def run(main):
    """Run a bench body; any failure prints its reason and exits non-zero, so no figure is left."""
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (BenchError, SessionError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"{Path(sys.argv[0]).stem}: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
