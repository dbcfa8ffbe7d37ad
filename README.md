# dilvex

dilvex is a pseudo-differential photodiode transimpedance front end for a 400 Mb/s optical receiver on SKY130 (sky130A, 1.8 V devices). A common-gate input stage takes the photodiode current. An identical replica stage, with its own unbonded pad, ESD devices and a 0.3 pF MIM capacitor to the photodiode bias, drives the other side of a fully differential gain stage, so supply disturbances arrive as common mode. The photodiode bias vpd must be kept clean (datasheet, Application notes). Both load resistors hang from one rail filtered from the supply, and each pad has a clamp that keeps an overload from driving it into its ESD junction. Source followers drive the limiting amplifier, and a 5-bit current-steering DAC trims the output offset. It is delivered as a hard macro with its trim procedure.

```
          vdd --[100R]--+-- vload (10 pF to vss) --+
                  |                                     |
 photodiode     R_L (signal)        +-----------+     R_L (replica)
 0.3p/50R/1nH     |      a          |  gain     |       |  b
 --> pad_in ---[M_cg]---------------| stage     |-------+----[M_cg]--- pad_rep --||-- vpd
      |   ESD    |                  | + CMFB    |              |  ESD        0.3p MIM
    [sink] [clamp]                  +-----------+            [sink] [clamp]
                                     | gp    | gn
                       trim DAC ---->+       +<---- trim DAC
                                     |       |
                                   [SF]    [SF] ---> outp / outn (150 fF each)

 bias_gen: beta multiplier + start-up -> vbtail, vbsf, vcmref; iref -> vbsink, vbcg, vclamp
 trim_reference: current-mode bandgap, unit current as 1/R_D -> vbdac
 trim_decoder: trim[4:0] (two's complement) -> DAC steering enables
```

The core (`frontend_core`: both input stages with their clamps, the replica MIM, the load rail filter and the gain stage with its CMFB) is drawn in Magic by `layout/frontend_core.tcl`, the replica as the mirror image of the signal stage, with cross-coupled quads for the matched devices.

![core layout](doc/layout.png)

## Results

All figures come from `signoff run signoff/dilvex.toml`. Every macro bench simulates the core from its extracted netlist (Magic, capacitance only) and the other blocks from their schematics (leaf cells netlisted from xschem, the decoder synthesised by Yosys to sky130_fd_sc_hd and simulated with the kit's cell SPICE); the cmfb and startup benches use the schematic cells. Corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C, passives high) and ff (1.89 V, 85 C, passives low); mismatch rows use 20 fixed-seed samples at each corner.

| Figure | Specification | Worst | Where | Bench | Netlist |
|---|---|---|---|---|---|
| transimpedance at 10 MHz | at least 68 dBOhm | 73.7 dBOhm | ff | ac | extracted core |
| -3 dB bandwidth | at least 280 MHz | 404 MHz | ss | ac | extracted core |
| input noise, 1 kHz to 400 MHz | at most 350 nA | 205 nA | ff | noise | extracted core |
| input noise, stretch | at most 250 nA | 205 nA | ff | noise | extracted core |
| supply to differential output | at most 0.05 V/V | 0.022 V/V | ss, sample 10 | psrr | extracted core |
| offset after trim | at most 6 mV | 3.24 mV | tt, sample 18 | trim | extracted core |
| offset before trim | reported | 21.5 mV | worst of 60 | trim | extracted core |
| PRBS7 eye opening | at least 50% | 99.8% | ss | eye | extracted core |
| power | at most 12 mW at tt | 4.22 mW | tt | power | extracted core |
| bit errors, supply ramp to data | 0 | 0 | every corner | link | extracted core |
| CMFB phase margin | at least 45 deg | 87.2 deg | tt | cmfb | schematic |
| bias and reference start-up | at most 5 us | 0.72 us | ss | startup | schematic |
| decoder checks, RTL and gates | 0 | 0 | | logic | Icarus |
| model bandwidth error | at most 10% | 1.43% | ss | model | model against extracted core |
| decoder DRC violations after routing | 0 | 0 | | flow | OpenROAD |
| decoder slack, slow corner, 5% derate | at least 0 ns | 0.890 ns (hold) | ss, 100 C, 1.60 V | flow | OpenROAD |
| decoder slack, fast corner, 5% derate | at least 0 ns | 0.323 ns (hold) | ff, -40 C, 1.95 V | flow | OpenROAD |

The model bench (`python/dilvex/model.py`) takes its parameters from block runs at each corner. It prints, as estimates, the PRBS31 sensitivity at a BER of 1e-12 (2.11 to 2.88 uA peak to peak) and the noisy eye, and splits the supply rejection into its nominal paths and its mismatch terms: its expected worst of 20 samples is 0.022 V/V at ss against the psrr bench's 0.022 V/V. The eye_noise bench injects the noise bench's input noise into the eye bench's transient on the transistors and measures 90.8 to 92.9%, an estimate printed by a stretch row (at least 50%) that gates nothing. Four planted faults are caught: two in circuits (the CMFB inputs swapped, caught by the CMFB phase margin; a filter capacitor on gp at the top level, caught by the model's bandwidth row), one in the layout (a spur on the b route) and one in the decoder's RTL (-16 no longer saturating).

