# dilvex

dilvex is a pseudo-differential photodiode transimpedance front end for a 400 Mb/s optical receiver on SKY130 (sky130A, 1.8 V devices). A common-gate input stage takes the photodiode current. An identical replica stage, with its own unbonded pad, ESD devices and a 0.3 pF MIM capacitor to the photodiode bias, drives the other side of a fully differential gain stage, so supply, ground and bias disturbances arrive as common mode. Source followers drive the limiting amplifier, and a 5-bit current-steering DAC trims the output offset. It is delivered as a hard macro with its trim procedure.

```
                 vdd                                   vdd
                  |                                     |
 photodiode     R_L (signal)        +-----------+     R_L (replica)
 0.3p/50R/1nH     |      a          |  gain     |       |  b
 --> pad_in ---[M_cg]---------------| stage     |-------+----[M_cg]--- pad_rep --||-- vpd
      |   ESD    |                  | + CMFB    |              |  ESD        0.3p MIM
    [sink]                          +-----------+            [sink]
                                     | gp    | gn
                       trim DAC ---->+       +<---- trim DAC
                                     |       |
                                   [SF]    [SF] ---> outp / outn (150 fF each)

 bias_gen: beta multiplier + start-up -> vbtail, vbsf, vcmref; iref -> vbsink, vbcg
 trim_reference: current-mode bandgap, unit current as 1/R_D -> vbdac
 trim_decoder: trim[4:0] (two's complement) -> DAC steering enables
```

The core (`frontend_core`: both input stages, the replica MIM and the gain stage with its CMFB) is drawn in Magic by `layout/frontend_core.tcl`, the replica as the mirror image of the signal stage, with cross-coupled quads for the matched devices.

![core layout](doc/layout.png)

## Results

