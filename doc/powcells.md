# powcells primitives

Every powcells device sits in a row: one strip of thick-oxide diffusion crossed by vertical poly fingers, each finger between a source and a drain region. Regions are shared by neighbouring fingers, so a row only works when the fingers can be ordered with the common source and each device's own drain alternating. The primitives choose that order and refuse an argument set that has none.

## Commands

| Command | Result |
| --- | --- |
| `pow::pair -dev D -w W -l L -nf N -pattern P -dummies K -name C` | devices A and B with a shared source S, interdigitated in pattern P |
| `pow::mirror -dev D -w W -l L -ratio {R0 R1 ...} -dummies K -name C` | a diode-connected input of R0 units and outputs of R1, R2 ... units |
| `pow::array -cell C -rows R -cols K -centroid yes -name N` | R rows of K copies of the pair or mirror C, in parallel, placed for a common centroid |
| `pow::ring -around C -type ptap -dnw yes -shield vss` | cell C inside a closed tap ring, in deep n-well with its n-well collar, its output nets under a plate tied to the ring |
| `pow::block NAME -spec spec/NAME.tcl` | the instances of the spec file placed on a grid and routed, with their pins on the top and bottom edges, and optionally a tub, ring and shield around them (see Blocks) |

`-w` is the width of one finger, and every finger has length `-l`. In `pow::pair`, each device has `-nf` fingers, so its total width is `N·W`; the pattern letters share them out equally (ABBA with `-nf 2` gives one finger per letter). In `pow::mirror`, one unit is one finger of W by L, so an entry of 2 is two fingers in parallel. The hand-written netlists in `netlist/` list one device per finger with the same W and L, and LVS holds the layout to them.

| Option | Default | Range |
| --- | --- | --- |
| -dev | required | nfet_g5v0d10v5, pfet_g5v0d10v5 |
| -w | required | at least 0.42 um, on the 0.005 um grid |
| -l | required | at least 0.5 um, on the 0.005 um grid |
| -nf | 2 | a multiple of the number of A letters in the pattern |
| -pattern | ABBA | A and B equally often |
| -ratio | required | two or more positive integers |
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
| ring | the ports of C without a B that the ring or collar ties, then RING (the tap ring) and, with `-dnw yes`, COLLAR |

Ports are labelled on metal1. Gates are contacted above the diffusion, one local-interconnect row with a metal1 strap per gate net. Source and drain regions run down in local interconnect to one horizontal metal1 bus per net, which runs only over that net's own regions (at least 1.2 um, so that a block's vertical can land on it), and the body tap runs under the buses. The pfet row sits in an n-well that encloses its n-tap. B is kept apart from S so that a cell in a deep n-well tub or on VDDL can tie it where the block needs it.

## Dummies

The region outside every dummy finger is on the source S, and the dummy's gate is contacted below the diffusion to that outer region. A dummy next to a drain region is then an off device with its drain on that region and its gate and source on S, so the drain carries only the dummy's overlap rather than a whole gate. A dummy next to an S region has S on every terminal, and LVS drops it as a shorted device. The netlists in `netlist/` list every dummy, with its drain on the end region beside it.

## Finger order

For `-pattern ABBA` with one finger per letter the regions are DA, S, DB, S, DA, so the sources are shared in the middle and the drains of A sit at the ends. ABAB needs two fingers per letter (`-nf 4`): one finger per letter leaves a region between two different drains.

In a mirror, an entry with an odd count needs a row end of its own, so the first two odd entries go to the ends of the main strip and the pairs fill the middle. For cpy (`-ratio {1 1 2}`) the order is IN, OUT2, OUT2, OUT1. The odd unit of each further entry sits alone in a strip of its own behind a diffusion break: one finger slot with no poly and no diffusion, so the strips lie one gate length apart on the same finger pitch, and gate rows, buses, tap and well run on across the break. Each strip has its own dummies. For cp3 (`-ratio {1 1 1}`) the order is IN, OUT1, then the break and OUT2, so all three units keep the unit's own width rather than two half-width fingers in other model bins.

