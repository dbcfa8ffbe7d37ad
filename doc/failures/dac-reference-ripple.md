# Supply ripple on vbdac

With bias_gen as the DAC reference, the dac bench (schematic) gives 7.1, 8.1 and 6.6 uA/V of supply-to-differential current at codes -15 and +15 at tt, ss and ff (dac_psrr_ua_per_v). The copy of trim_dac on a bench diode fed an ideal 10 uA gives 1.6, 1.9 and 1.5 uA/V in the same runs (dac_own_psrr_ua_per_v). The worst frequency is the low end of the band, 1 MHz, where vbdac carries about 17 mV per volt of supply at ff, a change of about 9% per volt in the unit current. At full code that whole change reaches one output, about 0.007 V/V at the macro output against the 0.005 V/V planned for the DAC. The 5 MOhm output resistance of the bench reference source accounts for about 1.2 uA/V of it at ff, and the rest comes from the pfet mirror that feeds the vbdac diode in bias_gen.

The unit gate filter in trim_dac (corner 3 to 4 MHz) removes vbdac ripple only above a few MHz. A filter with a corner well below 1 MHz would need several pF and a few hundred kOhm, and would slow the DAC's start-up to microseconds. The fix is in bias_gen. The pfet copy that feeds the vbdac diode (MPC) is cascoded (MPCC), and the mirror's own diode (MPD) is cascoded the same way (MPDC) so that both see the same 0.2 V across them, with the cascode gate 0.2 V below the mirror gate from RCAS. The first try cascoded the copy alone, and the LSB fell to 3.58 uA at tt because MPC then ran at a lower drain-source voltage than MPD. With both cascoded the dac bench gives an LSB of 3.97, 3.84 and 4.11 uA and a supply figure of 3.6 to 4.2 uA/V at tt, ss and ff.
