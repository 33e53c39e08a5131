# Review table: the first design review's findings and what covers them

Each finding of the first design review of the architecture ("Design review
of the architecture, first round") with the test or run that covers it in
this repository, or "open" with the part of the plan that will. Tests are
tcltest names in tests/; runs are make targets.

| ID | Finding (short) | Covered here by | State |
|---|---|---|---|
| O1 | compensation budget leaves out C1 | rr_opamp macromodel and benches (architecture §6.3) | open (rr_opamp:*) |
| O2 | `reset` puts the temperature back to 27 °C | characterisation writer's read-back check (§4.1) | open (charz:*) |
| O3 | fingers in three forms | sizes.tcl holds Wf and nf (blocks/pair/sizes.tcl); the schematic is nf instances of Wf (netlist-1.1, netlist-1.2); M5 one 8 µm finger; tail current after extraction in the sign-off run (`make signoff-pair`, row tail_current) | done for pair |
| O4 | VSB grid stops at 0.8 V, linear interpolation | characterisation grid and log interpolation (§4.1, §4.2) | open (charz:*) |
| O5 | engine reads only W0 rows | width rows and per-device Wf correction (§4.1, §4.2); pair's M1 and M2 already share one Wf (blocks/pair/choose_w.tcl) | open (charz:*, sizer:*) |
| L1 | wildcard pending rows hide regressions | pair:* taken off signoff/pending; `signoff run signoff/pair.toml` compares the lock; exact rows for the second review's cases | done for pair; the other wildcards stay until their parts run |
| L2 | input pairs hand over, no row looked there | ugf_range and pm_range rows in the locked rr_opamp specification | open (rr_opamp:*) |
| L3 | current budget closed only at tt | worst-point budget of rr_opamp (§6.3) | open (rr_opamp:*) |
| L4 | a slice that fails to parse, exit 0 | every ngspice run of the tool is voided by "Error", "not parsed", "ignored" or "aborted" in its log (choose-2.6); the characterisation writer's slice check is still to come | partly; open (charz:*) |
| L5 | ID/W fault planted where it never runs | the fault in table.tcl's column accessor (§4.3, §5.1) | open (sizer:*) |
| B1 | two pfet VSG in series do not fit in the cold | rr_opamp class-AB control (§6.3) | open (rr_opamp:*) |
| B2 | plain Miller does not close | gm control and cascoded Miller in rr_opamp (§6.3) | open (rr_opamp:*) |
| B3 | one table too big for Tcl | one file per L, two slices loaded (§4.1) | open (charz:*) |
| B4 | CI time grows with instance count | CI time measured on 2 cores (§5.2); for pair alone (7 extracted devices), `taskset -c 0,1 make test` on a clean clone took 62 s (run of 2026-12-25, this machine) | open (rr_opamp:*) |
| B5 | dummies in drv break the gate area | drv drawn without dummies, a test on its extracted FETs (§6.2) | open (drv:*) |
