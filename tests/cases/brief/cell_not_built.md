# planted: a cell row for a cell the library does not have, with no unmet row (exit 1)

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| cell:pfal_nand9_x1 | cell | a cell that is not built and not listed as missing | #3 | test_signoff_all | |
