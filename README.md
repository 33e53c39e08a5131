# betweenrails-sizer

A gm/ID sizing tool in Tcl (tclsh and Magic 8.3's Tcl) for microwatt SKY130
amplifiers, driving ngspice 45, and the blocks it is proved on, each laid
out in Magic Tcl, extracted and signed off. Built so far: the
characterisation tables of nfet_01v8 and pfet_01v8, the sizing engine with
its prediction check, and two blocks sized by the engine and signed off:
`pair`, the 20 µA NMOS pair of "Steer the current" (lesson E5.1.1), and
`drv`, the push-pull stage of the push-pull stage sizing exercise. The
rail-to-rail-input class-AB amplifier `rr_opamp` is still open: see
signoff/pending.

## Two commands

    make        # the main job: every block built from source and put through the sign-off
    make test   # the tests, then the same sign-off; the last line is "tests: N passed, M failed"

Both start from a clean clone. They first check that the tools below are
there and name in one line any that is missing and how to get it. Then
they build the characterisation tables (`make charz`), regenerate the
schematics from blocks/B/sizes.tcl, draw the layouts in Magic
(build/gds/B.gds, never committed), run the sign-off of every block and
then the prediction check, and print the pending list. A failed step
does not stop the ones after it, though a step that needs the tables
fails with them. The run ends with each block's verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on signoff/pending, as rr_opamp's is until its rows hold after extraction.
`make test` runs the unit tests first and closes with their count, one
more for each block whose sign-off ended PASS or OPEN and one for the
prediction check. It fails when anything failed. `.ci/run` installs what
the two commands use and runs `make test`.

Other targets: `make charz` builds the tables alone, `make bench-charz`
times the characteriser and the table reader into doc/benchmarks.md,
`make check-prediction` runs the prediction check alone, `make pair-size`
sizes the pair with the engine and rewrites blocks/pair/sizes.tcl and its
schematics, `make pair-sweep` sweeps the steering bench over the pair's
finger width as a second simulation of the engine's choice,
`make pair-reference` re-measures the seed's reference points and rewrites
blocks/pair/datasheet.md, `make drv-size` and `make drv-reference` do the
same for drv, `make rr_opamp-tail` sweeps rr_opamp's n-pair tail ratio
on the loop bench of the schematic and prints the window's choice beside
the ratio that blocks/rr_opamp/currents.tcl sets after extraction, `make rr_opamp-gmvar-plot` draws the ugf over the common
mode into blocks/rr_opamp/gmvar.png, `make rr_opamp-mismatch` prints rr_opamp's offset budget
from the kit's mismatch models (`SAMPLES=400` for the long form),
`make rr_opamp-sensitivity` measures the budget's gm ratios on the
follower and holds their root sum against signoff's offset_sigma, and
`make unit` runs the tests alone.

`make crossings`, run outside CI, takes each block to the crossings that
its sign-off corners leave out. These are a variant of the block's own
configuration, chosen with `-D corners=crossings`, which adds the corners
of signoff/corners.crossings.toml and names the run B-crossings. So the
variant has a build folder of its own, and a miss listed in signoff/pending
as B-crossings:spec:ROW would not excuse the row at CI's corners. pair
and drv run their bench at the other temperatures of each process, and rr_opamp runs its
quiescent and loop benches at each process's other resistor and capacitor
end. signoff judges every row it runs there, and the block's crossings.md
is written from what it printed.

## Characterisation

`bin/brs charz` sweeps sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8
at the corners tt, ss, ff, sf and fs and at −40, 27 and 125 °C, and writes
build/charz/DEV/CORNER_TEMP/L_<L>.tsv, one file per L, and the width rows
under CORNER_TEMP/Wf_<Wf>/. The grid is that of the architecture, section
"Characterisation". One job is one device at one corner, one ngspice
process with one thread in its own run folder (build/charz/run/JOB). A
job's tables appear only when every slice of its run is accepted: each
(temperature, L, VSB) slice once, in order, on the full grid, from a new
plot, with the temperature, L, W and VSB read back from the deck equal to
the slice's label, and a log free of "Error", "not parsed", "ignored" and
"aborted". Otherwise the job fails with its name. Each job's stamp,
build/charz/run/JOB.done, records the tables the job wrote and their
sizes, and `bin/brs charz` remakes any job whose table is missing or has
another size, naming the file.

    bin/brs lookup nfet_01v8 tt 27 1 0.2 0.9 0.65          # one interpolated row
    bin/brs lookup pfet_01v8 tt 27 1 0 0.9 0.81 --wf 20    # at a 20 µm finger

PMOS voltages are magnitudes (VSG, VSD, VBS). A finger width between the
width rows is corrected from them, interpolated in 1/Wf; the rows span
VSB 0 to 0.8 V and VDS 0.1 to 0.9 V, and outside that box the correction
is held at the box's edge and the printed row says so.

`bin/brs charz` runs its job list with `make -j` on the cores this machine
gives. The list is plain shell commands, one job a line, so the same list
runs on a cluster. Each line carries absolute paths, so the hosts need the
repository and the kit at the same paths (a shared file system). With GNU
parallel over the hosts named in a file:

    bin/brs charz --list --out /shared/charz > jobs.txt
    parallel --will-cite --sshloginfile hosts.txt --halt now,fail=1 < jobs.txt

As a Slurm array, one task a line:

    bin/brs charz --list --out /shared/charz > jobs.txt
    sbatch --array=1-$(wc -l < jobs.txt) --cpus-per-task=1 \
        --wrap 'eval "$(sed -n "${SLURM_ARRAY_TASK_ID}p" jobs.txt)"'

Tables from different hosts merge by name, since every job writes only its
own device and corner. tests/parallel.test runs two lines of the list under
GNU parallel here and finds the same tables as `make -j`; Slurm is not on
this machine, so the array above has not been run.

## Sizing

`bin/brs size` turns gm/ID, L and ID into a finger width, a finger count,
gm, gds, VGS, fT and Cgg, read from the tables at the device's own finger
width. It prints a Tcl dict and a readable line.

    bin/brs size nfet_01v8 --corner tt --temp 27 --gmid 20 --L 1 --id 1e-6
    bin/brs size pfet_01v8 --corner ss --temp 125 --gmid 12 --L 0.5 --id 5e-6 --vsb 0.4 --vds 0.5 --nf 3 --sim

VDS is 0.9 V and VSB 0 unless given, and PMOS voltages are magnitudes.
With `--nf` (1 when neither is given) the engine keeps the finger count
and solves the finger width. With `--wf` it keeps the width, picks the
count and reports the gm/ID that the whole device then has. gm/ID is
inverted on its monotone branch above the weak-inversion plateau. A gm/ID
above the plateau, any input off the tables' grid and a finger outside
0.5 to 50 µm are errors, never clamped or extrapolated. `--sim` simulates
the sized device at the requested ID and VDS and prints predicted against
simulated ID, gm, gds and VGS.

An L outside the kit's range (0.15 to 20.2 µm for both devices, the span
of their model bins) or off its 5 nm grid is an error in `bin/brs size`,
`bin/brs refine` and the block reader alike, and so are a model other than
the two the tables hold and a finger outside 0.5 to 50 µm in a block's
sizes.tcl. An unknown device, corner or temperature is answered with the
ones the tables hold, and only a missing table of those points to
`make charz`. A misspelt, missing or repeated option is named on a line of
its own before the usage. `refine` and `size --sim` check their numbers
before the first simulation and remove their run folder under build/runs
whether they succeed or fail.

