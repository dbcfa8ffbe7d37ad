# Supply ripple through the gates of the copy cuts

The model bench at tt (schematic) gave a supply-to-output gain at full trim code of 0.0108 V/V on the transistors with the receive mode's switches, against 0.0074 V/V before them, and the model's mismatch terms (R_L, sinks, pair, R_D) two to four times larger near 150 to 200 MHz. Runs with parts of the change undone pointed at bias_gen, and within it at the nfet switches that cut MP5 and MP6 (W 2u and 1u, gates at wake). Awake their gates sit at vdd, and their gate capacitance carried the supply ripple into vbtaili and vbsfi, the diode nodes of the tail and follower references; moving only those two gates to a clean 1.8 V brought the full-scale figure back to 0.0074 V/V and the mismatch terms to their old sizes.

The cuts are now pfet_01v8_lvt (W 4u and 2u, L 0.35u) gated from wake_b, which sits on vss while awake. The model bench then gives 0.0078, 0.0075 and 0.0187 V/V at full scale at tt, ss and ff (0.0074, 0.0106 and 0.0145 before the mode), and an expected worst of 20 samples of 0.017, 0.021 and 0.025 V/V.

The same runs showed that the model read the correction pfets' gate at the error amplifier's output, which the mode's hold now separates from the gates by a transmission gate. The model bench reads the correction gate net itself.
