# Convergence study of the transient settings

Written by `valley-temp convergence --report` (src/convergence.rs), run convergence-cedc31c2a238, ngspice ngspice-45, profile sample.
32 points: every arc's slowest states at the smallest slew and load at the highest supply and 25 C, at the largest slew and load at the lowest supply and the coldest temperature, and a2bb2oi_1 mid-grid at the lowest supply and the hottest temperature. Each knob is tightened twofold alone; a move past the larger of 0.5% and 0.2 ps misses. The cost a transient is the time inside the base run's transients (from a fresh cache, on the run's workers side by side) over their count, two a point, one an edge. 6 workers ran side by side.

| # | options | steps | reltol | abstol | vntol | chgtol | trtol | largest step | holds | ms a transient |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | `noinit klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7` | 20 | 41.82 | 0.00 | 0.00 | 41.82 | 41.82 | 52.69 | no | 11.2 |
| 1 | `noinit klu method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=7` | 20 | 8.46 | 0.44 | 0.04 | 6.70 | 8.49 | 6.94 | no | 15.1 |
| 2 | `noinit klu method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=1` | 50 | 1.41 | 0.02 | 0.44 | 1.06 | 1.41 | 1.99 | no | 26.2 |
| 3 | `noinit klu method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=0.5` | 100 | 0.96 | 0.12 | 0.03 | 0.52 | 0.88 | 0.91 | yes | 35.9 |
| 4 | `noinit klu method=trap reltol=5e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=0.5` | 100 | 0.82 | 0.03 | 0.25 | 0.62 | 0.82 | 0.62 | yes | 33.1 |
| 5 (the decks') | `noinit klu method=gear reltol=5e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=0.5` | 100 | 0.68 | 0.00 | 0.13 | 0.34 | 0.68 | 0.54 | yes | 36.1 |
| 6 | `noinit klu method=gear reltol=2.5e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=0.5` | 200 | 0.45 | 0.02 | 0.01 | 0.30 | 0.42 | 0.55 | yes | 52.7 |

Each knob column gives the worst move over all points and figures as a share of its limit. The worst moves:

- 0: largest step halved, light a2bb2oi_1 A1_N_Y_pos_001 A2_N=0 B1=0 B2=1 tt_025C_1v80 FallTransition: 47.5818 ps to 35.0460 ps (52.69 of the limit)
- 1: trtol halved, heavy nand2_1 B_Y_neg A=1 tt_n40C_1v20 FallTransition: 2843.6800 ps to 2722.9200 ps (8.49 of the limit)
- 2: largest step halved, mid a2bb2oi_1 A1_N_Y_pos_010 A2_N=0 B1=1 B2=0 tt_125C_1v20 RiseTransition: 396.3550 ps to 392.4030 ps (1.99 of the limit)
- 3: reltol halved, mid a2bb2oi_1 A2_N_Y_pos_000 A1_N=0 B1=0 B2=0 tt_125C_1v20 FallTransition: 116.2670 ps to 115.7070 ps (0.96 of the limit)
- 4: trtol halved, heavy clkinv_8 A_Y_neg  tt_n40C_1v20 FallTransition: 2572.4300 ps to 2561.9400 ps (0.82 of the limit)
- 5: trtol halved, mid a2bb2oi_1 A1_N_Y_pos_010 A2_N=0 B1=1 B2=0 tt_125C_1v20 FallTransition: 115.5660 ps to 115.1720 ps (0.68 of the limit)
- 6: largest step halved, mid a2bb2oi_1 A2_N_Y_pos_000 A1_N=0 B1=0 B2=0 tt_125C_1v20 FallTransition: 115.4330 ps to 115.1180 ps (0.55 of the limit)
