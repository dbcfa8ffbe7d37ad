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

 bias_gen: beta multiplier + start-up -> vbtail, vbsf, vcmref; iref -> vbsink, vbdac, vbcg
 trim_decoder: trim[4:0] (two's complement) -> DAC steering enables
```

## Results

All figures come from `signoff run signoff/dilvex.toml` on the schematic netlists (leaf cells netlisted from xschem, the decoder synthesised by Yosys to sky130_fd_sc_hd and simulated with the kit's cell SPICE). Nothing is extracted yet: the core layout is not drawn. Corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C, passives high) and ff (1.89 V, 85 C, passives low); mismatch rows use 20 fixed-seed samples at each corner.

| Figure | Specification | Worst | Where | Bench | Netlist |
|---|---|---|---|---|---|
| transimpedance at 10 MHz | at least 68 dBOhm | 71.0 dBOhm | ff | ac | schematic |
| -3 dB bandwidth | at least 280 MHz | 367 MHz | ss | ac | schematic |
| input noise, 1 kHz to 400 MHz | at most 350 nA | 271 nA | ff | noise | schematic |
| input noise, stretch | at most 250 nA | 271 nA (missed) | ff | noise | schematic |
| supply to differential output | at most 0.05 V/V | 0.040 V/V | ss, sample 16 | psrr | schematic |
| offset after trim | at most 6 mV | 2.67 mV | ss, sample 13 | trim | schematic |
| offset before trim | reported | 30.3 mV | worst of 60 | trim | schematic |
| PRBS7 eye opening | at least 50% | 99.3% | ss | eye | schematic |
| power | at most 12 mW at tt | 5.02 mW | tt | power | schematic |
| bit errors, supply ramp to data | 0 | 0 | every corner | link | schematic |
| CMFB phase margin | at least 45 deg | 86.8 deg | tt | cmfb | schematic |
| bias start-up | at most 5 us | 0.14 us | ss | startup | schematic |
| decoder checks, RTL and gates | 0 | 0 | | logic | Icarus |
| model bandwidth error | at most 10% | not built | | model | |
| decoder route and slack | 0, at least 0 ns | not built | | flow | |

The project's own rows hold the pad level (at least 0.48 V, worst 0.66 V), and the DAC swept through the decoder at every corner: no step off one unit, an LSB of 3.84 to 4.11 uA against 4 uA planned, and a full scale of 28.8 to 30.8 units. Everything not met or not built is listed in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`; the design review table is `doc/design_review.rst`; design failures met on the way are in `doc/failures/`.

## Use

The main job is the whole macro from a supply ramp, with the trim code on its pins through the decoder netlist and 64 bits at 400 Mb/s:

    make && signoff sim signoff/dilvex.toml link --corner tt

The tests:

    python3 -m pytest -q tests

CI (`.ci/run`) builds everything from source, runs the tests, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. A whole sign-off run took 3.5 minutes of wall time on 8 cores (18 core-minutes); the whole of CI on a clean clone took 4 minutes.

## Tools

`signoff` is the project's sign-off and is needed to run the benches and judge the rows; only a run that ends SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the pending list, which is the state of this first cut. Besides signoff the project needs ngspice, xschem, Yosys (with read_slang), Icarus Verilog and Python 3 with numpy and pytest (pytest is installed from PyPI by CI). `make plots` needs matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: cg_input, gain_stage, sf_buffer, bias_gen, trim_dac |
| `spice/` | levels above: frontend_core (the core to be drawn) and dilvex |
| `rtl/` | trim_decoder in SystemVerilog |
| `scripts/` | decoder synthesis and its Yosys-to-SPICE netlister |
| `benches/` | ngspice decks, and the command benches (trim, psrr, logic) |
| `python/dilvex/` | trim procedure, PRBS, eye and link measurements |
| `tests/` | pytest tests, the decoder's Icarus bench, planted faults |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | datasheet, design review, failure notes, plots |

`build/` holds everything generated: netlists from xschem, the decoder netlist, stimulus files and sign-off runs.
