# Generated cells against the kit's sg13g2_stdcell (XOR of Activ, GatPoly, Metal1)

Each generated cell in its 8 orientations against every kit cell, outlines aligned at the origin.

| cell | least-different kit cell | orientation | XOR area (um2) | own area on the 3 layers (um2) |
|---|---|---|---|---|
| adb_decap_4 | sg13g2_nand2_1 | R180 | 9.87 | 11.02 |
| adb_decap_8 | sg13g2_fill_8 | R180 | 23.91 | 27.99 |
| adb_fill_1 | sg13g2_fill_1 | R0 | 0.88 | 0.63 |
| adb_fill_2 | sg13g2_fill_1 | R0 | 1.52 | 1.27 |
| adb_fill_4 | sg13g2_fill_1 | R0 | 2.78 | 2.53 |
| adb_tap | sg13g2_fill_1 | R0 | 1.80 | 1.99 |
| ecrl_buf_x1 | sg13g2_fill_1 | R0 | 10.72 | 10.47 |
| n2n2p_buf_x1 | sg13g2_fill_1 | R0 | 11.91 | 11.66 |
| pfal_and2_x1 | sg13g2_fill_1 | R0 | 16.35 | 16.10 |
| pfal_buf_x1 | sg13g2_fill_1 | R0 | 12.04 | 11.79 |
| pfal_buf_x2 | sg13g2_inv_4 | R0 | 17.59 | 18.08 |
| pfal_inv_x1 | sg13g2_fill_1 | R0 | 12.04 | 11.79 |
| pfal_inv_x2 | sg13g2_inv_4 | R0 | 17.59 | 18.08 |
| pfal_mux2_x1 | sg13g2_fill_1 | R0 | 21.63 | 21.38 |
| pfal_or2_x1 | sg13g2_fill_1 | R0 | 16.23 | 15.98 |
| pfal_xor2_x1 | sg13g2_fill_1 | R0 | 23.06 | 22.81 |
