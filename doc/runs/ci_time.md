## CI time on two cores

We measured `taskset -c 0,1 make test` on a clean clone with an empty HOME, after the commit that routed rr_opamp (d911ad6, part 2b). It took 41 min 27 s of wall time, by the shell's `time`, and ended "tests: 654 passed, 0 failed" with SIGNOFF OPEN for rr_opamp. Beside it on the other six cores (`taskset -c 2-7`) ran `.ci/run` of the same commit, in 20 min 10 s, so the runs shared the machine's memory and disk. The clean clone made its tables itself, so the time holds the characterisation too.

rr_opamp's sign-off is most of it, with 1852 s for the specification on the extracted netlist and 160 s for its five faults. The faults rr_opamp_miller_open and rr_opamp_ntail_half are not run while the rows they fail miss without them, and they will add their loop runs once part 3 meets those rows. Every row now runs on the extraction, which holds 121 FETs, 5 MIM capacitors, 894 capacitors and 3,303 resistors on 708 nodes (design review B4).

The stand-in of the earlier parts (`tclsh doc/runs/ci_standin.tcl`) added only shorted FETs and capacitors to the schematic, and it put the routed block at about 26 minutes. The routed extraction's resistors and nodes made the first run of the specification on it take 22 min 20 s on eight cores (`signoff run signoff/rr_opamp.toml` of 2026-12-26, before the changes below), about two hours of processor time. Three changes to the benches brought it to the time above: ngspice's KLU solver for every bench but noise, 100 points a decade in the loop and gmvar benches, and a ramp in place of the follower's dc sweep, which signoff's HSPICE compatibility solved point by point from scratch (rr_opamp's design note, "Sign-off on the layout").

| Run | Cores | Wall time |
|---|---|---|
| `make test`, clean clone, d911ad6 | 2 | 41 min 27 s |
| rr_opamp's specification, extracted, d911ad6 | 2 | 1852 s |
| rr_opamp's faults, d911ad6 | 2 | 160 s |
| `.ci/run`, clean clone, d911ad6 | 6 (`taskset -c 2-7`) | 20 min 10 s |
| `make test`, clean clone, c65c2dc, placed layout, rows on the schematic | 2 | 25 min 26 s |

| Netlist | FETs | MIM capacitors | Other capacitors | Resistors |
|---|---|---|---|---|
| schematic | 109 | 5 | 0 | 0 |
| stand-in of 6267ff0 | 129 | 5 | 200 | 0 |
| routed layout, extracted with "rc", d911ad6 | 121 | 5 | 894 | 3,303 |

`make test` on two cores stays inside CI's limit of 60 minutes, with 18 minutes to spare, against the earlier aim of 45 minutes.
