## CI time on two cores

We measured `taskset -c 0,1 make test` on a clean clone with an empty HOME, after the commit that placed rr_opamp's layout (c65c2dc, part 2a). It took 25 min 26 s of wall time, by the shell's `time`, and ended "tests: 622 passed, 0 failed" with SIGNOFF OPEN for rr_opamp and SIGNOFF PARTIAL for its placed layout. Beside it on the other six cores (`taskset -c 2-7`) ran `.ci/run` of the same commit for its first 13 minutes and `.ci/run` of the next commit (43a3dc5) after that, so the runs shared the machine's memory and disk. The clean clone made its tables itself, so the time holds the characterisation too.

rr_opamp's sign-off is most of it, with 1009 s for the specification on the schematic and 64 s for its four faults. The placed layout's DRC and LVS add seconds. Its rows are not simulated on the layout's extraction yet, because the block is not routed (rr_opamp's design note, "Layout").

The layout's extraction holds the count that the earlier stand-in was built for (design review B4). On the previous part's commit (6267ff0), `tclsh doc/runs/ci_standin.tcl 16 200` added 16 shorted dummy FETs and 200 wiring capacitors of 1 fF to the schematic's 113 FETs and 5 MIM capacitors, and `taskset -c 2,3 signoff run signoff/rr_opamp.toml` then took 864 s for the specification against 807 s on the schematic, 57 s more. The drawn layout gives 121 FETs (109 and 12 shorted dummies) and 5 MIM capacitors, and 1,068 capacitors before it is routed, in the extraction of `signoff run signoff/rr_opamp.toml -D layout=placed`. The stand-in was not run again on this commit.

| Run | Cores | Wall time |
|---|---|---|
| `make test`, clean clone, c65c2dc | 2 | 25 min 26 s |
| rr_opamp's specification, schematic, c65c2dc | 2 | 1009 s |
| rr_opamp's specification, schematic, 6267ff0 | 2 | 807 s |
| rr_opamp's specification, stand-in of 129 FETs, 5 MIMs and 200 capacitors, 6267ff0 | 2 | 864 s |
| `.ci/run`, clean clone, c65c2dc | 6 (`taskset -c 2-7`) | 12 min 58 s |

| Netlist | FETs | MIM capacitors | Other capacitors |
|---|---|---|---|
| schematic | 109 | 5 | 0 |
| stand-in of 6267ff0 | 129 | 5 | 200 |
| placed layout, extracted, c65c2dc | 121 | 5 | 1,068 |

On the routed layout the specification will run on its extraction. With the stand-in's 57 s more, `make test` on two cores would come to about 26 minutes, against the aim of 45 minutes and CI's limit of 60. The placed layout's 1,068 capacitors sit on unconnected pieces, and the routed count is not known yet.
