# planted: a row with five cells (exit 2, one line)

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| call-short | call | a row that lost a cell | #2 | test_signoff_all |
