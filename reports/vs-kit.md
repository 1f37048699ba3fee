# PFAL cells against the kit's nearest CMOS cells

Energy per cycle at typ (mos_tt, 1.20 V, 25 C), same bench style for both: ideal levels change
once per cycle and walk through every input combination; two stages of real cells drive the cell
under test; one real cell input is its load (PFAL: pfal_buf_x1 on the next phase; CMOS:
sg13g2_buf_1). PFAL energy: its power clock net of recovered charge plus its well supply;
CMOS energy: its VDD supply (switching, short-circuit and leakage over the cycle).
PFAL numbers: lib/char/typ.csv (Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0). Kit numbers: the kit's cell netlists
(sg13g2_stdcell.spice, schematic with diffusion areas; the kit ships no extracted netlists).
A PFAL cell gives both rails; for two-input functions the kit column also sums the cell and its
complement (e.g. and2_1 + nand2_1), which is what a dual-rail CMOS design would pay.
The PFAL figures take the power clock as an ideal source: the on-chip generator delivers it with
a conversion efficiency well below 100 % (reports/generator.md), which divides them; the system
comparison with the generator included is the chain's (reports/chain.md).
Regenerate: `make vs-kit` (flow/char/vs_kit.py).

| PFAL cell | area (um2) | kit cell(s) | area (um2) | f (MHz) | PFAL E (fJ/cycle) | kit E (fJ/cycle) | kit / PFAL |
|---|---|---|---|---|---|---|---|
| pfal_buf_x1 | 29.03 | buf_1 | 7.26 | 1 | 0.302 | 7.992 | 26.5 |
| pfal_buf_x1 | 29.03 | buf_1 | 7.26 | 3 | 0.355 | 7.750 | 21.8 |
| pfal_buf_x1 | 29.03 | buf_1 | 7.26 | 10 | 0.466 | 7.817 | 16.8 |
| pfal_inv_x1 | 29.03 | inv_1 | 5.44 | 1 | 0.302 | 4.576 | 15.2 |
| pfal_inv_x1 | 29.03 | inv_1 | 5.44 | 3 | 0.356 | 4.448 | 12.5 |
| pfal_inv_x1 | 29.03 | inv_1 | 5.44 | 10 | 0.466 | 4.284 | 9.2 |
| pfal_and2_x1 | 39.92 | and2_1 + nand2_1 | 16.33 | 1 | 0.659 | 7.416 | 11.3 |
| pfal_and2_x1 | 39.92 | and2_1 + nand2_1 | 16.33 | 3 | 0.694 | 7.159 | 10.3 |
| pfal_and2_x1 | 39.92 | and2_1 + nand2_1 | 16.33 | 10 | 0.784 | 6.902 | 8.8 |
| pfal_or2_x1 | 39.92 | or2_1 + nor2_1 | 16.33 | 1 | 0.736 | 10.427 | 14.2 |
| pfal_or2_x1 | 39.92 | or2_1 + nor2_1 | 16.33 | 3 | 0.771 | 10.330 | 13.4 |
| pfal_or2_x1 | 39.92 | or2_1 + nor2_1 | 16.33 | 10 | 0.861 | 9.291 | 10.8 |
| pfal_xor2_x1 | 50.80 | xor2_1 + xnor2_1 | 29.03 | 1 | 2.475 | 15.852 | 6.4 |
| pfal_xor2_x1 | 50.80 | xor2_1 + xnor2_1 | 29.03 | 3 | 2.534 | 14.789 | 5.8 |
| pfal_xor2_x1 | 50.80 | xor2_1 + xnor2_1 | 29.03 | 10 | 2.655 | 13.615 | 5.1 |
| pfal_mux2_x1 | 50.80 | mux2_1 | 18.14 | 1 | 2.774 | 9.060 | 3.3 |
| pfal_mux2_x1 | 50.80 | mux2_1 | 18.14 | 3 | 2.841 | 8.633 | 3.0 |
| pfal_mux2_x1 | 50.80 | mux2_1 | 18.14 | 10 | 2.960 | 7.881 | 2.7 |
