* extractor: Magic 8.3.629 (a truncated extraction, planted by tests/checks/cli.py)
* the .subckt line and every device were lost
