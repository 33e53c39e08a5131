### A note written by hand

Run: a case.
