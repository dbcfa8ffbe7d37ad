import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from dilvex import model  # noqa: E402
from macro import BenchError, run  # noqa: E402
from session import FATAL  # noqa: E402

SWEEP = "dec 40 1e6 3e9"
NOISE_SWEEP = "dec 20 1e3 1e9"
# gains and resistances at 1 MHz; capacitances and the gain stage's pole at 100 MHz, where the
# CMFB has let go and every pole is still 4 times higher
LOW = 1e6
MID = 100e6
BIAS_LINES = ("vbcg", "vbsink", "vbtail", "vbsf", "vcmref", "vclamp", "vbdac")

BIAS = """
vsup vdd 0 {vdd}
xiref vdd iref iref_source
xbias vdd 0 iref vbcg vbsink vbtail vbsf vcmref vclamp vdd 0 vdd 0 bias_gen
xreference vdd 0 vbdac loop loop trim_reference
.control
set num_threads=1
set filetype=ascii
op
write bias_op.raw v(vbcg) v(vbsink) v(vbtail) v(vbsf) v(vcmref) v(vclamp) v(vbdac)
.endc
"""

# the drawn core from its extracted netlist, loaded by its next stages: both followers into
# 150 fF and the DAC at code 0, every segment on its dump node
CORE = """
vsup vdd 0 {{vdd}}
vpd vpd 0 1.8
{bias}
xcore vdd 0 pad_in pad_rep vpd gp gn vbcg vbsink vbtail vcmref vclamp vdd vdd 0 frontend_core
xbufp vdd 0 gp outp vbsf vdd sf_buffer
xbufn vdd 0 gn outn vbsf vdd sf_buffer
xdac vdd 0 vbdac 0 0 0 0 0 0 0 0 0 0 gp gn vdd vdd 0 trim_dac
cloadp outp 0 150f
cloadn outn 0 150f
ipad 0 pad_in dc 0 ac 0
irep 0 pad_rep dc 0 ac 0
ia 0 xcore.a dc 0 ac 0
ig gn gp dc 0 ac 0
* open at the operating point; altered to 1 F they hold a or b for the pad admittance
cheld xcore.a 0 1e-30
cheldrep xcore.b 0 1e-30
.control
set num_threads=1
set filetype=ascii
op
write core_op.raw v(pad_in) v(pad_rep) v(xcore.a) v(xcore.b) v(xcore.vload) v(gp) v(gn) v(outp) v(outn)
alter ipad acmag=1
ac {sweep}
write core_pad.raw v(pad_in) v(xcore.a)
alter ipad acmag=0
alter ia acmag=1
ac {sweep}
write core_node.raw v(xcore.a) v(gp) v(gn)
alter ia acmag=0
alter ig acmag=1
ac {sweep}
write core_output.raw v(xcore.a) v(gp) v(gn)
alter ig acmag=0
alter cheld = 1
alter ipad acmag=1
ac {sweep}
write core_pad_held.raw v(pad_in)
alter ipad acmag=0
alter cheld = 1e-30
alter cheldrep = 1
alter irep acmag=1
ac {sweep}
write core_replica_held.raw v(pad_rep)
alter irep acmag=0
alter cheldrep = 1e-30
alter vbsink acmag=1
ac {sweep}
write core_sink_gate.raw v(xcore.a)
.endc
"""

