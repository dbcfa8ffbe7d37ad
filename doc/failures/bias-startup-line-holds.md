# bias_gen start-up slowed by the line holds and a weak kick

The startup bench at ss (schematic) gave 14.7 us from the 10 ns ramp and 11.8 us from the 100 us ramp against the 5 us row, and 1.43 and 1.18 us at tt and ff. A debug copy of the bench that saved the core's nodes showed the core itself (vbn, ns) settled within about 1.5 us at ss; the meter on vbtail followed vbph, the gate line of the copies MP5 and MP6, which reaches vbp only through its line hold, MHPN and MHPP (nfet_01v8 and pfet_01v8, W 0.42u L 0.15u). With vbp at 0.83 V at ss, -40 C, 1.71 V the nfet has 0.88 V of gate drive against a threshold raised by 0.83 V of source-body voltage, and the pfet's 0.83 V of source-gate voltage is under its threshold. The copies' gates, 800 um2 since the half-current core doubled MP5 and MP6, then took about 4 us a time constant: vbph was 120 mV above vbp 2 us after the ramp and 4 mV above it at 15 us. vbtail and vbsf (both near 0.8 V) sit in the same gap.

With lvt holds on vbp, np, vbtail and vbsf (nfet_01v8_lvt W 0.42u L 0.15u, pfet_01v8_lvt W 0.42u L 0.35u) the same bench gave 1.99 us at ss. The rest was the start-up kick: the 10 ns ramp couples vbn up to 0.6 V while x sits near 1.3 V, so MSK, which passed vbp into vbn, had less than a threshold of gate drive, and vbp fell at 0.75 V/us for 0.8 us before the core conducted. A wider or lvt MSK changed nothing (1.99 and 1.97 us). MSK now pulls vbp to vss while x is high, which gave 1.10 us, and the holds on vbp and np at W 2u gave 0.59 us at ss.

The bench as reworked, nominal (`signoff sim signoff/dilvex.toml startup --corner tt,ss,ff --schematic`), now gives for the bias 0.55, 0.58 and 0.33 us from the 10 ns ramp and 0 from the 100 us ramp at tt, ss and ff, and 0.61, 0.71 and 0.84 us from the first wake of a copy that came up asleep. A sleep and wake of the macro at ff (the wake scratch deck, schematic, code -6) gives sink and unit errors of -0.006% and -0.22% 20 ns after the wake with these holds. The holds on vbcg, vbsink and vclamp stay pfet_01v8 and nfet_01v8: their lines sit where one side conducts well, and lvt devices there moved the sink current by -0.74% at that wake at ff.