All figures come from `signoff run signoff/dilvex.toml`. Every macro bench simulates the core from its extracted netlist (Magic, capacitance only) and the other blocks from their schematics (leaf cells netlisted from xschem, the decoder synthesised by Yosys to sky130_fd_sc_hd and simulated with the kit's cell SPICE); the cmfb and startup benches use the schematic cells. Corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C, passives high) and ff (1.89 V, 85 C, passives low); mismatch rows use 20 fixed-seed samples at each corner.

| Figure | Specification | Worst | Where | Bench | Netlist |
|---|---|---|---|---|---|
| transimpedance at 10 MHz | at least 68 dBOhm | 71.5 dBOhm | ff | ac | extracted core |
| -3 dB bandwidth | at least 280 MHz | 420 MHz | ss | ac | extracted core |
| input noise, 1 kHz to 400 MHz | at most 350 nA | 278 nA | ff | noise | extracted core |
| input noise, stretch | at most 250 nA | 278 nA (missed) | ff | noise | extracted core |
| supply to differential output | at most 0.05 V/V | 0.039 V/V | ss, sample 17 | psrr | extracted core |
| offset after trim | at most 6 mV | 2.95 mV | ff, sample 3 | trim | extracted core |
| offset before trim | reported | 26.8 mV | worst of 60 | trim | extracted core |
| PRBS7 eye opening | at least 50% | 99.8% | ss | eye | extracted core |
| power | at most 12 mW at tt | 5.28 mW | tt | power | extracted core |
| bit errors, supply ramp to data | 0 | 0 | every corner | link | extracted core |
| CMFB phase margin | at least 45 deg | 86.7 deg | tt | cmfb | schematic |
| bias and reference start-up | at most 5 us | 0.72 us | ss | startup | schematic |
| decoder checks, RTL and gates | 0 | 0 | | logic | Icarus |
| model bandwidth error | at most 10% | 1.84% | ss | model | model against extracted core |
| decoder DRC violations after routing | 0 | 0 | | flow | OpenROAD |
| decoder slack, slow corner, 5% derate | at least 0 ns | 0.890 ns (hold) | ss, 100 C, 1.60 V | flow | OpenROAD |
| decoder slack, fast corner, 5% derate | at least 0 ns | 0.323 ns (hold) | ff, -40 C, 1.95 V | flow | OpenROAD |

The model bench (`python/dilvex/model.py`) takes its parameters from block runs at each corner and prints, as estimates, the PRBS31 sensitivity at a BER of 1e-12 (2.90 to 3.92 uA peak to peak) and the noisy eye; the eye_noise bench injects the noise bench's input noise into the eye bench's transient on the transistors and measures 87.7 to 90.5%, an estimate printed by a stretch row (at least 50%) that gates nothing. Four planted faults are caught: two in circuits (the CMFB inputs swapped, caught by the CMFB phase margin; a filter capacitor on gp at the top level, caught by the model's bandwidth row), one in the layout (a spur on the b route) and one in the decoder's RTL (-16 no longer saturating).

The project's own rows hold the pad level (at least 0.48 V, worst 0.66 V), the trim range at the macro output (at least 60 mV each side, worst 62.3 mV at ss; step 4.30 mV at tt against 4.0 to 4.4, at most 5 mV everywhere), the trim reference's phase margin (at least 45 deg, worst 74.2 deg), the DAC swept through the decoder at every corner (no step off one unit, an LSB of 3.75 to 4.98 uA against 4.30 uA at tt and 1/R_D over the resistor corners), and the symmetry of the extracted core (a and b within 0.002 fF, gp and gn within 0.03 fF). `signoff run signoff/frontend_core.toml` checks the drawn core alone: DRC in Magic's rules and the kit's KLayout deck, LVS in netgen, extraction, and its gain into the followers (at least 70 dBOhm). The crossings of the ranges are run by `make crossings` and tabled in the datasheet. Everything not met or not built is listed in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`; the design review table is `doc/design_review.rst`; design failures met on the way are in `doc/failures/`.

## Use

The main job is the whole macro from a supply ramp, with the trim code on its pins through the decoder netlist and 64 bits at 400 Mb/s:

    make && signoff sim signoff/dilvex.toml link --corner tt

The tests:

    python3 -m pytest -q tests

Outside CI, `make layout` draws the core into `build/layout/`, `make crossings` runs each block's shortest bench at the crossings of the ranges, `make route-margin` runs the psrr bench at ss with 20 fF more chip route on one input pin, `make flow` runs the stock OpenROAD flow on the decoder into `build/flow/` (the flow bench calls it), and `make plots` redraws the plots in `doc/` from the last sign-off run.

`signoff run --release` was tried on both configurations in a clean clone of the sources. Its last lines were `SIGNOFF PASS dilvex: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals` and `SIGNOFF PASS frontend_core: 4 passed; not applicable: lock, lef, rebuilt, goals, faults`. The first try on dilvex ended `SIGNOFF FAIL dilvex (not signed off): 1 passed; failed: faults`, because the logic bench echoed the Icarus bench's fatal line, which sign-off reads as a failed run, so the decoder fault gave no figure; the bench now keeps each simulation's output in its own log and prints the total alone.

CI (`.ci/run`) builds everything from source, runs the tests, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. The whole of CI on a clean clone took 8 to 9 minutes of wall time on 8 cores (.ci/run printed 8 min, whole minutes cut off), most of it the 465 s of simulation in the sign-off run of `signoff/dilvex.toml`; both configurations ended SIGNOFF PASS.

## Tools

`signoff` is the project's sign-off and is needed to run the benches and judge the rows; only a run that ends SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the pending list. Besides signoff the project needs ngspice, xschem, Magic, netgen, KLayout, Yosys (with read_slang), Icarus Verilog, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, and Python 3 with numpy and pytest (pytest is installed from PyPI by CI). `make plots` needs matplotlib and the klayout Python module ($PYTHON_EXE).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: cg_input, gain_stage, sf_buffer, bias_gen, trim_reference, trim_dac |
| `spice/` | levels above: frontend_core (the drawn core) and dilvex |
| `layout/` | the Magic script that draws frontend_core, and the script for its picture |
| `rtl/` | trim_decoder in SystemVerilog |
| `scripts/` | decoder synthesis and its Yosys-to-SPICE netlister |
| `flow/` | the decoder's settings and SDC for the stock OpenROAD flow, and its timing script |
| `benches/` | ngspice decks, and the command benches (trim, psrr, symmetry, logic, model, eye_noise, flow) |
| `python/dilvex/` | trim procedure, model of errors and noise, PRBS, eye and link measurements, noise source, symmetry of the extracted core, flow reports |
| `tests/` | pytest tests, the decoder's Icarus bench, planted faults |
| `signoff/` | sign-off configurations (the macro, the drawn core), locked limits, pending list, crossings |
| `doc/` | datasheet, design review, failure notes, plots |

`build/` holds everything generated: netlists from xschem, the decoder netlist, the layout and its GDS, the decoder's flow results, extracted netlists, stimulus files and sign-off runs.
