# Supply feedthrough of short steering switches

With the switch gates on the filtered rail and switches of W 1 um L 0.15 um, the dac bench at tt (schematic, reference diode fed an ideal 10 uA) still gave 3.7 uA/V of supply-to-differential current at 300 MHz at codes -15 and +15. An on switch is a common-gate stage whose drain follows vdd through the gain stage load. At L 0.15 um its intrinsic gain is about 15, so the segment node moves by about 1/15 of the drain, and the segment capacitance (about 2 fF a unit) draws that ripple from the one output that the segment is steered to.

The switches are now W 1 um L 0.5 um, which gives 1.1 uA/V at 300 MHz. The worst over 1 to 300 MHz (dac_own_psrr_ua_per_v) is then 1.6, 1.9 and 1.5 uA/V at tt, ss and ff, set near 1 MHz by the unit output conductance while the gate filter still passes.
