# A limits file with one line that is no TOML of the form the limits use.
kind = "analog"
[[spec]]
name = "gain"
min 5.2
