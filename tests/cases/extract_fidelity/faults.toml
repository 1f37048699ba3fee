# Planted faults for tests/checks/extraction_fidelity.py (flow/extract_fidelity/check.py).
# kind = "extraction": a damage of the fresh Magic extraction, simulated again (the real fault).
# kind = "figures": a damage of the measured figures handed to check.py (each relation's own trap).
# expect: the relation tags that must appear among check.py's failures.

[[fault]]
name = "device_areas_removed"
kind = "extraction"
what = "as/ad/ps/pd removed from every device of <cell>.spice and <cell>.rc.spice"
expect = ["F1"]

[[fault]]
name = "rc_energy_off"
kind = "figures"
what = "variant e (R+C) energy x 1.02"
variant = "e"
scale = 1.02
expect = ["F2"]

[[fault]]
name = "estimate_not_applied"
kind = "figures"
what = "variant d (extraction, pre_layout=1) given variant c's energy"
variant = "d"
copy_from = "c"
expect = ["F3"]

[[fault]]
name = "not_converged"
kind = "figures"
what = "variant c's halved-tolerance rerun 2 % away"
variant = "c"
convergence = 0.02
expect = ["F4"]

[[fault]]
name = "kit_pre_layout_swapped"
kind = "kit"
what = "kit pin capacitances of mag0 and mag1 exchanged (the extraction read with pre_layout=1)"
swap = ["mag0", "mag1"]
expect = ["K1", "K2"]
