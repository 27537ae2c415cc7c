# mult4q

mult4q multiplies two input currents, Ix and Iy, each within ±10 µA, and sources their product into OUT. It is the correlator of the equalizer adaptation loop of a wireline receiver, on a 3.3 V rail shared with digital logic. It uses nfet_g5v0d10v5 and pfet_g5v0d10v5 only, with every NMOS in deep n-well, and takes its bias as a 10 µA current from the receiver's reference.

The block is a square-difference multiplier after the thesis on current-mode signal processing (Chapter 5). A squarer is a back-to-back pair of diode-connected devices, an NMOS to VSS and a PMOS to the rail VDDL, whose common node takes the input current. In strong inversion with equal transconductance factors the pair gives

    S(i) = I1 + I5 = 2·Iq + i²/(8·Iq),    |i| ≤ 4·Iq

with I1 the NMOS current, I5 the PMOS current and I1 − I5 = i.

## Squarer scaling

Every squarer of the product is the same cell, sq: one unit pair (nfet_g5v0d10v5 0.85/2.5 µm, pfet_g5v0d10v5 2.2/2.5 µm) at Iq_u = 1.75 µA, with an output chain of one unit per side. Each input first meets an input squarer of four unit pairs at Iq = 7 µA, whose only job is to split the input current into its NMOS and PMOS branches (I1 − I5 = Iin). Two matched copies of Iin/4 are taken from those branches, so the cells are:

| Cell | Contents | Output |
| --- | --- | --- |
| sqc_x, sqc_y | input squarer (4 units), copies A and B of Iin/4, sq on copy A | sinks S_u(Ix/4) from OUT, copy B (+Ix/4) into the sum node |
| sq_sum | sq on the sum node | sinks S_u((Ix + Iy)/4) into the outmirror |
| cancel | sq with no input | sinks S_u(0) = 2·Iq_u into the outmirror |
| outmirror | PMOS mirror on VDDL, four units per device | sources what sq_sum and cancel sink into OUT |

With S_u(i) = 2·Iq_u + i²/(8·Iq_u) the output is

    Iout = S_u((Ix + Iy)/4) + S_u(0) − S_u(Ix/4) − S_u(Iy/4) = Ix·Iy/(64·Iq_u)

which is 0.89 µA at Ix = Iy = 10 µA by the square law and 0.74 to 0.79 µA in simulation. The chains had two units per side until the seventh review; halving them and the outmirror saved about 31 µA and left linearity, feedthrough and bandwidth as they were, at the cost of more mismatch per chain (see Schematic results). With Iy = 0 the sum node and the copy-A node of sqc_x carry the same current from two matched copies of the same input, so their squarers, chains and copy errors are equal and cancel at OUT, for any squarer law and any common gain error of the copies. A gain error of the copies scales both inputs alike and only changes FS. The identical-law argument thus covers the copies too, which is what the third and fourth reviews found missing when the copies fed sq_sum alone.

The copies share one diode per side: K1 (one NMOS unit on the input node) feeds a one-unit PMOS diode whose two one-unit outputs source I1/4 into the two copy nodes, and K5 (one PMOS unit on the input node) feeds a one-unit NMOS diode whose two outputs sink I5/4. At zero input every one of these devices carries Iq_u, like the units of the input squarer, so the copy diodes sit at the input node voltage and the copies have no systematic offset there.

The first plan ran sqc_x and sqc_y at Iq/2 with outputs at r/2. That matches the square terms only: a half-width squarer has the same odd part per unit of input as the full one, so the sqc cells take away only part of the odd term of sq_sum. The study deck `study/scaling.sp` (driver `bench/scaling.sh` at commit c44fa31, now `tclsh study/study.tcl scaling CORNER FOLDER`; ideal output ratios, L = 2 µm, Wp/Wn = 2.6, Iq = 7.5 µA, r = 0.5) gave:

| Corner | VDDL (V) | First plan: feedthrough (% of FS) | First plan: linearity | Identical law: feedthrough | Identical law: linearity |
| --- | --- | --- | --- | --- | --- |
| tt | 2.336 | 1.08 | 0.80 | 0.00 | 1.37 |
| ss | 2.414 | 1.18 | 1.00 | 0.00 | 1.68 |
| ff | 2.258 | 0.85 | 0.70 | 0.00 | 1.18 |
| sf | 2.358 | 1.93 | 0.93 | 0.00 | 1.71 |
| fs | 2.314 | 2.28 | 1.13 | 0.00 | 1.79 |

## Output chains

Every sq delivers its output the same way, as a sink: one NMOS unit on the squarer node copies I1, and one PMOS unit on the squarer node copies I5 into a one-unit NMOS turn diode whose one-unit output copies it again. Both sinks sit under NMOS cascodes (2/1 µm) whose gates share one bias VCN, so their drains stay at one voltage whatever the chain output is tied to. Because every device of a chain is a whole number of units and the current per unit is the same in every sq at the same normalised input, chain errors that depend on the current density belong to the common law and cancel like the squarer's own.

The sign changes once, on the summed current of sq_sum and cancel, in the outmirror. An outmirror gain error ε costs about ε/2 of FS in feedthrough at Ix = 10 µA and 4·Iq_u·ε of offset, which the trim takes. The outmirror runs from VDDL, not VDD: on VDD the fourth review measured 104 to 331 nA/V of VDD ripple at OUT through its cascode and the kit's substrate current, against a psr row of about 17 nA/V. On VDDL its input device is held at the output's source-drain voltage by a PMOS cascode on the diode side, whose gate bias puts its source at the OUT level of 1.65 V, so the two devices see the same voltages and VDDL ripple moves both alike. The cascode is four devices of 14/1.5 µm, sized apart from the unit: its source sits near 1.65 V with its body on VDDL, and a unit-sized cascode needs so much gate-source voltage there that VBO has no solution at ss and sf when cold.

## Operating point

The unit is 0.85/2.5 µm (NMOS) and 2.2/2.5 µm (PMOS) since the mismatch resize (see Mismatch below), inside the kit's model bins for L of 2 to 4 µm and W of 0.75 to 1 and 1 to 3 µm. Its W/L is 1.7 times smaller than that of the 1.05/1.8 µm unit before it, so by the square law it runs at about 1.3 times the overdrive, with 1.1 times the gate area. Wp/Wn = 2.59 was chosen from a sweep of Wp at Wn = 0.85 µm over the five corners (copies of the project at commit ac0fde9 with the unit lines edited, VCN 1.8 V and the outmirror cascode at the unit's size; the copies were not kept):

| Wp (µm) | 1.95 | 2.05 | 2.17 | 2.22 | 2.30 | 2.45 | 2.60 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Linearity at tt (% of FS) | 3.39 | 2.41 | 1.34 | 1.37 | 1.96 | 3.03 | 4.04 |
| Worst of sf and fs | 3.94 | 2.97 | 1.91 | 1.50 | 2.09 | 3.20 | 4.25 |

The null is sharp: 0.1 µm of Wp moves linearity at tt by about 0.5% of FS. With VCN at 1.75 V and the outmirror cascode of its own size the chosen 2.2 µm gives at most 1.44% (Schematic results).

The 1.05/1.8 µm unit came from sweeps of the scaling deck (then `bench/scaling.sp`) as of commit c44fa31 with its device lines edited (nfet w=1.05 l=1.8, pfet w=2.68 l=1.8, m=4 for the full squarer and m=2 for the half one, the Iq target in place of 7.5u); the edited copies were not kept. With ideal ratios they gave linearity of at most 1.24% of FS over the five corners for Iq from 6.65 to 7.35 µA (IBIAS within 5% of 10 µA at Iq = 7 µA), the worst at ff with IBIAS −5%. Linearity gets worse above that range, where mobility degradation enters, and below it, where the nearly-off device nears weak inversion.

The core study (`bench/core_study.sp` with the netlists and driver `bench/core_study.sh` of commit 233b624, the two-unit chains and the 1.05/1.8 µm unit; today `tclsh study/study.tcl core_study CORNER FOLDER` runs it on the current netlists) runs sqc_x, sqc_y, sq_sum and cancel with an ideal VDDL (set by a unit replica at 1.75 µA), an ideal VCN of 1.95 V and an ideal outmirror (the sq_sum and cancel chains held at 2.0 V). Over the DC grid of the specification it gave:

| Corner | FS (µA) | Feedthrough (% of FS) | Linearity (% of FS) | Current from VDDL, replica included (µA) |
| --- | --- | --- | --- | --- |
| tt | 1.650 | 0.62 | 0.63 | 77.8 |
| ss | 1.631 | 0.63 | 0.77 | 77.9 |
| ff | 1.667 | 0.62 | 0.58 | 77.7 |
| sf | 1.658 | 0.67 | 0.47 | 77.6 |
| fs | 1.636 | 0.59 | 1.00 | 78.0 |

