# Trim range under 60 mV at ff, 85 C, 1.71 V

`make crossings` with the receive mode's first full design gave a trim range of 59.5 mV each side at ff devices, 85 C, 1.71 V, low passives, against the 60 mV row, with a step of 4.02 mV at code 0 (62.4 mV and 4.20 mV before the mode). The DAC unit was unchanged there (4.94 uA). Operating points of the macro at that crossing (schematic) put the vbtail reference MN5 at 130 uA against 120 uA before the mode, the beta multiplier's half-current core at 16.5 uA a branch where half the old I_b is 15.0 uA, and the follower sinks at 591 uA with 0.27 V across them, against 562 uA and 0.33 V. The core at L 4u no longer gave exactly half the current of the L 2u core with R_s doubled, and at 1.71 V the followers' sinks, carrying 7% more, came close enough to their edge of saturation to lower the followers' gain.

R_s is now L 36.2u, which brings MN5 back to 82.3 uA at tt and 121.5 uA at that crossing, against 82.0 and 120.1 uA before the mode. The range bench then gives 61.9 mV and a step of 4.18 mV at ff, 85 C, 1.71 V (`signoff sim signoff/crossings/dilvex_crossings.toml range --corner ff_hot_low`), and 64.6, 63.1 and 64.6 mV at tt, ss and ff.
