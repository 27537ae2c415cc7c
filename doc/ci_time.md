# CI time

Each issue ends by timing `.ci/run` on a fresh clone, pinned to two cores with `taskset -c 0,1` on the run's own processes, with an empty HOME. The plan is revised when a run passes 40 minutes there; CI must end within 60.

| Date | Commit | Wall time, 2 cores | What ran |
| --- | --- | --- | --- |
| 2026-12-24 | 328aac7 | 12 s | own tests (30 cases), cells sqA and cpy, whole signoff run with the finger_spacing fault |
| 2026-12-24 | 10206ed | 93 s | as above, plus the skew case and `make size` at five corners (25 ngspice runs) |
| 2026-12-24 | 3dd72b1 | 360 s | as above, plus the dc and ac benches of mult4q on the schematic at five corners, 40 mismatch samples and the temperature stretch rows; other simulations shared the two cores during this run |
| 2026-12-24 | 09dc781 | 230 s | as above, plus the project rows at IBIAS 9.5 and 10.5 uA (20 more dc and ac runs); nothing else ran on the machine |
| 2026-12-24 | 65f419b | 183 s | the same runs with one-unit chains; nothing else ran on the machine |
| 2026-12-24 | 63dc184 | 166 s | the same runs; the last CI before the session's end |
| 2026-12-24 | f995435 | 163 s | the same runs, after the rail reviews (documents only) |
| 2026-12-24 | eb9695d | 149 s | as above, with the two locked mismatch rows and the halved_mirror fault; only light commands ran beside it |
| 2026-12-24 | c7b00e6 | 183 s | as above, plus pow::array and pow::ring with seven more library cells in DRC, LVS and extraction, the ring check on four tagged cells, and the cut_ring fault; only light commands ran beside it |
| 2026-12-24 | 724a5f1 | 166 s | the same runs (180 own tests); nothing else ran on the machine |
| 2026-12-24 | 9c1d6df | 187 s | the same runs, after the second read (one shared option check, doc figures with their runs); only light commands ran beside it |
| 2026-12-24 | 3d5c34f | 380 s | as above, with the resized core, the VBO check of the sizing script at three temperatures per corner, 224 own tests and the halved_cascode fault; nothing else ran on the machine |
| 2026-12-24 | 67917d0 | 380 s | the same runs after the second read (230 own tests); nothing else ran on the machine |
| 2026-12-24 | 14c3ecd | 387 s | as above, with the calibration study's 28 own tests (258 in all) and the trim words in the sizing budget; a review ran three ngspice processes on the other cores |
| 2026-12-24 | 7cd016f | 425 s | as above, after the tenth review (262 own tests); only light commands ran beside it |
| 2026-12-24 | 1fdeb5a | 359 s | the same runs on the final head of the issue; nothing else ran on the machine |
| 2026-12-24 | 2d5a5be | 345 s | the same runs after the second read (264 own tests); nothing else ran on the machine |
| 2026-12-24 | ad80b0a | 684 s | as above, with the built rail and bias, the rail, startup and psr benches at five corners and three IBIAS values (426 own tests, sizing 79 checks, faults 4 of 4); `make size` ran on cores 2 to 7 for about two minutes beside it |
| 2026-12-24 | ec4974a | 687 s | the same runs after the second read (426 own tests); nothing else ran on the machine but two short `make test-own` runs on cores 2 to 7 |
| 2026-12-24 | 93e0cf6 | 759 s | the same runs on the final head of the issue, with the generator test and the droop cases (428 own tests); nothing else ran on the machine |
| 2026-12-24 | f9d72ef | 675 s | the same runs after the hook's second reminder, with contrib reading the spice table through the sizing script's reader (428 own tests); nothing else ran on the machine |
| 2026-12-25 | 9670bf2 | 793 s | as above, with pow::block and the blocks sq, sqc and sqc_ring in DRC, LVS and extraction, cp3, the ring check on five cells, `make budget` on the extracted sq and sqc, and cut_ring on sqc_ring (562 own tests); a variant study ran three ngspice processes and the node study up to three more on cores 2 to 7 |
| 2026-12-25 | c392ecd | 798 s | the same runs after the second read, with the node study on the shared runner (568 own tests); the variant study ran three ngspice processes on the other cores |
| 2026-12-25 | 78b19de | 817 s | the same runs on the final head of the issue (568 own tests); the variant study ran up to three ngspice processes on the other cores |
| 2026-12-25 | 0692732 | 633 s | the same runs after the documents of issue 27 (568 own tests, ring check 5/0, budget 5 and 9 nets with 0 over, sizing 79/0, SIGNOFF OPEN with lock, drc, lvs, pex and faults 4 of 4 passing); nothing else ran on the machine |
