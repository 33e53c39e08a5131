Second review of the plan: cases entered
========================================

Cases from the second review of the plan that held when tried here. Each
names the run that tried it. The fix stands in the named part's description
and on signoff/pending until that part is built.

Case 1: phase margin read at the first 0 dB crossing
----------------------------------------------------

Held. Run: ``ngspice -b doc/runs/second_review_case1_loop.sp`` (ngspice 45,
an XSPICE transfer function of the case's loop gain). The loop gain first
crosses 0 dB at 1.40 MHz with -97.1 degrees (82.9 degrees of margin), dips
to 0.847 at 2.14 MHz, crosses again at 2.85 MHz and 3.79 MHz, and reaches
1.25 at -180 degrees at 3.56 MHz: a follower with this loop oscillates, yet
a ``meas`` at the first crossing passes ugf and pm.

Rule for ``rr_opamp`` (not built yet): the pm and pm_range figures are the
least phase margin over every 0 dB crossing of the loop gain, with the phase
unwrapped and the sweep carried well past any peak (at least ten times the
highest crossing); the loop bench is tried on a planted response that crosses
0 dB three times and must report the worst crossing. Listed on
signoff/pending as ``rr_opamp:spec:pm``.

Case 2: the 10 % prediction check cannot see a wrongly sized device
-------------------------------------------------------------------

Held, by reasoning; nothing simulated, since the sizing engine and its tables
are not built yet. A device whose VGS is set by a mirror's diode carries
ID/W(VGS) times its own W; a prediction that reads the table at the
simulated VGS and multiplies by the same W agrees with the simulation
whatever W the engine chose, so a W off by a factor of 2 passes.

Rule for the sizing engine (not built yet): sizes.tcl stores each device's
sizing-time ID and gm beside its size, and ``make check-prediction`` holds
these, as well as the table read at the simulated voltages, to within 10 %
of the block's simulated operating point. Listed on signoff/pending as
``sizer:prediction``.
