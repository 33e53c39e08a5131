## CI time on two cores

We measured `taskset -c 0,1 make test` on a clean clone with an empty HOME, after the commit that built rr_opamp's part 1 (6267ff0). It took 19 min 25 s of wall time, by the shell's `time`, and ended "tests: 448 passed, 0 failed" with SIGNOFF OPEN for rr_opamp. Two helpers' runs shared the machine's other cores for its first 20 minutes or so. The clean clone made its tables itself, so the time holds the characterisation too.

rr_opamp's sign-off is most of it, with 807 s for the specification's 2,145 runs and 46 s for its three faults. Its layout is not drawn yet, so we timed the same sign-off once more on a stand-in of the extracted netlist that the layout is planned to give (design review B4). `tclsh doc/runs/ci_standin.tcl 16 200` adds 16 shorted dummy FETs and 200 wiring capacitors of 1 fF to the schematic's 113 FETs and 5 MIM capacitors, and `taskset -c 2,3 signoff run signoff/rr_opamp.toml` in a clone of the same commit then took 864 s for the specification and 47 s for the faults. The stand-in is a timing figure only; it changes the circuit, and its rows are not signed off.

| Run | Cores | Wall time |
|---|---|---|
| `make test`, clean clone | 2 | 19 min 25 s |
| rr_opamp's specification, schematic | 2 | 807 s |
| rr_opamp's specification, stand-in of 129 FETs, 5 MIMs and 200 capacitors | 2 | 864 s |
| `.ci/run`, clean clone | 8 | 9 min 11 s |

With the stand-in's 57 s more, `make test` on two cores comes to about 20 min 30 s, against the aim of 45 minutes and CI's limit of 60. The eight-core figure is the `.ci/run` of the same commit.