FS lies 7 to 9% below the square-law value of that deck, 1.786 µA with its two-unit chains. The sizing script keeps the current budget branch by branch.

The nearly-off device of sq_sum at (Ix + Iy)/4 = ±5 µA carries the current of one unit pair at the edge of its range. Its floor is stated per unit pair of these devices, at IBIAS −5%, at every corner, with the kit model that includes weak inversion (`make size` gives the figure).

L = 2 µm lies on the edge between two model bins of the kit. A device written there lands in either bin depending on how its size is passed, so our devices stay clear of every bin edge.

## Schematic results

Since the rail and bias were built, the benches run the whole block, and its figures are in Rail and bias. Before that, the core netlist (then `netlist/mult4q.spice`, now `netlist/core.spice`) was run through the dc and ac benches of signoff on the schematic, with VDDL from a unit-pair replica forced to Iq_u = 0.175·IBIAS, VCN = 1.75 V and VBO set so that the outmirror input drain sits at 1.65 V with both inputs at zero (`signoff sim signoff/mult4q.toml dc` and `ac --schematic` at every corner, commit a7bdf00):

| Corner | VDDL (V) | VBO (V) | FS (µA) | Linearity (% of FS) | Feedthrough (% of FS) | Offset, no mismatch (% of FS) | Supply (µA) | Bandwidth (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.426 | 0.348 | 0.772 | 0.87 | 0.42 | −0.17 | 79.4 | 33.2 |
| ss | 2.513 | 0.281 | 0.761 | 0.56 | 0.40 | −0.15 | 79.4 | 32.5 |
| ff | 2.340 | 0.414 | 0.780 | 1.00 | 0.45 | −0.19 | 79.4 | 33.8 |
| sf | 2.440 | 0.258 | 0.789 | 1.44 | 0.43 | −0.19 | 79.4 | 32.7 |
| fs | 2.412 | 0.437 | 0.744 | 0.78 | 0.44 | −0.16 | 79.4 | 33.3 |

The supply figure holds the core and the bench's VDDL source only. At IBIAS 9.5 and 10.5 µA every binding row that has a bench was met at every corner: linearity at most 1.44% of FS (sf, 10.5 µA), feedthrough at most 0.46% (ff, 10.5 µA), supply at most 81.7 µA and bandwidth at least 32.4 MHz (same runs). The lowest bandwidth is always the one from IX or IY with the other input at −10 µA. Before the resize the same benches gave linearity up to 0.99% of FS, feedthrough up to 0.42% and bandwidth of at least 51.5 MHz (commit c746479).

Of the stretch rows, linearity misses at 125 °C (up to 4.26% of FS at ff) and now also at −40 °C (up to 2.74% at sf), while feedthrough (at most 0.60%) and bandwidth (at least 26.7 MHz) hold at both temperatures (same runs).

VCN was set again for the resized unit from runs of the dc bench with only its VCN source changed (copies of commit 0aac541, five corners, IBIAS 9.5, 10 and 10.5 µA). The worst linearity was:

| VCN (V) | 1.60 | 1.65 | 1.70 | 1.75 | 1.80 | 1.85 | 1.90 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Linearity (% of FS) | 3.25 | 2.16 | 1.30 | 1.44 | 1.54 | 1.62 | 1.68 |
| Worst at | fs, 9.5 µA | fs, 9.5 µA | sf | sf | sf, 10.5 µA | sf, 10.5 µA | fs, 9.5 µA |

Below about 1.7 V the chain sinks leave saturation at the large currents, as before the resize. Above it linearity rises slowly. The bandwidth stays at 31.9 MHz or more at 1.70 and at 1.90 V over the five corners (the ac bench on the same copies). The window for the VCN generator is 1.70 to 1.90 V at every corner and IBIAS within 5%; above 1.90 V it was not run.

A cascode on the output side of the outmirror as well (both drains held halfway between VDDL and 1.65 V) was tried before the resize and dropped: at ff the output devices were left with too little voltage, and linearity at fs rose to 2.6% of FS.

## Mismatch

Linearity, feedthrough and offset are judged over 40 mismatch samples at tt after the power-up calibration. The kit models mismatch of nfet_g5v0d10v5 and pfet_g5v0d10v5 as a threshold shift alone, of 8.2 and 12 mV·µm over √(W·L), and no current-factor term. For a device at a given current in strong inversion the current error then goes as 1/L whatever its width, while its mirror pole goes as the overdrive over L², so a longer unit buys matching with bandwidth and a higher overdrive buys the bandwidth back.

We split each sample's grid into the parts that the calibration trims (`study/split.tcl`, all in % of FS):

- offset, Iout at (0, 0);
- the odd part of Ix, half the difference of the (+10, 0) and (−10, 0) points, and of Iy alike;
- the even part of Ix, the mean of those two points less the offset, and of Iy alike.

The feedthrough at one input's full scale is the sum of its odd and even parts. The script also gives what ideal trims leave, in two ways. The grid fit takes the offset, the odd (x, y) and even (x², y²) terms of a least-squares fit of the 25 points away. The point null trims the offset at (0, 0) and each input's even and odd parts at its ±10 µA points, as the calibration will, so feedthrough is zero by construction and linearity is what is left. The grid fit also moves the part of a cross term Ix²·Iy² that is even in one input into that input's x² trim, so it reads a feedthrough even where there is none: on the resized core without mismatch the grid fit leaves 1.01% of FS against 0.42% untrimmed.

`study/contrib.tcl` gives each device group's share of the spread. It runs the kit's own mismatch on 200 diode-connected copies of each device size in one deck (the `tt_mm` section of the kit) and takes the sigma of the threshold and of the current factor from each copy's gate voltage at two currents. It then runs the dc bench's sequence on a flattened netlist once for each device, shift and sign (threshold by ±1 sigma through a source in series with the gate, current factor by ±1% through a current source across the channel, scaled to its sigma), and sums the squares of the changes of each part. Linearity here is the RMS over the grid of what the grid fit of ideal trims leaves. The extraction reads a current-factor sigma of 0.01 to 0.13% although the kit's mismatch is a threshold term alone, and the analysis carries it as measured. The bench's replica of VDDL takes part in the mismatch run as well, so it is a group of its own.

Shares of the summed variance, in % (`tclsh study/contrib.tcl tt RUN MC` at commit fbe03be, the resized core; the last column is the linearity share before the resize, at commit b319181 with the netlists of 996c130):

| Group | Devices | Offset | Odd | Even | Linearity | Linearity before |
| --- | --- | --- | --- | --- | --- | --- |
| input squarer (XN1 to XN4, XP1 to XP4 of sqc) | 16 | 0.0 | 2.1 | 0.0 | 4.3 | 4.4 |
| copy diodes (XK1, XU, XK5, XV) | 8 | 0.0 | 17.2 | 0.0 | 34.1 | 33.7 |
| copy A outputs (XUA, XVA) | 4 | 0.0 | 8.5 | 22.6 | 0.3 | 0.3 |
| copy B outputs (XUB, XVB) | 4 | 0.0 | 17.1 | 22.4 | 17.1 | 17.9 |
| sq pairs (XN, XP of sq) | 6 | 0.0 | 17.1 | 45.7 | 12.0 | 12.5 |
| I1 chain (XO1) | 3 | 13.7 | 10.6 | 1.1 | 5.5 | 3.7 |
| I5 chain (XO5) | 3 | 11.2 | 7.2 | 1.6 | 2.4 | 5.1 |
| turn mirrors (XT, XTO) | 6 | 27.1 | 20.1 | 2.1 | 10.1 | 7.8 |
| chain cascodes (XC1, XC5) | 6 | 0.0 | 0.0 | 0.1 | 6.4 | 0.1 |
| outmirror (XMI, XMO) | 8 | 30.7 | 0.0 | 4.4 | 0.4 | 0.6 |
| outmirror cascode (XMC) | 4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| cancel (all of XCAN) | 8 | 17.3 | 0.0 | 0.0 | 0.0 | 0.0 |
| bench replica of VDDL | 2 | 0.0 | 0.0 | 0.0 | 7.3 | 14.0 |

The summed sigma of each part against the 200-sample run of the dc bench (`--samples 200`, the same netlists), in % of FS:

| Part | Before: summed | Before: 200 samples | Resized: summed | Resized: 200 samples |
| --- | --- | --- | --- | --- |
| Offset | 45.5 | 45.1 | 34.6 | 34.4 |
| Odd part of Ix | 15.2 | 15.4 | 10.8 | 11.0 |
| Odd part of Iy | 15.2 | 14.7 | 10.8 | 10.6 |
| Even part of Ix | 3.43 | 3.43 | 2.32 | 2.35 |
| Residual after the grid fit, RMS | 0.247 | 0.280 | 0.118 | 0.130 |

The script fails when the offset or either odd part lies more than 25% from the samples; both runs agree within 4%. The shares read as the architecture says they should:

- Offset comes only from the standing currents that meet at OUT: the outmirror, the chains and turn mirrors of every sq, and cancel. Every squarer's output is even in its input, so the input squarer, the copies and the sq pairs add none to first order.
- The odd part comes from the I1 and I5 paths of each sq (chains and turn mirrors, 38%), from the copy diodes and copy B outputs (34%) and from the sq pairs (17%).
- The even part comes from the sq pairs (46%) and the copy outputs (45%), whose errors scale one squarer's input against another's.
- What ideal trims cannot take is led by the copy diodes and copy B outputs (51%), which move the sum squarer's input against the sqc squarers', then the sq pairs, the turn mirrors and the chain cascodes.

The offset, odd and even shares hardly moved, because the resize changed every unit device the same way. The chain cascodes, which kept their 2/1 µm, now hold 6.4% of the linearity share, and the bench replica half its earlier share. The random residual after the grid fit halved (0.28 to 0.13% RMS), more than the 1.39 that L alone gives for the threshold terms; the higher overdrive is the likely reason, which was not traced further.

### Resized core

The resize took the unit from 1.05/1.8 and 2.68/1.8 µm to 0.85/2.5 and 2.2/2.5 µm, set Wp/Wn and VCN again, and gave the outmirror cascode its own size (four devices of 14/1.5 µm, so that VBO stays at 0.1 V or more from −40 to 125 °C at every corner; `make size` gives at least 0.116 V, at sf and −40 °C). A 3.0 µm unit of the same widths gave 23.4 to 24.5 MHz over the five corners (a copy of commit a7bdf00 with the unit lines edited, not kept), so 2.5 µm is near the longest that keeps 30 MHz. The outmirror input and output stay at the unit's size, because a wider outmirror loaded the MIRROR node and cost bandwidth.

Over the mismatch samples at tt (`signoff sim signoff/mult4q.toml dc --schematic --samples N --corner tt`, then `tclsh study/split.tcl`):

| Figure (% of FS) | Before, 40 samples (ac0fde9) | Resized, 40 samples (a7bdf00) | Resized, 200 samples (e976918) |
| --- | --- | --- | --- |
| Offset, sigma | 43.6 | 33.3 | 34.4 |
| Odd part of Ix, sigma | 15.8 | 11.3 | 11.0 |
| Even part of Ix, sigma | 3.03 | 2.09 | 2.35 |
| Linearity untrimmed, mean + 3 sigma | 5.45 | 4.03 | 4.16 |
| Feedthrough untrimmed, mean + 3 sigma | 50.2 | 35.9 | 34.0 |
| Linearity, grid fit, mean + 3 sigma | 2.24 | 0.95 | 0.85 |
| Feedthrough, grid fit, mean + 3 sigma | 1.66 | 1.27 | 1.28 |
| Linearity, point null, mean + 3 sigma | 2.51 | 1.29 | 1.32 |

The netlists of e976918 and a7bdf00 are the same. Another 40 samples (`--seed 2`) gave 0.82% and 1.27% after the grid fit and 1.31% after point nulls. The untrimmed spread fell by 1.31 (offset) to 1.45 (even part) times, about the 1.39 that the ratio of the lengths predicts for the threshold terms, and the target of the resize, at most 1.4% of FS for linearity and feedthrough after ideal trims on the 40 samples that CI judges, is met both ways. Most of what the trims leave is now the mismatch-free law: the point-null linearity has a mean of 1.09% and a sigma of only 0.07% over the 40 samples, and the grid at tt without mismatch gives 0.59% of linearity and 1.01% of feedthrough after the grid fit. More unit area would therefore buy little; the margin against the 1.6% that the calibration plan allows after quantization comes from the nominal law. Untrimmed, ±5 sigma of offset now needs about ±170% of FS of trim range (200 samples).


## Calibration

At power-up the receiver trims five words of mult4q: the offset, and the odd and even part of each input. Each word is searched by successive approximation on the sign of the integrated OUT current, with the receiver's own input DACs at ±10 µA or zero. The plan below was proved on the resized core with quantized trims whose taps are transistors of the kit and whose ladders and offset word are ideal (`study/calibration.sp`, driven by `study/calibrate.tcl` and run as the study bench of `study/calibration.toml`); no trim is drawn yet. The ranges in the table are the change of each part between level zero and either end, from the grid of the nominal tt corner (`study/calibrate.tcl` procedures run on that corner's header with signoff's ngspice settings, commit a2e2fa1, whose words of 10, 9 and 7 bits had the same reach). The taps of half the unit's width carry about 8% more than half of it, so the odd and even steps in % of FS are that much larger than their gains in the table imply.

### Trims

Every odd and even trim is a copy of Iin/4 taken by a pair of taps, either on the copy diodes UP and DOWN of its input (a pfet copying I1/4 and an nfet copying I5/4, so +Iin/4) or on the input node itself (a pfet copying I5/4 and an nfet copying I1/4, so −Iin/4). Each word has both pairs, one for each sign, and feeds a node that sits near the copy diodes' voltage, so the taps see the drain voltage of the devices they copy. A trim is therefore zero at zero input, to the match of its taps, and leaves the standing currents, and with them the offset found before it, alone. Each tap is half the unit's width at its length, and a steered ladder divides its current down to the level.

| Word | Bits | Taps and the node they feed | Step | Range at tt, nominal |
| --- | --- | --- | --- | --- |
| offset | 11 | a current sunk from MIRROR (positive level) or from OUT (negative) | 0.00087 Iq_u, 1.5 nA (0.20% of FS) | +201.6 and −201.8% of FS |
| odd, each input | 10 | into MIRROR: −Iin/4 from the input node (positive), +Iin/4 from UP and DOWN (negative) | 0.000405 of Iin/4 (0.14% of FS) | +72.0 and −71.6% of FS |
| even, each input | 8 | into the node of the input's own squarer: −Iin/4 from the input node (positive, copy A shrinks), +Iin/4 from UP and DOWN (negative, copy A grows) | 0.00122 of Iin/4 (0.13% of FS near zero) | +15.4 and −18.3% of FS |

The words are offset binary: code 2^(bits − 1) is level zero, and a higher code makes OUT source more current at the point where its word is searched. The offset step follows Iq_u, so its share of FS follows Iq_u² like the offset it trims; the odd step follows the input and so tracks the odd error per unit of input, and the even step changes the gain of copy A, so neither depends on Iq_u.

The even trim works on copy A, not on the output. Scaling copy A by (1 − γ) scales the quadratic term of the input's own squarer by (1 − γ)² and leaves copy B, the sum squarer and so FS alone. The mismatch of its taps at zero input only moves that squarer's input by a few nA, which changes OUT by the square of that shift and adds an odd part that the odd search, which comes after, takes out. A first version put the positive half into the sum node instead; it grew copy B, and with it FS, by up to 11%, so the positive range read 10% of FS where the negative one read 12%.

Three ways of taking the odd part were weighed:

- **A copy of I1 − I5 into MIRROR** (chosen). I1 − I5 is the input itself, so the trim is linear in the input whatever the squarer law, and it is zero at zero input to the match of its two taps. It loads only the gates of the copy diodes and of the input node. A first version fed the positive half into OUT. Held at OUT's 1.65 V, a unit tap pair on UP and DOWN differs by 49 nA at zero input at tt without mismatch (2.8% of Iq_u, from the review's run in design review R10-1), because the copy diodes sit near 1.12 V. MIRROR sits at the copy diodes' voltage at zero input, so the positive half now takes −Iin/4 from the input node into MIRROR instead.
- **A trimmed ratio of one side of an output chain.** The odd part comes from the difference between the I1 and I5 path gains of each sq, so trimming, say, the turn mirror's output would take it where it arises. But that ratio also scales the standing current of its side: a 1% change moves OUT at zero input by about 1% of Iq_u, 2.3% of FS, so the offset found first would be spoiled (design review R9-2).
- **Offset currents at the inputs.** A current δ added to IX gives a term δ·Iy in the product and so trims the odd part of Iy. Covering 63% of FS needs δ near 6.3 µA, which puts the sum squarer's input at up to 8.2 µA against 4·Iq_u = 6.65 µA at IBIAS −5%, out of its square-law range. The product δx·δy is also an offset that moves with each code.

