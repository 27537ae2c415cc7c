# mult4q

mult4q multiplies two input currents, Ix and Iy, each within ±10 µA, and sources their product into OUT. It is the correlator of the equalizer adaptation loop of a wireline receiver, on a 3.3 V rail shared with digital logic. It uses nfet_g5v0d10v5 and pfet_g5v0d10v5 only, with every NMOS in deep n-well, and takes its bias as a 10 µA current from the receiver's reference.

The block is a square-difference multiplier after the thesis on current-mode signal processing (Chapter 5). A squarer is a back-to-back pair of diode-connected devices, an NMOS to VSS and a PMOS to the rail VDDL, whose common node takes the input current. In strong inversion with equal transconductance factors the pair gives

    S(i) = I1 + I5 = 2·Iq + i²/(8·Iq),    |i| ≤ 4·Iq

with I1 the NMOS current, I5 the PMOS current and I1 − I5 = i.

## Squarer scaling

Every squarer is built from one unit pair, a diode NMOS and a diode PMOS of fixed W and L that carries Iq/2 at zero input. The three squarers of the product must follow exactly the same law S, because any odd part of S (from a Kn/Kp error, as at sf and fs) and any deviation from the square law cancel at OUT only then. A squarer of half the units at half the input has exactly half the currents, so the cells are scaled as follows:

| Cell | Squarer | Input | Output to OUT | Copy to sq_sum |
| --- | --- | --- | --- | --- |
| sqc_x | 2 units, Iq | Ix | sinks r·S(Ix) | sources +Ix/2 into the sq_sum node |
| sqc_y | 2 units, Iq | Iy | sinks r·S(Iy) | sources +Iy/2 into the sq_sum node |
| sq_sum | 1 unit, Iq/2 | (Ix + Iy)/2 | sources 2r·S½((Ix + Iy)/2) = r·S(Ix + Iy) | |
| cancel | 1 unit, Iq/2 | none | sources 2r·S½(0) = 2r·Iq, plus trim | |

The output is then

    Iout = r·[S(Ix + Iy) − S(Ix) − S(Iy)] + 2r·Iq = r·Ix·Iy/(4·Iq)

and with Iy = 0 it equals r·[S(Ix) − S(Ix) − S(0)] + 2r·Iq = 0 for any squarer law. The copies return +Ix/2 and +Iy/2 through one more mirror turn than the thesis copy of its eq. 5.11, so that sq_sum sees its input with the same sign as the sqc cells.

The first plan ran sqc_x and sqc_y at Iq/2 with outputs at r/2. That matches the square terms only: a half-width squarer has the same odd part per unit of input as the full one, so the sqc cells take away only part of the odd term of sq_sum. The study deck `bench/scaling.sh` (commit c44fa31, ideal output ratios, L = 2 µm, Wp/Wn = 2.6, Iq = 7.5 µA, r = 0.5) gave:

| Corner | VDDL (V) | First plan: feedthrough (% of FS) | First plan: linearity | Identical law: feedthrough | Identical law: linearity |
| --- | --- | --- | --- | --- | --- |
| tt | 2.336 | 1.08 | 0.80 | 0.00 | 1.37 |
| ss | 2.414 | 1.18 | 1.00 | 0.00 | 1.68 |
| ff | 2.258 | 0.85 | 0.70 | 0.00 | 1.18 |
| sf | 2.358 | 1.93 | 0.93 | 0.00 | 1.71 |
| fs | 2.314 | 2.28 | 1.13 | 0.00 | 1.79 |

The identical law removes the systematic feedthrough, and it turns the higher even terms of S into terms in Ix³·Iy and Ix²·Iy², which the linearity row sees. Linearity then has little room at sf and fs (see Operating point).

