# A started decision undone by the threshold step

M_FB returned its current to the comparator's shared tail. A charge just above the switching point crosses V_THR slowly, and when the crossing fell on the 1.0 V step of V_THR at 500 ns, M_THR took the whole tail, M_FB lost its current and LG fell back after a few ns. The gain switch had already moved part of the charge onto C_L, so the frame read 344 mV below the empty frame with its gain bit clear (2.50 fC at typ).

M_FB and the force device now sink from their own current source (0.75 uA, half as much again as the tail), so a step of V_THR cannot take their current away. The first stage of the LG buffer trips near two thirds of VDD, well above the point where M_FB holds the latch, so LG moves only once the decision is held. A decision cut off before that leaves LG low and the frame reads in high gain.

A first version tied M_FB straight to ground. Once latched, drive sat at ground below the tail, the input device conducted backwards and the supply rose by 17 uA, and by 39 uA after the threshold step. The current source bounds that path.

The cycle testbench bisects on the charge until the frames whose latch node moves between 480 and 510 ns are at most 1 ns apart, and decodes each with its gain bit. At typ it applied 37 such frames on the schematic, from 480.5 to 503.7 ns, with a worst decoded error of 0.08 fC (`signoff sim signoff/pixel.toml cycle --corner typ`). Every corner with the extracted core is given in laurel-frontend, Results.
