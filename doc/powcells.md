# powcells primitives

Every powcells device sits in a row: one strip of thick-oxide diffusion crossed by vertical poly fingers, each finger between a source and a drain region. Regions are shared by neighbouring fingers, so a row only works when the fingers can be ordered with the common source and each device's own drain alternating. The primitives choose that order and refuse an argument set that has none.

## Commands

| Command | Result |
| --- | --- |
| `pow::pair -dev D -w W -l L -nf N -pattern P -dummies K -name C` | devices A and B with a shared source S, interdigitated in pattern P |
| `pow::mirror -dev D -w W -l L -ratio {R0 R1 ...} -dummies K -name C` | a diode-connected input of R0 units and outputs of R1, R2 ... units |
| `pow::array -cell C -rows R -cols K -centroid yes -name N` | R rows of K copies of the pair or mirror C, in parallel, placed for a common centroid |

`-w` is the width of one finger, and every finger has length `-l`. In `pow::pair`, each device has `-nf` fingers, so its total width is `N·W`; the pattern letters share them out equally (ABBA with `-nf 2` gives one finger per letter). In `pow::mirror`, one unit is one finger of W by L, so an entry of 2 is two fingers in parallel. The hand-written netlists in `netlist/` list one device per finger with the same W and L, and LVS holds the layout to them.

| Option | Default | Range |
| --- | --- | --- |
| -dev | required | nfet_g5v0d10v5, pfet_g5v0d10v5 |
| -w | required | at least 0.42 um, on the 0.005 um grid |
| -l | required | at least 0.5 um, on the 0.005 um grid |
| -nf | 2 | a multiple of the number of A letters in the pattern |
| -pattern | ABBA | A and B equally often |
| -ratio | required | two or more positive integers, at most two of them odd |
| -dummies | 1 | dummy fingers at each end, 0 or more |
| -name | required (pow::array: C_RxK, such as sqA_2x2) | a cell name (letters, digits, underscore) |
| -cell | required | a pair or mirror already written to the output folder |
| -rows, -cols | required | integers of at least 1 |
| -centroid | yes | yes or no |

A bad argument ends the call with one line that names the command and the problem, and no file is written.

## Ports

| Cell | Ports, in order |
| --- | --- |
| pair | DA, DB (drains), GA, GB (gates), S (shared source), B (body) |
| mirror | IN (diode drain and common gate), OUT1, OUT2 ..., S (source), B (body) |
| array | the ports of its cell, in the same order |

Ports are labelled on metal1, and those of an array on metal2. Gates are contacted above the diffusion, one local-interconnect row with a metal1 strap per gate net. Source and drain regions run down in local interconnect to one horizontal metal1 bus per net, and the body tap runs under the buses. The pfet row sits in an n-well that encloses its n-tap. B is kept apart from S so that a cell in a deep n-well tub or on VDDL can tie it where the block needs it.

## Dummies

A dummy finger takes the net of the end region next to it on both sides and on its gate, so gate, source and drain of a dummy are one net. The device is off and carries no current, and LVS drops it as a shorted device. The dummy gates are contacted below the diffusion, next to their outer region.

## Finger order

For `-pattern ABBA` with one finger per letter the regions are DA, S, DB, S, DA, so the sources are shared in the middle and the drains of A sit at the ends. ABAB needs two fingers per letter (`-nf 4`): one finger per letter leaves a region between two different drains.

In a mirror, an entry with an odd count needs a row end of its own, so the odd entries go to the ends and the pairs fill the middle; a ratio with three or more odd entries is refused. For cpy (`-ratio {1 1 2}`) the order is IN, OUT2, OUT2, OUT1.

## Arrays

pow::array places R rows of K copies of a pair or mirror cell and wires them in parallel, so the array is one pair or mirror with R·K times the fingers of its cell. In a row the diffusions of neighbouring copies are one mv_diff_space (0.30 um) apart. Rows are one diff_tap_space (0.50 um) apart, from the outline of one row to that of the next. Every port net gets a metal1 strip over its bus or gate row across the whole row, and one metal2 vertical per net near the middle of the array joins the rows through via1. The ports are labelled on these verticals. A pfet array is covered by one n-well, so the wells of all copies merge.

Every finger of a cell sits at the same height, so the devices of an array always share one centroid in y. Along the row, a finger order that is symmetric about the middle of the cell (ABBA) needs no flip. Any other order, such as ABAB or cpy's IN, OUT2, OUT2, OUT1, puts each device's centroid off the middle, and a copy flipped in x moves it off by the same distance to the other side. With `-centroid yes` such a cell is flipped in a checkerboard: the copy in row r and column c is flipped when r + c is odd. This balances every row of even length and every column of even height, and needs an even count of copies, so an odd count is refused. `-centroid no` places every copy unflipped.

pow::array reads the finger order from the cell itself. pow::pair and pow::mirror store three properties in the .mag: `powcells_kind` (pair or mirror), `powcells_device` and `powcells_fingers`, the drain net of every finger from left to right with dummies written as `dummy`. A cell without them is refused. `pow::centroids FILE` computes the centroid of every device of a pair, mirror or array from the gate areas of its fingers and the instance transforms, and `pow::centroid_spread` gives the largest distance between two of them. The tests hold the ABBA, ABAB and mirror arrays to a spread of zero.

The netlist of an array is typed out by `tclsh netlist/array.tcl CELL ROWS COLS`, which writes `netlist/CELL_RxK.spice` with one instance of the cell's subcircuit per copy. The cell's own subcircuit stays in its own file.

## Library test cells

| Cell | Call |
| --- | --- |
| sqA | `pow::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 2 -pattern ABBA -dummies 1 -name sqA` |
| cpy | `pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name cpy` |
| prB | `pow::pair -dev pfet_g5v0d10v5 -w 2 -l 0.5 -nf 4 -pattern ABAB -dummies 2 -name prB` |
| mnC | `pow::mirror -dev nfet_g5v0d10v5 -w 3 -l 0.8 -ratio {2 1 3} -dummies 1 -name mnC` |
| sqA_2x2 | `pow::array -cell sqA -rows 2 -cols 2 -centroid yes` |
| prB_2x2 | `pow::array -cell prB -rows 2 -cols 2 -centroid yes` |

sqA, cpy and sqA_2x2 are the calls of the users' examples. prB and mnC cover the other device type of each command, minimum length, two dummies, ABAB and a diode entry in the middle of the row. prB_2x2 covers the flipped copies of an asymmetric cell and the merged n-well. Each passes signoff's DRC, LVS and extraction in every CI run. Arrays of prB (2x1, and 1x3 without centroid), cpy (2x2, and 3x1 without centroid), mnC (1x2) and sqA (3x3) were also run once by hand through the same three checks and were clean, but they are not in the sign-off.

## Rule values

`powcells/rules.tcl` holds each dimension with the rule it comes from. Some values carry a margin over the rule (contact to gate 0.10 um against 0.055 um, poly contact to diffusion 0.30 um against 0.235 um), which costs a little area and keeps every row clear of the KLayout deck's variants of the same rules.