The same study shows the hazard that dominates both schemes: a gain difference g between the NMOS side and the PMOS side of one squarer's output adds r·g·(I1 − I5) = r·g·i, a term linear in the input. With i = 10 µA that is about 3·g of FS, so g = 1% costs about 3% of FS of feedthrough. Every output path must therefore have the same drain voltage and the same number of mirror turns on both sides, or cascodes that hold them, and random mismatch of the output mirrors needs its own correction (design review R2-3).

L = 2 µm lies on the edge between two model bins of the kit. A device written there lands in either bin depending on how its size is passed, so our unit devices stay clear of every bin edge.

## Output chains

Every squarer cell delivers its output the same way, as a sink: an NMOS device with its gate on the squarer node copies I1, and a PMOS device with its gate on the squarer node copies I5 into an NMOS turn diode whose output copies it again. Both sink devices sit under NMOS cascodes whose gates share one bias VCN, so their drains stay at one voltage whatever the cell output is tied to. The copies of sqc_x and sqc_y use the same devices at half ratio: a 1-unit NMOS on the squarer node draws I1/2 from a PMOS diode whose output sources it into the sq_sum node, and a 1-unit PMOS on the squarer node feeds I5/2 into an NMOS diode whose output sinks it from the sq_sum node.

Because every device of a chain is a whole number of unit devices and every chain has the same structure, a chain error that depends on the current density (channel-length modulation of the sinks, the turn diode's own law, the odd part of the pair) belongs to the law S of the cell, and the identical-law argument above still cancels it. What does not cancel is a difference between cells: random mismatch, and a drain voltage that differs from one chain end to another.

The sign changes once, on the summed current. sq_sum and cancel sink into the diode of the PMOS outmirror, whose output sources r·S(Ix + Iy) + 2r·Iq into OUT. sqc_x and sqc_y sink r·S(Ix) and r·S(Iy) from OUT directly. An outmirror gain error ε then costs about ε/2 of FS in feedthrough at Ix = 10 µA, instead of the full r·g·Ix of a chain that differs from the others. The outmirror runs from VDD, because from VDDL its output would have only about 0.6 V across it at OUT = 1.65 V at ff, too little for a cascode. On VDD it needs a cascode whose gate follows VDD: a simple PMOS output would pass about gds·1 V, some 0.2 µA per volt of ripple, against the 17 nA of the psr row.

## Operating point

The review of this scaling (doc/design_review.rst, third review) swept Iq with ideal output ratios: linearity gets worse above about 7.1 µA, because the larger overdrive brings in mobility degradation, and better down to about 6.5 µA, below which the nearly-off device approaches weak inversion. Iq is therefore chosen near 6.8 µA, so that IBIAS ±5% keeps it between 6.5 and 7.1 µA, and the sweep is repeated at the unit length chosen off the bin edge.

The nearly-off device of the 1-unit sq_sum at (Ix + Iy)/2 = ±10 µA carries the same current per unit as the 2-unit sq_sum of the first plan at ±20 µA. Its floor is therefore stated per unit pair: at least 0.25 µA at IBIAS −5% at every corner, with the kit model that includes weak inversion.

## Ports

| Port | Direction | Range or level |
| --- | --- | --- |
| VDD | supply | 3.3 V |
| VSS | ground | 0 V, also the substrate |
| IBIAS | current into the block | 10 µA ±5%, from the receiver's reference |
| IX, IY | current into the block is positive | ±10 µA into the squarer node, between about 0.9 and 1.25 V |
| OUT | current out of the block into the load is positive | r·Ix·Iy/(4·Iq), so OUT sources current when Ix and Iy have the same sign; held near 1.65 V by the next stage |
| TRIM[6:0] | static digital input | offset binary, 0 V or VDD; a higher code makes OUT source more current |

## Open items

The cells, the rail, the trim DAC and the benches are not built yet; `signoff/pending` lists each with the issue that builds it. The positive directions and the TRIM sense above must be held by a signed-gain row and a TRIM-slope row once the dc and dac benches exist (design review R2-2).
