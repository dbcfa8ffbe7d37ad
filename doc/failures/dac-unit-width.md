# DAC unit current below plan

The dac bench (schematic, reference diode W 2.5 um L 3 um fed 10 uA) gave an LSB of 3.60, 3.26 and 3.90 uA at tt, ss and ff with units of W 1 um L 3 um, against the planned 4 uA. The W/L ratio of 0.4 holds, but the kit's nfet_01v8 at W 1 um carries less current per square than at W 2.5 um, by 10% at tt and 17% at ss, -40 C. The shortfall moves with process and temperature, so it would also shrink the trim range at ss and shift the code held over temperature.

A sweep of single devices against the diode, at tt, ss and ff and at -40, 27 and 85 C, gave 0.83 to 0.97 of 4 uA for W 1 um L 3 um and 0.97 to 1.01 for W 1.5 um L 4.5 um, where the width and length effects cancel. The units are now W 1.5 um L 4.5 um. The dac bench with bias_gen gives 4.13, 3.90 and 4.33 uA at tt, ss and ff.
