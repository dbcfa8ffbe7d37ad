# Bias current outside its window on one mismatch sample

The trim and psrr benches stop when the macro's bias current leaves 0.8 to 1.25 of a design copy. On a draw of 40 mismatch samples a corner, one sample sat at 0.78 to 0.80 at tt, ss and ff, so both benches stopped there. The beta multiplier's core was small for a current that sets every gain: I_b R_s is only about 95 mV, and the dVth of MN1 (W 4u L 1u) and MN2 adds to it directly. The vbtail reference MN5 (W 4u L 1u) and the W 4u L 1u meters that read it added their own mismatch, and the ratio carries two bias_gen instances, the macro's and the design copy.

An operating-point deck of bias_gen alone with 40 mismatch seeds at tt (schematic, the meter on vbtail) gave a sigma of 4.5% for I_b. An L 2u core (MN1 W 8u, MN2 W 32u, same W/L) gave 4.0%, MP3 to MP6 at W 20u L 4u gave 4.0%, both 3.2%, and a vbtail reference of four 4u units (W 16u nf 4, fed 4 I_b by a four-unit MP5, with a meter of the same size) 2.3%, 2.9% and 1.9% at tt, ss and ff. The tail, MET and MN7 keep their ratios, since each still takes I_b a 4u unit. R_s went from L 19u to L 17.4u so that I_b stays 21.7 uA at tt.

The design copy is held live by a current into its vbn. At 0.5 uA that current raised its I_b by 3.3 to 3.7% with the new core, which moved the ratio's mean to 0.965 (trim bench, 40 samples at tt); 0.1 uA moves it by 0.7%. With both changes the trim bench over 40 samples gave a bias ratio of 0.916 to 1.046, 0.911 to 1.047 and 0.921 to 1.044 at tt, ss and ff, and 0.907 to 1.106, 0.900 to 1.109 and 0.914 to 1.102 on a second draw (seed 7).
