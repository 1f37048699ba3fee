# Datasheets

| cell | function | area (um2) | energy/cycle typ 1 / 3 / 10 MHz (fJ) |
|---|---|---|---|
| [pfal_buf_x1](pfal_buf_x1.md) | Y = A | 29.03 | 0.302 / 0.355 / 0.466 |
| [pfal_buf_x2](pfal_buf_x2.md) | Y = A | 36.29 | 1.449 / 1.604 / 1.886 |
| [pfal_inv_x1](pfal_inv_x1.md) | Y = !A | 29.03 | 0.302 / 0.356 / 0.466 |
| [pfal_inv_x2](pfal_inv_x2.md) | Y = !A | 36.29 | 1.449 / 1.605 / 1.886 |
| [pfal_and2_x1](pfal_and2_x1.md) | Y = A & B | 39.92 | 0.659 / 0.694 / 0.784 |
| [pfal_or2_x1](pfal_or2_x1.md) | Y = A \| B | 39.92 | 0.736 / 0.771 / 0.861 |
| [pfal_xor2_x1](pfal_xor2_x1.md) | Y = A ^ B | 50.80 | 2.475 / 2.534 / 2.655 |
| [pfal_mux2_x1](pfal_mux2_x1.md) | Y = S ? B : A | 50.80 | 2.774 / 2.841 / 2.960 |
| [pfal_maj3_x1](pfal_maj3_x1.md) | Y = A & B \| A & C \| B & C | 72.58 | 3.922 / 3.930 / 3.986 |
| [pfal_xor3_x1](pfal_xor3_x1.md) | Y = A ^ B ^ C | 97.98 | 6.904 / 7.018 / 7.141 |
| [pfal_buf_x4](pfal_buf_x4.md) | Y = A | 58.06 | 4.397 / 5.091 / 6.092 |
| [ecrl_buf_x1](ecrl_buf_x1.md) | Y = A | 29.03 | 2.408 / 3.773 / 5.265 |
| [ecrl_buf_x2](ecrl_buf_x2.md) | Y = A | 36.29 | 2.659 / 3.935 / 5.803 |
| [ecrl_buf_x4](ecrl_buf_x4.md) | Y = A | 58.06 | 4.268 / 6.117 / 9.091 |
| [ecrl_inv_x1](ecrl_inv_x1.md) | Y = !A | 29.03 | 2.408 / 3.773 / 5.265 |
| [ecrl_and2_x1](ecrl_and2_x1.md) | Y = A & B | 39.92 | 2.093 / 3.114 / 4.035 |
| [ecrl_or2_x1](ecrl_or2_x1.md) | Y = A \| B | 39.92 | 1.439 / 2.090 / 2.965 |
| [ecrl_xor2_x1](ecrl_xor2_x1.md) | Y = A ^ B | 50.80 | 2.080 / 2.514 / 3.267 |
| [ecrl_maj3_x1](ecrl_maj3_x1.md) | Y = A & B \| A & C \| B & C | 72.58 | 2.499 / 3.283 / 4.130 |
| [ecrl_xor3_x1](ecrl_xor3_x1.md) | Y = A ^ B ^ C | 101.61 | 3.397 / 3.574 / 3.886 |
| [n2n2p_buf_x1](n2n2p_buf_x1.md) | Y = A | 29.03 | 1.343 / 1.586 / 1.908 |

Cells without logic (DC test, docs/characterisation.md):

| cell | area (um2) | C VDD-VSS typ (fF) | leakage typ (pA) |
|---|---|---|---|
| [adb_tap](adb_tap.md) | 7.26 | 0.12 | 0.000 |
| [adb_fill_1](adb_fill_1.md) | 3.63 | 0.08 | 0.000 |
| [adb_fill_2](adb_fill_2.md) | 7.26 | 0.12 | 0.000 |
| [adb_fill_4](adb_fill_4.md) | 14.52 | 0.20 | 0.000 |
| [adb_decap_4](adb_decap_4.md) | 14.52 | 24.99 | 727.990 |
| [adb_decap_8](adb_decap_8.md) | 29.03 | 103.18 | 2692.510 |
