# Planted fault (issue 16): a perturbed bench, the driver capacitor of inv_1's input A doubled
# after calibration (kit_fidelity.py --perturb), so every input slew is wrong; inv_1 alone is
# characterised again and must be rejected.
description = "bench: sg13g2_inv_1 input A driver capacitor x 2 after calibration"
kind = "bench"
cells = "sg13g2_inv_1"
perturb = "A:2"
