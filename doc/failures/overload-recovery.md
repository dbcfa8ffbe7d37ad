# First bit after an overload burst read as a one

The overload bench (32 bits at 1 mA, then PRBS7 at 10 uA, sliced at the threshold held from before the burst) gave one bit error at tt, ss and ff on the 0.6 mA design: the pad rose to 2.73 V, past the ESD junction, the common-gate device stayed off until the sink had pulled it back, and the output stayed saturated for about 3.5 ns after the burst, so the first bit, a zero, read as a one. At 0.3 mA the sink alone would take about twice as long. A probe on the rescaled schematic (1 mA for 20 ns) had the pad at 2.78 V, back in 3.3 ns, with the output still 465 mV high 3.6 ns after the burst.

Each pad now has a pfet clamp to vss (W 80u L 0.15u), drawn alike on both, whose gate vclamp comes from a replica in bias_gen. The first replica ran at 2.5 uA in W 1u against a W 40u clamp and leaked 10 to 40 uA at the pad level at ff, 85 C, up to 13% of the sink current in a device whose mismatch and temperature drift add to the offset. With a quarter-size replica at about 3 uA and its top node tk at 10 uA into 85 kOhm, the clamp leaked at most 2.9 uA and the overload bench passed on the schematic, but on the extracted core it failed at ss, 85 C, 1.71 V by 3 mV. tk then sat 0.28 V above the pad level at that crossing and only 0.07 V above it at ff, because a resistor to vss follows the resistor corner while the pad level does not. Moving tk down to 0.75 V brought the crossing to 3.9 mV of margin but let the clamp leak 5.4 uA at ff, and the trim bench's worst offset after trim at ff rose from 3.15 to 4.36 mV.

tk now hangs 12 kOhm above ncg, the replica's own pad level, so it sits 0.09 to 0.13 V above the pad at every corner and crossing, where the clamp leaks 0.5 uA at tt and 2.9 uA at ff, 85 C, and the common-gate device is W 48u at the same 0.3 mA (replica W 3.2u), which raises G and shortens the pad's settling, since the input pole sets the tail of the recovery. On the extracted core the overload bench gives no error at tt, ss, ff and the seven crossings, with 8.5 mV of margin on the first bit at ss, 85 C, 1.71 V and at least 13.8 mV elsewhere (`signoff sim signoff/crossings/dilvex_crossings.toml overload` at the three corners and the crossings).
