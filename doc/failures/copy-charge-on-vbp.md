# Mirror copies moved the beta multiplier's gate line at every wake

In the first cut the copies MP5 (vbtail) and MP6 (vbsf) were cut at their drains while their gates stayed on vbp, the beta multiplier's pfet gate line. A sleep and wake in a transient of the macro at ff (schematic, code -6, dark) showed vbp at 1.184 V before the sleep, 1.236 V as the copies stopped, and 1.127 V 10 ns after the wake, 56 mV low, returning with the core's own time constant: 1.164 V after 200 ns. The copies' channel charge moves between saturation and Vds = 0 on about 4 pF of gate. vbtail followed (0.815 V before, 0.834 V 20 ns after the wake), and the differential output was 1.0 mV off 20 ns after the wake and still 0.5 mV off after 200 ns. The iref copies MPG and MPK did the same to np (27 mV).

The copies' gates now sit on their own nets, vbph and nph, joined to vbp and np by transmission gates that open (link low) before the copies stop and close about 5 ns after they restart. Their channel charge then stays on their own gates, and the same run gave an output within 0.06 mV of its pre-sleep value 20 ns after the wake at ff, and within 0.11 mV at ss.
