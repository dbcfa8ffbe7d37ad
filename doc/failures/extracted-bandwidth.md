# Bandwidth of the extracted core below the limit at ss, 85 C

With frontend_core simulated from its extracted netlist, `make crossings` gave a -3 dB bandwidth of 273 MHz at ss devices, 85 C, 1.71 V and high passives, against the 280 MHz limit, and 280.1 MHz at ff devices with high passives. The schematic had given 316 MHz at the same crossing. At the three sign-off corners the extracted core gave 336, 313 and 367 MHz at tt, ss and ff, against 394, 367 and 426 MHz on the schematic.

An ac run at that crossing that probed each node put the pole at node a at 503 MHz, the one at the gain stage output at 895 MHz and the input node near 600 MHz. Node a carries the pair's gate capacitance, about 180 fF for the W 64 um L 0.5 um pair, and its Miller term. Extraction added about 22 fF of wiring to it (5 fF to vss, 6 fF to pad_in through the common-gate device's drain wiring, 2.8 fF to gn, which the stage gain multiplies, 3.5 fF to the tail), and about 45 fF to each gain stage output, so the whole chain lost about 15%.

The pair is now W 48 um L 0.35 um (two halves of W 24 um, nf 4), which halves its gate area. On the schematic this moved the crossing from 316 to 401 MHz with the transimpedance within 0.1 dB, because gm near weak inversion follows the current rather than the area. The extracted core then gave 341 MHz at ss, 85 C, 1.71 V, high passives, and 356 MHz at ff with high passives. The pair's share of the pre-trim offset grows by about 1.4 times, which the trim range covers, and its flicker noise by the same factor, which moves the integrated noise at ff from 270 to 274 nA.
