# Datasheets

| cell | function | area (um2) | energy/cycle typ 1 / 3 / 10 MHz (fJ) |
|---|---|---|---|
| [pfal_buf_x1](pfal_buf_x1.md) | Y = A | 29.03 | 0.296 / 0.355 / 0.462 |
| [pfal_buf_x2](pfal_buf_x2.md) | Y = A | 36.29 | 1.439 / 1.603 / 1.879 |
| [pfal_inv_x1](pfal_inv_x1.md) | Y = !A | 29.03 | 0.296 / 0.355 / 0.463 |
| [pfal_inv_x2](pfal_inv_x2.md) | Y = !A | 36.29 | 1.439 / 1.604 / 1.879 |
| [pfal_and2_x1](pfal_and2_x1.md) | Y = A & B | 39.92 | 0.653 / 0.693 / 0.780 |
| [pfal_or2_x1](pfal_or2_x1.md) | Y = A \| B | 39.92 | 0.730 / 0.771 / 0.856 |
| [pfal_xor2_x1](pfal_xor2_x1.md) | Y = A ^ B | 50.80 | 2.467 / 2.532 / 2.650 |
| [pfal_mux2_x1](pfal_mux2_x1.md) | Y = S ? B : A | 50.80 | 2.768 / 2.840 / 2.955 |
| [pfal_maj3_x1](pfal_maj3_x1.md) | Y = A & B \| A & C \| B & C | 72.58 | 3.913 / 3.929 / 3.980 |
| [pfal_xor3_x1](pfal_xor3_x1.md) | Y = A ^ B ^ C | 97.98 | 6.894 / 7.016 / 7.134 |
| [pfal_buf_x4](pfal_buf_x4.md) | Y = A | 58.06 | 4.381 / 5.090 / 6.080 |
| [ecrl_buf_x1](ecrl_buf_x1.md) | Y = A | 29.03 | 2.405 / 3.773 / 5.262 |
| [ecrl_buf_x2](ecrl_buf_x2.md) | Y = A | 36.29 | 2.654 / 3.933 / 5.799 |
| [ecrl_buf_x4](ecrl_buf_x4.md) | Y = A | 58.06 | 4.259 / 6.115 / 9.083 |
| [ecrl_inv_x1](ecrl_inv_x1.md) | Y = !A | 29.03 | 2.405 / 3.773 / 5.262 |
| [ecrl_and2_x1](ecrl_and2_x1.md) | Y = A & B | 39.92 | 2.090 / 3.114 / 4.033 |
| [ecrl_or2_x1](ecrl_or2_x1.md) | Y = A \| B | 39.92 | 1.436 / 2.090 / 2.963 |
| [ecrl_xor2_x1](ecrl_xor2_x1.md) | Y = A ^ B | 50.80 | 2.077 / 2.512 / 3.264 |
| [ecrl_maj3_x1](ecrl_maj3_x1.md) | Y = A & B \| A & C \| B & C | 72.58 | 2.495 / 3.281 / 4.128 |
| [ecrl_xor3_x1](ecrl_xor3_x1.md) | Y = A ^ B ^ C | 101.61 | 3.393 / 3.572 / 3.883 |
| [n2n2p_buf_x1](n2n2p_buf_x1.md) | Y = A | 29.03 | 1.339 / 1.586 / 1.905 |

Cells without logic (DC test, docs/characterisation.md):

| cell | area (um2) | C VDD-VSS typ (fF) | leakage typ (pA) |
|---|---|---|---|
| [adb_tap](adb_tap.md) | 7.26 | 0.12 | 0.000 |
| [adb_fill_1](adb_fill_1.md) | 3.63 | 0.08 | 0.000 |
| [adb_fill_2](adb_fill_2.md) | 7.26 | 0.12 | 0.000 |
| [adb_fill_4](adb_fill_4.md) | 14.52 | 0.20 | 0.000 |
| [adb_decap_4](adb_decap_4.md) | 14.52 | 24.99 | 727.990 |
| [adb_decap_8](adb_decap_8.md) | 29.03 | 103.18 | 2692.510 |
