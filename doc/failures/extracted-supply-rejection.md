# Supply rejection of the extracted core above the limit on one sample at ss

The psrr bench with frontend_core extracted gave 0.0504 V/V at ss on sample 1 of 20, against the 0.05 limit, and 0.035 to 0.038 V/V on the next worst samples. The worst frequency was 300 MHz, the top of the band, and the figure rose about in proportion to frequency above 50 MHz.

The same sample without mismatch gave 0.028 V/V, so most of it was systematic. Node a against node b carried 6.8 mV/V of supply at 300 MHz while the two pads differed by only 1.1 mV/V. The pads follow node a by about 1/(gm ro) of the common-gate device (L 0.15 um, intrinsic gain near 10), and the ripple at each pad drives its own capacitance to vpd: the photodiode's fixed 0.3 pF on pad_in, and on pad_rep the replica MIM, which follows the capacitor corner (0.30, 0.34 and 0.26 pF at tt, ss and ff for W 12.1 um), plus 14.4 fF of extracted plate wiring. Removing the 14.4 fF from the extracted netlist lowered the nominal figure at ss from 0.028 to 0.021 V/V, about 0.5 mV/V a fF.

Two changes were made. The replica MIM is W 11.8 um, so that with its plate wiring it is 0.30 pF at tt and the ss and ff corners sit about equally far on either side (+38 and -36 fF). The common-gate device is W 48 um L 0.25 um (was W 30 um L 0.15 um), which about halves the pad ripple; its bias replica in bias_gen follows at W 1.6 um L 0.25 um. Edits of the extracted netlist gave nominal figures of 0.0017, 0.013 and 0.011 V/V at tt, ss and ff, against 0.0085, 0.028 and 0.011 before, and the bandwidth rose by about 5%, because the longer device loads node a less. With both changes drawn, the psrr bench at ss gave 0.0386 V/V at worst over the 20 samples.
