Design review: the record
=========================

This is the one record of the design review of the architecture: the first
round (O, L and B findings), the second review's two cases (R2.1, R2.2) and
the third round (R3.1 to R3.5) and the fourth round (R4.1 to R4.5), as
"Design review of the architecture" gives them. Each row names the failing case, its severity, the fix or the reason
for none, and the test or run that covers it here. Tests are tcltest names
in tests/, runs are make targets. A row whose part is not built yet is open
and names the signoff/pending row that keeps it in CI's print.

Severity: *critical* where a wrong result would pass quietly (a wrong table,
a green CI over a miss, an unstable amplifier signed off); *major* where a
block would miss its specification or a budget, found only late; *minor*
where a choice would be worse but still correct.

Case R2.1 was tried here with ``ngspice -b doc/runs/second_review_case1_loop.sp``
(an XSPICE transfer function of the case's loop gain) and held: the loop
gain first crosses 0 dB at 1.40 MHz with 82.9 degrees of margin, crosses
again at 2.85 and 3.79 MHz, and reaches 1.25 at -180 degrees at 3.56 MHz.
Case R2.2 held by reasoning and is now covered by predict-2.2.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30 10

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - O1
     - The compensation budget leaves out C1, the output gates' capacitance on the Miller node
     - major
     - p2 with C1 and the RHP zero, cascoded Miller, a table-fed macromodel first (architecture, section 6.3)
     - rr_opamp's Miller capacitor runs to the source of ncascode_plus, out_n and out_p sit near 0.1 µA/µm at L 0.5, and out_p is driven through the follower, so C1 holds only the class-AB cell at L 0.18 and out_n; blocks/rr_opamp/macromodel.sp and budget.tcl (the budget in the design note); the loop bench over all 15 points in ``make signoff-rr_opamp``; the rr_opamp_budget tests
     - done on the schematic; the gain margin row holds there since the tail ratio was set in its window (R4.1)
   * - O2
     - ``reset`` puts the temperature back to 27 °C, so hot and cold tables would hold 27 °C data
     - critical
     - ``option temp`` after every ``reset``; every slice reads ``temper`` back and is compared with its label
     - charz-2.1 (a deck without ``option temp`` is refused); tableop-1.1 to tableop-1.4 (one -40 °C and one 125 °C entry against a fresh op and against 27 °C)
     - done
   * - O3
     - Fingers in three forms; the tail fails 19 to 21 µA after extraction only
     - major
     - sizes.tcl holds Wf and nf, the schematic is nf instances of Wf, the tail is one finger
     - netlist-1.1, netlist-1.2; the tail after extraction in ``make signoff-pair`` (row tail_current)
     - done for pair
   * - O4
     - VSB stops at 0.8 V and is interpolated linearly; weak-inversion ID of the n-pair overstated by 11 to 18 %
     - major
     - VSB 0 to 1.4 V in 0.2 V, log(ID/W) interpolated
     - tableop-4.1 to tableop-4.20 and tableop-7.1 to tableop-7.20 (40 off-grid points against ops, four listed misses in tests/misses); tableop-8.1 to tableop-8.3 (the n-pair at VSB 0.96 to 1.11 V)
     - done, misses listed
   * - O5
     - The engine reads only the W0 rows; a 2.75 µm-finger pfet is 21 % off
     - major
     - width rows at 0.5 to 50 µm, the engine corrects for the device's own finger in 1/Wf; matched devices share Wf
     - tableop-5.1 to tableop-5.6 (rows against ops); sizer-1.1 (the engine's W against ID over the ID/W read straight from both table files); sizer-5.1, sizer-5.2 (``brs size --sim``); sizer-5.3 and sizer-5.4 are listed misses of the correction between rows
     - done, misses listed
   * - L1
     - Wildcard pending rows hide regressions and the planted faults
     - critical
     - exact rows once a block runs; the prediction check honours only exact ``sizer:prediction:B.DEVICE`` rows and fails on a row with nothing under it
     - ``signoff run`` compares the lock; predict-1.3 to predict-1.6; the rows ``sizer:*`` and ``sizer:prediction`` are off signoff/pending
     - done for pair and the sizer; other wildcards stay until their parts run
   * - L2
     - The input pairs hand over near 0.55 to 0.9 V and no row looks there
     - major
     - ugf_range and pm_range rows at VCM 0.2 to 1.6 V in the locked specification
     - rr_opamp's loop bench at every row's common modes in ``make signoff-rr_opamp``; the headroom table in the design note (blocks/rr_opamp/headroom.tcl); the switch's gate from a replica diode
     - done on the schematic (rr_opamp:spec:ugf_range, rr_opamp:spec:pm_range)
   * - L3
     - The current budget closed only at tt, 27 °C
     - major
     - each row budgeted at its own worst point, iq aimed at 13 µA at tt
     - the budget table of the design note (blocks/rr_opamp/budget.tcl) at each row's worst point; the loop's replica diodes at the output devices' L; every row at all 15 points on the schematic in ``make signoff-rr_opamp``
     - done on the schematic
   * - L4
     - A slice that fails to parse keeps the last plot and ngspice exits 0
     - critical
     - a job is accepted only with every slice once, on the full grid, from a new plot, at its read-back labels, with a clean log
     - charz-1.3 (an unmodelled L exits non-zero, naming the job); charz-2.2 to charz-2.13; choose-2.6
     - done
   * - L5
     - The ID/W fault planted in the sizer never reaches the prediction check; re-sizing crashes instead
     - major
     - the fault sits in table.tcl's column accessor, its build does not re-size, and it must print the miss line
     - tests/faults/idw_for_gmid.patch, a fault of signoff/pair.toml run by ``make signoff-pair`` (faults, 1 of 1 caught); predict-3.5
     - done
   * - B1
     - Two pfet VSG in series do not fit 1.8 V in the cold
     - major
     - the class-AB control never stacks two pfet VSG between the rails
     - rr_opamp's PMOS loop runs from vdd down VSG(out_p), up the NMOS follower's VGS and down VSG(classab_p), so no branch holds two pfet VSG; the headroom table of the design note checks every branch at ss, sf and fs, -40 °C
     - done
   * - B2
     - Plain Miller and the sketched currents do not close even at tt
     - major
     - gm control and cascoded Miller, currents from a worst-point table
     - rr_opamp's current switch, whose mirror ntail is the n-pair's only tail, and cascoded Miller; the loop bench at every common mode in ``make signoff-rr_opamp``
     - done on the schematic; the gain margin row holds there since the tail ratio was set in its window (R4.1)
   * - B3
     - One table of the first grid is too big for Tcl
     - major
     - one file per L, only the two bracketing slices loaded
     - ``make bench-charz`` (load, lookup, disk and memory on the benchmark page)
     - done
   * - B4
     - CI's 2-core time was estimated on a stand-in; mismatch runs grow with the instance count
     - minor
     - few extracted instances; CI measured on 2 cores
     - ``taskset -c 0,1 make test`` on a clean clone, and rr_opamp's sign-off again on a stand-in of its planned extracted instance count (doc/runs/ci_standin.tcl), both in the benchmark page's section "CI time on two cores"
     - done: with every row on the routed layout's extraction (d911ad6, 121 FETs, 5 MIM capacitors, 894 capacitors and 3,303 resistors), 41 min 27 s on two cores, after the benches took ngspice's KLU solver, 100 points a decade and a ramp for the follower; the stand-in had put it at 26 minutes
   * - B5
     - Dummies in drv would break its 1.5 µm² gate area
     - major
     - drv has no dummies; a test holds the extracted drv to two FETs
     - drv-extracted-1.1, the gatearea tests, and the fault drv_dummies of ``make signoff-drv``
     - done
   * - R2.1
     - Phase margin read at the first 0 dB crossing passes an amplifier that oscillates
     - critical
     - pm is the least margin over every crossing of the unwrapped phase, swept to ten times the highest; the bench is tried on a planted three-crossing response
     - doc/runs/second_review_case1_loop.sp (the case held); loop-1.2 and loop-1.3 (the planted three-crossing response reports its third crossing's margin); loop-3.1 and loop-3.2 (ugf at the lowest crossing with the worse margin first and last); rr_opamp's loop bench reads every crossing through ``bin/brs loop``
     - done
   * - R2.2
     - The 10 % check reads the table at the simulated VGS, so a device at half its W passes
     - critical
     - sizes.tcl stores each device's sizing-time ID and gm, held against the op as well as the table read
     - predict-2.2 (M5 halved after sizing fails the sizing-time comparison and passes the table's); predict-2.1; ``make check-prediction``
     - done
   * - R3.1
     - A rail-to-rail input stage has no single op where both pairs carry their sized currents
     - major
     - sizes.tcl records each device's sizing condition, one op per condition
     - predict-2.3 (a device recorded at another input is compared there, in a second op); predict-5.1 and predict-5.2 (a pair that is off at another condition is not read there); rr_opamp's sizes.tcl records the p side at VCM 0.1 V, the n side and the gm control at 1.7 V and the rest at 0.9 V, and ``make check-prediction`` runs one op for each
     - done
   * - R3.2
     - pm over every crossing still passes a follower that rings
     - critical
     - the gain_margin row (at least 10 dB at VCM 0.1 to 1.7 V) in the locked specification
     - loop-1.5 (the planted response with gmc = 0.9·gm1 fails the gain margin); rr_opamp's loop bench prints gm_db at all 17 common modes; rr_opamp-second-4.4 (the step's own loop gain against the bench's margin)
     - done; the row holds on the schematic at all 255 points since the tail ratio was set in its window (R4.1)
   * - R3.3
     - Width rows stop at 2 µm while the models are binned in W and the blocks need wide fingers
     - major
     - rows at 0.5, 1, 2, 10, 20 and 50 µm; a finger outside them is an error, never an extrapolation
     - tableop-5.2, tableop-5.4 to tableop-5.6 (the third round's three currents); charz-3.14, sizer-2.3, sizer-2.4 (fingers outside the rows refused); rr_opamp's pairs drawn as 4 fingers of 13.68 µm (p) at 8 nA/µm and 2 of 3.03 µm (n) at 84 nA/µm (sizes.tcl), inside the rows
     - done
   * - R3.4
     - With the tail at 20 µA its margin is the least at every Wf, so a max-min of all three rows follows noise
     - minor
     - the tail is a constraint; Wf is the max-min of gain and steer90 alone; the tail is still refined to 20 µA
     - sizer-3.2 to sizer-3.4; choose-1.1 (the Wf sweep agrees with the engine within one step); pair-size-1.1
     - done
   * - R3.5
     - A halved n-pair tail is caught only if the ugf margin is thin
     - major
     - the n-pair tail is the device that carries the n-pair's whole tail current at high common mode
     - the fault rr_opamp_ntail_half (tests/faults/rr_opamp_ntail_half.patch) of signoff/rr_opamp.toml, run on the schematic at all 15 points
     - done on the schematic
   * - R4.1
     - Equal gm of the two pairs, set at one point, fails the ugf row elsewhere
     - major
     - the switch's mirror ratio ntail_ratio is chosen in its window between the least ugf where the n-pair carries and the least gain margin in the cold, at the greater lesser margin; the window is read at fs and ss, 125 °C, VCM 0.7 to 1.7 V, not at ss, 125 °C, VCM 1.7 V alone, where a first window chose a ratio that the sign-off run then failed at fs, 125 °C, VCM 0.8 V; with the n-pair at gm/ID 28 the window is empty, and at gm/ID 24 it is 1.025 to 1.350
     - window-3.1 to window-3.6 (the choice, unequal margins in both orders, an empty window); rr_opamp_tail-1.1 to rr_opamp_tail-3.3 (reading the loop runs); ``make rr_opamp-tail`` on 2026-12-25 (choice 1.175, 12.3 % on the ugf end); ``signoff run signoff/rr_opamp.toml`` on 2026-12-25, whose fault rr_opamp_ntail_half gives 0.543 MHz at fs, 125 °C, VCM 0.9 V
     - done on the schematic; gm_variation, a stretch row, reads 28.1 to 55.0 % (design note, "The two pairs' gm")
   * - R4.2
     - The tightest headroom row is the p stack above gatea when hot, and sources at low gm/ID cannot fit it
     - major
     - the headroom table at all five processes and three temperatures, with the room above gatea (least at fs, 125 °C) and under gaten (least at sf, 125 °C); the offset budget's lever is area and L, not a low gm/ID
     - ``tclsh blocks/rr_opamp/headroom.tcl`` on 2026-12-25 (the design note's Headroom table, 0.235 V above gatea at fs, 125 °C and 0.422 V under gaten at sf, 125 °C, against the review's 0.236 and 0.43 V); rr_opamp_budget-2.6 to rr_opamp_budget-2.13
     - done; the row above gatea misses by 64 mV at fs, 125 °C on this sizing, as three other rows miss elsewhere (design note, Headroom)
   * - R4.3
     - The offset budget does not close within the characterised L, and 3 mV away from tt, 27 °C is not enough
     - major
     - L 12 and 16 µm in the tables; σ of each matched group from the kit's mismatch models at its own size and bias; the budget at every corner, temperature and common mode, aimed at 2.4 mV; a sensitivity run as its second simulation
     - tableop-9.1 to tableop-9.6 (L 8 to 16 µm against ops); mismatch-1.1 to mismatch-5.7 (the Monte Carlo bench and its reader); sensitivity-1.1 to sensitivity-5.6; ``make rr_opamp-mismatch`` and ``make rr_opamp-sensitivity`` on 2026-12-25, whose budget and root sum of S_k · σ_k lie within 9 % of signoff's offset_sigma at tt, 27 °C at all three common modes, against the 25 % the sensitivity run allows
     - open; the budget comes to 3.97 to 7.66 mV on this sizing, and three sizings from it reached 4.06 mV at best at tt, 27 °C while losing the phase margin (rr_opamp:spec:offset_sigma)
   * - R4.4
     - The gain margin had no worst point in the budget, which read it at the phase margin's point
     - major
     - the budget's gain_margin row at sf, -40 °C, cap low, VCM 1.4 to 1.7 V, with the macromodel's largest excess over the loop bench, 4.6 dB, held back
     - ``tclsh blocks/rr_opamp/budget.tcl`` on 2026-12-25 (14.1 dB, 9.5 dB held back); the loop bench in ``signoff run signoff/rr_opamp.toml`` on 2026-12-25 (least 11.29 dB at sf, -40 °C, VCM 1.7 V, all 255 points at 10 dB or more)
     - done on the schematic; with the excess held back the budget alone does not assure the row, and the loop bench is its judge
   * - R4.5
     - The crossings variant does less than the plan claimed, and a crossing miss listed under the block's name would excuse the row at CI's corners too
     - critical
     - the crossings are the variant B-crossings of each block's own configuration, which includes signoff/corners.crossings.toml through ``[vars] corners``; it has a build folder of its own, runs at 1.8 V as the specification fixes, and signoff alone judges its rows; offset_sigma names the five locked corners and is not run there
     - ``make crossings`` on 2026-12-25, which wrote each block's crossings page from what ``signoff sim`` printed; crossings-1.1 to crossings-4.5 (the page writer); ``signoff lock`` gives LOCK PASS with the variant's include
     - done; no crossing miss needs a row, since pair's and drv's missed rows bind at tt alone or are stretch rows, and rr_opamp met every row it ran there