The project's own rows hold the input noise at the stretch limit (at most 250 nA at every corner, worst 205 nA), the first bits after an overload (no error in 64 bits of 10 uA PRBS7 after 32 bits at 1 mA, at least 17.6 mV of margin on the first bit), the pad level (at least 0.48 V, worst 0.64 V), the trim range at the macro output (at least 60 mV each side, worst 63.0 mV at ss; step 4.37 mV at tt against 4.0 to 4.4, at most 5 mV everywhere), the trim reference's phase margin (at least 45 deg, worst 74.2 deg), the DAC swept through the decoder at every corner (no step off one unit, an LSB of 3.75 to 4.98 uA against 4.30 uA at tt and 1/R_D over the resistor corners), and the symmetry of the extracted core (a and b within 0.004 fF, gp and gn within 0.03 fF). `signoff run signoff/frontend_core.toml` checks the drawn core alone: DRC in Magic's rules and the kit's KLayout deck, LVS in netgen, extraction, and its gain into the followers (at least 70 dBOhm, worst 74.0 dBOhm). The crossings of the ranges are run by `make crossings` and tabled in the datasheet. On 60 samples of a draw that CI does not use (`make yield`) the worst supply rejection is 0.027 V/V at ss and 0.023 V/V at ff, and the worst offset after trim 3.68 mV. Everything not met or not built is listed in `signoff/pending`, which CI prints: today the drawing of every block but the core. The datasheet is `doc/datasheet.rst`; the design review table is `doc/design_review.rst`; design failures met on the way are in `doc/failures/`.

## Use

The main job is the whole macro from a supply ramp, with the trim code on its pins through the decoder netlist and 64 bits at 400 Mb/s:

    make && signoff sim signoff/dilvex.toml link --corner tt

The tests:

    python3 -m pytest -q tests

Outside CI, `make layout` draws the core into `build/layout/`, `make crossings` runs each block's shortest bench at the crossings of the ranges, `make route-margin` runs the psrr bench at ss with 20 fF more chip route on one input pin, `make yield` runs the psrr and trim benches at ss and ff on 60 samples of a draw that CI does not use, `make supply-paths` prints the supply ripple on each input node (the supply_paths bench, which has no row and so runs only there), `make flow` runs the stock OpenROAD flow on the decoder into `build/flow/` (the flow bench calls it), and `make plots` redraws the plots in `doc/` from the last sign-off run.

No release is cut while `signoff/pending` holds the macro layout.

CI (`.ci/run`) builds everything from source, runs the tests, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. The whole of CI on a clean clone with an empty HOME took 9 min 23 s of wall time on 8 cores (.ci/run printed 9 min, whole minutes cut off), most of it the 462 s of simulation in the sign-off run of `signoff/dilvex.toml`; both configurations ended SIGNOFF PASS.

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