### Sequence

1. Offset, with both inputs at zero.
2. Even part of Ix, on the sum of Iout at Ix = +10 and −10 µA with Iy at zero, which the odd part does not reach. The receiver alternates its input DAC between the two points in equal halves of one integration. Then the even part of Iy alike.
3. Odd part of Ix at Ix = +10 µA, then of Iy at Iy = +10 µA.
4. Offset again. If it moved by more than one step, steps 2 to 4 run again, up to six passes in all.

With trims that are exactly zero at zero input, step 4 finds the code of step 1 and the sequence ends after one pass. The drawn taps are not: the mismatch of the two halves of a pair, scaled by the word's level, moves OUT at zero input, and so does any difference between the fractions that an nfet and a pfet tap copy. The odd search of step 3 takes that error for an odd part, and the taps also bend OUT a little at ±10 µA, which the even searches before them did not see. Step 4 moves the offset word to take the error out at zero input, and the next pass of steps 2 and 3 finds the even and odd parts with that offset and those taps in place, so the taps' error leaves the feedthrough. The passes end when the offset search moves by one step or less, which the receiver can see from the codes it holds.

During the even and odd searches the offset word stands four steps above the code of the offset search before them. The even search therefore leaves each input an even part of about −0.8% of FS instead of zero, and the odd search, which sees the offset word at the same place, does not take that even part for an odd one. The reason is the law of the squarers itself. Without mismatch the grid holds a term even in both inputs (about +2.5% of FS at the corners of the grid at sf) and, at the skew corners, a term in Ix·Iy·(Ix + Iy) from the cubic part of a squarer with unequal N and P factors. No trim reaches either, and both bend the sweeps with the other input at ±10 µA much more than those at ±5 µA. An even part nulled at Iy = 0 leaves the ±10 µA sweeps with all of that bend, while a small negative even part shares it between the two kinds of sweep. Moving both even parts by the same amount on the trimmed grid at sf (the nominal run of attempt 1 below) changed linearity by −0.05% and feedthrough by +0.1% of FS for each −0.1% of FS.

