# planted: a row with neither a test nor an unmet row (flow/release/brief.py must exit 1 naming it)

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| call-ok | call | a call shown by a test | #2 | test_signoff_all | |
| call-bare | call | a call with nothing that shows it | #2 | | |