## Arrays

pow::array places R rows of K copies of a pair or mirror cell and wires them in parallel, so the array is one pair or mirror with R·K times the fingers of its cell. In a row the diffusions of neighbouring copies are one mv_diff_space (0.30 um) apart. Rows are one diff_tap_space (0.50 um) apart, from the outline of one row to that of the next. Every port net gets a metal1 strip over its bus or gate row across the whole row, and one metal2 vertical per net near the middle of the array joins the rows through via1. The ports are labelled on the first row's metal1 strips, under the verticals. A pfet array is covered by one n-well, so the wells of all copies merge.

Every finger of a cell sits at the same height, so the devices of an array always share one centroid in y. Along the row, a finger order that is symmetric about the middle of the cell (ABBA) needs no flip. Any other order, such as ABAB or cpy's IN, OUT2, OUT2, OUT1, puts each device's centroid off the middle, and a copy flipped in x moves it off by the same distance to the other side. With `-centroid yes` such a cell is flipped in a checkerboard: the copy in row r and column c is flipped when r + c is odd. This balances every row of even length and every column of even height, and needs an even count of copies, so an odd count is refused. `-centroid no` places every copy unflipped.

pow::array reads the finger order from the cell itself. pow::pair and pow::mirror store three properties in the .mag: `powcells_kind` (pair or mirror), `powcells_device` and `powcells_fingers`, the drain net of every finger from left to right with dummies written as `dummy` and breaks as `break`. A cell without them is refused. `pow::centroids FILE` computes the centroid of every device of a pair, mirror or array from the gate areas of its fingers and the instance transforms, and `pow::centroid_spread` gives the largest distance between two of them. The tests hold the ABBA, ABAB and mirror arrays to a spread of zero.

The netlist of an array is typed out by `tclsh netlist/array.tcl CELL ROWS COLS`, which writes `netlist/CELL_RxK.spice` with one instance of the cell's subcircuit per copy. The cell's own subcircuit stays in its own file.

## Rings and deep n-well

`pow::ring` writes a new cell (C_ring by default) that holds C as the instance C_0 and draws around it, from the inside out:

- a tap ring 1.10 um outside the cell's bounding box (closer rings failed hvi.2a beside an NMOS cell's tap row), 0.41 um wide, contacted all the way round, with local interconnect, mcon and a 0.40 um metal1 loop over it;
- with `-dnw yes`, deep n-well under the cell and its ring, and the collar: an n-well band over the deep n-well's edge (1.10 um inside and 0.45 um outside it) with its own contacted n-tap loop and metal1 loop, 1.0 um outside the tap ring;
- with `-shield vss`, a metal2 plate from 0.2 um below the lowest output bus to 0.2 um above the diffusion, across the whole ring, joined to the ring's metal1 by via1 strips on both sides. Over a cell that has its own metal2 (an array) the plate goes to metal3, with metal2 and via2 added on the ring's sides.

The wells decide which net is which:

- The NMOS of a pair or mirror sit in the isolated p-well, the p region over the deep n-well inside the collar. The cell's own p-tap row and the ring both contact it, so B of the cell is the ring's net and is brought out as RING.
- The n-well of a PMOS cell lies over the deep n-well and joins it, so B of the cell is the collar's net and is brought out as COLLAR. The p-tap ring then contacts a ring of isolated p-well between the cell's n-well and the collar.
- In mult4q, RING and the shield go to VSS and COLLAR to VDDL, which reverse-biases every junction of the tub.
- Outside the collar the ringed cell has no substrate tap. Its substrate capacitance (43 fF from COLLAR in cpy_ring, `make pex CELL=cpy_ring` at commit 45bcbd6) extracts to a node named untied_substrate, which the block's own substrate taps tie.

An n-tap ring sits in an n-well 0.33 um wider than the tap on each side. Around a PMOS cell that n-well is filled in up to the cell's own, so the ring ties the body and B is brought out as RING. Where the ring is not the body's own silicon (a p-tap ring without deep n-well around a PMOS cell, or an n-tap ring around an NMOS cell), B stays a port of its own beside RING.

