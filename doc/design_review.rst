Design review of mult4q
=======================

The plan of mult4q was reviewed before design work, and again after each change of its architecture. Each review was a separate pass that took no part in the plan. It was given the requirements, the plan, the earlier review rows and a list of the checks to work through, and reported only the cases it could show. The first two worked concrete cases by hand calculation; the later ones added short ngspice runs. The table keeps every case that held, with the fix taken and the test or run that covers it. Where the covering part is not built yet, the case stands in ``signoff/pending`` under that part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At sf or fs (Kn/Kp near 1.13 and 0.89), Ix = 10 uA, Iy = 0: copies that return -Iin make the odd squarer terms add at OUT, 6 to 15% of FS of feedthrough.
     - serious
     - The copy returns +Iin through one more mirror turn, and sq_sum is built like the sqc cells. See also R2-1, which found the same fault left by the half-current sqc cells.
     - feedthrough row at sf and fs; skew case with NMOS 10% wider
   * - 2
     - A self-biased constant-gm reference spreads Iq by 1.57 to 1.63 over the corners; ff draws up to 166 uA and the off device of sq_sum enters weak inversion at ss.
     - serious
     - Iq comes from the IBIAS input (10 uA from the receiver's reference, within 5%). The sizing script checks the Iq window and the off-device current (at least 0.5 uA at abs(Ix + Iy) = 20 uA).
     - sizing script; project rows at IBIAS 9.5 and 10.5 uA
   * - 3
     - At tt with Ix = Iy = 10 uA the PSR allowance of 18 nA is spent by rail, reference and coupling at about 50 nA (31 dB), and TRIM lines at VDD levels add up to 19 nA.
     - serious
     - Rail rejection of at least 60 dB at 1 MHz, Iref ripple at most 0.2%/V, at most 0.5 fF from any node that follows VDD to OUT, TRIM buffered on VDDL.
     - psr row at every corner with each path printed alone
   * - 4
     - ``signoff sim --schematic`` does not read the pending list, so a pending row would keep CI red or go ungated.
     - serious
     - ``signoff run`` judges the schematic with the pending list until mult4q has a layout; then CI gates each bench none of whose rows is pending.
     - own CI rule test with one bench pending and one not
   * - 5
     - One deep n-well tub on VDDL cannot hold the follower's pass device and the IBIAS mirror, whose n-wells sit on VDD.
     - serious
     - A second tub on VDD, at least 6.3 um away, with its own ring; only VDDL-tub cells are tagged sensitive, and the ring check flags a VDD n-well in the VDDL tub.
     - LVS of mult4q; ring check clean and under cut_ring
   * - 6
     - A 6-bit trim searched on the sign of OUT leaves a residual in [0, LSB): 3.8% of FS against 3%.
     - serious
     - 7 bits with a half-LSB offset (residual centred, 0.87 LSB); range over 5 sigma of a 200-run Monte Carlo, LSB at most 1.5% of FS, DNL below 0.5 LSB.
     - offset row over 40 samples; ``make mc RUNS=200`` recorded in doc/
   * - 7
     - CI time measured on 8 cores grows by about 3.3 times on the 2-core CI machine, past 60 minutes.
     - serious
     - Every issue times the whole CI run pinned to 2 cores and records it; the plan is revised at 40 minutes; one extracted dc run stays under 20 s.
     - ``doc/ci_time.md``
   * - 8
     - 50 Ohm of rail impedance up to 30 MHz needs a 2 GHz loop or 100 pF, and no row asks for it.
     - minor
     - DC droop at most 14 Ohm over the input range, 60 degrees of phase margin with the real load, compensation returned to VDD.
     - rail bench at every corner
   * - 9
     - The block's -3 dB point sits near half of each pole, and Cgs alone underestimates the load, so a 35% check of one prediction against the block would fail a sound design.
     - minor
     - Each pole is held to a one-mirror deck within 35%, and the combined prediction with Cgd and junction capacitance to the ac bench.
     - pole decks; ac bench
   * - 10
     - The datasheet could take stale figures from spec/values.csv.
     - minor
     - The datasheet reads report.json of a whole run and names that run.
     - datasheet generator test (not written, ``powcells:datasheet`` in pending)
   * - 11
     - Steps were larger than three hours, and the area stretch row looks out of reach with two tubs.
     - minor
     - One cell, bench or primitive per issue; the sizing script reports an area estimate early.
     - issue plan; area stretch row printed on every run
   * - 12
     - Under mismatch at tt the output mirrors of each squarer leave a random linear feedthrough near 7% of FS at one sigma, and no locked row judges it.
     - minor
     - A row feedthrough_mismatch over 40 samples, now binding in the locked specification (mean + 3 sigma, after the power-up calibration); every output sink held at the same drain voltage. R2-3 asks for more.
     - ``mult4q:spec:feedthrough_mismatch`` in pending

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - With a 4% Kn/Kp error, Ix = 10 uA, Iy = 0: sqc at Iq/2 with ratio r/2 takes away only part of the odd term that sq_sum adds, since a half-width squarer has the same odd part per unit input as the full one. The study deck (``bench/scaling.sp`` at commit c44fa31, ideal output ratios) gave 2.28% of FS at fs and 1.93% at sf; the case holds at fs.
     - serious
     - Every squarer of the product is now the same one-unit cell sq, fed by matched copies (doc/mult4q.md, after the third and fourth reviews). The core study (``bench/core_study.sp`` at commit 233b624, ideal VDDL, VCN and outmirror) gave 0.59 to 0.67% of FS of feedthrough over the five corners.
     - skew case ``tests/skew.test``; feedthrough row at sf and fs, met on the schematic
   * - R2-2
     - At Ix = Iy = +10 uA the block sinks 1.67 uA while the port table suggests that it sources the product, and neither the TRIM coding nor the direction of its effect is stated. Every row is blind to sign.
     - serious
     - Not built yet. The port table in doc/mult4q.md now states that OUT sources current when Ix and Iy have the same sign, and that TRIM is offset binary with a higher code sourcing more current. A signed-gain row and a TRIM-slope row must hold them.
     - project row gain_sign in signoff/mult4q.toml, met on the schematic at every corner; ``powcells:trim_slope`` in pending
   * - R2-3
     - With devices four times the probed size, mismatch at Ix = 10 uA, Iy = 0 gives about 40 nA (2.4% of FS) at one sigma from sq_sum alone, so about 40% of parts exceed 2%, and TRIM corrects only the constant.
     - serious
     - Not built yet. A small trim current at each input (a constant on IY cancels feedthrough linear in Ix, and the reverse), set at power-up, and the mismatch feedthrough row made a binding project row.
     - ``mult4q:spec:feedthrough_mismatch`` in pending

Third review: identical-law squarer scaling
-------------------------------------------

The change that answers R2-1 was reviewed in one pass that had not taken part in it, with hand calculation and short ngspice runs of a transistor-level core with simple unit mirrors and an ideal VDDL. The fixes are in doc/mult4q.md (Output chains, Operating point).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The 1-unit sq_sum at (Ix + Iy)/2 = 10 uA, IBIAS -5%: its nearly-off device carries 0.39 to 0.41 uA with the kit model, below the 0.5 uA floor written for a 2-unit squarer.
     - serious
     - The floor is stated per unit pair (0.25 uA at IBIAS -5%), the same current density as before.
     - sizing script, every corner at IBIAS -5%
   * - R3-2
     - Raising Iq makes linearity worse (ideal ratios, fs: 1.79% at 7.5 uA, 2.12% at 7.875 uA), so IBIAS +5% fails at fs.
     - serious
     - Iq near 6.8 uA, so that IBIAS within 5% keeps it between 6.5 and 7.1 uA, where the sweep stayed at or below 1.6%; the sweep is repeated at the unit length chosen.
     - sizing script and squarer bench; dc bench at IBIAS 9.5 and 10.5 uA
   * - R3-3
     - sqc cells sinking into OUT while sq_sum and cancel source into it give each side a different number of mirror turns and drain voltages; simple mirrors gave 9 to 11% of FS of feedthrough and 3.8 to 4.3% linearity.
     - serious
     - One chain type for every cell, ending in cascoded sinks with one gate bias; the sign changes once, in a cascoded PMOS outmirror on VDD that takes sq_sum and cancel.
     - core dc bench on the transistor netlist
   * - R3-4
     - The half-current sq_sum turns 50 nA of DC error at its node into 1% of FS of feedthrough, and the copies raise the mismatch feedthrough sigma from 6.5 to 9.4% of FS at tt.
     - serious
     - Copies are built from the same unit devices and chains as the outputs; the input trims of R2-3 are sized for the doubled sensitivity.
     - ``mult4q:spec:feedthrough_mismatch`` in pending
   * - R3-5
     - Four equal constants give an untrimmed offset sigma near 9 FS times the mirror sigma; with the 2/2 um unit the 40-sample mean minus 5 sigma is -170% of FS against a 7-bit range of 96%.
     - serious
     - The systematic part is removed by R3-3, and the trim range is set from a Monte Carlo run at the worst corner, with 8 bits if 7 do not cover it.
     - ``make mc RUNS=200`` and the offset row
   * - R3-6
     - The budget lines of the first plan no longer hold: the core alone was 99.9 uA by hand and 99.4 uA simulated at Ix = Iy = -10 uA, IBIAS +5%, leaving about 13 uA under the 130 uA target before the follower.
     - minor
     - The sizing script computes the budget branch by branch for the new scaling; r is the main lever.
     - sizing script
   * - R3-7
     - 1 V on VDDL moves OUT by 4.0 to 4.4 FS at full scale and by 0.7 to 1.0 FS at zero input, so 60 dB of rail rejection gives 6.1 to 6.6 nA against a 5 nA share.
     - minor
     - The rail's share is recomputed from the core once it exists, and the rejection target raised to 63 dB if the shares stay as they are.
     - psr bench with each path alone

Fourth review: output chains and an outmirror on VDD
----------------------------------------------------

The change that answered R3-3 (one chain type ending in cascoded sinks, the sign changed once in a cascoded PMOS outmirror on VDD, Iq near 6.8 uA) was reviewed in one pass with a transistor-level core of its own (unit 2/2 and 5.2/2 um, simple copies, ideal VDDL, VCN and VCP). With ideal copies the chains left 0.02 to 0.04% of FS of feedthrough, which showed the chain law to be common; every device stayed saturated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - tt, Ix = 10 uA, Iy = 0: the copy of Ix reached the sq_sum node as 4.875 uA instead of 5.000 uA, because the first copy devices sit on the copy diodes and the copy outputs on the sq_sum node; feedthrough 3.15 to 3.92% and linearity up to 3.67% of FS over the corners. Cascodes alone made it worse.
     - serious
     - Copies feed a second squarer as well (matched copies A and B, doc/mult4q.md), so their errors cancel at Iy = 0; the core study and the schematic runs give 0.27 to 0.67% of FS.
     - feedthrough row on the schematic at every corner and IBIAS within 5%
   * - R4-2
     - 1 V at 1 MHz on VDD moves OUT by 104 to 109 nA through the cascoded outmirror on VDD, and by 314 to 331 nA at ss through the substrate current of its output cascodes, against about 17 nA.
     - serious
     - The outmirror runs from VDDL, with a cascode on its diode side that puts the input drain at the OUT level.
     - psr bench with each path alone
   * - R4-3
     - tt with mismatch, 40 samples: the even part of the feedthrough at Iy = 0 has a sigma of 2.1 to 2.3% of FS with the plan's copies (1.4% with ideal ones), and a power-up search with both inputs muted cannot see it; input offset trims take only the odd part.
     - serious
     - Not built yet; see R5-1.
     - ``mult4q:spec:feedthrough_mismatch`` in pending
   * - R4-4
     - ff, IBIAS +5%, Ix = Iy = -10 uA: about 137 uA before the follower and the bias, by hand.
     - minor
     - Budget recomputed for the matched-copy core (sizing script).
     - sizing script
   * - R4-5
     - The lowest -3 dB point is 21 to 22 MHz with a 2.5 um unit, set by the copy chain.
     - minor
     - Units of 1.8 um; the schematic gives at least 45.9 MHz, and the combined pole prediction is held to the ac bench.
     - bandwidth row; ``make size``
   * - R4-6
     - 1 V on VDDL moves OUT by up to 4.8 FS, so 60 dB of rail rejection gives 8.8 nA against the 5 nA share.
     - minor
     - The rail needs about 65 dB at 1 MHz.
     - psr bench

Fifth review: matched copies and the outmirror on VDDL
------------------------------------------------------

The change that answers R3-1 to R3-4 and R4-1 to R4-3 (an input squarer with two matched copies, one sq cell for every squarer of the product, the outmirror on VDDL) was reviewed in one pass, alongside the first schematic runs of the core, with short ngspice runs of the project's netlists and an ideal VDDL, VCN and VBO. It found no systematic fault: feedthrough was 0.25 to 0.50% of FS at every corner and IBIAS within 5%, bandwidth at least 42.8 MHz, and every copy device kept at least 0.51 V of margin.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - tt with mismatch, 40 samples, Ix = 10 uA, Iy = 0: every sample exceeds 2% of FS of feedthrough (5.2 to 42.6%). Copy A against copy B adds about 2.6% of FS of even sigma; the squarers and chains give the rest, mostly as an odd part. Ideal per-sample trims (a gain trim of copy B of about 10% and offset currents of up to 4 uA into the inputs) bring it to 1.5% at mean plus 3 sigma, but one input offset trim drove sq_sum near the end of its range.
     - serious
     - Not built yet. A copy-B gain trim per input (about 20% of range), an odd-part trim that does not shift the sum node, and a search with a known input current derived from IBIAS; or larger units. The mismatch feedthrough row becomes a binding project row.
     - ``mult4q:spec:feedthrough_mismatch`` in pending
   * - R5-2
     - sf, IBIAS -5%: with the outmirror input at 0.92 to 1.12 V, the sq_sum and cancel cascodes leave saturation for VCN above about 1.85 V, while linearity at fs rises as VCN falls (2.05% of FS at 1.80 V, IBIAS -5%, in that review's deck). The window is about 20 mV wide.
     - serious
     - Not built yet. VCN follows the outmirror input through a replica of the sink stack instead of a fixed value, and the window is checked at IBIAS within 5%.
     - dc bench at IBIAS 9.5 and 10.5 uA once IBIAS is a port
   * - R5-3
     - 1 V at 1 MHz on the ideal VBO moves OUT by 0.89 to 1.21 uA, and on VCN by 185 to 286 nA, against FS/100 of about 16 nA. Neither bias has a share in the psr budget or a generator.
     - serious
     - Both biases are generated from VDDL and VSS inside the VDDL tub, take a share of the psr budget (VBO at least 48 dB and VCN at least 35 dB below VDD at 1 MHz), and the psr bench prints each path alone.
     - psr bench
   * - R5-4
     - Over 40 samples the untrimmed offset has a mean of -4.6% and a sigma of 23.9% of FS, so mean plus 5 sigma is 124% of FS, beyond the 96% that 7 bits with an LSB of 1.5% of FS reach.
     - serious
     - 8 bits, sized from the 200-run Monte Carlo at the worst corner (as R3-5).
     - offset row and ``make mc RUNS=200``
   * - R5-5
     - ff, IBIAS +5%, Ix = Iy = -10 uA: core and outmirror 113 uA simulated; with IBIAS, the bias branches and an 8-bit DAC about 133 uA before the follower, over the 130 uA target.
     - minor
     - The budget is set again once the trim scheme of R5-1 is chosen; the sizing script keeps it branch by branch.
     - sizing script
   * - R5-6
     - The output formula in doc/mult4q.md read Ix Iy / (16 Iq_u), twice the 1.79 uA that the same page quotes and the simulation gives.
     - minor
     - Corrected to Ix Iy / (32 Iq_u), in the text and the port table.
     - hand check against the core study
   * - R5-7
     - The least off-device current of sq_sum is 0.18 uA (sf, IBIAS -5%), and the page gave no floor for the new unit; the Iref ripple share is 3.6 to 4.1 nA at 0.2%/V against 4 nA.
     - minor
     - The floor is stated per unit in sizing/design.tcl (0.13 uA, scaled from 0.25 uA per 2 um of NMOS width) and checked by ``make size`` (least 0.159 uA, sf). IBIAS feeds the replica directly in the rail plan, so no ripple of our own reaches Iref.
     - sizing script; psr bench

Sixth review: rail and bias plan
--------------------------------

The plan in doc/mult4q.md (Rail and bias) was reviewed in one pass before design work. The pass built the rail at transistor level in ngspice with the real core netlist (sizes of its own choosing: pass device 6/1 um, M1 and pull-down one unit each, both cascoded, no capacitor on VDDL) and ran it at every corner and IBIAS within 5%. VDDL settled within 0.9 to 4.3 mV of REF, the DC droop was 1.6 to 2.0 Ohm against 14 Ohm, and VDDL rose within 1% of its final value 9.5 us into a 10 us VDD ramp at every corner. The plan is not accepted as it stands; the next design work starts from the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - Rail path alone, worst at Ix = -10, Iy = +10 uA: psr 38.6 to 39.7 dB with ideal VCN and VBO, 36.4 to 38.6 dB with the planned generators; VDDL rejection 49.7 to 52.6 dB at 1 MHz against 60 to 65 dB. The pass device's gds at ss allows only about 52 dB. At Iq_u = 2.0 uA FS is 1.37 uA, so the allowance is 13.7 nA/V.
     - serious
     - Open. The series-pass follower is dropped; a shunt form (cascoded PMOS source from VDD, NMOS shunt from VDDL driven by Y) reached 59.8 to 68.7 dB and 57 to 76 degrees in a sketch, but needs a source sized for the largest load and draws about 157 uA in all. The core must lose about 15 uA first, or the rail changes architecture.
     - ``mult4q:spec:psr`` and ``powcells:rail_bias`` in pending
   * - R6-2
     - The cascoded node Y is the dominant pole and VDDL the second: 48 to 49 degrees without any capacitor, 24, 7 and 3 degrees with 0.5, 5 and 20 pF on VDDL. A capacitor from Y to VDD buys margin only by giving up rejection.
     - serious
     - Open, with R6-1; the shunt form puts the dominant pole where the margin and the rejection agree.
     - rail bench
   * - R6-3
     - No pass size fits both ends: 6/1 um has 0.06 V of margin at ss, IBIAS +5%, full load; 12/2 and 24/4 are in triode there; 12/1 puts M1's cascode 0.17 V into triode at ff, IBIAS -5%, light load.
     - serious
     - Open, with R6-1.
     - rail bench
   * - R6-4
     - The planned VCN stack gives 2.07 to 2.28 V with its PMOS source in triode; linearity rises to 1.43% of FS and the offset moves by up to -2.4% of FS.
     - serious
     - One NMOS diode of 0.42/8 um gave 1.63 to 1.87 V and linearity of at most 1.14% at the points run; with R5-2 the window is stated per corner.
     - dc bench with the bias built
   * - R6-5
     - REF is a high-impedance node (about 23 kOhm) on the IBIAS pin: a plain PMOS mirror on VDD as the receiver's source gives 72 to 83 nA/V at OUT (psr 24 to 26 dB), and REF near 2.2 to 2.4 V leaves that source about 1 V.
     - serious
     - Open. Either the port table states the admittance the source must have (at most about 20 nS, 3 fF at 1 MHz) and psr.sp models it, or IBIAS is sunk into a cascoded mirror of our own on VDDL, with a start-up path.
     - psr bench
   * - R6-6
     - Supply at IBIAS +5%, worst corner and input: 139.9 uA simulated with the planned rail and bias, about 145 uA with the trim DAC and two cascode biases; core and IBIAS alone 132.8 uA.
     - minor
     - Open; any rejection fix that adds current needs a cut in the core.
     - sizing script and dc bench
   * - R6-7
     - VBO from a resistor set for 0.25 V: at Iq_u = 2.0 uA the corners want 0.12 to 0.32 V, the outmirror input drain lands 0.13 V high (ss) or 0.08 V low (ff), and the offset moves by +10.6% and -6.3% of FS.
     - minor
     - Centre the resistor for 0.22 V and add about 11% of FS to the trim range.
     - dc bench and trim range
   * - R6-8
     - The two cascode biases of the follower were not named; with M1's cascode gate on N, VDDL sits about 0.1 V above REF.
     - minor
     - M1's cascode 0.4 to 0.5 V below N from a tracked branch; VCN for the NMOS cascode.
     - rail bench
   * - R6-9
     - Y carries 1.07 to 1.23 V per volt of VDD at 1 MHz through the loop, so 0.5 fF from Y to OUT gives 3.9 nA/V, more than the coupling share.
     - minor
     - Y counts as a VDD-following node, stays on the VDD-tub side and is shielded.
     - ring check and psr after extraction

Seventh review: second rail and bias plan
-----------------------------------------

The second plan (doc/mult4q.md, Rail and bias) was reviewed in one pass before design work, with transistor-level runs of the core with one-unit chains and of the shunt follower with the real core as load, at every corner and IBIAS within 5%. The one-unit core met every binding row with an ideal rail (linearity at most 1.54% of FS, feedthrough at most 0.49%, bandwidth at least 49 MHz, supply 84 uA), halving the chains saved 30.7 uA as planned, VDDL stayed within 2.3 to 4.4 mV of the replica with at most 0.01 Ohm of droop, and VDDL rose to 99% of its final value 9.7 us into a 10 us VDD ramp at every corner. The one-unit chains and a halved outmirror (four units per side) are taken into the design; the rail waits for the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7-1
     - tt, (-10, +10) uA: the cascoded PMOS mirror on VDD that feeds the replica puts 160 nA/V into REF at 1 MHz, and VDDL follows REF, so psr is 29.2 to 30.7 dB over the nine points against 40 dB (47 dB with an ideal feed). Drain junctions double the REF ripple, and schematic devices carry no junction area unless it is given.
     - serious
     - Open. REF gets its own share of at least 65 dB at 1 MHz: the replica is fed from VDDL or REF is filtered toward VDDL or VSS, and the psr bench runs with junction areas given (or after extraction).
     - psr bench
   * - R7-2
     - The capacitor on Y sets the margin, and no value meets both rules: none gives -13 to +1 degrees, 50 fF gives 53 degrees and 66 dB, 100 fF gives 68 degrees and 61 dB with 3.8 nA/V on the rail path against a share of about 2.4 nA/V.
     - serious
     - Open. Raise the second pole at VDDL (more shunt gm or standing current) or add a zero (a resistor in series with the capacitor), and hold margin and rejection at (+10, +10) and (-10, +10) together.
     - rail bench
   * - R7-3
     - The 0.42/8 um VCN diode gives 1.586 to 1.826 V, up to 164 mV below the 1.75 to 1.85 V window at ff, sf and tt; linearity still holds at 1.54% of FS.
     - serious
     - Open. The window is restated for one-unit chains from a VCN sweep at fs and sf, or VCN tracks the outmirror input (R5-2).
     - dc bench with the bias built
   * - R7-4
     - Both bias generators amplify VDDL ripple because their PMOS feeds have their gates on N: VBO 5 to 6 dB and VCN 9 to 11 dB above VDDL, below the 48 and 35 dB of R5-3 while VDDL rejection stays under about 54 dB.
     - serious
     - Open. Feed them from a device whose gate follows VDDL, or filter them to VDDL.
     - psr bench, each path alone
   * - R7-5
     - The VBO resistor gives 0.253 V at ss (0.17 to 0.19 V needed) and 0.187 V at ff (0.31 to 0.33 V needed).
     - minor
     - The outmirror is four units per side; the trim range is sized for the ff error with low resistance.
     - trim range
   * - R7-6
     - Supply at IBIAS +5%: 125.3 uA simulated with the IBIAS route and the shunt source; about 131 to 133 uA with the DAC, TRIM buffers and cascode biases, of which about 28 uA goes on the IBIAS route.
     - minor
     - Run the PMOS diode of the VDD mirror at a fraction of IBIAS.
     - sizing script
   * - R7-7
     - 10 uA at Iq_u = 1.75 uA is 5.71 unit pairs, so the IBIAS route needs a 7:10 mirror; M1 keeps only 0.11 to 0.13 V above Vdsat with its cascode 0.45 V below N.
     - minor
     - The ratio goes into the plan and M1's cascode offset is set per corner.
     - rail bench

Eighth review: third rail and bias plan
---------------------------------------

The third plan (doc/mult4q.md, third plan) was reviewed in one pass before design work, with a transistor-level rail and bias of its own sizes around the project's core netlists, junction areas given, at every corner and IBIAS within 5% (a 40-to-7 unit IBIAS mirror, a shunt source of 110 fingers of 10/1 um, four NMOS unit diodes on N, a 40 fF and 100 kOhm network on Y, a start-up branch, VCN from a 16/2 um NMOS over a unit, VBO from an xhigh_po resistor). No binding row failed at the points run: psr was 43.8 to 45.0 dB (worst at (-10, -10), IBIAS 9.5 uA, FS from the seventh review's core table), linearity at most 1.26% of FS, feedthrough at most 0.81%, and VDDL settled about 11 us into a 10 us VDD ramp at every corner, with or without the start-up branch. N through its VDDL-fed mirror, VCN and VBO each stayed 81 dB or more below VDD at 1 MHz. The plan is taken as the starting point of the rail design with the changes below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8-1
     - tt, IBIAS 10 uA: no network on Y gives 60 degrees and 65 dB together (40 fF with 100 kOhm gives 68 and 61 degrees with 60.8 to 61.8 dB; 20 fF with 200 kOhm gives 43 degrees with 65.8 dB); the worst rejection is at (-10, -10), where the shunt carries least, 53.9 to 58.0 dB.
     - serious
     - The 60 to 65 dB rejection rule is replaced by the psr row itself, met with a stated margin, and the rail bench adds (-10, -10) to the points where margin and rejection are held.
     - rail and psr benches
   * - R8-2
     - About 0.3 pF of VDDL tub junction capacitance (p-well to deep n-well and deep n-well to substrate, by hand for a 1500 um2 tub) lowers the margin by 6 to 7 degrees, to 52.9 to 54.7 degrees.
     - serious
     - The rail bench carries the tub capacitance from the area estimate, and the margin is held with it before and after extraction.
     - rail bench, extraction
   * - R8-3
     - psr by path, worst ss at (-10, -10): 5.49 nA/V in all, 43.8 dB; the rail path dominates (53.9 to 62 dB down).
     - none (passes)
     - The psr bench prints each path alone.
     - psr bench
   * - R8-4
     - No two-device stack keeps VCN within 1.70 to 1.85 V at every corner: the unit's gate voltage alone spreads from 0.957 V (sf) to 1.119 V (fs), and the best stack gave 1.708 to 1.976 V; the cascoded VCN feed from VDDL was in triode at four corners.
     - serious
     - The window is stated per corner from a VCN sweep at each corner (the stack moves the way each edge needs: high at fs, low at sf), checked under mismatch at ss and fs, and the VCN feed loses its cascode.
     - dc bench at every corner with the bias built
   * - R8-5
     - VDDL sits 3.5 to 7.2 mV above the rail the squarers need, always positive; the grid still passed.
     - minor
     - M1's cascode is biased so that M1's source-drain voltage is near that of the diode-connected squarer PMOS; the rail bench prints the error.
     - rail bench
   * - R8-6
     - Supply at IBIAS 10.5 uA: 130.5 to 131.7 uA with the VDD diode of the shunt source at IBIAS, 128.6 to 128.9 uA at 0.2 of IBIAS, both before the trim DAC and TRIM buffers.
     - minor
     - The VDD diode runs at a fraction of IBIAS, and the DAC is budgeted explicitly.
     - dc bench and sizing script

Review of the first landing
---------------------------

The first landing (the library with pair and mirror, the squarer cells, the sizing script and the core with its dc and ac benches) was read again together with a lock that had gained two rows. The pass also halved the width of six device lines of the netlists drawn at random and ran the dc and ac benches on the schematic at tt and fs; four failed a row. The runs below that name commit 7addd52 used ``signoff sim dc ac --schematic`` at the five corners on copies of that commit with one patch applied.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The locked specification gained linearity_mismatch and feedthrough_mismatch (40 samples at tt, mean + 3 sigma, at most 2% of FS after the power-up calibration), and the project's copy was stale, so the lock check failed CI. Untrimmed, the schematic gives 5.45% and 50.2% of FS (commit 7addd52).
     - serious
     - Lock copied with ``make lock``. Both rows and their schematic items stand in pending with those figures, and the own key ``powcells:feedthrough_mismatch`` is retired.
     - lock check and both rows in every signoff run
   * - L2
     - Halving XO1 of the Ix squarer's own sq gives an error that the planned trims take out (R9-4), so that halved_mirror fault would pass once the calibration runs in the dc bench.
     - serious
     - The patch halves XUA, copy A's output in sqc_x, in a copy of sqc that sqc_x alone uses. Untrimmed, linearity reads 9.5 to 10.0% of FS over the five corners (commit 7addd52).
     - ``[[fault]]`` halved_mirror, caught by spec:linearity on the schematic in every signoff run; the run with quantized trims belongs to the calibration plan
   * - L3
     - Pending rows were stale: ``powcells:squarer_scaling`` named a part that is built and judged, reasons named issue numbers that no longer hold, the temperature row said the stretch rows were not measured, and the open_cancel row waited for a cancellation branch that exists.
     - minor
     - Every row read again against what is built. Parts replace issue numbers, and open_cancel now waits for the calibration, because the offset row misses untrimmed and the fault can turn nothing from pass to fail.
     - ``signoff/pending``
   * - L4
     - The README's set-up ran ``make lock``, which needs the shared folder beside the checkout and is no step of a fresh clone.
     - minor
     - The set-up is ``make`` and ``make test``; the lock copy is described apart.
     - README
   * - L5
     - ``make lvs CELL=cpy`` printed only the path of the extracted netlist.
     - minor
     - The target prints the cell, the match and the device count on one line, and a mismatch prints signoff's message and fails the target. A run with one width of ``netlist/cpy.spice`` changed failed with that message.
     - Makefile
   * - L6
     - XC5 in sq halved (the I5-path cascode): the sink's drain drops by the rise of the cascode's gate-source voltage, as with a lower VCN, linearity rises to 1.72% of FS at fs and 2.07% at fs with IBIAS 9.5 uA, and feedthrough moves from 0.42 to 0.51% at sf (commit 7addd52). Only linearity_ibias catches it, by 0.07% of FS.
     - minor
     - None in the design. The case is kept as ``tests/faults/survivor_xc5.patch``. A saturation margin of every chain sink and cascode at the grid's extremes, in the sizing script, would catch it with room.
     - ``powcells:survivor_xc5`` in pending
   * - L7
     - XMC4 halved (one of four outmirror cascode units): the bench's VBO search moves VBO down by 13 to 14 mV and every row holds. With VBO held at the clean run's value, as a fixed generator holds it, the offset moves by +0.6 to +0.7% of FS at every corner and linearity and feedthrough improve slightly (the dc deck that signoff wrote at commit 7addd52, its VBO search replaced by that value).
     - none
     - None: the power-up trim takes the offset, and the cascode's width is no precision parameter. The case is kept as ``tests/faults/survivor_xmc4.patch`` and runs again with the real VBO generator.
     - ``powcells:survivor_xmc4`` in pending

Ninth review: mismatch rows and the calibration plan
----------------------------------------------------

The plan for the two mismatch rows and the power-up calibration was reviewed in one pass that took no part in it. It was given the requirements, the locked limits with the new rows, the plan, the design note of mult4q, the core netlists and the dc bench, and it ran the dc bench on the schematic with signoff's 40 samples and ideal trims applied to each sample's grid.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9-1
     - After the offset search the receiver sees O + E at +10 uA and -O + E at -10 uA. An odd trim searched on the sign of OUT at +10 uA nulls O + E, and the even search at -10 uA then swings between -2E and 0 and never settles: feedthrough 20% and linearity 6.4% of FS at mean + 3 sigma on the CI samples.
     - serious
     - The even part is searched on the sum of the two points (the receiver alternates its input DAC between them in equal halves of one integration), then the odd part at one point. The review's run gave 1.15% of FS of feedthrough on the same samples.
     - the calibration study (K1); the trimmed dc bench is not built (``mult4q:spec:feedthrough_mismatch`` and ``powcells:trims`` in pending)
   * - R9-2
     - Ratio trims move OUT at zero input by 1.4 (odd) and 7.8 (even) times their correction, so searching the offset first leaves 58% of the odd and 89% of the even part, and the offset reads 31% of FS at mean + 3 sigma.
     - serious
     - Every odd and even trim is net zero at zero input, and the offset search runs again last, moving at most one step.
     - the calibration study with taps from the kit (K2, R10-1, R10-2); the drawn taps are not built (``powcells:trims`` in pending)
   * - R9-3
     - Ideal trims on the CI samples leave linearity at 2.22% (fitted to the grid) to 2.49% (nulled at points) of FS at mean + 3 sigma. The 1.3 to 1.9% of the plan came from another seed.
     - serious
     - The core is resized first, so that the CI samples reach 1.6% after quantized trims (1.4% with ideal trims in the study).
     - the contribution study and the resized core (M1); ``mult4q:spec:linearity_mismatch`` stays in pending until the calibration
   * - R9-4
     - Halving XO1 of the Ix squarer's own sq gives offset 77 to 105%, odd 60 to 70% and even 11 to 12% of FS, all within the planned trim ranges; ideal trims bring linearity back to 0.46 to 0.85%.
     - serious
     - halved_mirror patches copy A's output of sqc_x (an even part near 17.5% of FS against a planned even range near 12%). The quantized trims must still fail it, or it is listed as a miss; no trim range is narrowed to catch it.
     - ``[[fault]]`` halved_mirror (L2); with quantized trims in the calibration study (K3)
   * - R9-5
     - With the narrower unit everywhere, the VBO search finds no crossing at ss and sf at -40 C (0.033 and 0.057 V with today's unit), and a failed search voids the run.
     - serious
     - The outmirror cascode is sized apart from the unit, and VBO stays at or above 0.1 V at every corner from -40 to 125 C, a bound of the sizing script.
     - the VBO check of the sizing script (M2)
   * - R9-6
     - A 2 by 2 array of sqA cannot put the A halves on one diagonal, because every sqA instance holds both devices.
     - minor
     - The common centroid comes from flipped instances; the work item states the goal, not the arrangement. ABBA is symmetric in itself, so sqA_2x2 flips no copy; ABAB and the mirrors are flipped in a checkerboard.
     - the centroid tests of ``tests/array.test``, and sqA_2x2 and prB_2x2 in signoff's DRC and LVS
   * - R9-7
     - The rail work feeds IBIAS with an output admittance that no port table states.
     - minor
     - The port table states the admittance and ripple assumed for the receiver's IBIAS source, and the psr bench feeds IBIAS that way.
     - psr bench, not built (``mult4q:spec:psr`` in pending)
   * - R9-8
     - Start-up settling of OUT to 1% of its final value is a 20 pA band at zero input.
     - minor
     - OUT is held within 1% of FS.
     - startup bench, not built (``powcells:benches`` in pending)

Cases of the array and ring landing
-----------------------------------

These cases came up while pow::array, pow::ring and the ring check were drawn and run. Each DRC or LVS case below was run with ``signoff run --only drc,lvs`` on the library cells or on a scratch configuration of ring variants.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A p-tap ring 0.45, 0.6 or 0.8 um from an NMOS cell fails KLayout's hvi.2a (0.7 um) at both ends of the cell's tap row, where the HVI that Magic writes around the ring and around the cell come close. The cause was not traced further.
     - serious
     - ``ring_gap`` of 1.10 um, which passed both decks. An n-tap ring keeps the same gap from its n-well.
     - signoff DRC of sqA_ring, mnC_ring and sqA_2x2_ring
   * - G2
     - An n-tap ring around a PMOS cell in its own n-well band puts two HV n-wells 1.43 um apart, under the 2.0 um of nwell.8.
     - serious
     - The ring's n-well is filled in up to the cell's, so the ring ties the body and B is brought out as RING.
     - prB_ring in signoff's DRC and LVS
   * - G3
     - The shield plate began at the x of the lowest output label instead of its y, so the output buses of every ringed cell lay outside it.
     - serious
     - Fixed before landing. The ring check found it on all three ringed cells.
     - ``ring-clean-*`` in ``tests/ring_check.test`` and the ring check in ``make test``
   * - G4
     - A shielded output must leave the ring to reach the rest of mult4q. The tap ring closes on li and metal1, and the plate covers the net on metal2 (metal3 over an array), so the net can only rise through a hole in the plate, where the ring check will find it bare.
     - serious
     - None yet. pow::block must choose the exit (a via stack through the plate with a patch of the layer above tied to the ring, say) and the ring check must accept exactly that exit.
     - ``powcells:block`` in pending
   * - G5
     - The ring check follows a tag only in the cell that holds it, with the ring drawn in that cell. A tag that mult4q sets on an instance of a ringed cell finds no ring around that instance.
     - serious
     - None yet. pow::block either draws the rings itself around the tagged instances or tags through the hierarchy, and the ring check follows it.
     - ``powcells:block`` in pending
   * - G6
     - pow::array hides Tcl's own array command inside namespace pow, so every ``array set`` of the package called pow::array.
     - minor
     - The package calls Tcl's array as ``::array``.
     - every own test, which loads the whole package


Cases of the mismatch study and resize
--------------------------------------

These cases came up while the core was resized against mismatch. The runs named below used ``signoff sim`` on the schematic (40 samples at tt are the samples that CI judges) and ``tclsh study/split.tcl`` on their run folders.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - R9-3: ideal trims left linearity at 2.24% (grid fit) and 2.51% (nulled at the calibration's points) of FS at mean + 3 sigma on the CI samples, with feedthrough 1.66% after the grid fit (commit ac0fde9, which has the netlists of 7addd52).
     - serious
     - Unit 0.85/2.5 and 2.2/2.5 um in place of 1.05/1.8 and 2.68/1.8 um, Wp/Wn and VCN set again. The same samples now give 0.95% and 1.29% of linearity and 1.27% of feedthrough after the grid fit (commit a7bdf00), with bandwidth of at least 32.4 MHz at every corner and IBIAS within 5%.
     - doc/mult4q.md (Mismatch) with its runs; ``mult4q:spec:linearity_mismatch`` and ``feedthrough_mismatch`` stay in pending until the calibration
   * - M2
     - R9-5: a higher unit overdrive leaves the VBO search without a crossing at ss and sf when cold. With the new unit at the outmirror cascode, VBO was 0.048 V at ss and 0.028 V at sf at 27 C, and the search failed at -40 C at both.
     - serious
     - The outmirror cascode is four devices of 14/1.5 um, sized apart from the unit. VBO is at least 0.116 V (sf, -40 C) over the five corners from -40 to 125 C, and the sizing script fails below 0.1 V or where the search finds no crossing. ``signoff sim`` of the dc bench gives the same 0.116 V at sf and -40 C (commit a7bdf00).
     - ``make size`` (VBO check per corner) and its tests in ``tests/sizing.test``
   * - M3
     - Ideal trims fitted to the whole grid take the part of a cross term Ix^2 Iy^2 that is even in one input into that input's x^2 trim, so the grid fit reports feedthrough that is not there: the resized core without mismatch reads 1.01% of FS after the grid fit against 0.42% untrimmed.
     - minor
     - The study prints the linearity left by trims nulled at the calibration's points beside the grid fit, and doc/mult4q.md gives both. The calibration nulls at points.
     - ``split-trims-cross`` and ``split-nulled-cross`` in ``tests/study.test``
   * - M4
     - The unit's squarer law bends more at the higher overdrive: the squarer bench deviates from 2 Iq + i^2/(8 Iq) by 4.2% of 2 Iq at tt over the range in use (2.6% with the old unit), past the sizing bound of 4%. Linearity of the block stays within its rows.
     - minor
     - The bounds are set again by their rule, about 1.5 times the tt run of the unit in use (6.5% and 13%, from 4% and 12%); the largest deviation is 4.9% and 11.5%, at fs. This raises a bound of the sizing script, so it is named here. A unit of 1.0/2.5 and 2.59/2.5 um would have stayed under 4% at tt (3.4%) but not at fs (4.0%), with 30.9 MHz at tt.
     - ``make size``
   * - M5
     - L6 again: XC5 halved now gives linearity of 3.21% of FS at fs and 2.30% at ss (3.29% at fs with IBIAS 10.5 uA, commit 0aac541), where the old core reached 1.72%.
     - none
     - The patch is the fault halved_cascode, caught by spec:linearity. Whether the calibration takes it out is for the calibration plan to run.
     - ``[[fault]]`` halved_cascode in every signoff run
   * - M6
     - L7 again: XMC4 halved moves the searched VBO by 8 mV. With VBO held at the clean value the offset moves by +0.25 to +0.27% of FS at every corner and linearity and feedthrough by 0.02% or less (commit 0aac541).
     - none
     - None: the trim takes the offset. The case runs again with the real VBO generator.
     - ``powcells:survivor_xmc4`` in pending
   * - M7
     - After the resize most of what ideal trims leave is the law without mismatch: linearity after point nulls has a mean of 1.09% and a sigma of 0.07% of FS on the CI samples. More unit area buys little, and a 3.0 um unit of the same widths falls to 23.4 to 24.5 MHz. The stretch row linearity_temp now also misses at -40 C (2.74% of FS at sf).
     - minor
     - None in the sizes. The margin of the calibration against 1.6% rests on the nominal law; the temperature misses stay in ``powcells:temperature``.
     - doc/mult4q.md (Mismatch), pending
   * - M8
     - The off-device floor of the sizing script was a number, 0.13 uA, taken from its rule of 0.25 uA per 2 um of NMOS width for the 1.05 um unit. The new unit's nearly-off device carries 0.119 to 0.127 uA at IBIAS -5%.
     - minor
     - The floor is written as its rule, 0.106 uA for 0.85 um. Per unit of W/L the new device carries more current than the old one did (0.35 against 0.27 uA at sf), so it sits further from weak inversion.
     - ``make size``

Cases of the calibration study
------------------------------

These cases came up while the calibration plan was proved with quantized trims (``signoff sim study/calibration.toml cal --schematic``, 40 samples per corner unless named). The first three rows are cases of the ninth review that the study now covers; the figures are those of the plan as it stands after the tenth review (commit 82e12c7).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - R9-1: a search on one point nulls odd plus even and never settles.
     - serious
     - The even part of each input is searched on the sum of its +10 and -10 uA points, then the odd part at +10 uA. Every search ended inside its word on 200 samples at tt and 40 at each other corner, with trimmed feedthrough of 1.19 to 1.30% of FS at mean + 3 sigma (commit 82e12c7).
     - the calibration study; ``cal-even-small``, ``cal-even-large`` and ``cal-y-alone`` in ``tests/calibrate.test``
   * - K2
     - R9-2: trims that move the standing current spoil the offset found before them.
     - serious
     - The odd and even trims are copies of Iin/4, zero at zero input to the match of their taps, which the study draws from the kit's mismatch. What the taps leave at zero input is taken by passes of the even, odd and offset searches that repeat until the offset search moves by one step or less (R10-1); every sample settled within five passes.
     - the calibration study (row offset_settled); ``cal-offset-move`` and ``cal-odd-tap``
   * - K3
     - R9-4: halved_mirror must stay caught with quantized trims.
     - serious
     - The even word of Ix ends at its low end at every corner, and linearity stays at 3.03 to 3.61% of FS at IBIAS within 5%. The ranges come from the 200-sample rule, not from the fault.
     - the study on a patched copy at every corner (doc/mult4q.md, Faults under calibration)
   * - K4
     - The positive half of the even trim first went into the sum node. That grew copy B, and with it FS, by up to 11%, so the positive range read 10% of FS where the negative one read 12%.
     - minor
     - Both halves act on copy A of their input (taken from it, or added to it), which leaves FS alone.
     - the range table of doc/mult4q.md (Calibration)
   * - K5
     - An even part nulled at Iy = 0 removes the small negative even part that the law leaves and that eased the sweeps at Iy = +-10 uA. Trimmed linearity without mismatch rose from 1.44 to 1.68% of FS at sf, and to 2.03% at mean + 3 sigma (commit cfc35f1, ideal trims).
     - serious
     - The offset word stands about 0.8% of FS above its code during the even and odd searches (two steps of the 10-bit word, four of the 11-bit one), so each input keeps about -0.8% of FS of even part. A raise during the even searches alone let the odd search take the kept even part for an odd one (feedthrough 2.06% at tt), so the odd searches see it too.
     - ``cal-even-bias`` and ``cal-even-bias-top``; the study at five corners
   * - K6
     - At fs a few samples keep a term in Ix Iy (Ix + Iy) that no trim reaches, and at sf the law itself leaves 1.30 to 1.31% of FS. Trimmed linearity misses the plan's 1.6% at both: 1.62% at sf and 1.79% at fs (1.70% on another 40 samples), and fs sample 26 ends at 2.35%.
     - serious
     - None in this plan. The copy diodes and copy B outputs, which set the standing error at the sum node, lead the linearity share of the contribution study; their area is the lever.
     - ``powcells:calibration_skew`` in pending
   * - K7
     - A search ends within one step below zero, never about it, and the even and odd searches inherit the offset's residue.
     - minor
     - None; the quarter rule on each step bounds it, and the trimmed figures include it.
     - the study's trimmed figures

Tenth review: the calibration plan
----------------------------------

The calibration plan (doc/mult4q.md, Calibration, as of commit 14c3ecd) was reviewed in one pass that took no part in it, before any trim is drawn. It was given the issue, the plan, the earlier review rows, the design note, the netlists, the study deck with its driver and configuration, and the limits. It ran the study on copies of the project at every corner, at ff with IBIAS 9.5 uA, without the raised offset word, with the halved_mirror patch and with a tap error added, and a deck of unit taps alone. It ran no 200-sample run, no untrimmed dc bench and not the halved_cascode fault.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10-1
     - The odd search takes the odd taps' own error at zero input for an odd part; the last offset search then takes it out at zero input and leaves it at +-10 uA as feedthrough. A 1 sigma tap error (4.7% of Iq_u for a unit pair) took trimmed feedthrough at tt from 1.27 to 1.89% of FS, and the last offset search moved two steps on 10 of 40 samples. A unit tap pair held at OUT's 1.65 V also differs by 49 nA at zero input, where MIRROR's 1.12 V leaves 0.05 nA.
     - serious
     - The even, odd and offset searches repeat until the offset search moves by one step or less, up to six passes; the even searches joined the repeats because the odd taps also bend OUT at +-10 uA. Both halves of the odd word feed MIRROR: -Iin/4 from taps on the input node for a positive level, +Iin/4 from taps on UP and DOWN for a negative one. The study draws every tap from the kit, half the unit's width, with its mismatch and held at the voltage of the node it feeds. Every sample settled within five passes, with the offset word moved by up to 36 steps, and trimmed feedthrough is 1.19 to 1.30% of FS (commit 82e12c7).
     - the calibration study (rows offset_settled and trimmed_feedthrough); ``cal-odd-tap``, ``cal-one-pass`` and ``cal-unsettled``
   * - R10-2
     - The study's trims were exactly zero at zero input, so the rule that the last offset search moves at most one step could not fail.
     - minor
     - The taps are transistors of the kit with its mismatch (16 a sample, half the unit's width), and each trim copies twice its pair's difference.
     - the calibration study; ``tap_move_steps`` is printed per sample
   * - R10-3
     - Trimmed linearity misses 1.6% of FS at sf (1.64%) and fs (1.79%), and fs sample 26 reads 2.43%, past the row itself, from a term in Ix Iy (Ix + Iy) of about 5% of FS at the grid's corners.
     - serious
     - Named with its figures (K6). fs was run again with seed 2: 1.70% of linearity, largest sample 1.72%, so sample 26 of seed 1 is a tail rather than a second mode in those 80 samples. The term was not traced to a device group: the contribution analysis sums each device's shift at its sigma and has no single sample's draw.
     - ``powcells:calibration_skew`` in pending
   * - R10-4
     - The odd range fell short of its own rule at ff with IBIAS 9.5 uA: \|mean\| + 5 sigma of the odd level on 40 samples was 261 against the word's 256.
     - serious
     - The needs were run at IBIAS 9.5 and 10.5 uA as well, 200 samples at each corner, and the largest lie at 9.5 uA. Each word reaches 1.10 to 1.22 times the largest need.
     - the range table of doc/mult4q.md (Calibration)
   * - R10-5
     - Trimmed feedthrough is bounded by the kept even part and the three steps, about 1.24% of FS at tt, which leaves little room for tap errors.
     - minor
     - Each word got one bit more than the quarter rule needs (offset 11, odd 10, even 8 bits), and the offset word keeps the even part by four of its finer steps: 1.19 to 1.30% of FS at mean + 3 sigma, against 1.50 to 1.70% with the shorter words.
     - the calibration study
   * - R10-6
     - The sizing script booked each tap at its word's span, 2.85 uA for all odd and even trims, where a steered ladder passes its tap's current at every code: 16 to 25 uA, 148 to 156 uA in all.
     - serious
     - Each word has two tap sets per input, one per sign, of half the unit's width at its length, and the budget books them at every code: 16.4 uA for both inputs, 148.0 uA in all against 150, which leaves too little against the rail's estimates (doc/mult4q.md, Budget names where room can be found).
     - ``make size``; ``sizing-trim-tap`` in ``tests/sizing.test``
   * - R10-7
     - The trim words alone exceed the area row (3939 um2 by the sizing script's model, against 2500 um2 for the whole block); about 4800 um2 with the longer words and the taps.
     - minor
     - Stated against the row; the drawn words must use fewer devices.
     - ``powcells:trim_area`` in pending, ``make size``

Eleventh review: the built rail and bias
----------------------------------------

The rail and bias as first built (commit a65eb04) were reviewed in one pass, because they depart from the third plan in the IBIAS mirror, the source's bias, the uncascoded N feed, VCN from a unit and a resistor, high_po resistors and where junction areas are given (doc/mult4q.md, Rail and bias). The pass ran the block's operating points at five corners and IBIAS 9.5, 10 and 10.5 uA, 40 mismatch samples at tt and at ss or ff with 9.5 uA, psr at 1 MHz with three IBIAS feeds, the loop gain with 0.3 pF on VDDL, VDD ramps and the ac bench, all on scratch copies. The fixes below were made after it and run again on commit a9c207e, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11-1
     - The shunt runs out of current under mismatch: at tt and (-10, -10) uA it carried 8.4 uA with a standard deviation of 4.8 uA, and 2 of 40 samples carried none; at ss with 9.5 uA, 8 of 40 samples lost regulation.
     - serious
     - The ibm units are 0.85/8 um, the source fingers 7/4 um under a diode of four fingers, 25 fingers in all. Over 40 samples the shunt keeps at least 10.9 uA at tt, 8.2 uA at ss with 9.5 uA and 9.3 uA at ff with 9.5 uA (standard deviation 2.4 to 2.6 uA), and no sample loses regulation. With the trims' 21.5 uA on VDDL the source must grow by as much.
     - doc/mult4q.md, Mismatch of the rail; ``powcells:trim_budget`` in pending
   * - R11-2
     - VDDL spreads by 20.8 mV (1 sigma) at tt, so FS by 7.6%, and single samples reach 2.9% of FS of linearity at tt and 5.4% at ff with 9.5 uA.
     - serious
     - Partly. The longer ibm units bring VDDL to 17.1 mV. The untrimmed linearity at mean + 3 sigma at tt is 3.90% of FS against 4.03% with the bench's ideal rail before it, so the rail adds little to the untrimmed spread, but the calibration study has not run with the rail's spread. Larger reference devices (XM1, XMD, the N diodes, XPN, XP0) are the next step; stacking XP0 alone moved VDDL by 30 mV from the unit pair's rail, so the reference devices must stay units.
     - ``powcells:rail_mismatch`` in pending
   * - R11-3
     - VCN spreads by 39 mV at tt, and no window per corner existed; at ff with 9.5 uA VCN sat below 1.70 V.
     - serious
     - Windows per corner from VCN sweeps (doc/mult4q.md, VCN windows) and rows vcn_tt to vcn_fs. The VCN feed and diode are stacked pairs of units, which brings the spread to 28 to 32 mV, but 9 of 40 samples at ff with 9.5 uA and 12 of 40 at fs with 10.5 uA still fall outside their windows.
     - rows vcn_*; ``powcells:vcn_mismatch`` in pending
   * - R11-4
     - The even trim needs 14.4% of FS at tt and 15.7% at ff with 9.5 uA (mean + 5 sigma, 40 samples) against the word's reach of 15.4%.
     - minor
     - Open. The range study is repeated once the rail's spread (R11-2, R11-3) is settled.
     - ``powcells:rail_mismatch`` in pending
   * - R11-5
     - The IBIAS pin sat at 1.17 to 1.36 V, which left the cascode of the benches' receiver model out of saturation at ss; with its supply rippling, psr fell to 34.0 dB at ss and 10.5 uA.
     - serious
     - The receiver model (bench/receiver_ibias.spice) biases its cascode from a diode of its own and stays saturated up to about 2 V, delivering 28 to 30 nA of ripple per volt. The pin now sits at 1.17 to 1.30 V, every bench uses the model, and the psr bench ripples both its supplies. psr is at least 42.2 dB; the ibm gates are not filtered.
     - psr bench; ``powcells:psr_margin`` in pending
   * - R11-6
     - The ibm drains on OSRC and OCAS had no junction area although both nodes follow VDD.
     - minor
     - Junction areas given.
     - psr bench
   * - R11-7
     - The lowest bandwidth fell to 22.9 to 23.2 MHz, from the rail's impedance above the loop's crossover.
     - minor
     - 0.8 pF MIM on VDDL and 0.3 pF on VBO. Lowest bandwidth 30.2 MHz (sf), 29.9 MHz at IBIAS 10.5 uA, and bandwidth_temp holds at 26.0 MHz.
     - ac bench
   * - R11-8
     - ``study/contrib.tcl`` refused the kit's resistors, so its test failed and no contribution run could rank the fixes.
     - minor
     - Groups for the new cells; resistors and MIM capacitors pass through unshifted. A part run at tt ranked the rail reference first (39% of the linearity share). The full run was not made.
     - tests/contrib.test
   * - R11-9
     - About 700 um of 0.35 um high_po, roughly 400 to 1000 um2.
     - minor
     - Open. The sizing script's area counts the rail and bias cells' device rows (5327 um2 before routing) but not their resistors and MIM capacitors.
     - ``powcells:rail_area`` in pending
   * - R11-10
     - With 0.3 pF on VDDL the margin was 64.5 to 85.8 degrees.
     - none
     - After the bypass capacitors the rail was compensated again (130 kOhm and 72 fF on Y) and XM1 lost its cascode: 72.1 to 79.0 degrees.
     - rail bench, row phase_margin
   * - R11-11
     - VDD ramps of 1, 10 and 100 us started at every corner.
     - none
     - -
     - startup bench, row startup
   * - R11-12
     - XM1C, the cascode of XM1, left saturation by up to 0.133 V at fs.
     - none
     - XM1C removed; ``make size`` checks XM1 and XMDC headroom at every corner.
     - sizing script

The survivor of the first landing (L7, M6), XMC4 halved, was run again with the built VBO generator (commit a9c207e, dc bench at five corners): the offset moves by +0.25 to +0.28% of FS and linearity and feedthrough by 0.03% or less, which the power-up trim takes out. No row should catch it, and its pending row is closed.

Review of the layout plan
-------------------------

The plan for pow::block, the block layout and the parasitic budget was reviewed in one pass before the layout was drawn. The pass ran the library as built in scratch copies and the ac bench on the schematic with the capacitance that the library forces. Its six cases and the fixes taken are below. The figures in the Fix column come from the layout as drawn (commit 52e8e45 unless named), and the mixed-level runs use ``study/mixed.toml``, which puts the extracted sq and sqc in place of their schematics (doc/mult4q.md, Layout of the squarer cells).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12-1
     - The library alone spends the margin. At ss the junctions took the lowest bandwidth from 32.5 to 31.1 MHz, the dummies tied to row-end signal nets to 28.0, each row's own wiring to 24.4 and a ring per row to 23.2 MHz, with no routing.
     - serious
     - Dummies take the source outside them, so a dummy next to a drain loads it with its overlap only. Row buses run over their own regions only (a full-row bus per net put 7.9 fF between the squarer node and CPY in the first block, commit 5d7be3e). The plate covers the output nets only. The node study runs on the extracted rows with their junctions and dummies. The first block drawn left 15.0 MHz at ss (commit 5d7be3e). After the shorter buses, trunks near the nets and the floorplan the extracted squarer cells leave 23.0 to 23.8 MHz over the five corners, against 28.5 to 29.3 MHz on the schematic (commit 2d89e17). That is under the 25 MHz target with nothing spent, so the budget needs the schematic margin of shorter units, which is not taken yet (``powcells:unit_margin``).
     - node study (``tclsh study/nodes.tcl -extracted``); ``make budget``, which counts dummy devices; ``powcells:unit_margin`` in pending
   * - R12-2
     - ``pow::mirror -ratio {1 1 1}`` is refused, and two half-width fingers would move the copies of sqc into other model bins.
     - serious
     - A diffusion break gives each odd entry beyond the second a strip of its own with dummies, at the unit's width.
     - cp3 in the library cells (DRC, LVS and PEX in every CI run); tests/rows.test
   * - R12-3
     - pow::ring cannot ring sqc (NMOS and PMOS rows, its own metal3, outputs not named OUTn), and a ring per row makes a tub per row.
     - serious
     - pow::block draws the tub, ring, collar and a metal4 shield around its own instances; the ring check reads metal4 plates and follows tags through the hierarchy.
     - ring check on sqc_ring in ``make test``; cut_ring on the ring of sqc_ring
   * - R12-4
     - The channel router could put a net that follows VDD next to OUT (0.106 fF/um of metal3 coupling, psr down to 36 to 39 dB).
     - serious
     - Nets carry a class, and a quiet and a noisy net share a channel only with a VSS track across the channel between them; noisy trunks run outside the columns. The budget check lists the extracted coupling of each noisy net to each quiet net against its share.
     - tests/block.test (the VSS track in both orders, refusal without VSS); budget check; the psr bench on the extracted mult4q, which waits for its layout (``powcells:mult4q_layout``)
   * - R12-5
     - The trim taps load UP, DOWN and the input nodes (3.1 MHz for a third copy at full size).
     - minor
     - The node study models the taps with kit devices of half the unit's width. They cost 3.7 MHz on the schematic with junctions (27.7 to 24.0 MHz at tt, commit 15ac0c9) and 2.6 MHz on the extracted cells (23.3 to 20.8 MHz at tt, commit e293329).
     - node study, ``taps`` row
   * - R12-6
     - The rail loop cannot be broken in a flat extracted netlist.
     - minor
     - The rail is to be a cell of its own with its loop node as a port when mult4q is laid out.
     - ``powcells:mult4q_layout`` in pending

Cases of the documents
----------------------

This case came from runs of the whole block with the extracted sq and sqc after the squarer cells were laid out.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The documents read linearity margins from five points per sweep, and left unstated the supply level, the input sources and the doubler row, which fails.
     - minor
     - Stated in doc/mult4q.md and signoff/pending.
     - the port table of doc/mult4q.md; ``powcells:doubler`` and ``powcells:crossings``
