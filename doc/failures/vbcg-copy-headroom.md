# vbcg replica current drops at ss, 1.71 V

vbcg is the replica's gate-source voltage plus about 0.59 V across RCG, so at ss, -40 C, 1.71 V it reaches 1.57 V and the pfet copies that feed the replica keep only about 0.14 V. With pfet_01v8_lvt W 10u L 1u copies, an operating-point run of the schematic at that corner gave 8.4 uA per copy instead of 10 uA. Widening the iref pfet mirror to W 40u L 2u (lower Vdsat, less channel-length modulation) raised this only to 8.7 uA, so the replica runs at about 17.5 uA at ss, -40 C and at ss, 85 C, 1.71 V. The replica source (the pad level) stays at 0.575 V and 0.611 V there, above the 0.48 V floor, because the high resistor corner offsets the lower current. The replica was later moved to nfet_01v8_lvt, as is the common-gate device, which brings vbcg at ss, -40 C, 1.71 V down to 1.54 V and leaves the copies 0.17 V.