| Option | Default | Range |
| --- | --- | --- |
| -around | required | a cell already written to the output folder, with body taps of one type |
| -type | ptap | ptap, ntap |
| -dnw | yes | yes, no |
| -shield | vss | vss, none |
| -name | C_ring | a cell name |

`-type ntap` is refused with `-dnw yes`, because the collar is already an n-tap ring around the tub, and with `-shield vss`, which needs the ring on VSS. A cell with its own metal3 cannot take a shield. The output nets are the ports named OUT1, OUT2 ... or DA and DB.

With `-dnw yes -shield vss` the ringed cell carries the property `pow_sensitive`, a list of instance and output nets (`cpy_0 {OUT1 OUT2}`), which tags the instance for the ring check.

## Ring check

Extraction cannot see the substrate, so a layout check stands in for substrate coupling. The ring check reads a top cell and finds every cell at or below it whose .mag carries the `pow_sensitive` property. For every instance that such a tag names, it proves that the instance is shut in by its ring, its tub and its shield. It reads the .mag text itself (`powcells/layout.tcl`), subcells included, and works in 0.005 um steps whatever the file's magscale.

```
make ring CELL=cpy_ring                        # checks build/mag/cpy_ring.mag
% pow::ring_check build/mag/cpy_ring.mag ...   # in Magic or tclsh, returns the printed lines
```

A tagged cell below the top is checked in the context of the top: everything in the top but the tagged instance itself counts as its surroundings, wherever it is drawn. The ring is usually drawn in the tagged cell, as pow::ring and pow::block draw it, but it may also come from a cell above. Each element of an arrayed use is checked on its own, and every point in a line is in the top's coordinates.

For each tagged instance we prove:

- The ring is closed. Tap, licon, li, mcon and metal1 each form one connected piece that encloses the instance's bounding box. A flood fill over the grid of the shapes' own edges must find no path from the instance to the outside, so a gap of one step is found. A layer includes every Magic type that carries it, so li includes the tap contact and metal1 includes mcon and via1.
- The ring is a p-tap outside the instance, and its nets hold no n-tap. The n-tap around a tub is the collar, not the ring.
- Deep n-well lies under the instance's bounding box and under every ring layer. The collar's n-well encloses the instance, and n-well lies on both sides of the tub's outline all the way round.
- Each tagged output net lies under the shield. The plate is the highest metal (metal2, metal3 or metal4) of the ring's net that lies over the instance's bounding box, reached through any stack of via1, via2 and via3. Every shape of the net on li and on each metal below the plate must lie under the plate's metal, and a shape of the net on the plate's metal or above fails. So the metal2 plate of cpy_ring covers li and metal1, the metal3 plate of sqA_2x2_ring also covers the array's metal2, and the metal4 plate of a ringed block also covers its metal3 tracks. The net is traced inside the instance from its port label through contacts, diffusion and poly.

One line is printed for each tagged instance, named by its path of use IDs from the top, and a count line at the end. An element of an arrayed use is named as Magic names it, `id[i]` in a row or column and `id[y,x]` in a full array. The check exits 1 when any line fails. `make ring` also fails when the count line is missing.

