# betweenrails-sizer

A gm/ID sizing tool in Tcl (tclsh and Magic 8.3's Tcl) for microwatt SKY130
amplifiers, driving ngspice 45, and the blocks it is proved on, each laid
out in Magic Tcl, extracted and signed off. Built so far: block `pair`, the
20 µA NMOS pair of "Steer the current" (lesson E5.1.1). The push-pull stage
`drv`, the rail-to-rail-input class-AB amplifier `rr_opamp`, the
characterisation tables and the sizing engine are still open: see
signoff/pending.

## Two commands

    make        # the main job: every block built from source and signed off
    make test   # the tests, then the same sign-off; the last line is "tests: N passed, M failed"

Both start from a clean clone: they regenerate the schematics from
blocks/B/sizes.tcl, draw the layouts in Magic (build/gds/B.gds, never
committed) and run the sign-off. `.ci/run` installs what they use and runs
`make test`.

Other targets: `make pair-size` sweeps the steering bench over the pair's
finger width and rewrites blocks/pair/sizes.tcl and its schematics;
`make pair-reference` re-measures the seed's reference points and rewrites
blocks/pair/datasheet.md; `make unit` runs the tests alone.

## Tools it needs

On PATH: tclsh 8.6 with tcllib, ngspice 45, magic 8.3, netgen, klayout,
and `signoff`, the sign-off command of this project (`signoff help`). The
SKY130 kit is read from $PDK_ROOT (default /opt/pdk) and $PDK (sky130A).

`signoff run signoff/B.toml` judges block B: DRC, LVS, extraction, every
row of the specification after extraction, the lock on the specification
and the planted faults. Its last line is the verdict, and only a last line
`SIGNOFF PASS B` means the block is signed off. SIGNOFF OPEN means that
what failed is on signoff/pending, the list of open items that CI prints.

## Layout of the repository

| Path | Holds |
|---|---|
| bin/brs, tcl/brs/ | the tool: block reader, schematic writer, ngspice runner, limits reader, window chooser |
| layout/ | Magic Tcl procedures shared by the blocks: devices, matched arrays, guard rings, routing |
| blocks/B/ | one block: topology.tcl, sizes.tcl (generated), B.spice (generated), layout.tcl, benches/, datasheet.md (generated) |
| signoff/ | B.toml (the project's), B.limits.toml and pending (copies of the locked specification) |
| tests/ | tcltest files run by tests/all.tcl; tests/cases/ own inputs, tests/fixtures/ taken from elsewhere, tests/faults/ planted patches |
| docs/ | the review table and notes |
