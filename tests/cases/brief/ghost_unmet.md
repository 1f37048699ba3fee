# planted: a row naming an unmet key that reports/unmet.csv does not hold (exit 1)

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| call-ghost-unmet | call | a call whose unmet row is missing | #2 | | no-such-row |