### Ranges and steps

Each range covers the largest need over the five corners and IBIAS 9.5, 10 and 10.5 µA with 10% to spare, the need being |mean| + 5 sigma of the part over 200 samples (`signoff sim signoff/mult4q.toml dc --schematic --samples 200 --corner C --at ibias=I`, then `tclsh study/split.tcl`, netlists of commit 6593a0a). The needs are in % of FS, and in steps of the word in brackets:

| Corner | IBIAS (µA) | FS, mean (µA) | Offset | Odd (larger of Ix, Iy) | Even (larger of Ix, Iy) |
| --- | --- | --- | --- | --- | --- |
| tt | 9.5 | 0.826 | 158.9 (908) | 54.1 (442) | 12.76 |
| tt | 10 | 0.776 | 173.4 (884) | 55.6 (426) | 12.41 |
| tt | 10.5 | 0.730 | 188.7 (862) | 57.0 (410) | 12.09 |
| ss | 9.5 | 0.815 | 158.0 (890) | 53.2 (428) | 12.59 |
| ss | 10 | 0.764 | 172.7 (866) | 54.7 (412) | 12.26 |
| ss | 10.5 | 0.717 | 188.2 (844) | 56.1 (398) | 11.98 |
| ff | 9.5 | 0.833 | 160.6 (926) | 55.1 (454) | 12.98 |
| ff | 10 | 0.783 | 175.2 (900) | 56.6 (438) | 12.61 |
| ff | 10.5 | 0.737 | 190.5 (878) | 58.0 (422) | 12.28 |
| sf | 9.5 | 0.843 | 155.6 (906) | 53.7 (448) | 12.59 |
| sf | 10 | 0.793 | 169.6 (884) | 55.1 (432) | 12.23 |
| sf | 10.5 | 0.747 | 184.3 (862) | 56.5 (418) | 11.92 |
| fs | 9.5 | 0.798 | 164.5 (906) | 54.8 (432) | 13.08 |
| fs | 10 | 0.747 | 180.0 (884) | 56.3 (414) | 12.74 |
| fs | 10.5 | 0.700 | 196.5 (860) | 57.8 (400) | 12.45 |

