# Supply rejection near the limit on a draw that CI does not use

The sign-off seeds gave at most 0.039 V/V of supply to output at ss, but the psrr bench on 60 samples of another draw (`--samples 60 --seed 7`, the draw of `make yield`) gave up to 0.0494 V/V at ss and 0.028 V/V at ff on the 0.6 mA design, against the 0.05 limit. A deck with the supply as its only source (now benches/supply_paths.sp) showed where the ripple went at 300 MHz, nominal, at code 0: the pads carried 48 to 54 mV/V, of which about 30 came from vbcg and the rest from node a through 1/(gm ro) of the common-gate device, and nodes a and b carried 0.98 V/V of common mode. The pad ripple on the photodiode's 0.3 pF against the replica MIM, which moves about 38 fF over the capacitor corners, gave 12.6 and 11.6 mV/V at the output at ss and ff, and the common-mode ripple on a and b reached the output through the gain stage's and R_L's mismatch, which is why the worst samples were those with the largest pre-trim offsets. Halving the input stage current alone (R_L 1.8k, a W 32u gain pair at the time) gave a worst of 20 samples of 0.024 V/V at ss and 0.031 V/V at ff on the schematic.

Both R_L now hang from one rail, vload, fed from vdd by 100 Ohm and held by about 10 pF of nfet capacitance, a pole near 160 MHz, and vbcg reaches the common-gate gates through 100 kOhm into its 1.8 pF. On the same schematic the worst of 20 samples fell to 0.018 V/V at ss and 0.021 V/V at ff, and the worst at the trimmed code to under 0.010 V/V. What is left is mostly the DAC at full scale: its current pulls gp and gn about 75 mV apart, the CMFB raises the correction pfets by half of it a side, and their unequal currents turn the outputs' common-mode ripple into a difference, near 50 MHz. The filter costs 59 mV of headroom at a and b, which R_L 1.8k instead of 2.0k gives back. At 300 MHz the pads now carry 8.7 to 13.7 mV/V and a and b 0.28 to 0.41 V/V (`make supply-paths`, extracted core).