With `--vgs` in place of `--gmid` the engine sizes a device that carries
ID at a fixed VGS and VDS, as an output stage is specified, and reports
the gm/ID it then has.

    bin/brs size nfet_01v8 --corner tt --temp 27 --vgs 1.2 --vds 1.2 --L 0.15 --id 300e-6

`bin/brs refine` rescales a device's finger width (or count) until, at a
given VGS and VDS, it carries the target current in ngspice within 0.2 %,
in at most 5 runs. A loop that is still outside 0.2 % after its fifth run,
or that the 10 nm grid of finger widths stops short of it, fails unless
the caller gave a window and the last current lies in it, and then it
returns and says that it stopped. blocks/pair/size.tcl uses the same loop
on its bench and blocks/drv/size.tcl on each device, each with its
specification row as the window.

`make check-prediction` holds every device of every block to its op, in
the block's own bench, within 10 %. The sizing-time ID and gm that
sizes.tcl stores beside each size are compared at the condition the
device was sized at, and the tables read at the device's simulated
terminal voltages are compared times its W. A miss fails unless
signoff/pending lists exactly `sizer:prediction:B.DEVICE`.

## Blocks

| Block | Circuit | Datasheet |
|---|---|---|
| pair | the 20 µA NMOS pair of "Steer the current", M1 and M2 on the tail M5 | blocks/pair/datasheet.md |
| drv | the push-pull stage, one NMOS pulling down and one PMOS pulling up at L 0.15 µm, each 300 µA at 1.2 V of drive | blocks/drv/datasheet.md |
| rr_opamp | the rail-to-rail-input class-AB amplifier on 1.8 V into 20 pF, routed, with its loop and offset rows still missed after extraction | blocks/rr_opamp/datasheet.md |

