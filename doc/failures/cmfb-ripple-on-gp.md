# Supply rejection of the extracted core after the sleep switches were drawn

With the sleep switches and the cmg hold first drawn into the core, the psrr bench at ss on the extracted core (`signoff sim signoff/dilvex.toml psrr --corner ss`, run build/runs_core/psrr_ss_before) gave 0.0269 V/V at worst over the 20 samples and 0.0187 V/V at best, against 0.0165 V/V at worst with the schematic core (run build/runs_core/psrr_ss_schematic). The best sample being that high meant a systematic term. The supply_paths bench at ss (run build/runs_core/supply_paths_before) gave 16.4 mV/V at the output at code 0, against 2.6 mV/V with the schematic core (run build/runs_core/supply_paths_schematic), while a and b differed by only 0.80 mV/V.

Edits of the extracted netlist in the same deck (runs in build/runs_core/exp) found the path: with every coupling capacitance of gp and gn taken out it gave 3.5 mV/V. The hold between cmfb and cmg now keeps the 1.6 pF of the correction gates off the error amplifier's output, and cmfb, lightly loaded, carried 3.0 V/V of supply ripple at 300 MHz (dio 0.76 V/V, cmg 0.97 V/V). The drawing still ran cmfb up on metal3 beside the gp spine and dio beside the gn spine, 0.5 um apart over 20 um: 1.97 fF from cmfb to gp against 0.001 fF to gn, and 2.15 fF from dio to gn. Before the hold the same wires were harmless: the previous drawing's netlist in the same deck gave 4.9 mV/V at code 0. An edit of the extracted netlist that shared both couplings equally between gn and gp gave 3.3 mV/V.

dio and cmfb now rise on metal4 4.4 um either side of the axis, away from both spines. The cmfb wire to the hold's nfet crosses under gp, and a cmfb stub crosses under gn in the same way, so cmfb sees 0.28 fF to gp and 0.29 fF to gn, and dio 0.18 and 0.17 fF. link and link_b run 2 um from the axis rather than beside the spines. With this drawing the supply_paths bench at ss (run build/runs_core/supply_paths_after) gives 3.6 mV/V at code 0 and 6.3 and 8.0 mV/V at codes +15 and -15, and the psrr bench at ss (run build/runs_core/psrr_ss_after) 0.0170 V/V at worst over the 20 samples.