| Line | Meaning |
| --- | --- |
| `cpy_ring/cpy_0: ring closed, dnw and collar closed, OUT1 OUT2 shielded` | the instance passes |
| `ring_nest/mid/blk/core: ring closed, dnw and collar closed, OUT CPY shielded` | instance core of the cell that ring_nest holds two levels down as mid/blk passes |
| `cpy_ring/cpy_0: FAIL ring gap on tap, licon, li, mcon, metal1 near (9.47, 1.095) um` | the ring is open on these layers, near a point of the first one's gap |
| `cpy_ring/cpy_0: FAIL collar gap near (x, y) um` | the collar's n-well is open, or leaves the tub's edge bare |
| `cpy_ring/cpy_0: FAIL instance outside deep n-well near (x, y) um` | likewise `ring outside deep n-well` |
| `cpy_ring/cpy_0: FAIL OUT2 not shielded near (x, y) um` | a point of the net that the plate does not cover |
| `cpy_ring/cpy_0: FAIL OUT1 OUT2 not shielded, no metal2, metal3 or metal4 tied to the ring over the instance` | no metal of the ring's net lies over the instance, because the plate or its via stack is missing |
| `sqc_ring/core: FAIL OUT on metal2, at or above the metal2 plate, near (x, y) um` | the net has a shape that the plate cannot cover. A ringed block without its via3 gives this line, because its VSS pin stub on metal2 then becomes the plate |
| `cpy: FAIL no sensitive instance (no pow_sensitive property in the cell or below it)` | the cell cannot be checked (also an unreadable file anywhere in the hierarchy, a line that does not parse, or a tag naming a missing instance or port) |
| `ring check: 2 cells, 1 failed` | the count of tagged instances, and of cells that could not be checked |

Note what the check does not see:

- The substrate itself. No resistance, capacitance or noise is computed, only the drawn enclosure.
- Which supply the ring, collar and shield reach in the block. LVS and the block's netlist hold RING and the shield to VSS and COLLAR to VDDL.
- The output nets outside the tagged instance. A block's pin stubs beyond its ring are not held under the plate.
- Which metal is meant as the plate. A VSS strap of the top that crosses the instance above its plate becomes the plate, and the nets must then lie under the strap.
- Non-Manhattan shapes stop the check with an error.

The ringed 8 by 8 array of cpy (`pow::array -cell cpy -rows 8 -cols 8` inside `pow::ring`, 10,093 rectangles when flattened) took 1.3 s in Magic at commit 45bcbd6. Shapes are binned on a grid before they are joined, so no step compares every pair of shapes. The top is flattened again for each tagged instance, so the time grows with their count.

## Blocks

`pow::block NAME -spec spec/NAME.tcl` draws a block from a spec file, which is Tcl with four commands and no coordinates:

```
instance copy {pow::mirror -dev pfet_g5v0d10v5 -w 2.2 -l 2.5 -ratio {1 1 1} -dummies 1} -row 1 -col 1
instance sq   sq -row 2 -col 0 -flip none
net SQ -class quiet copy.OUT1 sq.IN
pin OUT -side top
ring -tap VSS -collar VDDL -shield {OUT CPY} -sensitive core
```

An instance is a pow::pair or pow::mirror call without `-name` (the block names the cell NAME_INSTANCE and writes it beside the block) or a block already written. It sits in a row and a column, flipped in x, y or both. A net joins instance ports written INSTANCE.PORT and has a class: quiet, noisy or plain (the default). A pin brings a net out on the top or bottom edge, and the pins are the block's ports in the order of the spec. The spec runs in a safe interpreter, so any other command is an error.

Columns are as wide as their widest instance and 1.4 um apart; rows are as tall as their tallest instance, and the channels between them as tall as their tracks, at least 1.4 um (n-well spacing between pfet rows, and pfet diffusion to a p-tap). Routing uses the layers above the rows:

- Each port of a row cell gets a metal2 vertical from its metal1 strip, through via1, into the channel above or below the row: towards the middle of the net's ports and pins, or out of the nearer side of the cell for a net that stays in its row. Verticals keep 0.6 um apart in a channel and over an instance where their spans meet; the narrowest strips choose first.
- A block instance has its own metal2, so its ports must be pin stubs on its top or bottom edge, and its verticals continue them. Nothing crosses a block instance.
- In each channel every net has one metal3 track, 0.4 um wide on a 0.8 um pitch, joined to its verticals by via2. Tracks are packed by left edge in groups from the bottom: quiet nets, then VSS, then plain and noisy nets. Where a quiet and a noisy net share a channel, VSS takes a track across the whole channel between them; a block with such a channel and no VSS net is refused.
- A net in more than one channel gets a metal2 trunk that crosses the rows between, at a free place near its verticals (never over a block instance). Noisy nets, and any net that finds no room, take a trunk right of the columns.
- A pin is a metal2 stub from the net's track in the top or bottom channel out to the edge, labelled as a port at its end. Every other net is labelled on its track, so the flat extracted netlist keeps its name.