# the schematic cells for noise and device quantities, at the bias and levels of the core run;
# each noise run's test source sits where the group it refers injects
CELLS = """
vsup vdd 0 {{vdd}}
{bias}
xsig vdd 0 pad a vbcg vbsink vdd vclamp vdd cg_input
ipad 0 pad dc 0 ac 0
icg a pad dc 0 ac 0
ia 0 a dc 0 ac 0
vinp inp 0 {level_a}
vinn inn 0 {level_b}
xgain vdd 0 inp inn gp gn vbtail vcmref cmfb cmfb vdd vdd 0 gain_stage
ig gn gp dc 0 ac 0
vgate gate 0 dc {level_gp} ac 0
xbuf vdd 0 gate out vbsf vdd sf_buffer
cload out 0 150f
iout 0 out dc 0 ac 0
.control
set num_threads=1
set filetype=ascii
op
let sink_id = @m.xsig.xmsink1.msky130_fd_pr__nfet_01v8[id]
let sink_id = sink_id + @m.xsig.xmsink2.msky130_fd_pr__nfet_01v8[id]
let pair_id = @m.xgain.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]
let pair_id = pair_id + @m.xgain.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
let correction_id = abs(@m.xgain.xmcn1.msky130_fd_pr__pfet_01v8_lvt[id])
let correction_id = correction_id + abs(@m.xgain.xmcn2.msky130_fd_pr__pfet_01v8_lvt[id])
let correction_gm = @m.xgain.xmcn1.msky130_fd_pr__pfet_01v8_lvt[gm]
let correction_gm = correction_gm + @m.xgain.xmcn2.msky130_fd_pr__pfet_01v8_lvt[gm]
let follower_sink_gm = @m.xbuf.xm2.msky130_fd_pr__nfet_01v8[gm]
write cells_op.raw v(xsig.src) v(gn) sink_id pair_id correction_id correction_gm follower_sink_gm
noise v(a) ipad {noise_sweep} 1
setplot noise1
write noise_pad.raw
noise v(a) icg {noise_sweep} 1
setplot noise3
write noise_common_gate.raw
noise v(a) ia {noise_sweep} 1
setplot noise5
write noise_load.raw
noise v(gp,gn) ig {noise_sweep} 1
setplot noise7
write noise_gain_stage.raw
noise v(out) iout {noise_sweep} 1
setplot noise9
write noise_follower.raw
alter vgate acmag=1
ac {sweep}
write follower_gain.raw v(out)
alter vgate acmag=0
alter iout acmag=1
ac {sweep}
write follower_output.raw v(out)
.endc
"""

NOISE_GROUPS = {
    "noise_pad.raw": {"sink": ["xsig.xmsink", "xsig.xrs", "xsig.xdn", "xsig.xmesd", "xsig.xmcl"]},
    "noise_common_gate.raw": {"common_gate": ["xsig.xmcg"]},
    "noise_load.raw": {"load": ["xsig.xrl"]},
    "noise_gain_stage.raw": {"gain_stage": ["xgain."]},
    "noise_follower.raw": {"follower": ["xbuf."]},
}

# the psrr bench's sweep, on the core at its live bias with 1 V ac on the supply and the photodiode on pad_in;
# its points are the DAC at code 0, 15 and -15
SUPPLY_SWEEP = "dec 20 1e6 300e6"
# small offsets: a floating 2 uA from gn to gp moves the outputs about 5 mV apart, 1 uA into a moves a by 2 mV
OUTPUT_OFFSET = 2e-6
INPUT_OFFSET = 1e-6
PROBE_SHIFT = 1e-3
# one side's, on gn
CORRECTION_DEVICES = ("xmcn1", "xmcn2")

SUPPLY = """
vsup vdd 0 dc {{vdd}} ac 1
vpd vpd 0 1.8
xiref vdd iref iref_source
xbias vdd 0 iref vbcg vbsink vbtail vbsf vcmref vclamp vdd 0 vdd 0 bias_gen
xreference vdd 0 vbdac loop loop trim_reference
xcore vdd 0 pad_in pad_rep vpd gp gn vbcg vbsink vbtail vcmref vclamp vdd vdd 0 frontend_core
xbufp vdd 0 gp outp vbsf vdd sf_buffer
xbufn vdd 0 gn outn vbsf vdd sf_buffer
* the decoder's enables, high at the supply: all to gp at 15, all to gn at -15
eplus plus 0 vdd 0 0
eminus minus 0 vdd 0 0
xdac vdd 0 vbdac plus plus plus plus plus minus minus minus minus minus gp gn vdd vdd 0 trim_dac
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
cloadp outp 0 150f
cloadn outn 0 150f
ioutput gn gp dc 0
iinput 0 xcore.a dc 0
* one correction device at its levels, and one with its gate raised by a small offset
ecmfb probe_gate 0 {gate} 0 1
vshift probe_shifted probe_gate dc {shift}
edrain probe_drain 0 gn 0 1
xprobe probe_drain probe_gate vdd vdd {device}
xprobeshifted probe_drain probe_shifted vdd vdd {device}
.control
set num_threads=1
set filetype=ascii
{runs}.endc
"""
SUPPLY_RUN_OFFSETS = {"base": [], "output_plus": [f"alter ioutput dc={OUTPUT_OFFSET}"],
                      "output_minus": [f"alter ioutput dc={-OUTPUT_OFFSET}"],
                      "input_plus": ["alter ioutput dc=0", f"alter iinput dc={INPUT_OFFSET}"],
                      "input_minus": [f"alter iinput dc={-INPUT_OFFSET}"]}
