# trim_reference at half current held a second state

For the sleep current the reference's branches were halved: R0 and every R1 piece at twice their length (W 2.85u kept) and MP3 at four MP1 units (W 10u nf 4), so that the vbdac diode and the DAC unit keep their current. An operating point of the reference alone at ss (schematic, loop closed, the DAC on vbdac with every segment on its dump) converged to a 0.88 V, b 1.34 V, loop_in 0.31 V, vbdac 1.31 V and a unit of 22.4 uA instead of 3.9 uA. With the loop opened between loop_out and loop_in and loop_in swept from 0 to vdd, loop_out crossed loop_in five times at ss: at the design point (loop_in 0.746 V), at the weak point near a = 0.14 V that the start-up clears, at zero current, and twice near loop_in 0.31 V, one of them stable (slope 0.89).

The amplifier's tail MT is a DAC unit on vbdac, so its current follows MP3. With MP3 at twice its old share of the branch current, a low loop_in gives a tail (14.7 uA at that point) that the mirror loads ML1 and ML2 (lvt W 2.5u L 8u) cannot carry: the ml node and the tail node fall together, MA2 takes the tail, and loop_out stays low, which holds the mirrors fully on.

MT is now W 1.5u L 9u, half a unit (2.0 uA at tt), so ML1 and ML2 again run at the current density of the MP1 units and loop_out sits at the mirrors' level. The same sweep then gives three crossings at tt, ss and ff, at -40 and 85 C on tt, at the crossings of the ranges (ss 85 C, ff -40 C, ff 85 C 1.71 V, ss -40 C 1.89 V, ff -40 C 1.71 V, tt and ss and ff with the other passives) and on 20 mismatch samples at ss; below the design point loop_out stays at least 0.56 V above loop_in (ff, high passives). Halving the branch current lowers VBE by Ut ln 2, so R1's pieces are L 225.3u (1% over twice) and R0 L 145.1u (2% under twice): a meter of one DAC unit on vbdac (reference alone, schematic) reads 4.394, 4.396 and 4.341 uA at -40, 27 and 85 C on tt against 4.393, 4.396 and 4.340 uA before. The refloop bench gives 74.4, 69.0 and 78.0 deg at tt, ss and ff (unity 0.97, 1.37 and 0.70 MHz), and the reference draws 25.6 uA at tt against 38.4 uA.

The startup bench now kicks each ramped copy once it has settled. With the first try its kicked design copy came up in the second state (22.4 uA) and the ramped copies went there at their kicks, so the bench printed 999 at ss.
