# Planted (issue 20): a cell whose page was never committed -- a copy of docs/datasheets without
# ecrl_xor3_x1.md (its plots left behind, the index still linking it).
description = "docs/datasheets without ecrl_xor3_x1.md"
drop_from_docs = "ecrl_xor3_x1.md"
expect = ["ecrl_xor3_x1.md: no committed page", "README.md: links ecrl_xor3_x1.md", "ecrl_xor3_x1_energy.png: linked by no page"]
every_line = "ecrl_xor3_x1"