SUPPLY_POINT_CODES = {"zero": [], "plus": ["alter eplus gain=1"],
                      "minus": ["alter eplus gain=0", "alter eminus gain=1"]}

# the DAC alone at full scale with its reference, its outputs held at the core's level
DAC = """
vsup vdd 0 dc {{vdd}} ac 1
xreference vdd 0 vbdac loop loop trim_reference
eplus plus 0 vdd 0 1
eminus minus 0 vdd 0 0
xdac vdd 0 vbdac plus plus plus plus plus minus minus minus minus minus injp injn vdd vdd 0 trim_dac
vinjp injp 0 dc {level_gp}
vinjn injn 0 dc {level_gn}
.control
set num_threads=1
set filetype=ascii
op
write dac_plus_op.raw i(vinjp) i(vinjn)
ac {sweep}
write dac_plus.raw i(vinjp) i(vinjn)
alter eplus gain=0
alter eminus gain=1
op
write dac_minus_op.raw i(vinjp) i(vinjn)
ac {sweep}
write dac_minus.raw i(vinjp) i(vinjn)
.endc
"""


def supply_runs(gate):
    lines = []
    probe = "@m.{0}.msky130_fd_pr__pfet_01v8_lvt"
    for point, codes in SUPPLY_POINT_CODES.items():
        lines += codes
        for run, offsets in SUPPLY_RUN_OFFSETS.items():
            lines += [*offsets, "op",
                      f"let probe_id = {probe.format('xprobe')}[id]", f"let probe_gm = {probe.format('xprobe')}[gm]",
                      f"let probe_shifted_id = {probe.format('xprobeshifted')}[id]",
                      f"let probe_shifted_gm = {probe.format('xprobeshifted')}[gm]",
                      f"write supply_{point}_{run}_op.raw v(gp) v(gn) v(xcore.a) v(xcore.b) probe_id probe_gm "
                      "probe_shifted_id probe_shifted_gm",
                      f"ac {SUPPLY_SWEEP}",
                      f"let correction_gate = v({gate})",
                      f"write supply_{point}_{run}.raw v(pad_in) v(xcore.a) v(xcore.vload) v(gp) v(gn) correction_gate "
                      "v(outp) v(outn)"]
        lines.append("alter iinput dc=0")
    return "".join(line + "\n" for line in lines)


# the whole macro, the circuits of the ac and noise benches with their analyses
MACRO_AC = """
.control
set num_threads=1
set filetype=ascii
ac dec 40 1e6 3e9
write macro_ac.raw v(outp) v(outn)
.endc
"""

MACRO_NOISE = """
.control
set num_threads=1
set filetype=ascii
ac lin 1 10e6 10e6
write macro_tz10.raw v(outp) v(outn)
noise v(outp,outn) iph dec 40 1e3 400e6
setplot noise1
write macro_noise.raw onoise_spectrum
setplot noise2
write macro_noise_total.raw onoise_total
.endc
"""


def deck(folder, title, body):
    # the macro's own level above the cells, without its include of the schematic core
    macro = (ROOT / "spice" / "dilvex.spice").read_text()
    level = Path(folder) / "dilvex_level.spice"
    level.write_text("".join(line for line in macro.splitlines(True) if not line.lower().startswith(".include")))
    path = Path(folder) / f"{title}.sp"
    path.write_text(
        f"model: {title}\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        f".include {level}\n"
        f".include {ROOT / 'benches' / 'fixture.spice'}\n"
        f"{body}.end\n")
    return path