With `ring`, the block draws around everything else, as pow::ring does around one cell: the p-tap ring, deep n-well under the whole block, and the n-well collar with its n-tap. The ring is tied to the `-tap` net and the collar to the `-collar` net by via1 where their pin stubs cross them. The NMOS rows' isolated p-well is contacted by their own tap rows and the ring, and the PMOS n-wells lie over the deep n-well and join it, so one ring holds both kinds of row. The shield is metal4 over every li, metal1, metal2 and metal3 shape of the `-shield` nets, traced through the flattened instances, grown by 0.2 um and closed on a 0.1 um raster so that no gap or notch under the metal4 spacing is left. Each piece of it is strapped to the ring's left side, where a stack of via3, via2 and via1 lands on the ring's metal1. The block carries `pow_sensitive {INSTANCE {PORTS}}` for the ring check, naming the `-sensitive` instance and its ports on the shielded nets.

A bad spec ends the call with one line and writes nothing: a spec file that is missing or does not parse, an unknown instance or port, a port on two nets, a port on no net, a net with one port and no pin, a pin on no net, two instances in one place, a bad call, a missing block, a ring net that is no pin, and a vertical or stub with no room. The instance cells are drawn into a scratch folder first and join the output folder only once the spec is good.

## Library test cells

| Cell | Call |
| --- | --- |
| sqA | `pow::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 2 -pattern ABBA -dummies 1 -name sqA` |
| cpy | `pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name cpy` |
| prB | `pow::pair -dev pfet_g5v0d10v5 -w 2 -l 0.5 -nf 4 -pattern ABAB -dummies 2 -name prB` |
| mnC | `pow::mirror -dev nfet_g5v0d10v5 -w 3 -l 0.8 -ratio {2 1 3} -dummies 1 -name mnC` |
| sqA_ring | `pow::ring -around sqA -type ptap -dnw yes -shield vss` |
| cpy_ring | `pow::ring -around cpy -type ptap -dnw yes -shield vss` |
| mnC_ring | `pow::ring -around mnC -type ptap -dnw yes -shield vss` |
| prB_ring | `pow::ring -around prB -type ntap -dnw no -shield none` |
| sqA_2x2 | `pow::array -cell sqA -rows 2 -cols 2 -centroid yes` |
| prB_2x2 | `pow::array -cell prB -rows 2 -cols 2 -centroid yes` |
| cp3 | `pow::mirror -dev pfet_g5v0d10v5 -w 2.2 -l 2.5 -ratio {1 1 1} -dummies 1 -name cp3` |
| sq, sqc, sqc_ring | `pow::block sq -spec spec/sq.tcl`, and likewise (the squarer cells of mult4q, doc/mult4q.md) |

sqA, cpy and sqA_2x2 are the calls of the users' examples. prB and mnC cover the other device type of each command, minimum length, two dummies, ABAB and a diode entry in the middle of the row. The ringed cells put every NMOS test cell in deep n-well, give cpy the ring of the users' example, and give prB an n-tap ring that ties its body. prB_2x2 covers the flipped copies of an asymmetric cell and the merged n-well, and cp3 the diffusion break. Each passes signoff's DRC, LVS and extraction in every CI run. Arrays of prB (2x1, and 1x3 without centroid), cpy (2x2, and 3x1 without centroid), mnC (1x2) and sqA (3x3) were also run once by hand through the same three checks and were clean, and so were sqA_2x2 and a 2x2 array of cpy inside `pow::ring -type ptap -dnw yes -shield vss`, which also passed the ring check. None of these is in the sign-off.

## Rule values

`powcells/rules.tcl` holds each dimension with the rule it comes from. Some values carry a margin over the rule (contact to gate 0.10 um against 0.055 um, poly contact to diffusion 0.30 um against 0.235 um), which costs a little area and keeps every row clear of the KLayout deck's variants of the same rules.
