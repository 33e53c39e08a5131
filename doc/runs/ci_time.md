## CI time on two cores

We measured `taskset -c 0,1 make test` on a clean clone with an empty HOME, after the commit that added the offset budget of rr_opamp's part 1b (1457701). It took 24 min 5 s of wall time, by the shell's `time`, and ended "tests: 564 passed, 0 failed" with SIGNOFF OPEN for rr_opamp. For its first 11 minutes `.ci/run` of the same commit ran beside it on the other six cores (`taskset -c 2-7`), so the two shared the machine's memory and disk. The clean clone made its tables itself, so the time holds the characterisation too, now with L 12 and 16 µm.

rr_opamp's sign-off is most of it, with 967 s for the specification and 62 s for its three faults. Its layout is not drawn yet. On the previous part's commit (6267ff0) we timed the same sign-off on a stand-in of the extracted netlist that the layout is planned to give (design review B4). `tclsh doc/runs/ci_standin.tcl 16 200` adds 16 shorted dummy FETs and 200 wiring capacitors of 1 fF to the schematic's 113 FETs and 5 MIM capacitors, and `taskset -c 2,3 signoff run signoff/rr_opamp.toml` then took 864 s for the specification against 807 s on the schematic, 57 s more. The stand-in is a timing figure only; it changes the circuit, and its rows are not signed off. It was not run again on this commit.

| Run | Cores | Wall time |
|---|---|---|
| `make test`, clean clone, 1457701 | 2 | 24 min 5 s |
| rr_opamp's specification, schematic, 1457701 | 2 | 967 s |
| rr_opamp's specification, schematic, 6267ff0 | 2 | 807 s |
| rr_opamp's specification, stand-in of 129 FETs, 5 MIMs and 200 capacitors, 6267ff0 | 2 | 864 s |
| `.ci/run`, clean clone, 1457701 | 6 (`taskset -c 2-7`) | 11 min 33 s |

With the stand-in's 57 s more, `make test` on two cores comes to about 25 minutes, against the aim of 45 minutes and CI's limit of 60.