def simulate(folder, path, results):
    for name in results:
        (Path(folder) / name).unlink(missing_ok=True)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env=os.environ.copy(), timeout=600)
    bad = [line.strip() for line in log.read_text().splitlines() if FATAL.search(line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed on {path.name}: {bad[0] if bad else f'exit status {done.returncode}'}")
    missing = [name for name in results if not (Path(folder) / name).is_file()]
    if missing:
        raise BenchError(f"{path.name} wrote no {', '.join(missing)}")


def bench_circuit(name):
    """A bench deck's circuit: its lines between the title and .control, less the includes made here."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            return "\n".join(body) + "\n"
        if line.strip().lower().startswith(".include") and ("dilvex.spice" in line or "fixture.spice" in line):
            continue
        body.append(line)
    raise BenchError(f"benches/{name} has no .control")


def kit_files():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    found = {}
    for name in ("models_global.spice", "models_resistors.spice"):
        match = re.search(rf"^\.include\s+(\S*{name})\s*$", header, re.M)
        if not match:
            raise BenchError(f"the header includes no {name}")
        found[name] = match[1]
    return found["models_global.spice"], found["models_resistors.spice"]


def mismatch(core_op, cells_op, core, kit):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cg = model.cell_devices(netlist, "cg_input")
    stage = model.cell_devices(netlist, "gain_stage")
    buffer = model.cell_devices(netlist, "sf_buffer")
    supply = float(os.environ["SIGNOFF_VDD"])

    # a current into vbsink's gate line against one into the pad: dI/dVth of the sink
    sink_transconductance = abs(core["sink_gate"]["v(xcore.a)"][0] / core["pad"]["v(xcore.a)"][0])
    degeneration = model.value(cells_op, "v(xsig.src)") / model.value(cells_op, "sink_id")
    drain_drop = supply - model.value(cells_op, "v(gn)")
    drain_resistance = drain_drop / (model.value(cells_op, "pair_id") - model.value(cells_op, "correction_id"))

    def vth(kind, devices, names):
        sizes = [model.geometry(devices, name, "w", "l") for name in names]
        if len({tuple(size) for size in sizes}) != 1:
            raise BenchError(f"{', '.join(names)} differ in size")
        return model.vth_sigma(kit[kind], *sizes[0], count=len(names))

    def resistor(devices, names):
        sizes = [model.geometry(devices, name, "w", "l") for name in names]
        if len({tuple(size) for size in sizes}) != 1:
            raise BenchError(f"{', '.join(names)} differ in size")
        return model.resistor_sigma(kit, *sizes[0], count=len(names))

    result = model.Mismatch(
        sink_current=model.value(cells_op, "sink_id"),
        sink_transconductance=sink_transconductance,
        degeneration=degeneration,
        load_drop=model.value(core_op, "v(xcore.vload)") - model.value(core_op, "v(xcore.a)"),
        load_sigma=resistor(cg, ["xrl1", "xrl2"]),
        degeneration_sigma=resistor(cg, ["xrs1", "xrs2"]),
        sink_vth_sigma=vth("nfet", cg, ["xmsink1", "xmsink2"]),
        pair_vth_sigma=vth("nfet_lvt", stage, ["xm1a", "xm1b"]),
        drain_drop=drain_drop,
        drain_resistance=drain_resistance,
        drain_sigma=resistor(stage, ["xrdn1", "xrdn2"]),
        correction_transconductance=model.value(cells_op, "correction_gm"),
        correction_vth_sigma=vth("pfet_lvt", stage, list(CORRECTION_DEVICES)),
        follower_vth_sigma=vth("nfet", buffer, ["xm1"]),
        follower_sink_transconductance=model.value(cells_op, "follower_sink_gm"),
        follower_sink_vth_sigma=vth("nfet", buffer, ["xm2"]),
    )
    model.checked("operating point", vars(result))
    return result


def correction_device(netlist):
    """One correction device's model and parameters, as the gain stage's netlist gives them."""
    for line in model.cell_lines(netlist, "gain_stage"):
        fields = line.split()
        if fields and fields[0].lower() == CORRECTION_DEVICES[0]:
            if fields[5].lower() != "sky130_fd_pr__pfet_01v8_lvt":
                raise BenchError(f"correction device {fields[0]} is a {fields[5]}, "
                                 "not the pfet_01v8_lvt that its probe reads")
            return " ".join(fields[5:])
    raise BenchError(f"gain_stage has no correction device {CORRECTION_DEVICES[0]}")


def correction_gate(netlist):
    """The correction devices' gate net: its flat name in an extracted core, else its schematic path."""
    flat = "xgain_cmg"
    if any(flat in line.split() for line in netlist.lower().splitlines() if not line.startswith("*")):
        return f"xcore.{flat}"
    return "xcore.xgain.cmg"


def supply_model(folder, core_op):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    names = [f"supply_{point}_{run}{kind}.raw" for point in SUPPLY_POINT_CODES for run in SUPPLY_RUN_OFFSETS
             for kind in ("_op", "")]
    gate = correction_gate(netlist)
    simulate(folder, deck(folder, "supply", SUPPLY.format(shift=PROBE_SHIFT, device=correction_device(netlist),
                                                         gate=gate, runs=supply_runs(gate))), names)
    runs = {point: {run: (model.read_raw(folder / f"supply_{point}_{run}_op.raw"),
                          model.read_raw(folder / f"supply_{point}_{run}.raw")) for run in SUPPLY_RUN_OFFSETS}
            for point in SUPPLY_POINT_CODES}
    levels = {f"level_{name}": f"{model.value(core_op, f'v({name})'):.10g}" for name in ("gp", "gn")}
    simulate(folder, deck(folder, "dac", DAC.format(sweep=SUPPLY_SWEEP, **levels)),
             ["dac_plus_op.raw", "dac_plus.raw", "dac_minus_op.raw", "dac_minus.raw"])
    dac = {name: (model.read_raw(folder / f"dac_{name}_op.raw"), model.read_raw(folder / f"dac_{name}.raw"))
           for name in ("plus", "minus")}
    return model.supply_parameters(runs, dac, PROBE_SHIFT, len(CORRECTION_DEVICES))


def supply_transistors(folder):
    # the supply runs' own outp - outn: nominal at code 0, and the worse end of the range
    gains = {}
    for point in SUPPLY_POINT_CODES:
        run = model.read_raw(folder / f"supply_{point}_base.raw", ["v(outp)", "v(outn)"])
        gains[point] = float(np.max(np.abs(run["v(outp)"] - run["v(outn)"])))
    return gains["zero"], max(gains["plus"], gains["minus"])


def block_model(folder):
    simulate(folder, deck(folder, "bias", BIAS), ["bias_op.raw"])
    bias_op = model.read_raw(folder / "bias_op.raw", [f"v({line})" for line in BIAS_LINES])
    bias = "\n".join(f"{line} {line} 0 dc {model.value(bias_op, f'v({line})'):.10g} ac 0" for line in BIAS_LINES)

    runs = {"pad": ["v(pad_in)", "v(xcore.a)"], "node": ["v(xcore.a)", "v(gp)", "v(gn)"],
            "output": ["v(xcore.a)", "v(gp)", "v(gn)"], "pad_held": ["v(pad_in)"], "replica_held": ["v(pad_rep)"],
            "sink_gate": ["v(xcore.a)"]}
    simulate(folder, deck(folder, "core", CORE.format(bias=bias, sweep=SWEEP)),
             ["core_op.raw", *(f"core_{name}.raw" for name in runs)])
    core_op = model.read_raw(folder / "core_op.raw", ["v(xcore.a)", "v(xcore.b)", "v(xcore.vload)", "v(gp)", "v(gn)"])
    core = {name: model.read_raw(folder / f"core_{name}.raw", ["frequency", *vectors])
            for name, vectors in runs.items()}
    stage, node, gain = model.core_parameters(core, LOW, MID)

    levels = {name: f"{model.value(core_op, vector):.10g}" for name, vector in
              (("level_a", "v(xcore.a)"), ("level_b", "v(xcore.b)"), ("level_gp", "v(gp)"))}
    simulate(folder, deck(folder, "cells", CELLS.format(bias=bias, sweep=SWEEP, noise_sweep=NOISE_SWEEP, **levels)),
             ["cells_op.raw", *NOISE_GROUPS, "follower_gain.raw", "follower_output.raw"])
    cells_op = model.read_raw(folder / "cells_op.raw", ["v(xsig.src)", "v(gn)", "sink_id", "pair_id",
                                                        "correction_id", "correction_gm", "follower_sink_gm"])
    follower = model.follower_parameters(model.read_raw(folder / "follower_gain.raw", ["frequency", "v(out)"]),
                                         model.read_raw(folder / "follower_output.raw", ["frequency", "v(out)"]),
                                         LOW, MID)
    densities, grid = {}, None
    for name, groups in NOISE_GROUPS.items():
        frequency, found = model.referred_density(folder / name, groups)
        if grid is not None and (frequency.shape != grid.shape or not np.allclose(frequency, grid)):
            raise BenchError(f"{name} is not on the other noise runs' grid")
        grid = frequency
        densities.update(found)

    kit = model.kit_mismatch(*kit_files())
    return model.Model(stage, node, gain, follower, model.noise_sources(grid, densities),
                       mismatch(core_op, cells_op, core, kit),
                       model.Fixture(temperature=float(os.environ["SIGNOFF_TEMP"])), supply_model(folder, core_op))


def transistor_figures(folder):
    simulate(folder, deck(folder, "macro_ac", bench_circuit("ac.sp") + MACRO_AC), ["macro_ac.raw"])
    simulate(folder, deck(folder, "macro_noise", bench_circuit("noise.sp") + MACRO_NOISE),
             ["macro_tz10.raw", "macro_noise.raw", "macro_noise_total.raw"])
    ac = model.read_raw(folder / "macro_ac.raw", ["frequency", "v(outp)", "v(outn)"])
    frequency = np.real(ac["frequency"])
    tz = np.abs(ac["v(outp)"] - ac["v(outn)"])
    # as the ac bench: the 10 MHz value, then the first fall through it over sqrt 2
    tz10 = float(np.interp(10e6, frequency, tz))
    at10 = model.read_raw(folder / "macro_tz10.raw", ["v(outp)", "v(outn)"])
    reference = abs(at10["v(outp)"][0] - at10["v(outn)"][0])
    spectrum = model.read_raw(folder / "macro_noise.raw", ["frequency", "onoise_spectrum"])
    total = model.value(model.read_raw(folder / "macro_noise_total.raw", ["v(onoise_total)"]), "v(onoise_total)")
    return dict(frequency=frequency, tz=tz, tz10=tz10, bw=model.falling_crossing(frequency, tz, tz10 / math.sqrt(2)),
                in_rms=total / reference, noise_frequency=np.real(spectrum["frequency"]),
                in_density=np.real(spectrum["onoise_spectrum"]) / reference)


def report(chain):
    s, n, g, f = chain.input, chain.node, chain.gain, chain.follower
    print(f"input stage, extracted core: G {1e3 * s.transconductance:.4g} mS, g_o {1e3 * s.output_conductance:.4g} mS, "
          f"g_pad {1e6 * s.pad_conductance:.4g} uS, C_pad {1e15 * s.pad_capacitance:.4g} fF, "
          f"C_pad_rep {1e15 * s.replica_capacitance:.4g} fF")
    print(f"node a, extracted core: R_L {n.resistance:.5g} Ohm, C_a {1e15 * n.capacitance:.4g} fF, "
          f"C_gd {1e15 * n.miller:.4g} fF")
    print(f"gain stage, extracted core: A_d {g.gain:.4g}, R_out {g.output_resistance:.5g} Ohm, "
          f"C_out {1e15 * g.output_capacitance:.4g} fF, pole {1e-6 * g.pole:.4g} MHz")
    print(f"follower, schematic: A_sf {f.gain:.4g}, g_out {1e3 * f.output_conductance:.4g} mS, "
          f"C_out {1e15 * f.output_capacitance:.4g} fF, pole "
          f"{1e-6 * f.output_conductance / (2 * math.pi * f.output_capacitance):.4g} MHz")
    print("noise model, nA from 1 kHz to 400 MHz: " + ", ".join(
        f"{name} {1e9 * value:.3g}" for name, value in model.noise_terms_rms(chain).items()))
    print("offset model, mV sigma at the output: " + ", ".join(
        f"{name} {1e3 * value:.3g}" for name, value in model.offset_terms(chain).items()))
    code, frequency, nominal, mismatch = model.supply_breakdown(chain)
    dac = chain.supply.dac
    print(f"supply model, mV/V at {1e-6 * frequency:.3g} MHz and code {code}: " + ", ".join(
        f"{name} {1e3 * value:.3g}" for name, value in nominal.items()) + "; sigma " + ", ".join(
        f"{name} {1e3 * value:.3g}" for name, value in mismatch.items()) +
        f"; DAC full scale {1e6 * dac.full_scale:.4g} uA, its ripple up to "
        f"{1e6 * max(np.max(np.abs(dac.plus)), np.max(np.abs(dac.minus))):.3g} uA/V")


def main(folder):
    folder = Path(folder)
    chain = block_model(folder)
    transistors = transistor_figures(folder)

    bw_model = model.bandwidth(chain)
    tz_model = abs(model.transimpedance(chain, [10e6])[0])
    sigma_out = model.output_noise_rms(chain, *model.NOISE_BAND)
    opening, swing = model.prbs31_opening(chain)
    eye, bits = model.prbs7_eye(chain)
    noisy = model.noisy_eye(eye, bits, model.output_noise_rms(chain, *model.NOISY_EYE_BAND))
    supply = model.supply_figures(chain)
    systematic_transistors, full_scale_transistors = supply_transistors(folder)
    amplitudes = np.linspace(0.5e-6, 10e-6, 39)

    noise_frequency = transistors["noise_frequency"]
    (folder / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "parameters": model.parameters_table(chain),
        "transimpedance": {"frequency_hz": transistors["frequency"].tolist(),
                           "model_ohm": np.abs(model.transimpedance(chain, transistors["frequency"])).tolist(),
                           "transistors_ohm": transistors["tz"].tolist()},
        "input_noise_density": {"frequency_hz": noise_frequency.tolist(),
                                "model_a_rthz": model.input_noise_density(chain, noise_frequency).tolist(),
                                "transistors_a_rthz": transistors["in_density"].tolist()},
        "ber_estimate": {"amplitude_ua_pp": (1e6 * amplitudes).tolist(),
                         "ber": model.ber_curve(opening, sigma_out, amplitudes),
                         "prbs31_opening_ohm": opening, "sigma_out_v": sigma_out},
        "noise_terms_model_na": {name: 1e9 * value for name, value in model.noise_terms_rms(chain).items()},
        "offset_terms_model_mv": {name: 1e3 * value for name, value in model.offset_terms(chain).items()},
        "supply_model_v_per_v": {"frequency_hz": chain.supply.frequency.tolist(), **{
            str(code): {"nominal": np.abs(sum(model.supply_paths(chain, code)[0].values())).tolist(),
                        "sigma": model.supply_sigma(chain, code).tolist()} for code in model.SUPPLY_CODES}},
    }, indent=1))

    report(chain)
    print(f"bw_error_pct = {100 * abs(bw_model - transistors['bw']) / transistors['bw']:.4g}")
    print(f"bw_model_mhz = {bw_model / 1e6:.6g}")
    print(f"bw_transistors_mhz = {transistors['bw'] / 1e6:.6g}")
    print(f"tz_model_dbohm = {20 * math.log10(tz_model):.6g}")
    print(f"tz_transistors_dbohm = {20 * math.log10(transistors['tz10']):.6g}")
    print(f"in_model_na = {1e9 * model.input_noise_rms(chain):.6g}")
    print(f"in_transistors_na = {1e9 * transistors['in_rms']:.6g}")
    print(f"offset_model_sigma_mv = {1e3 * model.offset_sigma(chain):.4g}")
    print(f"supply_model_systematic_vv = {supply['systematic']:.4g}")
    print(f"supply_transistors_systematic_vv = {systematic_transistors:.4g}")
    print(f"supply_model_full_scale_vv = {supply['full_scale']:.4g}")
    print(f"supply_transistors_full_scale_vv = {full_scale_transistors:.4g}")
    print(f"supply_model_sigma_vv = {supply['sigma']:.4g}")
    print(f"supply_model_worst20_vv = {supply['worst']:.4g}")
    print(f"eye_prbs7_model_pct = {eye.percent:.5g}")
    print(f"eye_prbs31_estimate_pct = {100 * opening / swing:.5g}")
    print(f"eye_noisy_estimate_pct = {noisy:.5g}")
    print(f"sensitivity_estimate_ua_pp = {1e6 * model.sensitivity(opening, sigma_out):.4g}")


run(main)
