# Characterisation tables

The tables hold sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at the
corners tt, ss, ff, sf and fs and at −40, 27 and 125 °C. `make charz` builds
them into build/charz, and the README says how a job runs and what makes
the writer refuse it. This page is about the grid and how far an
interpolated row can be trusted.

## Grid

| Axis | Points |
|---|---|
| VGS | 0 to 1.8 V in 20 mV |
| VDS | 0.01, 0.05, then 0.1 to 1.8 V in 0.1 V |
| VSB | 0 to 1.4 V in 0.2 V |
| L | 0.15, 0.165, 0.18, 0.21, 0.25, 0.3, 0.35, 0.42, 0.5, 0.61, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12, 16 µm |
| W0 | 5 µm |
| width rows | Wf 0.5, 1, 2, 10, 20, 50 µm at VSB 0, 0.4, 0.8 V and VDS 0.1, 0.9 V, every L and VGS |

The architecture's L grid has 15 points, 12 and 16 µm among them for the
summing stage's long sinks and sources (fourth review round, R4.3). We
added the geometric midpoint of every step below 0.75 µm, because there
the threshold's roll-off with L is too curved for interpolation that is
linear in log(L). On the architecture's first grid, of 13 points up to
8 µm, the first draw of twenty off-grid points (tableop-4.1 to tableop-4.20)
missed the 3 % limit at five points, the worst by 10.3 % in ID/W at
L 0.208 µm (run of tests/tableop.test on 2026-12-25, before the change). On
the refined grid all twenty pass. A third draw of six points between L 8
and 16 µm (tableop-9.1 to tableop-9.6) passes with 2.91 % at worst, in
ID/W (run of tests/tableop.test on 2026-12-25, after 12 and 16 µm were
added). The architecture allows a finer grid, never a coarser one.

Each column is what ngspice reports for the model (`@m...[id]`, `[gm]`,
`[gds]`, `[cgg]`, `[vth]`). ID is the channel current, so far in weak
inversion the tables go down to 1e-24 A/µm, well below any junction
leakage a real device has.

## Interpolation

A lookup loads the two L slices that bracket the query and interpolates
log(ID/W) and the other columns linearly in VGS, VDS and VSB, and in log(L)
between the slices. A query outside the grid is an error.

A finger width other than W0 is corrected from the width rows. At each of
the rows' own VSB and VDS points the correction is the ratio of the row to
W0 (a difference for VTH); it is interpolated in VSB and VDS from there and
in 1/Wf between the two rows that bracket the width. Taking the ratio at
the rows' points matters. Interpolating each row first and dividing
afterwards put the 50 µm pfet 3.1 % off its op at VSB 0.2 V, where the
present rule is 0.09 % off (tableop-5.2). Outside the rows' box the
correction is held at its edge and the lookup says so. A finger outside
0.5 to 50 µm is an error.

## Accuracy against direct ops

All figures are from one run of tests/tableop.test on 2026-12-25, on the
tables that `make charz` built that day. Each point is compared with an
ngspice op of one device in a separate process.

| Check | Points | Limit | Result |
|---|---|---|---|
| −40 and 125 °C entries against a fresh op | 2 | 1 % | 0.00 % |
| the same entries against 27 °C | 2 | must differ by 1 % | 35.6 % and more |
| gm/ID at VGS 0.2 V against 1/(n·UT), n from the table's slope | 1 | 5 % | 0.01 %, n = 1.415 |
| fT against gm/(2π·Cgg) of an op | 1 | 2 % | 0.00 % |
| first draw of off-grid points, ID/W and gm/ID | 20 | 3 % | all pass, worst 2.00 % |
| second draw, made after the grid change | 20 | 3 % | 16 pass, 4 listed misses |
| third draw, L 8 to 16 µm | 6 | 3 % | all pass, worst 2.91 % |
| the n-pair's source at VCM 1.7 V (VSB 0.96 to 1.11 V, VGS 0.45 V) | 3 | 3 % | worst 0.58 % |
| width rows (1 µm nfet, 30 and 50 µm pfet, the pfet at Wf 5, 20, 50) | 6 | 2 % | worst 0.46 % |

The four misses of the second draw stay in tests/misses with their
figures. Two sit far in weak inversion (ID/W below 1e-17 A/µm) and miss by
3.0 %. One is a pfet at VDS 0.043 V, where log(ID/W) is interpolated
linearly between VDS 0.01 and 0.05 V although ID is nearly linear in VDS
there, and the table is 12.7 % low. The last is an nfet at L 0.274 µm
whose current peaks between the slices at 0.25 and 0.3 µm (the halo's
reverse short-channel effect), and the table is 9.9 % low. A designer who
sizes at such a point should check it with `brs size --sim` or use an L
on the grid.

## Between the width rows

Sizing the pair showed two limits of the width correction, both in
tests/sizer.test on the tables of 2026-12-25 and both listed misses. The
kit's models are binned in W, and a bin edge between two rows is invisible
to the 1/Wf interpolation. An nfet at Wf 3 µm, L 1, VGS 0.6 V and VDS 0.9 V
gets its gds 7.6 % high from the tables (sizer-5.3). An nfet at Wf 7 µm, VGS 0.715 V and VDS 0.47 V gets its ID
3.1 % low (sizer-5.4), because the rows hold VDS 0.1 and 0.9 V only and a
bin edge lies between W0 and the 10 µm rows. The pair's 8.24 µm tail
shows the same: the tables read at its simulated voltages give 2.35 % less
current than its op (`make check-prediction`), inside the check's 10 %.
More width rows at the bin edges and more VDS points in the rows would
close both; neither is built.