Each block's size.tcl states its intent and lets the engine write
sizes.tcl, from which `bin/brs schematic` writes the cell's netlist and
the seed's grader form. Its layout.tcl draws it in Magic from the same
sizes.tcl. drv is drawn without dummies, because its gate-area row is read
from the extracted netlist. `bin/brs gatearea CELL [NETLIST]` sums W·L·m
over the cell's FETs and is the bench of that row, run by signoff on the
netlist under test. It fails on a netlist with no FET or with a line it
cannot read, since a figure of 0 would pass the row's lone maximum.

rr_opamp's loop and follower benches write their sweeps to a data file,
and signoff's post step reads it with `bin/brs loop` or `bin/brs follower`.
The loop reader takes ugf at the lowest 0 dB crossing, pm as the least
margin over every crossing of the unwrapped phase, and the gain margin
at every -180° crossing up to 1 GHz. The follower reader takes the
largest |v(out) - v(in)| over a dc sweep or a slow ramp in time, and
fails on one that stops short of 0.1 to 1.7 V or steps by more than 10
mV. rr_opamp's layout is routed on the procedures under layout/, clean in
DRC and LVS, and extracted with wire resistance. Its loop and offset rows
miss on the extracted netlist, so `make signoff-rr_opamp` ends SIGNOFF
OPEN with them on signoff/pending. `make rr_opamp-parasitics` lists the
nets of its last extraction with the most capacitance and wire
resistance (`bin/brs parasitics`). `make rr_opamp-rows`, run after it
and outside CI, signs the rows off on the schematic alone and writes each
row's worst point, extracted beside schematic, into the design note and
blocks/rr_opamp/datasheet.md (`bin/brs rows`). `make mc500` runs the
offset row's 500-sample Monte Carlo on the extracted netlist, outside CI.
`make rr_opamp-guardcheck` runs the guard-ring check,
layout/guardcheck.tcl, on the built layout: each input device's fingers,
found by the name of their cell, must lie inside a closed ring of the
right type. `make rr_opamp-picture` draws the layout's picture in the
design note with KLayout.

## Tools it needs

On PATH: tclsh 8.6 with tcllib, make, patch, ngspice 45, magic 8.3,
netgen, klayout, GNU parallel (for its test), and `signoff`, the sign-off
command of this project (`signoff help`). The SKY130 kit is read from
$PDK_ROOT (default /opt/pdk) and $PDK (sky130A). $PYTHON_EXE names a
python3 with KLayout's module, which the guard-ring check and the layout
picture use. `make tools` runs the check that both commands make first.

`signoff run signoff/B.toml` judges block B: DRC, LVS, extraction, every
row of the specification after extraction, the lock on the specification
and the planted faults. Its last line is the verdict, and only a last line
`SIGNOFF PASS B` means the block is signed off. SIGNOFF OPEN means that
what failed is on signoff/pending, the list of open items that CI prints.
The lock is compared only where the locked copy lies beside the clone, as
it does in CI, and a clone without it reports the lock check as N/A,
not compared.

## Layout of the repository

| Path | Holds |
|---|---|
| bin/brs, tcl/brs/ | the tool: characteriser and table reader, sizing engine, prediction check, block reader, the kit's transistor limits, schematic writer, ngspice runner, limits reader, window chooser, mismatch and sensitivity benches |
| bin/run, bin/check-tools | the steps of `make` and `make test`, and the check of the tools they use |
| layout/ | Magic Tcl procedures shared by the blocks: devices and kit cells, matched arrays, guard rings and isolated p-wells, placing in bands, routing; the guard-ring check and the layout picture (KLayout Python) |
| blocks/B/ | one block: topology.tcl, size.tcl (its intent in gm/ID terms), sizes.tcl (generated), B.spice (generated), layout.tcl, benches/, datasheet.md (generated) |
| signoff/ | B.toml (the project's), B.limits.toml and pending (copies of the locked specification) |
| tests/ | tcltest files run by tests/all.tcl; tests/cases/ own inputs, tests/fixtures/ taken from elsewhere, tests/faults/ planted patches |
| doc/ | design_review.rst (the review table), characterisation.md, benchmarks.md, and the runs behind them in doc/runs/ |
