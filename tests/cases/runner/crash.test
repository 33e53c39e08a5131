# A test file for the runner's own test: it dies before any summary.
exit 3
