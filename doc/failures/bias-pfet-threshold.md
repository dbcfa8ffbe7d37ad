# bias_gen mirrors on pfet_01v8 had no headroom

The first bias_gen netlist used pfet_01v8 for the beta-multiplier mirror (W 8u L 2u) and for the iref mirror (W 10u L 1u). An operating-point run of that netlist at tt put vbp at 0.52 V and the iref mirror gate at 0.63 V, so the mirrors needed a source-gate voltage of 1.17 to 1.28 V at only 9 to 10 uA. In the kit models pfet_01v8 has a threshold near 1 V once L is 0.5 um or longer, and above 1.2 V at ss, -40 C, which leaves nothing for the copies at 1.71 V. Every bias mirror now uses pfet_01v8_lvt, whose source-gate voltage at the operating current is 0.85 V at tt and 0.95 V at ss, -40 C, 1.71 V.
