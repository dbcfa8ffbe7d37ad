# Common-mode correction pfets loaded the gain stage

The first gain stage held its output common mode 0.2 V below vdd with pfet current sources in parallel with R_D. The transimpedance at tt (schematic, ideal bench biases) came out at 68.0 dBOhm against 70.5 planned. The pfets carried 165 uA at 0.2 V across them, so they sat at the edge of triode with an output conductance of 0.34 mS beside R_D's 0.72 mS, and the stage gain fell from 4.9 to 3.0. Because the tail current follows the beta multiplier, the natural drop on R_D runs from about 0.25 to 0.65 V over the corners, so no fixed target near vdd leaves the pfets a small, safe current everywhere.

vcmref now tracks the natural drop. bias_gen draws a copy of I_b through 13 units drawn as R_D, so the target is 13/15 of the natural drop and the pfets carry about 2 I_b at every corner. With W 18u L 1u pfets the stage gain was 4.1 and the transimpedance 70.6 dBOhm at tt.
