# powcells

powcells is a Tcl library of Magic layout primitives for the SKY130 thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5), and the analog blocks drawn from it. The first block is mult4q, a four-quadrant current-mode multiplier on a 3.3 V rail that serves as the correlator of a receiver's equalizer adaptation. Every device is drawn by the library itself from one table of rule values (`powcells/rules.tcl`); no kit macro or kit device generator is used.

The library draws its cells inside Magic with the sky130A technology loaded:

```
magic -dnull -noconsole        # from the project root, which holds .magicrc
% package require powcells
% pow::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 2 -pattern ABBA -dummies 1 -name sqA
% pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name cpy
% pow::array -cell sqA -rows 2 -cols 2 -centroid yes
% pow::ring -around cpy -type ptap -dnw yes -shield vss
% pow::block sqc -spec spec/sqc.tcl
```

Each call writes `NAME.mag` into `build/mag` (or `$POWCELLS_MAG`); the array and the ring hold the cell they are given as instances, so it must be written first. pow::block places the instances that a spec file names (pow::pair and pow::mirror calls, or blocks already written) on a grid of rows and columns, routes their nets in metal2 and metal3, and can draw a tub, ring and shield around them. A bad argument or spec stops the call with a one-line error, and nothing is written. `doc/powcells.md` describes the commands, the layout of a row, the array, the ring with its deep n-well, blocks and the ring check.

mult4q exists so far as a transistor-level netlist judged on its schematic, with its own rail, IBIAS mirror, start-up and cascode biases, so that it runs from VDD, VSS and IBIAS alone. Its squarer cells sq and sqc, and sqc in its own ring, are laid out by pow::block and clean in DRC, LVS and extraction; the whole block is not laid out yet. `doc/mult4q.md` describes the design and its results, `doc/design_review.rst` the review cases and their fixes, `doc/sizing.md` the report of the sizing script, and `signoff/pending` every item not met or not built yet.

## Set-up and main job

A fresh clone needs no step beyond the tools below. Two commands cover the work:

```
make          # main job: draw every cell and extract it with signoff
make test     # the tests, as CI runs them (see Tests)
```

`make cells` draws the cells only, `make size` runs the sizing script at the five corners, `make bench CORNER=ss` runs every bench of mult4q at one corner and `make mc RUNS=200` the dc bench over that many mismatch samples (both on the schematic until mult4q has a layout). `tclsh study/split.tcl build/signoff/mult4q` then splits each sample's grid into offset, odd and even parts and prints what ideal trims would leave (doc/mult4q.md, Mismatch). `signoff sim study/calibration.toml cal --schematic --samples 40 --corner tt --out DIR` runs the power-up calibration with quantized ideal trims on each sample and prints the figures before and after it (doc/mult4q.md, Calibration). `make lvs CELL=cpy` and `make pex CELL=cpy` extract one cell with `signoff extract`, which matches it to its netlist in `netlist/` and writes `build/extracted/CELL.spice`; the target prints one line with the cell, the match and the device count, and a mismatch fails it with signoff's own message. `make ring CELL=cpy_ring` runs the ring check on one or more written cells (`CELL="sqA_ring sqc_ring"`), which proves that every instance tagged sensitive, anywhere in the cell's hierarchy, sits in a closed p-tap ring in deep n-well with its collar closed and its output nets under the shield. `make budget` extracts sq and sqc and holds each budgeted net to its capacitance budget (`check/budget.tcl`, doc/mult4q.md, Parasitic budget). `tclsh study/nodes.tcl` runs the node study, and `signoff sim study/mixed.toml ac --schematic --corner ss --out DIR` the benches with the extracted sq and sqc in place of their schematics.

## Locked specification

The specification is locked outside the project, and `signoff/mult4q.limits.toml` is its copy. After the lock changes, `make lock` copies it again (it needs the `shared/` folder beside the checkout, and CI never runs it); `signoff run` fails its lock check until the copy is equal.

## Tests

```
make test
```

This runs the own tests in Magic (`tests/run.tcl`, ending with a line `N passed, N failed`, where a failing test listed in `tests/misses` is reported but does not fail the run), the ring check on the tagged library cells and sqc_ring, the parasitic budget of the extracted sq and sqc (`make budget`), the sizing script at the five corners (`make size`, which rewrites `doc/sizing.md` and fails when a check fails) and then the whole sign-off, `signoff run signoff/mult4q.toml`. CI runs `.ci/run`, which installs the Debian packages it uses, prints `signoff/pending` and runs `make test`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, and no release is cut while it holds a row.

## Tools

| Tool | Used for |
| --- | --- |
| signoff | the project's sign-off: DRC (Magic and KLayout decks), LVS, extraction, specification rows and faults |
| Magic 8.3 | drawing the cells (`.magicrc` in the project root loads the sky130A technology and the package) |
| netgen, KLayout | called by signoff for LVS and DRC |
| ngspice | the sizing decks, pole decks, benches and studies (the calibration study drives it in pipe mode through `stdbuf`, from coreutils) |
| sky130A in `$PDK_ROOT` | technology files and device models |
| make, Tcl 8.6 (tclsh, tcltest), rsync, patch, git | build, sizing script, tests and lock copy (Debian packages, installed by `.ci/run`) |

Magic, netgen, ngspice, KLayout and signoff are part of the machine image and are not installed from a package registry; `.ci/run` stops with a message when one is missing.

## Folders

| Folder | Contents |
| --- | --- |
| powcells/ | the Tcl package: rules, device rows, pair, mirror, array, ring, block, the .mag reader and the ring check |
| spec/ | the spec files of the blocks that pow::block draws (sq, sqc, sqc_ring) |
| cells/ | one script per library test cell and block, and the build driver |
| netlist/ | SPICE subcircuits that LVS holds the layouts to, hand-written but for the arrays, which `netlist/array.tcl` types out, and the IBIAS mirror and rail, which `netlist/bias.tcl` types out |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| tests/ | own tests, fault patches (tests/faults), inputs (tests/cases, tests/fixtures) |
| doc/ | design notes, design review table, CI time record |
| bench/ | the dc, ac, rail, startup and psr benches of mult4q that signoff runs, with their figure scripts, and the model of the receiver's reference that feeds IBIAS |
| study/ | study decks and scripts that signoff does not judge: the scaling and core studies, the split of a dc grid, the mismatch contribution analysis, the calibration study, the node study and the mixed-level configuration |
| check/ | the parasitic budget and coupling check of an extracted block, and the budgets of sq and sqc |
| lib/ | the SPICE reader, ngspice runner and corner reader that the sizing script, the contribution study and the budget check share |
| sizing/ | the sizing script (`make size`), design values, pole decks and squarer bench |
