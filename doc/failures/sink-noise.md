# Input noise above the limit from the current sinks

The first input stage had plain nfet sinks (W 150u L 3u, 0.6 mA). The noise bench at tt (schematic, ideal bench biases) gave 360 nA against the 350 nA limit, and 81% of the output noise came from the two sinks' channel noise. The floor was 18.3 pA/rtHz referred to the input, where the plan had 13. At the pad the sink noise sees only the pad capacitance, while the signal also passes the photodiode's 0.3 pF, so it is not shaped down at high frequency.

Each sink now has 418 Ohm of source degeneration (0.25 V). With gm R_S near 1.6 its noise current falls towards 4kT/R_S, and its dVth term to the output falls by the same factor. The pad level was raised to about 0.66 V to keep the sink saturated, and the common-gate device moved to nfet_01v8_lvt so that vbcg stays below vdd at ss. The noise bench then gave 264 nA at tt. The vbsink reference carries 60 times the degeneration (25 kOhm).