The largest needs are at IBIAS −5%: 926 offset steps and 454 odd steps at ff, and 13.08% of FS of even part at fs. The words reach 1023 and 511 steps and +15.4% of FS, that is 1.10, 1.22 and 1.18 times these (the odd and even words gained from their taps' 8%). In % of FS the offset and odd needs grow with IBIAS, but the steps grow faster (the offset step follows Iq_u and FS falls as 1/Iq_u), so the need in steps is largest at the low end. A step must stay within a quarter of its row's limit everywhere in the range, at the smallest FS of these runs (0.700 µA, fs at IBIAS +5%): 0.75% of FS for the offset, 0.5% for the odd and even parts (feedthrough). That takes 10, 9 and 7 bits, with steps of 0.46, 0.31 and at most 0.32% of FS there (0.91, 0.63 and 0.64% with one bit fewer). Each word has one bit more than that, for the feedthrough that the steps leave (attempts 3 to 6 below): the residue of each search lies within one step below zero, and the even and odd searches inherit the offset's.

### Results

Each sample of `signoff sim study/calibration.toml cal --schematic --samples 40 --corner C` (commit 82e12c7) is run twice on one ngspice: the untrimmed grid with every word at level zero, and the grid after the search. The untrimmed grids of tt samples 1 and 2 agree with those of the dc bench's samples 1 and 2 to within 1e-8 of FS, so the study and the dc bench draw the same mismatch for the core. Linearity, untrimmed and trimmed, is read at the five points of each sweep on the same 5 µA grid as the dc bench's, and a sweep in finer steps reads it higher. On the 40 samples that CI uses, in % of FS at mean + 3 sigma (|mean| + 3 sigma for the offset):

| Corner | Linearity, untrimmed | Linearity, trimmed | Feedthrough, untrimmed | Feedthrough, trimmed | Offset, untrimmed | Offset, trimmed | Most passes | Largest offset move (steps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4.03 | 1.06 | 35.9 | 1.29 | 100.2 | 0.26 | 3 | 23 |
| ss | 3.81 | 1.17 | 35.3 | 1.21 | 99.8 | 0.27 | 5 | 34 |
| ff | 4.22 | 1.14 | 36.5 | 1.19 | 101.3 | 0.29 | 3 | 13 |
| sf | 4.54 | 1.62 | 35.6 | 1.26 | 98.2 | 0.23 | 2 | 11 |
| fs | 4.29 | 1.79 | 36.3 | 1.30 | 103.9 | 0.29 | 5 | 36 |
| fs, seed 2 | 4.00 | 1.70 | 39.3 | 1.35 | 86.4 | 0.29 | 4 | 32 |
| tt, 200 samples | 4.16 | 0.98 | 34.0 | 1.24 | 104.6 | 0.26 | 3 | 29 |

Every search ended inside its word, and the offset settled within five passes on every sample; the last column is how far the offset word moved between the first offset search and the last, which is mostly the taps' error at zero input. The 200 samples at tt are those of the range study. Without mismatch, at IBIAS 9.5, 10 and 10.5 µA, the trimmed linearity is 0.29 to 1.31% of FS (largest at sf) and the trimmed feedthrough 0.55 to 0.92% (largest at fs, 10.5 µA).

At tt, ss and ff each figure is within 80% of its limit (1.6% of FS for linearity and feedthrough, 2.4% for the offset). At sf and fs linearity is not: 1.62% at sf and 1.79% at fs (1.70% on 40 more samples at fs). At sf it is the law without mismatch, 1.30 to 1.31% of FS after trimming, plus a spread of about 0.1%. At fs the law gives only 0.62 to 0.73%, but a few samples bend far more: sample 26 ends at 2.35% of FS, more than the row allows, and its trimmed grid holds −7.3% of FS at (−10, −10) µA against +3.2% at (+10, +10) (attempt 2, the same sample). That is a term in Ix·Iy·(Ix + Iy), which no trim reaches. A standing error of the copies at the sum node, acting on the higher-order part of the sum squarer's law, gives such terms, and the copy diodes and copy B outputs lead the linearity share of the contribution study; more area there is the lever, which this plan does not spend. The linearity rows are judged on the 40 samples at tt, where 1.06% leaves 0.94% of margin against the row.

The plan was reached in seven attempts, each on the same 40 samples (linearity and feedthrough in % of FS at mean + 3 sigma):

| Attempt | Commit | Change | tt | sf | fs |
| --- | --- | --- | --- | --- | --- |
| 1 | cfc35f1, less the raise | trims exactly zero at zero input, even part nulled | 1.43, 0.61 | 2.03, 0.54 | 1.73, 0.60 |
| 2 | cfc35f1 | offset word two steps up in the even and odd searches | 1.11, 1.27 | 1.64, 1.23 | 1.79, 1.23 |
| 3 | cee133a | taps from the kit with their mismatch, odd word into MIRROR, ranges over IBIAS, odd and offset searches repeated | 1.12, 1.70 | 1.65, 1.63 | 1.74, 1.69 |
| 4 | 01e5ec4 | odd word 10 bits, even word 8 bits | 1.13, 1.59 | 1.67, 1.53 | 1.69, 1.60 |
| 5 | fdf8349 | even searches repeated as well | 1.11, 1.58 | 1.68, 1.50 | 1.77, 1.56 |
| 6 | 935f177 | offset word 11 bits, four of its steps up | 1.06, 1.29 | 1.62, 1.26 | 1.81, 1.30 |
| 7 | 82e12c7 | up to six passes (the plan) | 1.06, 1.29 | 1.62, 1.26 | 1.79, 1.30 |

Attempt 1 ran the search of commit cfc35f1 without the raised offset word. A raise during the even searches alone left the odd search to take the kept even part for an odd one, and feedthrough rose to 2.06% of FS at tt. In attempt 6 one sample at ss and one at fs had not settled after four passes. Attempt 5 on 40 more samples at fs (`--seed 2`) gave 1.60% of linearity and 1.87% of feedthrough, so the finer offset word of attempt 6 was taken for feedthrough's sake.

One code by hand: tt sample 2 has an untrimmed offset of +24.30% of FS with FS 0.7764 µA, that is +188.68 nA. A negative level of the offset word sinks 1.5225 nA a step from OUT (0.00087 × 0.175 × 10 µA), so level −123 leaves +1.41 nA and level −124 leaves −0.11 nA. The first offset search must end at level −124, code 900, and it did.

### Faults under calibration

With the quantized search (`signoff sim study/calibration.toml cal --schematic --samples 0 --corner C` on a copy with the fault's patch applied, commit 82e12c7, IBIAS 9.5, 10 and 10.5 µA):

| Fault | Untrimmed linearity (% of FS) | Trimmed linearity | Trimmed feedthrough | Words at an end |
| --- | --- | --- | --- | --- |
| halved_mirror (XUA of sqc_x halved) | 10.2 to 10.9 | 3.03 to 3.61, every corner | 5.4 to 10.2 | even word of Ix at its low end, every corner |
| halved_cascode (XC5 halved) | 0.81 to 3.29 | 2.37 to 2.64 at ss, 3.41 to 3.55 at fs, 0.61 to 1.04 elsewhere | 0.66 to 1.07 | none |

halved_mirror stays caught at every corner: its even part lies beyond the even word, which ends at its low end, and what is left bends every sweep of Ix. No range was set with the fault in view; the ranges come from the rule above. halved_cascode is caught at ss and fs as before, so the calibration leaves it where it was (design review M5).

### What the drawn trims must keep

- The study draws its taps from the kit, half the unit's width, with their mismatch and held at the voltage of the node they feed, and copies twice each pair's difference into that node. Only the ladder and the offset word are ideal. The drawn taps must keep their drains near the copy diodes' voltage, as MIRROR and the squarer nodes do; at OUT's 1.65 V a unit pair differs by 49 nA at zero input.
- An nfet and a pfet of half the unit's width do not copy the same fraction of their diodes. Without mismatch, the odd word at its top level moves OUT at zero input by −4.8% of FS and the even word at its top level adds an odd part of 1.3% (the range run of the table above, commit a2e2fa1); the repeated passes take both.
- Each word must be monotonic. The first division of an 11-bit MOS ladder at 3% of device mismatch errs by several steps, so each word is segmented: the top three bits of its magnitude as seven unary cells and the rest as ladder sections. This is the basis of the area estimate below, not a design.
- The tap gates load UP, DOWN and the input node: half a unit's gate per tap, two taps on each copy diode and four on each input node. The node study of the parasitic budget must count them.

### Budget

`make size` (doc/sizing.md, commit 82e12c7) counts each word at Ix = Iy = −10 µA and IBIAS +5%. The offset word draws its reference branch at Iq_u and twice its largest current, because a current sunk from MIRROR is drawn again by the outmirror's output: 5.1 µA. Each odd and even word has two tap sets per input, and a steered ladder passes its tap's current at every code, into the node or a dump: with taps of half the unit, 16.4 µA for both inputs. The square-law branch currents do not depend on the corner, and the script holds them within 15% of the dc bench at tt (80.8 against 79.4 µA).

The trims draw from VDDL, so the rail source must grow by their 21.5 µA to keep the shunt's least current, which is about 8 µA under mismatch at ss (Rail and bias). The built block draws at most 127.2 µA at fs and IBIAS 10.5 µA (commit a9c207e), so the trims bring it to 148.7 µA against the supply row's 150 µA. That is too little margin to rely on. The even word is the place to find room: its positive half could switch segments of copy A's own output devices from the squarer node to the rails instead of drawing a second tap set, which would save a quarter of the tap current (4.1 µA) and two tap gates on the input node. That changes the plan and is left for the review of the drawn trims.

The device rows of the five words, segmented as above with unit-sized cells and ladder devices, 0.5/0.5 µm switches and the taps, come to about 4800 µm² before routing (offset 820, odd 2210 and even 1730 µm² for both inputs), more than the core's rows. The area stretch row (2500 µm²) will be missed by a wide margin unless the drawn words use fewer devices than this estimate.

## Rail and bias

mult4q runs from VDD, VSS and IBIAS alone (netlist/mult4q.spice). The core sits on VDDL, a shunt-regulated rail that settles where a unit pair at Iq_u = 0.175·IBIAS would sit, and VCN and VBO come from VDDL. The design started from the third plan and its changes R8-1 to R8-6 (doc/design_review.rst, eighth review). Where the build departs from the plan, the reason is given below, and the eleventh review covers the departures.

| Cell | Contents | Branches |
| --- | --- | --- |
| ibm | IBIAS into 40 mirror units of 0.85/8 µm under cascodes whose gates sit on the pin, about 17 kΩ (high_po) above the mirror gate | sinks 7/40 of IBIAS from OREF, 16/40 from OSRC, 4/40 from OCAS |
| rail | source from VDD: 25 fingers of 7/4 µm under 12 cascodes of 7/0.5 µm, gates from a four-finger diode on OSRC and a 1/6 µm diode on OCAS | about 100 µA into VDDL |
| | reference: OREF diode XP0 (PMOS unit at Iq_u) mirrored into two NMOS unit diodes on N | 2·Iq_u |
| | follower: XM1 (PMOS unit, gate N, source VDDL) against XMD (NMOS unit on N, under a cascode on VCN), output Y | Iq_u |
| | shunt XSH (two 2/1 µm NMOS, gate YG, joined to Y in mult4q), 130 kΩ and 72 fF from Y to VSS, 0.8 pF MIM bypass on VDDL | what the core leaves |
| startup | pulls Y low while N carries no current | about 10 nA |
| vbias | VCN: Iq_u into an NMOS unit diode under a fixed high_po drop; VBO: Iq_u into a high_po resistor, with 0.3 pF to VSS | 2·Iq_u |

XM1 carries Iq_u only when VDDL = V(N) + Vsg of a PMOS unit at Iq_u. N is the gate voltage of an NMOS unit at Iq_u, so VDDL is the rail the squarers need, whatever the corner. The rail bench holds VDDL within 2.4 mV of a unit pair forced to 0.175·IBIAS over the whole DC grid.

Changes from the third plan:

- **No cascode on XM1.** Its drain on Y keeps its source-drain voltage near a diode's. A cascode with its gate on VSS was left below its Vdsat at tt, ss, ff and fs at the shunt's largest current (`make size`), and dropping it raised the margin by about 5 degrees.
- **No cascode on the N feed.** VDDL − V(N) is the Vsg of a PMOS unit at Iq_u, which is exactly the source-drain voltage of the OREF diode, so the feed copies its current without one.
- **Source bias.** The main and cascode gates come from two diodes of their own. A single diode leg with a resistor between the two gates let the cascode gate's load pull current through the resistor, so the main gates did not follow VDD and the source delivered about 7 µA per volt of VDD at 1 MHz.
- **VCN from a unit and a resistor.** From sweeps of the dc bench with an ideal VCN (below), the VCN of least linearity at each corner lies about 0.55 V above the unit's gate voltage at Iq_u. The plan's NMOS stack (16/2 µm over a unit, body on its source) gave 1.93, 2.00, 1.86, 1.80 and 2.06 V at tt, ss, ff, sf and fs, which is outside the sf and fs windows.
- **high_po resistors.** The kit's xhigh_po model becomes a negative resistance at a few hundred volts. The dc sweep of the first build converged onto such states (VCN near −1900 V) at single grid points, so every resistor is high_po, whose model is linear. The same runs showed the grid needs reltol = 1e-5 (signoff/mult4q.toml, `[spice]`), because the figures differ by nA against a supply of about 120 µA.
- **Bypass capacitors.** Near the loop's unity gain the rail's impedance is about 5 kΩ. Without the 0.8 pF on VDDL and the 0.3 pF on VBO, the core's signal current moved VDDL and VBO enough to take the lowest bandwidth to 23 MHz.
- **Matching.** The eleventh review found that the shunt could run out of current under mismatch (2 of 40 samples at tt with the first sizes). The ibm units are long, and the source's diode is four fingers, which brought the standard deviation of the shunt current at (−10, −10) from 4.6 to 2.5 µA at tt (Mismatch of the rail). The VCN feed and diode are stacked pairs of units.

Junction areas are given only for the devices whose n-well sits on VDD and for the ibm drains on OSRC and OCAS, because those junctions carry VDD ripple. The other devices, like the core's, have none until extraction.

### Results

Every bench on the schematic of the whole block, commit a9c207e, IBIAS 10 µA (`signoff sim signoff/mult4q.toml dc ac rail startup psr --schematic --samples 0`):

| Corner | VDDL (V) | VCN (V) | VBO (V) | Linearity (% of FS) | Feedthrough (% of FS) | Offset, no mismatch (% of FS) | Supply (µA) | Bandwidth (MHz) | psr (dB) | Margin (degrees) | Start-up (µs) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.426 | 1.712 | 0.342 | 0.63 | 0.45 | −0.37 | 120.8 | 30.6 | 43.5 | 76.4 | 8.1 |
| ss | 2.513 | 1.811 | 0.376 | 1.04 | 0.23 | 2.75 | 120.5 | 30.8 | 42.5 | 78.5 | 8.5 |
| ff | 2.338 | 1.604 | 0.302 | 0.35 | 0.75 | −4.19 | 121.2 | 30.3 | 44.4 | 73.1 | 7.8 |
| sf | 2.439 | 1.639 | 0.341 | 1.19 | 0.32 | 2.47 | 120.3 | 30.2 | 42.8 | 76.9 | 8.2 |
| fs | 2.412 | 1.785 | 0.343 | 0.95 | 0.59 | −3.16 | 121.3 | 31.0 | 44.2 | 76.2 | 8.1 |

At IBIAS 9.5 and 10.5 µA the same runs give linearity up to 1.38% of FS (sf, 10.5 µA), feedthrough up to 0.80% (ff, 9.5 µA), supply up to 127.2 µA (fs, 10.5 µA), bandwidth at least 29.9 MHz, psr at least 42.2 dB (ss, 9.5 µA), margin at least 72.1 degrees (ff, 9.5 µA), VDDL within 2.4 mV of the unit pair's rail, droop at most 1.2 mV and start-up within 8.5 µs. The supply figure counts the current into IBIAS and everything else from VDD. With the calibration plan's 21.5 µA of trims it comes to 148.7 µA at fs and 10.5 µA, against 150.

Linearity is read at the five points of each sweep on the dc bench's 5 µA grid, and a sweep in finer steps reads it higher: 1.66% of FS in 1 µA steps at sf and 10.5 µA against 1.38% on the grid, with the extracted sq and sqc (a scratch copy of the dc bench at commit 33ea117, not kept).

The outmirror input drain sits 0.07 V off the OUT level at some corners, because VBO is a resistor drop and the resistor does not track the PMOS threshold. That moves the untrimmed offset to between −4.2 and +2.8% of FS, which the offset word's range (about ±200% of FS) takes.

The loop's margin is read by the rail bench from a break between Y and YG, with 0.3 pF of tub capacitance on VDDL. The break drives the shunt gate from an ideal source, which reads the margin 1 to 3 degrees higher than a Middlebrook injection at the same place (scratch runs at tt, ff and fs at commit dfe7315, before the last rail changes).

### Supply rejection

The psr bench puts 1 V of 1 MHz on VDD and on the supplies of the model of the receiver's reference (bench/receiver_ibias.spice) at the nine input points. The worst point is always (+10, −10) µA. By path at that point (commit a9c207e), the rail's share is 46.7 to 49.1 dB below FS, the reference's (ripple into IBIAS) 48.5 to 49.8 dB, VCN's 69.0 to 73.3 dB and VBO's 78.1 to 78.7 dB. The row is met at every corner and IBIAS with at least 42.2 dB. The plan asked for a margin of 6 dB on the schematic (R8-1), and 2.2 dB is left. This stands in signoff/pending as `powcells:psr_margin`, with the two paths that would have to improve.

The port table states what the receiver's reference must meet. The model is a cascoded PMOS mirror on VDD whose cascode gate comes from a diode of its own, so its output stays in saturation for pin levels up to about 2 V. It delivers about 28 to 30 nA of 1 MHz ripple per volt of supply into the pin: 27.4 to 30.6 nA at 27 °C over the five corners and IBIAS within 5%, and 27.3 to 30.7 nA from −40 to 125 °C, into pins at 1.11 to 1.34 V (the psr bench's `ibias_supply_ns`, commit 33ea117). An earlier model with a stacked-diode cascode left its cascode in triode at ss, where the reference path alone took psr to 34 dB.

### VCN windows

The window of each corner is the VCN range over which linearity stays within 1.6% of FS (80% of the row) at IBIAS 9.5, 10 and 10.5 µA. It comes from the dc bench of commit a56a579, which still had ideal VDDL, VCN and VBO, with its VCN source swept from 1.55 to 2.10 V in 50 mV steps (copies of the project with the bench's VCN as a parameter). Below 1.55 V linearity rises steeply: at 1.50 V it reaches 2.0% of FS at ff and sf. The ac bench over the same sweep stayed at 30.9 MHz or more, so bandwidth sets no edge. An edge at 1.55 or 2.10 V is the end of the sweep.

| Corner | Window (V) | VCN at IBIAS 9.5, 10, 10.5 µA (V), commit a9c207e |
| --- | --- | --- |
| tt | 1.60 to 2.10 | 1.674, 1.712, 1.749 |
| ss | 1.65 to 2.00 | 1.770, 1.811, 1.852 |
| ff | 1.55 to 2.10 | 1.569, 1.604, 1.638 |
| sf | 1.55 to 1.80 | 1.601, 1.639, 1.676 |
| fs | 1.70 to 1.85 | 1.747, 1.785, 1.823 |

The rows vcn_tt to vcn_fs hold these windows. Under mismatch VCN spreads with a standard deviation of about 30 mV, so the tails reach the ff edge and the fs top (Mismatch of the rail).

### Mismatch of the rail

From 40 mismatch samples of a copy of the dc bench that also prints the shunt current at (−10, −10) µA:

| Corner, IBIAS | VDDL sigma (mV) | VCN (V), least to greatest | VCN sigma (mV) | Shunt current at (−10, −10), least (µA) | Shunt sigma (µA) | Untrimmed linearity, greatest (% of FS) |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 10 µA | 17.1 | 1.651 to 1.784 | 31 | 10.9 | 2.5 | 3.25 |
| ss, 9.5 µA | 17.2 | 1.707 to 1.845 | 32 | 8.2 | 2.4 | 3.23 |
| ff, 9.5 µA | 17.1 | 1.513 to 1.635 | 28 | 9.3 | 2.4 | 5.01 |
| fs, 10.5 µA | 17.3 | 1.760 to 1.897 | 32 | 13.1 | 2.6 | 3.46 |

The runs were scratch copies of commit a9c207e with that print added, 40 samples each with the fixed seeds of CI. No sample lost regulation. Before the matching changes the same run at tt had a standard deviation of 4.6 µA in the shunt current and one sample with none left (commit 9806e76). The VCN tails cross the windows of the two corners that bound them: 9 of 40 samples at ff and 9.5 µA lie below 1.55 V, and 12 of 40 at fs and 10.5 µA above 1.85 V (`powcells:vcn_mismatch`). Over the 40 samples of the dc bench at tt, the untrimmed figures at mean + 3 sigma are much the same as with the bench's ideal VDDL, VCN and VBO before the rail: linearity 3.90% of FS against 4.03%, feedthrough 32.6% against 35.9% and offset 117.2% against 100.2% (commits a9c207e and a7bdf00). The calibration study still runs on an ideal rail, so its trimmed figures do not yet include the rail's spread (`powcells:rail_mismatch`).

## Layout of the squarer cells

sq, sqc and the ringed sqc are blocks drawn by pow::block from `spec/sq.tcl`, `spec/sqc.tcl` and `spec/sqc_ring.tcl` (doc/powcells.md, Blocks), with the netlists' unit devices. Matched devices share a row:

| Cell | Row | Instances |
| --- | --- | --- |
| sq | 0 | input diode and I1 sink (nfet mirror 1:1), turn diode and I5 sink (nfet mirror 1:1), the two cascodes (nfet pair 2/1 µm with OUT as their common region, no dummies) |
| sq | 1 | input diode and I5 turn source (pfet mirror 1:1) |
| sqc | 0 | input diodes and the I1/4 copy (nfet mirror 4:1, flipped), copy diode DOWN with copies A and B (nfet mirror 1:1:1 with a diffusion break) |
| sqc | 1 | input diodes and the I5/4 copy (pfet mirror 4:1, flipped), copy diode UP with copies A and B (pfet mirror 1:1:1) |
| sqc | 2 | sq on copy A |

The copies sit one over the other, so that their A and B outputs meet in a short vertical run, and the input rows are flipped so that UP and DOWN leave them at the end next to the copies' diodes. The dummies sit on the rails: every dummy's gate and outer region are on the row's source, so one next to a drain adds only its overlap. The netlists list these dummies, eight in sqc and six in sq, and the schematic benches simulate them. sqc_ring holds sqc in its own tub: the ring is tied to VSS, the collar to VDDL, and a metal4 plate tied to the ring covers every shape of OUT and CPY. It is tagged for the ring check, and the cut_ring fault cuts its ring.

All three cells are clean in signoff's DRC on both decks, in LVS against their netlists with pins and device sizes, and in PEX (`signoff run`, commit 2d89e17), and sqc_ring passes the ring check (`make ring` in CI, commit 9670bf2).

| Cell | Area (µm²) | Wiring capacitance (fF) |
| --- | --- | --- |
| sq | 659 | 34.3 |
| sqc | 2310 | 116.4 |
| sqc_ring | 3437 | 830.1 |

The wiring of sqc_ring includes the tub's and the plate's capacitance to the rails. Three drafts came before this one, each run through the mixed-level ac bench below (five corners, lowest bandwidth):

| Draft | Change | Lowest bandwidth (MHz) |
| --- | --- | --- |
| 5d7be3e | first block: buses across the whole row, trunks right of the columns | 15.0 (ss) |
| e5b83f5 | buses only over their own regions, trunks where the net's verticals are | 22.3 (ss, tt and ss run) |
| 96e2bd4 | copies diagonal to their input rows, CPY out of the bottom edge | 21.5 (sf, tt, ss and sf run) |
| 52e8e45 | copies stacked, input rows flipped (the cells as they stand) | 23.0 (sf) |

In the first draft a bus across the whole row put 7.9 fF between the squarer node and CPY of sqc (its extraction at 5d7be3e), because the two outputs of each copy row ran side by side for 20 µm.

### Node study

`study/nodes.sp` runs the ac bench's four sweeps on the whole block and adds capacitance to ground on one kind of net at a time, in every squarer that has it; `tclsh study/nodes.tcl` runs it at tt and ss with IBIAS 9.5, 10 and 10.5 µA and prints the lowest bandwidth. It runs either on the schematic with the row junctions of the unit devices given (each region 0.37 µm wide, shared regions counted half to each finger, as the extraction gives them) or with the extracted sq and sqc in place of the schematics (`-extracted`). The trim taps of the calibration plan are kit devices of half the unit's width: two on each copy diode and four on each input node, their drains held at the voltage of the node they feed by a follower, as in the calibration study. A tap whose drain sits on MIRROR or the squarer node directly carries what its pair leaves at zero input (0.35 to 0.69 µA into MIRROR) and moves the operating point, so that row is no bandwidth.

| Net kind | Added (fF) | Schematic with junctions, tt / ss (MHz) | Extracted sq and sqc, tt / ss (MHz) |
| --- | --- | --- | --- |
| none | 0 | 27.7 / 27.7 | 23.3 / 23.1 |
| sum node | 5 / 10 | 24.5 / 24.4, 22.1 / 22.0 | 21.0 / 20.8, 19.2 / 18.9 |
| UP and DOWN | 5 / 10 | 26.1 / 26.1, 24.6 / 24.6 | 22.2 / 22.0, 21.1 / 20.9 |
| turn diode | 5 / 10 | 26.9 / 26.8, 26.4 / 26.3 | 22.9 / 22.7, 22.7 / 22.4 |
| squarer node | 5 / 10 | 26.9 / 26.9, 26.1 / 26.1 | 22.7 / 22.5, 22.2 / 21.9 |
| MIRROR | 5 / 10 | 27.5 / 27.3, 27.2 / 27.0 | 23.2 / 22.9, 23.1 / 22.8 |
| S1 and S5 | 5 / 10 | 29.1 / 29.0, 31.2 / 31.2 | 24.2 / 23.9, 25.4 / 25.0 |
| inputs | 5 / 10 | 27.6 / 27.6, 27.5 / 27.5 | 23.2 / 23.0, 23.2 / 22.9 |
| trim taps | 0 | 24.0 / 23.9 | 20.8 / 20.5 |
| every kind | 5 | 22.6 / 22.4 | 19.8 / 19.5 |
| every kind, with taps | 5 | 20.4 / 20.2 | 18.1 / 17.8 |

The schematic column ran at commit 15ac0c9 and the extracted one at commit e293329 with the cells of 52e8e45. The sum node costs most, then UP and DOWN, then the squarer node and the turn diode. Capacitance on S1 and S5 raises the figure, which is peaking and not speed, and the inputs cost nothing. The ac bench on the schematic without junctions gives 28.7 MHz at tt and 28.8 MHz at ss, so the row junctions cost about 1 MHz and the extracted wiring and dummies of sq and sqc about 4.5 MHz.

With today's units the extracted cells leave 23.1 MHz at ss before anything else is added, and the taps alone take that to 20.5 MHz. No budget keeps 25 MHz with these units, so the margin must come from the schematic first.

### Schematic margin

Variants of the unit were run on scratch copies of the project (commit dab720e), with every unit device changed alike (sq, sqc, the outmirror and the rail's unit reference and follower), at Iq_u = 1.75 µA. The bandwidth is the ac bench's lowest over the five corners on the schematic, and the mismatch figures are |mean| + 3 sigma (offset) and mean + 3 sigma of the 40 samples at tt, untrimmed.

| Unit nfet, pfet (W/L in µm) | Lowest bandwidth (MHz) | Offset (% of FS) | Linearity (% of FS) | Feedthrough (% of FS) |
| --- | --- | --- | --- | --- |
| 0.85/2.5, 2.2/2.5 (today) | 28.5 | 131 | 4.02 | 27.4 |
| 0.57/2.5, 1.47/2.5 | 36.6 | 141 | 4.59 | 27.8 |
| 0.765/2.25, 1.98/2.25 | 38.2 | 147 | 4.88 | 30.9 |
| 0.68/2, 1.76/2 | 51.1 | 169 | 5.22 | 34.9 |
| 1.02/2, 2.64/2 | 40.2 | 178 | 4.99 | 35.3 |
| 0.455/2, 1.18/2 | 58.0 | 193 | 4.95 | 35.2 |
| 0.595/1.75, 1.54/1.75 | 68.6 | 202 | 5.60 | 40.0 |
| 0.51/1.5, 1.32/1.5 | 94.9 | 250 | 7.09 | 46.7 |
| 0.765/1.5, 1.98/1.5 | 84.1 | 221 | 7.39 | 46.9 |
| 0.42/1.5, 1.09/1.5 | 96.4 | 268 | 7.42 | 46.6 |
| 0.425/1.25, 1.1/1.25 | 137.2 | 323 | 9.19 | 56.2 |
| 0.42/1, 1.09/1 | 199.7 | 411 | 11.97 | 71.7 |

The node study of the 0.68/2 and 1.76/2 µm units, with their own extracted sq and sqc, keeps 26.6 MHz at tt and 25.7 MHz at ss with 5 fF on every kind of net and the taps (35.8 MHz at ss with nothing added), and the 2.25 µm units leave 29.3 and 28.8 MHz with nothing added and 25.8 and 25.3 MHz with 5 fF on the sum node alone, before the taps. Shortening L at today's W/L does not hold the linearity row, though: the dc bench at five corners and IBIAS 9.5 to 10.5 µA gives 2.83% of FS at L = 2.0 µm (ff, 9.5 µA), 1.98% at 2.25 µm and 2.33% at 1.75 µm, because the law is no longer centred. The pfet width and the VCN resistor XRV have to move with L (a sweep of both at each length):

| Variant | Lowest bandwidth, block case (MHz) | Worst linearity (% of FS) | Trimmed linearity, feedthrough (% of FS) | Phase margin, least (degrees) | psr, worst (dB) |
| --- | --- | --- | --- | --- | --- |
| today, 0.85/2.5, 2.2/2.5 | 17.4 | 1.38 | 0.99, 1.38 | 72.0 | 42.2 |
| 0.68/2, 1.82/2, XRV 400 µm | 24.3 | 1.77 | 1.62, 1.88 | 76.8 | 41.8 |
| 0.665/1.95, 1.775/1.95, XRV 400 µm | 25.1 | 1.84 | 1.66, 1.32 | 77.2 | 41.7 |

The block case is the extracted sq and sqc (their wiring as drawn, devices scaled) with the taps and 10 fF on the sum node, MIRROR and the inputs; trimmed figures are the calibration study's mean + 3 sigma of 40 samples at tt; phase margin is the least of tt, ss and ff. The 0.665/1.95 and 1.775/1.95 µm units, clear of the model bin edge at 2 µm, are the candidate. They meet 25 MHz with about 0.1 MHz in hand, keep nominal linearity and feedthrough within their rows (at most 1.84 and 0.95% of FS) and the supply at 127.2 µA. They cost 1.3 times the untrimmed mismatch (offset sigma 52.8% of FS against 40.4%), so the offset word needs one bit more and the even word is near its reach; their trimmed linearity, 1.66% of FS, is over the plan's 1.6%, carried by three samples; their VCN at fs and 10.5 µA sits 8 mV over that corner's window, which was set for today's unit; and psr loses about 0.5 dB. The units are not changed in this step, and `powcells:unit_margin` in `signoff/pending` holds the item.

### Parasitic budget

`check/budget.tcl` reads a flat extracted netlist, sums each budgeted net's capacitance to every other net and to ground with the gate and junction capacitance of the dummy devices on it (measured with the kit's models in an ac run, every terminal at 0 V), and prints each beside its budget. It also lists the coupling of each noisy net to each quiet net against that pair's share of the psr row. `make budget` runs it on the extracted sq and sqc with `check/sq.budget` and `check/sqc.budget`, and `make test` runs it. A net over its budget fails unless `signoff/pending` holds it as `powcells:budget:CELL:NET`.

The budgets are the extracted figures with a little slack, and the study's 5 fF on each kind of net is shared between that slack and the layout still to come, so that the slack and the share of a net add up to at most 5 fF:

| Net | Extracted (fF) | Budget in the cell (fF) | Share for later layout (fF) |
| --- | --- | --- | --- |
| sum node: CPY of sqc_x and sqc_y, IN of sq_sum | 4.6, 4.6, 9.3 | 5.0, 5.0, 10.0 | 3.5 for the top-level wiring |
| MIRROR: OUT of sq_sum and cancel | 2.4, 2.4 | 3.0, 3.0 | 3.8 for the top-level wiring and the outmirror's input |
| UP, DOWN | 11.6, 10.4 | 13.0, 12.0 | 3.5 and 3.4 for the trim taps' wiring |
| squarer node (sq in sqc) | 15.6 | 17.0 | 3.5 for the even trim's taps |
| turn diode | 6.7 | 7.5 | none |
| S1, S5 | 6.1, 3.7 | 7.0, 4.5 | none |
| input node (IN of sqc) | 14.7 | 16.0 | 3.5 for the trim taps and the top-level wiring |
| OUT of sqc | 2.6 | 3.0 | OUT is the block's output, held by the next stage |

The figures are from `make budget` at commit 345dd14 (the cells of 52e8e45 but for 0.07 fF more on S5, from a bus at a row's end); every net is within its budget. With all of them spent, the study's row with 5 fF on every kind and the taps applies: 18.1 MHz at tt and 17.8 MHz at ss with today's units, and 26.6 and 25.7 MHz with the 0.68/2 and 1.76/2 µm units, whose linearity then misses its row (Schematic margin). sq and sqc hold no noisy net, so no coupling is listed; the check's coupling lines start to count in mult4q, where VDD and the rail's loop node are routed.

The hand check of the extraction is a metal3 wire of 100 by 10 µm (tests/budget.test): 1000 µm² at 12.37 aF/µm² and 220 µm of edge at 40.99 aF/µm, from the sky130A Magic technology file, give 21.388 fF, and the check prints 21.388 fF.

### Mixed-level reading

`study/mixed.toml` runs the dc and ac benches with the extracted sq and sqc (`signoff extract signoff/mult4q.toml sq sqc`) in place of their schematics, with the rest of the block on its schematic. It is a study run, not a judged bench. Runs at commit 52e8e45, IBIAS 10 µA, against `signoff run` on the schematic at commit 2d89e17 (the same netlists):

| Corner | Bandwidth, schematic / mixed (MHz) | Linearity, schematic / mixed (% of FS) | Feedthrough, schematic / mixed (% of FS) |
| --- | --- | --- | --- |
| tt | 28.9 / 23.4 | 0.63 / 0.63 | 0.45 / 0.45 |
| ss | 29.0 / 23.2 | 1.04 / 1.04 | 0.23 / 0.23 |
| ff | 28.7 / 23.5 | 0.35 / 0.35 | 0.75 / 0.75 |
| sf | 28.5 / 23.0 | 1.19 / 1.19 | 0.32 / 0.32 |
| fs | 29.3 / 23.8 | 0.95 / 0.95 | 0.59 / 0.59 |

At 125 °C the same runs give 19.7 (sf) to 20.4 MHz, under the 20 MHz of the bandwidth_temp stretch row. Of the 5.5 MHz lost at 27 °C, about 1 MHz comes from the junction areas (the node study's schematic with row junctions gives 27.7 MHz at tt against 28.7 MHz without) and the rest from the wiring and dummies of the two cells. Linearity and feedthrough agree to every printed digit: the extracted devices have the netlists' sizes, and the dc bench sees no capacitance.

### Area

sq takes 659 µm², sqc 2310 µm² and sqc_ring 3437 µm², against 216 µm² of sq's row cells and 750 µm² of sqc's, sq's included (the cells' bounding boxes): the channels and the 2 µm between thick-oxide n-wells take most of the rest. mult4q holds two ringed sqc (6870 µm²), sq_sum, cancel and the outmirror in a shared ring (about 2800 µm² at the same density), the rail and bias (5327 µm² of device rows before routing, with about 600 µm² of MIM capacitor and 400 to 1000 µm² of resistor) and the trim words (about 4800 µm² of rows). That comes to roughly 25,000 µm² once routed, ten times the area stretch row of 2500 µm².

## Ports

| Port | Direction | Range or level |
| --- | --- | --- |
| VDD | supply | 3.3 V. The rows are met at 3.3 V. At ss, psr fails its row once VDD falls to about 3.1 V (the psr bench on the schematic with `--at vdd=3.1`, commit 33ea117) |
| VSS | ground | 0 V, also the substrate |
| IBIAS | current into the block | 10 µA ±5% from the receiver's reference, into a pin at 1.17 to 1.30 V over the corners. The source must stay a current source up to about 1.4 V, and deliver at most 30 nA of 1 MHz ripple per volt of VDD into the held pin, as the benches' model does (Rail and bias) |
| IX, IY | current into the block is positive | ±10 µA into the input squarer node, between about 0.93 and 1.32 V, from current sources of at least 1 MΩ with at most 100 fF to VSS. Twice that capacitance takes the bandwidth under its row (19.1 MHz at sf with 200 fF, the ac bench with the source on each input and the extracted sq and sqc, a scratch copy of commit 33ea117, not kept) |
| OUT | current out of the block into the load is positive | Ix·Iy/(64·Iq_u), so OUT sources current when Ix and Iy have the same sign; held near 1.65 V by the next stage |
| TRIM words | static digital inputs, not yet ports | offset (11 bits), and odd (10 bits) and even (8 bits) of each input, offset binary, 0 V or VDD; a higher code makes OUT source more current at the point where its word is searched (Calibration) |

VDDL (2.34 to 2.51 V over the corners), VCN and VBO are inner nets since the rail and bias were built. A bench can probe them as `v(xdut.vddl)`, `v(xdut.vcn)` and `v(xdut.vbo)`.

## Faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and it must turn a passing item into a failing one.

| Fault | Patch | Caught by |
| --- | --- | --- |
| finger_spacing | poly fingers of every row 0.20 um apart | drc (poly.2) |
| halved_mirror | W of XUA, copy A's output in sqc_x, halved in a copy of sqc that sqc_x alone uses | linearity on the schematic, 10.2 to 10.9% of FS over the five corners and IBIAS within 5% (commit 0aac541) |
| halved_cascode | W of XC5, the I5-path cascode of the shared sq, halved | linearity on the schematic, 3.21% of FS at fs and 2.30% at ss (3.29% at fs with IBIAS 10.5 µA, commit 0aac541) |
| cut_ring | the right side of the tap ring that pow::block draws around sqc, the Ix squarer's ring, erased on every layer | the ring check (`make ring CELL=sqc_ring`) |

halved_mirror patches copy A rather than an output of the shared sq. Halving XO1 of the Ix squarer's own sq leaves errors within the planned trim ranges (design review R9-4), so that fault would pass once the calibration runs. With the quantized search of the calibration study, halved_mirror still leaves 3.03 to 3.61% of FS of linearity and halved_cascode 2.37 to 3.55% at ss and fs (Calibration). open_cancel waits for the calibration, because the offset row misses untrimmed. Of the two width faults of a random draw that survived the first landing, XC5 halved is caught by the linearity row since the resize and became halved_cascode (design review L6, M5). XMC4 halved still survives and is kept as a patch. With the built VBO generator it moves the offset by +0.25 to +0.28% of FS and nothing else by more than 0.03% (commit a9c207e), which the trim takes out, so no row should catch it (design review, eleventh review).

## Open items

The trim words, the layout and the doubler and dac benches are not built yet; `signoff/pending` lists each with the part that is missing. The sign of OUT is held by the gain_sign row; the TRIM sense waits for a TRIM-slope row with the DAC (design review R2-2).
