### A note with no generated-file line

Run: a case.
