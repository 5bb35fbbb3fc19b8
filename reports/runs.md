# Run history

These are the runs behind the figures of the Design review, the README and the spec comments, oldest first. A CI run is `.ci/run` on a clean clone with an empty HOME, on two cores unless its row names others. A flow run is `amtail run --profile ci` in a working copy, whose job cache may hold decks of earlier runs.

| commit | run | what it measured |
|---|---|---|
| 829be66 | CI run without a job cache | 787 s in all, the flow 708 s and 104 tests, status 0. This is the first measurement after the ray limit rose to 27 (C8). |
| e9975c1 | probe run of the written margin | With 0.1353 ns added to the data axis the worst failing-side bow was 0.313 ps (I1). The data interval from 0.0186 to 0.0966 ns bowed 1.90 ps on the passing side (captured 1 at 0.0576 / 0.0771 ns), so that interval gained 0.0576 ns (D4). |
| 027a43f | CI run without a job cache | 1078 s in all, the flow 1008 s and 118 tests, status 0. The worst failing-side bow was 0.313 ps, all 48 interpolated-pair trials captured, and the margin budget was 1.59 ps against 2 ps (I1, D4). |
| 6df51ff | CI run, on a machine about three times faster per ngspice CPU second than the later ones | 1953 s in all, the flow 1813 s and 3418 ngspice CPU seconds. The predicted search spent 7.05 transients a converged point at tt. |
| fe3a228 | `amtail compare` at tt, eight jobs | 7.05 transients a point for the predicted search against 11.74 for halving, with worst unseen-ray errors of 0.444 and 0.431 ps. |
| before f0a4b2c | flow runs that chose the CI grid | A grid of only the fastest and the slowest transition of each axis at ss and ff failed the bow and interpolation gates at ff (2.58 ps of failing-side bow, 6 of 6 interpolated trials failed) and the margin budget at ss (9.0 ps). Without 0.0381 ns on both constraint axes the written hold of captured 1 at (0.0381, 0.0381) ns lay 2.88 ps above the hold needed at the written setup at tt. |
| f0a4b2c | CI run without a job cache | 7823 s, all gates passed. 6.90, 6.86 and 7.43 transients a point at tt, ss and ff. The slowest full contours ended with 51 and 45 traced rays at tt and 60 and 50 at ss, the knee rays included, so the captured-0 contour at ss had little room below `max_rays`. The written hold of captured 1 at ss had up to 2.8 times the fixed-skew gap of the written setup. |
| 71f0a08 | CI run without a job cache | 8054 s, all gates passed, 358 tests. |
| 639648b | the landing of the repair of stored results, on the project's CI | 4173 s. |
| 0c44d9d | cached flow run after the contour module was split | Every one of the 491 contour decks was reused (165 at tt, 164 at ss and 162 at ff), and every gate passed. |
| 12edbc1 | flow run at tt, six jobs, with the first build of the new search | 5.03 transients a point. The testbench spread gate missed (0.084 ps against 0.06 ps), because the bracket also closed from the fail end (M4). |
| b865978 | flow run, six jobs | 5.10, 5.04 and 5.07 transients a point at tt, ss and ff, 5.07 over the profile. The spread gate missed at ss (0.095 ps against 0.09 ps) and ff (0.058 ps against 0.04 ps) with the spread searches bracketed to `tolerance_ps`. Every other gate passed. |
| f8b7948 | cached flow run, six jobs | With the spread searches bracketed to `spread_tolerance_ps` the spreads were 0.010, 0.107 and 0.004 ps, so ss still missed against 0.09 ps (M10). |
| b865978 | `amtail compare` at tt, two jobs, and at ss, four jobs | At tt 5.10 transients a point against 11.67 for halving, with worst unseen-ray errors of 0.292 and 0.299 ps. At ss 5.04 against 11.71, with 0.562 and 0.394 ps. The tt comparison ran from a worktree that was moved on to commit 712482a while it ran, which changed only the spread measurement and the spec, so its report names 712482a. It had read the spec and code of b865978 at its start. The ss comparison ran from its own worktree at b865978, so that it could take the tt contours stored under the same spec. Both ran beside flow or CI runs on other cores, so their CPU seconds are high. |
| 712482a | cached flow run, six jobs | Every gate passed at every corner, with a margin budget of 1.992 ps of 2 ps at ss and a spread of 0.107 ps against 0.11 ps. |
| 0ea22f4 | CI run without a job cache, with `amtail compare` at ss on four other cores for its first 58 minutes | 6631 s (111 minutes), the flow 5981 s. Every gate passed at each corner and 386 tests passed, 5.10, 5.04 and 5.07 transients a point. Two of signoff's four faults failed, because a gate stopped the faulted run before OpenSTA's miss was printed (L5). |
| 64b7fb2 | CI run with the job cache of the run of commit 0ea22f4 | 968 s, every contour deck reused, every gate passed at each corner, 386 tests passed, and `signoff run` ended SIGNOFF PASS with 4 of 4 faults caught. The committed reports were published from this run. |
| 6533d4d | CI run with the job cache of the run of commit 64b7fb2 | 829 s, every gate passed at each corner, 386 tests passed, and SIGNOFF PASS with 4 of 4 faults caught. |
| 6fe5247 | flow run at tt, eight jobs, before the repair of the CI budget | Every gate passed. The verification rays from the cold bracket took 8.0 to 9.2 transients a ray on the four full contours. Its tt contour.json is the reference of the leaner decks. |
| 7901ce8 | flow run, eight jobs, the corners side by side and the first 1 ps testbench | The tt contour.json held the same 1324 values as that of commit 6fe5247, none moved by more than 0.02 ps. The tt testbench stopped the run with "timestep too small" (T1). With 0.25 ns phases the spread was 7.09 ps at ss and 0.20 ps at ff (T2). |
| 4f69f88 | flow run, eight jobs, with the job cache of the run of commit 7901ce8 | With 0.25 ns phases at tt the spread was 1.141 ps (captured 1, hold at 0.174 / 0.0186 ns), against 0.334 ps at ss with 0.5 ns phases (T2). |
| bf7338b, 4f69f88 | runs of the second testbench alone at tt, at 1, 2, 3, 4 and 6 preparatory cycles of 0.25 ns phases, at the code of both commits | The needed hold of captured 0 at 135 ps setup moved 0.17 ps between two and six cycles, and 0.05 to 0.08 ps at 0.174 / 0.0186 ns (T3). |
| 731c598 | flow run, eight jobs, with the job cache | With 0.5 ns phases at every corner the spreads were 0.267, 0.334 and 0.203 ps at tt, ss and ff. The worst failing-side gaps of the contour-pair tables were 0.376 and 0.184 ps at tt, and none at ss or ff. |
| 2e11055 | flow run, eight jobs, with the job cache | With the margins set from those spreads, the margin budget missed at tt (2.141 ps against 2 ps, captured 1, hold at 0.0186 / 0.0381 ns), while ss and ff passed every gate. |
| 9dbfb33, d9a8f67 | flow run, eight jobs, with the job cache, on the 7 x 6 tt grid, and the flow of `make test` at the next commit with the cache of that run | Every gate passed at every corner, with a margin budget of 1.966 ps of 2 ps and a margin cover slack of 0.012 ps at tt. |
| 7065bf6 | CI runs without a job cache, one on six cores and one on two, side by side | Six cores 1958 s, two cores 3861 s (`reports/budget.md`). Every gate passed at every corner, 493 tests passed and SIGNOFF PASS with 4 of 4 faults caught in each. 5.05 transients a point over the profile. The committed reports were published from the six-core run. |
| 356ad2a | flow run without a job cache, six jobs | Every gate passed at every corner. Its contour.json at tt, ss and ff is the reference of the deck with one pass rule, and its job cache seeded the later flow runs of the repair. |
| 561a8cd | flow run at tt without a job cache, three jobs, with the contour deck's one pass rule and named states | All 219 contour decks were simulated again. Its tt contour.json equals that of commit 356ad2a in all 8,975 numbers and 928 other values, and evaluations.csv is the same byte for byte (E9). |
| eaca4bd | `tests/test_arcs.py::test_loaded_q_n_speeds_q_beyond_the_kit_tables` | At tt, 0.0186 ns and 23.4 fF, Q rose after 237.15 ps with Q_N at 23.4 fF and after 246.84 ps with Q_N unloaded, against 248.62 ps in the kit's table. |
| c8cef53 | CI runs without a job cache, one on six cores and one on two, side by side | Six cores 1882 s, two cores 3751 s, over the 60 minutes of CI (`reports/budget.md`). Every gate passed at every corner, 644 tests passed and SIGNOFF PASS with 4 of 4 faults caught in each. The two runs simulated the same 635 decks and stored the same contours. The committed reports were published from the six-core run. |
| a071d57 | CI runs without a job cache, one on six cores and one on two, side by side, with the sign-off beside the tests | Six cores 1992 s, two cores 3918 s, over the 60 minutes of CI (`reports/budget.md`). Every gate passed at every corner, 644 tests passed and SIGNOFF PASS with 4 of 4 faults caught in each. The same 635 decks and the same contours as the runs of commit c8cef53. |
| 14944bc | probe runs of the delay deck | The sg13g2_inv_1 tables of the CI libraries missed their bound in the middle of grid cells of the first load interval at tt and ff, by up to -6.17% (tt, 1.8852 ns and 0.0038 pF, cell_rise). Against a 0.25 ps step, the 5 ps step moved delays by up to 0.253 ps and transitions by up to 0.893 ps over 300 points of the CI delay grids of sg13g2_inv_1 and sg13g2_dfrbp_1 at tt, ss and ff, and moved the ss cell middle at 0.1353 ns and 0.0038 pF from -5.02% to -4.98% (A1). |
| d79bf24 | flow run without a job cache, eight jobs | Every gate passed at every corner. The inverter grids gained 0.0381 ns and 0.0038 pF at each corner, and the tt grid of sg13g2_dfrbp_1 gained 0.0038 pF. Against 0.25 ps direct runs, the written cell_rise of sg13g2_inv_1 at 0.0038 pF was -1.74% at tt and 1.8852 ns, -1.20% at ss and -1.26% at ff at 0.1353 ns (A1). |
| ef5692a | CI runs without a job cache, one on six cores and one on two, side by side, on a machine about twice as fast per ngspice CPU second as that of the earlier pairs | Six cores 824 s, two cores 1662 s (`reports/budget.md`). Every gate passed at every corner, 665 tests passed and SIGNOFF PASS with 4 of 4 faults caught in each. The committed reports were published from the six-core run. |
| e16af79 | flow run, six jobs, and probe runs of the chain deck | Every gate passed at every corner. Timed on its CI libraries, the inverter chains into D missed 10% in 8 of 24 rows: +11.00% at ff (3 inverters from 0.174 ns, rise), +10.69% at tt and +10.14% at ss (2 inverters from 0.174 ns, rise). Against a 0.1 ps step, the chain deck's 1 ps step moved every chain at ff by at most 0.02 ps and a 5 ps step by up to 0.30 ps (A2). |
| before 17fd140 | flow run with the charge counted up to the pin's threshold at 0.0186 ns, and probe runs of the capacitance deck | Every gate passed, with the chains at worst -8.74% at ss (3 inverters from 0.0966 ns, rise). Against the capacitor that gives an sg13g2_inv_1 driver, driven at 0.0966 ns, the same delay as A of sg13g2_inv_1 or D of sg13g2_dfrbp_1, the capacitances lay 2 to 7% below at 0.0186 ns, 2.1% below to 1.1% above at 0.0381 ns and 3 to 6% above at 0.0966 ns, at tt, ss and ff. At ss an sg13g2_inv_1 driven at 0.0339 ns gave a 20-80% output slew of 27.85 ps into A of another and 24.97 ps into 2.32 fF (A2). |
| 17fd140 | flow run of the working copy that became this commit, six jobs, with a job cache | Every gate passed at every corner. Chains at worst -5.69% at tt, -7.57% at ss (3 inverters from 0.0966 ns, rise) and -3.50% at ff (2 inverters from 0.174 ns, fall); shift register within -1.08% (A2). |
| 17fd140 | CI runs without a job cache, one on six cores and one on two, side by side | Status 2 in both, six cores 1096 s and two cores 1905 s. The flow's gates and 682 tests passed, and signoff's arcs check failed 6 of 96 items: it compares pin capacitance with the charge of a whole edge over the whole swing, which was 40 to 48% above the written capacitance of A of sg13g2_inv_1 and CLK of sg13g2_dfrbp_1 at every corner (A2). |
| 9029b5f | CI runs without a job cache, one on six cores and one on two, the two-core run started 13 minutes after the other | Six cores 938 s, two cores 1808 s (`reports/budget.md`). Every gate passed at every corner, 682 tests passed and SIGNOFF PASS with 4 of 4 faults caught in each. The chains lay within -5.69% at tt, -7.57% at ss and -3.50% at ff, and the shift register within -1.08%. The committed reports were published from the six-core run. |
| f8cd846 | flow run without a job cache, six jobs, and OpenSTA on copies of its libraries with the capacitances replaced | Every gate passed. Timed on its libraries, the chains of four, six and eight inverters and the fanout paths of commit 11467e6 missed 10%: chains of eight -13.04% at tt, -14.50% at ss and -9.91% at ff, the open fanout path -12.75%, -13.31% and -11.79%. The capacitor that gives a probe inverter on the driver's output the arrival of the real pin left -9.39% at ss, the capacitor that crosses the far slew threshold with the pin -9.70% at ss, and A fitted to the delay of each stage of an endless chain two-inverter chains +11.5 to +12.7%. A alone scaled by 1.3 left at worst 5.9 to 7.2% (A3). |
| 11467e6 | flow run of the working copy that became this commit, without a job cache, six jobs | Every gate passed at every corner. Timed paths at worst +7.31% at tt and +8.08% at ss (2 inverters from 0.174 ns, rise) and -6.45% at ff (Q into 8 inverters, the others open, rise). Chains of eight lay within -3.1% to -0.9%, and from the chains of six and eight each further stage adds about -7.3% at tt, -5.7% at ss and -8.3% at ff of its own delay. A fitted 3.30 / 3.35 fF at tt, 3.28 / 3.21 fF at ss and 3.37 / 3.43 fF at ff (rise / fall), D 1.71 / 1.68, 1.80 / 1.66 and 1.24 / 1.32 fF (A3). |
| 11467e6 | probe runs of the capacitance deck, fitted on the tables of that flow run | Against a 0.05 ps step, 0.25 ps moved every fitted capacitance of both cells by at most 0.0028 fF at tt, 0.0020 fF at ss and 0.0118 fF at ff (D falling), and 0.5 ps by at most 0.0030 fF. |
| 11467e6 | CI runs without a job cache, one on six cores and one on two, side by side for the whole six-core run | Six cores 1094 s, two cores 2035 s (`reports/budget.md`). Every gate passed at every corner, 712 tests passed and SIGNOFF PASS with 4 of 4 faults caught in each. The committed reports were published from the six-core run. |
