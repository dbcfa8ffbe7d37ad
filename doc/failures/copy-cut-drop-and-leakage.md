# vbcg copy cut dropped 60 mV, lvt cuts leaked asleep

The cut of the vbcg copies, SPG (pfet_01v8, W 2u L 0.15u, gate at wake_b), carries their 20 uA. An operating point of bias_gen with its users at ss (schematic) put its drop at 59 mV (pgd 1.540 V, vbcgi 1.481 V), leaving the copies MPG 0.17 V, and vbcgi 18.5 mV below its level with a switch wide enough to drop nothing (1.499 V). The pads follow vbcg. The cut of MPK, SPK (W 1u), moved tk by 17.5 mV the same way.

As lvt pfets like SP5 and SP6 (W 8u and 4u, L 0.35u) the drops were within 1 mV of that level, but an operating point of the macro's blocks asleep at ff, 85 C, 1.89 V (each block on its own supply source) showed the four lvt cuts at L 0.35u leaking 3.3 uA in all: 0.80 uA through MP5, 0.53 uA through MP6, 0.88 uA through MPK and 1.13 uA into the vbcg replica.

All four cuts are now pfet_01v8_lvt at L 0.5u with W scaled to keep the drop (SP5 W 6u, SP6 W 3u, SPG W 12u, SPK W 6u). The same runs give vbcgi 1.498 V and tk 0.830 V at ss and 0.40 uA through the four cuts asleep at ff.
