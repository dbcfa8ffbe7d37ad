# Pre-trim offset spread far above plan

A trim run at tt with 4 mismatch samples (schematic) gave pre-trim offsets of 17 to 26 mV, where the plan has 7 mV sigma. The kit's mismatch coefficients give the terms at the output: R_L at W 2.85u L 7.5u about 13 mV sigma (0.45% per resistor times 0.6 V, times the gain after node a), the lvt pair at W 24u L 0.3u about 10 mV, and the new degeneration resistors about 6 mV, for about 18 mV sigma in all. That is still inside the +-51 mV range at ff, but only by 3 sigma.

R_L is now W 5.73u L 16.4u (94 um2), each degeneration is two 836 Ohm resistors of W 5.73u L 13.5u in parallel, and the pair is W 64u L 0.5u. The estimate falls to about 9 mV sigma. Eight samples at tt then gave pre-trim offsets up to 28 mV with a sigma of 9.2 mV, and 2.7 mV at most after trim over supply and temperature. The larger pair moved the bandwidth at tt from 780 to 410 MHz and the transimpedance up by 1.8 dB.
