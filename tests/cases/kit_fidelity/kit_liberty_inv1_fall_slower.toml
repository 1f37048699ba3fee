# Planted fault (issue 16): a damaged copy of the kit's typ Liberty, sg13g2_inv_1's cell_fall
# table 10 % larger everywhere. tests/checks/kit_fidelity.py compares the same characterisation
# with it (no new simulation); the comparison must reject it.
description = "kit Liberty copy: sg13g2_inv_1 cell_fall x 1.10"
kind = "liberty"
kit_lib = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
cell = "sg13g2_inv_1"
table = "cell_fall"
factor = 1.10
