# planted: a row naming a test that CI does not run (exit 1)

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| call-ghost | call | a call shown by a test that does not exist | #2 | test_signoff_all, test_no_such_test | |
