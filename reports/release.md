# Release run

Written by tools/release.py from the release run at commit 017b67f: every pad at every corner, built into build-release and signed off with `signoff/icpads_release.toml`, on 8 cores.

| Step | Wall time (s) |
|---|---:|
| build | 1674 |
| plots | 23 |
| sample | 9 |
| paths | 108 |
| signoff | 1113 |
| whole run | 2928 |

The run's processes took 17650 s of CPU time, 2206 s over 8 cores.

## Verdict

signoff's last line:

    SIGNOFF OPEN icpads_release (not signed off): 3 passed; open: logic, arcs; not applicable: lock, reference, rebuilt, goals

| Check | Status |
|---|---|
| lock | n/a |
| logic | open |
| liberty | pass |
| arcs | open |
| reference | n/a |
| spec | pass |
| rebuilt | n/a |
| goals | n/a |
| faults | pass |

## Items that did not pass (94)

Each is open under the row of `signoff/pending` that its last column gives, or failed where that column is empty.

| Check | Status | Item | What signoff saw | Pending row's reason |
|---|---|---|---|---|
| logic | fail | sg13g2_IOPadTriOut4mA/tt/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.893 and 0.353 V after 3.93 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut4mA/ss/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.611 and 0.340 V after 8 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut4mA/ff/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 3.302 and 0.380 V after 2.47 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut4mA/sf/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.899 and 0.352 V after 4.45 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut4mA/fs/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.890 and 0.355 V after 3.7 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut4mA/tt_1p5/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.890 and 0.357 V after 3.32 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut4mA/ss_1p35/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.604 and 0.342 V after 5.36 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut4mA/ff_1p65/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 3.299 and 0.381 V after 2.35 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut16mA/tt/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.567 and 0.575 V after 8.86 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut16mA/ss/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.499 and 0.597 V after 15 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut16mA/ff/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 3.096 and 0.645 V after 6.08 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut16mA/sf/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.598 and 0.581 V after 9.02 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut16mA/fs/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.558 and 0.578 V after 8.84 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut16mA/tt_1p5/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.565 and 0.576 V after 7.75 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut16mA/ss_1p35/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.497 and 0.597 V after 11.7 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut16mA/ff_1p65/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 3.095 and 0.646 V after 5.64 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut30mA/tt/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.223 and 0.748 V after 14.7 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut30mA/ss/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.531 and 0.889 V after 23.2 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut30mA/ff/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.875 and 0.904 V after 10.4 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut30mA/sf/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.326 and 0.776 V after 14.6 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut30mA/fs/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.209 and 0.748 V after 15.1 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut30mA/tt_1p5/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.224 and 0.748 V after 13.6 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut30mA/ss_1p35/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.532 and 0.886 V after 20.1 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadTriOut30mA/ff_1p65/liberty/pad | 6 of 10 steps differ; first at step 0, after c2p=0 c2p_en=0: 2.874 and 0.903 V after 9.97 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut4mA/tt/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.002 and 2.759 V after 3.93 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut4mA/ss/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.003 and 2.491 V after 8 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut4mA/ff/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.170 and 3.061 V after 2.47 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut4mA/sf/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.003 and 2.764 V after 4.45 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut4mA/fs/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.002 and 2.757 V after 3.7 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut4mA/tt_1p5/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.002 and 2.760 V after 3.32 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut4mA/ss_1p35/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.003 and 2.488 V after 5.36 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut4mA/ff_1p65/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.170 and 3.066 V after 2.35 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut16mA/tt/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.005 and 2.445 V after 8.86 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut16mA/ss/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.111 and 2.211 V after 15 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut16mA/ff/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.293 and 2.781 V after 6.08 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut16mA/sf/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.018 and 2.451 V after 9.02 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut16mA/fs/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.003 and 2.442 V after 8.84 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut16mA/tt_1p5/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.005 and 2.444 V after 7.75 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut16mA/ss_1p35/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.111 and 2.210 V after 11.7 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut16mA/ff_1p65/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.296 and 2.783 V after 5.64 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut30mA/tt/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.010 and 2.121 V after 14.7 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut30mA/ss/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.441 and 2.040 V after 23.2 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut30mA/ff/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.431 and 2.509 V after 10.4 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut30mA/sf/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.079 and 2.150 V after 14.6 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut30mA/fs/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.004 and 2.115 V after 15.1 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut30mA/tt_1p5/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.010 and 2.119 V after 13.6 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut30mA/ss_1p35/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.450 and 2.038 V after 20.1 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| logic | fail | sg13g2_IOPadInOut30mA/ff_1p65/liberty/pad | 4 of 8 steps differ; first at step 0, after c2p=0 c2p_en=0: 0.435 and 2.506 V after 9.97 ns, and the model says z (it should follow a pull to each rail) | tool: signoff pulls a floating output through a conductance of 12 times (load + 20 fF) over the pull window, sized for a standard cell, while a disabled pad holds 0.11 to 0.24 pF of its own, so the pad ends 10% to 30% short of the rail; tests/test_three_state.py stands in (100 kOhm, 300 ns, within 10% of each rail) |
| arcs | fail | sg13g2_IOPadTriOut4mA/tt/slew/c2p-pad/fall/between | the table gives 1262 ps at slew 485 ps (the library's driver waveform), load 1500 fF; ngspice 1348 ps (-6.4%, allowed 67.4 ps) from c2p=1 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/tt/slew/c2p_en-pad~pos/fall | the table gives 851.3 ps at slew 170 ps (the library's driver waveform), load 1000 fF, pad starting at 3.3 V; ngspice 936.6 ps (-9.1%, allowed 46.8 ps) from c2p=0 c2p_en=0 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/ss/slew/c2p-pad/fall/between | the table gives 1987 ps at slew 950 ps (the library's driver waveform), load 1500 fF; ngspice 2134 ps (-6.9%, allowed 107 ps) from c2p=1 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/ss/slew/c2p-pad/rise/between | the table gives 2129 ps at slew 950 ps (the library's driver waveform), load 1500 fF; ngspice 2282 ps (-6.7%, allowed 114 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/ff/slew/c2p-pad/rise/between | the table gives 966.5 ps at slew 950 ps (the library's driver waveform), load 1500 fF; ngspice 1028 ps (-6.0%, allowed 51.4 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/ff/slew/c2p_en-pad~pos/rise/between | the table gives 966.7 ps at slew 1880 ps (the library's driver waveform), load 1500 fF, pad starting at 0 V; ngspice 1028 ps (-5.9%, allowed 51.4 ps) from c2p=1 c2p_en=0; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/sf/slew/c2p-pad/fall | the table gives 1760 ps at slew 170 ps (the library's driver waveform), load 2000 fF; ngspice 1855 ps (-5.2%, allowed 92.8 ps) from c2p=1 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/sf/slew/c2p-pad/rise | the table gives 1696 ps at slew 170 ps (the library's driver waveform), load 2000 fF; ngspice 1786 ps (-5.0%, allowed 89.3 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/sf/slew/c2p-pad/rise/between | the table gives 1287 ps at slew 950 ps (the library's driver waveform), load 1500 fF; ngspice 1373 ps (-6.2%, allowed 68.6 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/sf/slew/c2p_en-pad~pos/fall | the table gives 1760 ps at slew 170 ps (the library's driver waveform), load 2000 fF, pad starting at 3.3 V; ngspice 1858 ps (-5.3%, allowed 92.9 ps) from c2p=0 c2p_en=0 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/sf/slew/c2p_en-pad~pos/rise/between | the table gives 1287 ps at slew 250 ps (the library's driver waveform), load 1500 fF, pad starting at 0 V; ngspice 1374 ps (-6.3%, allowed 68.7 ps) from c2p=1 c2p_en=0; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/fs/slew/c2p-pad/rise/between | the table gives 1490 ps at slew 135 ps (the library's driver waveform), load 1500 fF; ngspice 1591 ps (-6.4%, allowed 79.5 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/fs/slew/c2p_en-pad~pos/rise | the table gives 1013 ps at slew 170 ps (the library's driver waveform), load 1000 fF, pad starting at 0 V; ngspice 1114 ps (-9.1%, allowed 55.7 ps) from c2p=1 c2p_en=0 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/tt_1p5/slew/c2p-pad/rise/between | the table gives 1381 ps at slew 135 ps (the library's driver waveform), load 1500 fF; ngspice 1475 ps (-6.4%, allowed 73.7 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/tt_1p5/slew/c2p_en-pad~pos/rise | the table gives 1823 ps at slew 170 ps (the library's driver waveform), load 2000 fF, pad starting at 0 V; ngspice 1920 ps (-5.1%, allowed 96 ps) from c2p=1 c2p_en=0 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/ss_1p35/slew/c2p-pad/fall/between | the table gives 1984 ps at slew 485 ps (the library's driver waveform), load 1500 fF; ngspice 2132 ps (-6.9%, allowed 107 ps) from c2p=1 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/ss_1p35/slew/c2p-pad/rise | the table gives 2810 ps at slew 20 ps (the library's driver waveform), load 2000 fF; ngspice 2970 ps (-5.4%, allowed 148 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut4mA/ss_1p35/slew/c2p_en-pad~pos/rise | the table gives 2811 ps at slew 20 ps (the library's driver waveform), load 2000 fF, pad starting at 0 V; ngspice 2973 ps (-5.4%, allowed 149 ps) from c2p=1 c2p_en=0 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut16mA/tt/slew/c2p_en-pad~pos/fall/between | the table gives 426.9 ps at slew 950 ps (the library's driver waveform), load 1500 fF, pad starting at 3.3 V; ngspice 456.6 ps (-6.5%, allowed 22.8 ps) from c2p=0 c2p_en=0; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut16mA/tt/slew/c2p_en-pad~pos/rise/between | the table gives 557.2 ps at slew 485 ps (the library's driver waveform), load 1500 fF, pad starting at 0 V; ngspice 590.6 ps (-5.7%, allowed 29.5 ps) from c2p=1 c2p_en=0; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut16mA/ss/slew/c2p-pad/rise | the table gives 655.8 ps at slew 1260 ps (the library's driver waveform), load 1000 fF; ngspice 709.7 ps (-7.6%, allowed 35.5 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut16mA/fs/slew/c2p_en-pad~pos/rise/between | the table gives 568.4 ps at slew 950 ps (the library's driver waveform), load 1500 fF, pad starting at 0 V; ngspice 603.7 ps (-5.8%, allowed 30.2 ps) from c2p=1 c2p_en=0; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut16mA/tt_1p5/slew/c2p_en-pad~pos/fall/between | the table gives 423.9 ps at slew 1880 ps (the library's driver waveform), load 1500 fF, pad starting at 3.3 V; ngspice 454.3 ps (-6.7%, allowed 22.7 ps) from c2p=0 c2p_en=0; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut16mA/ss_1p35/slew/c2p_en-pad~pos/fall/between | the table gives 670.6 ps at slew 485 ps (the library's driver waveform), load 1500 fF, pad starting at 3 V; ngspice 719.5 ps (-6.8%, allowed 36 ps) from c2p=0 c2p_en=0; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut30mA/tt/slew/c2p-pad/rise/between | the table gives 503.1 ps at slew 1880 ps (the library's driver waveform), load 1500 fF; ngspice 544.6 ps (-7.6%, allowed 27.2 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut30mA/sf/slew/c2p-pad/rise/between | the table gives 513.7 ps at slew 250 ps (the library's driver waveform), load 1500 fF; ngspice 555.3 ps (-7.5%, allowed 27.8 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut30mA/sf/slew/c2p_en-pad~pos/fall | the table gives 301.2 ps at slew 1260 ps (the library's driver waveform), load 1000 fF, pad starting at 3.3 V; ngspice 329.4 ps (-8.6%, allowed 16.5 ps) from c2p=0 c2p_en=0 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut30mA/fs/slew/c2p-pad/rise/between | the table gives 496 ps at slew 1880 ps (the library's driver waveform), load 1500 fF; ngspice 538 ps (-7.8%, allowed 26.9 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut30mA/ss_1p35/slew/c2p_en-pad~pos/rise | the table gives 674.2 ps at slew 170 ps (the library's driver waveform), load 1000 fF, pad starting at 0 V; ngspice 729.8 ps (-7.6%, allowed 36.5 ps) from c2p=1 c2p_en=0 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadTriOut30mA/ff_1p65/slew/c2p-pad/rise | the table gives 301.9 ps at slew 100 ps (the library's driver waveform), load 1000 fF; ngspice 332.3 ps (-9.1%, allowed 16.6 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut4mA/tt/slew/c2p-pad/fall | the table gives 847.2 ps at slew 170 ps (the library's driver waveform), load 1000 fF; ngspice 950.8 ps (-10.9%, allowed 47.5 ps) from c2p=1 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut4mA/ss/slew/c2p-pad/fall | the table gives 2628 ps at slew 640 ps (the library's driver waveform), load 2000 fF; ngspice 2801 ps (-6.2%, allowed 140 ps) from c2p=1 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut4mA/ss/slew/c2p-pad/rise | the table gives 1446 ps at slew 1260 ps (the library's driver waveform), load 1000 fF; ngspice 1625 ps (-11.0%, allowed 81.2 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut4mA/sf/slew/c2p-pad/fall/between | the table gives 1323 ps at slew 135 ps (the library's driver waveform), load 1500 fF; ngspice 1432 ps (-7.6%, allowed 71.6 ps) from c2p=1 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut4mA/fs/slew/c2p-pad/rise | the table gives 1011 ps at slew 100 ps (the library's driver waveform), load 1000 fF; ngspice 1132 ps (-10.7%, allowed 56.6 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut4mA/tt_1p5/slew/c2p-pad/rise | the table gives 1822 ps at slew 330 ps (the library's driver waveform), load 2000 fF; ngspice 1935 ps (-5.9%, allowed 96.8 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut4mA/ff_1p65/delay/c2p-pad/fall | the table gives 674.3 ps at slew 640 ps (the library's driver waveform), load 1000 fF; ngspice 712.3 ps (-5.3%, allowed 35.6 ps) from c2p=1 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut4mA/ff_1p65/slew/c2p-pad/fall | the table gives 598.5 ps at slew 640 ps (the library's driver waveform), load 1000 fF; ngspice 669.3 ps (-10.6%, allowed 33.5 ps) from c2p=1 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut4mA/ff_1p65/slew/c2p-pad/rise | the table gives 658.4 ps at slew 1260 ps (the library's driver waveform), load 1000 fF; ngspice 732.4 ps (-10.1%, allowed 36.6 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut16mA/tt_1p5/slew/c2p-pad/rise | the table gives 650.1 ps at slew 1260 ps (the library's driver waveform), load 2000 fF; ngspice 686.4 ps (-5.3%, allowed 34.3 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut16mA/tt_1p5/slew/c2p-pad/rise/between | the table gives 542.6 ps at slew 250 ps (the library's driver waveform), load 1500 fF; ngspice 582.7 ps (-6.9%, allowed 29.1 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut16mA/ss_1p35/slew/c2p-pad/rise | the table gives 651.1 ps at slew 640 ps (the library's driver waveform), load 1000 fF; ngspice 714.2 ps (-8.8%, allowed 35.7 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut30mA/ss/slew/c2p-pad/rise/between | the table gives 744.8 ps at slew 950 ps (the library's driver waveform), load 1500 fF; ngspice 813.1 ps (-8.4%, allowed 40.7 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut30mA/ff/slew/c2p-pad/rise/between | the table gives 368.4 ps at slew 250 ps (the library's driver waveform), load 1500 fF; ngspice 402.4 ps (-8.5%, allowed 20.1 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut30mA/ss_1p35/slew/c2p-pad/rise/between | the table gives 973.8 ps at slew 485 ps (the library's driver waveform), load 2500 fF; ngspice 1026 ps (-5.1%, allowed 51.3 ps) from c2p=0 c2p_en=1; if the entries around it are right, the index needs more points | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |
| arcs | fail | sg13g2_IOPadInOut30mA/ff_1p65/slew/c2p-pad/rise | the table gives 435.9 ps at slew 20 ps (the library's driver waveform), load 2000 fF; ngspice 460.6 ps (-5.4%, allowed 23 ps) from c2p=0 c2p_en=1 | tool: signoff loads a three-state pad with the index value itself, while the index is the external load plus the pad pin's written capacitance (0.11 to 0.24 pF), which OpenSTA sums (tests/test_liberty.py), so signoff's load is larger by that capacitance; the untimed bench of the cell stands in, running the c2p and enable arcs at the index less the pin capacitance (spec rows untimed_arcs_*, 5% or 2 ps) |

## Change against the last release

Written by tools/release_changes.py. Every number of each library's groups against the library that commit 017b67f holds, the last release's, judged against itself, or against 1% of the largest number of its table where it is smaller. A table entry is matched by its index values, so an index point that only one library holds counts in one library only. The headers are not compared. A pin's timing groups are numbered in the library's order, so on a pad pin timing() is the c2p arc, #2 the enable arc and #3 the disable arc.

| Library | Figures compared | Largest change | Where | In one library only |
|---|---:|---:|---|---:|
| sg13g2_io_pads_ff.lib | 7647 | 0.000% | none | 348 |
| sg13g2_io_pads_ff_1p65.lib | 7647 | 0.000% | none | 348 |
| sg13g2_io_pads_fs.lib | 7700 | 0.000% | none | 348 |
| sg13g2_io_pads_sf.lib | 7874 | 0.000% | none | 348 |
| sg13g2_io_pads_ss.lib | 6843 | 0.000% | none | 348 |
| sg13g2_io_pads_ss_1p35.lib | 7037 | 0.000% | none | 348 |
| sg13g2_io_pads_tt.lib | 7695 | 0.000% | none | 348 |
| sg13g2_io_pads_tt_1p5.lib | 7889 | 0.000% | none | 348 |
