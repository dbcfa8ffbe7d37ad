# Sink noise barely lower at half the current

The first rescaled input stage kept the 450 um2 sinks (W 150u L 3u) at 0.3 mA with 836 Ohm of degeneration. The noise bench (schematic) gave 198, 167 and 227 nA at tt, ss and ff, and the model bench still put 137 to 154 nA a side on the sinks, against 141 nA at 0.6 mA. A .noise run of cg_input split by device showed each sink half's channel noise at 103 nA and each degeneration resistor at 43 nA. The sink's gate sits on vbsink, an AC ground, and its 2.5 pF of gate capacitance shorts the source to it above 1/(2 pi R_S C_gs), about 76 MHz at 836 Ohm, so over most of the band the sink's noise is 4kT gamma gm and not 4kT/R_S.

Longer sinks of the same area (L 6u, 9u and 12u) lowered the sink term to 113, 81 and 65 nA, but their larger Vdsat put the sink in triode at the 0.66 V pad: the model read 1.5 pF and 235 uS at the pad and the bandwidth fell to 205 to 340 MHz. The sinks are now W 75u L 3u (two halves of 15 fingers, 225 um2) at the old current density, so gm and C_gs are half and the corner is back near 150 MHz. The sink term fell to 93 nA a side at tt, the noise bench gave 157, 132 and 180 nA with the gain pair still at W 48u, and the model's sink offset term stayed at 2.5 to 2.9 mV sigma at the output. bias_gen's vbsink reference is unchanged, since the sinks are again 30 of its units at the doubled degeneration.
