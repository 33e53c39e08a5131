# Review table: the design review's findings and what covers them

Each finding of the first design review of the architecture ("Design review
of the architecture, first round"), and of its third round where a part
built here answers it, with the test or run that covers it in this
repository, or "open" with the part of the plan that will. Tests are
tcltest names in tests/; runs are make targets.

| ID | Finding (short) | Covered here by | State |
|---|---|---|---|
| O1 | compensation budget leaves out C1 | rr_opamp macromodel and benches (architecture §6.3) | open (rr_opamp:*) |
| O2 | `reset` puts the temperature back to 27 °C | `option temp` after every `reset` in the deck; every row carries `temper` read back, compared with its slice's label (charz-2.1 runs the deck without `option temp` and is refused); one −40 °C and one 125 °C entry against a fresh op and against the 27 °C entry (tableop-1.1 to tableop-1.4) | done |
| O3 | fingers in three forms | sizes.tcl holds Wf and nf (blocks/pair/sizes.tcl); the schematic is nf instances of Wf (netlist-1.1, netlist-1.2); M5 one 8 µm finger; tail current after extraction in the sign-off run (`make signoff-pair`, row tail_current) | done for pair |
| O4 | VSB grid stops at 0.8 V, linear interpolation | VSB 0 to 1.4 V in 0.2 V, log(ID/W) interpolated (tcl/brs/table.tcl); 40 off-grid points against direct ops, ID/W and gm/ID within 3 % (tableop-4.1 to tableop-4.20, tableop-7.1 to tableop-7.20), the n-pair at VSB 0.96, 1.05 and 1.11 V and VGS 0.45 V (tableop-8.1 to tableop-8.3); misses listed in tests/misses | done, with the misses listed |
| O5 | engine reads only W0 rows | width rows at Wf 0.5, 1, 2, 10, 20, 50 µm and the correction interpolated in 1/Wf (`brs lookup --wf`, tableop-5.1 to tableop-5.6, charz-3.11 to charz-3.14); pair's M1 and M2 already share one Wf (blocks/pair/choose_w.tcl); the engine's use of the rows is still to come | width rows done; engine open (sizer:*) |
| L1 | wildcard pending rows hide regressions | pair:* taken off signoff/pending; `signoff run signoff/pair.toml` compares the lock; exact rows for the second review's cases | done for pair; the other wildcards stay until their parts run |
| L2 | input pairs hand over, no row looked there | ugf_range and pm_range rows in the locked rr_opamp specification | open (rr_opamp:*) |
| L3 | current budget closed only at tt | worst-point budget of rr_opamp (§6.3) | open (rr_opamp:*) |
| L4 | a slice that fails to parse, exit 0 | every ngspice run of the tool is voided by "Error", "not parsed", "ignored" or "aborted" in its log (choose-2.6); the characterisation writer takes a job only with every slice once, in order, on the full grid, from a new plot, at its read-back temperature, L, W and VSB (charz-1.3 runs a job with an unmodelled L and sees a non-zero exit naming the job; charz-2.2 to charz-2.10 plant the other faults) | done |
| L5 | ID/W fault planted where it never runs | the fault in table.tcl's column accessor (§4.3, §5.1) | open (sizer:*) |
| B1 | two pfet VSG in series do not fit in the cold | rr_opamp class-AB control (§6.3) | open (rr_opamp:*) |
| B2 | plain Miller does not close | gm control and cascoded Miller in rr_opamp (§6.3) | open (rr_opamp:*) |
| B3 | one table too big for Tcl | one file per L of 14,560 rows, only the two bracketing L slices loaded; load time, lookup time, disk and memory on the benchmark page (`make bench-charz`) | done |
| B4 | CI time grows with instance count | CI time measured on 2 cores (§5.2); for pair alone (7 extracted devices), `taskset -c 0,1 make test` on a clean clone took 62 s (run of 2026-12-25, this machine) | open (rr_opamp:*) |
| B5 | dummies in drv break the gate area | drv drawn without dummies, a test on its extracted FETs (§6.2) | open (drv:*) |
| R3.3 | width rows stopped at 2 µm, the models are binned in W | rows at 0.5 to 50 µm; a pfet at Wf 50 against a direct op within 2 % (tableop-5.2, tableop-5.6), the third round's three currents at Wf 5, 20 and 50 (tableop-5.4 to tableop-5.6); a finger of 60 µm refused (charz-3.14) | done |
