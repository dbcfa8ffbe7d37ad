# trim_reference started into a dead amplifier

The first trim_reference had its start-up detector (MSN) on vbdac, as bias_gen has it on vbn. Operating-point runs of the reference alone (schematic, loop closed) converged at tt, 27 C to 0.67 uA in a diode unit instead of about 10 uA, with node a at 0.105 V and the amplifier's tail node at 23 uV; at ss, -40 C, 1.71 V the current was 0.12 uA. The nfet-input amplifier needs its inputs about 0.5 V up (an lvt Vgs and the tail's Vds), while the Banba core with its pnps still off sits at I R1, so at a few percent of the design current the amplifier is dead. vbdac was already above an nfet threshold there, so x fell and MSK let go of the mirror gates with nothing left to drive them.

A second weak point sat just above that. With the two R1 strings equal, a DC sweep of the core with equal currents forced into a and b gave under 0.1 mV between them below 4 uA a branch (tt, 27 C), because neither pnp conducts and both sides are the same resistor; the amplifier's offset alone would decide the direction there.

MSN now takes its gate from a, so x falls only once a is above an nfet threshold, where the amplifier works and the pnps conduct, and R1B is one piece shorter than R1A. With the pnps off b then sits 10% below a (5.8 mV at 0.5 uA, 40 mV at 3.5 uA in the same sweep), which drives the current up from any weak state. The same operating-point runs then converged to the design current at all nine process, resistor and temperature combinations, and the startup bench settles the reference in 0.36, 0.29 and 0.41 us at tt, ss and ff from the 10 ns ramp and during the 100 us ramp.
