# Test time

`make time` clones HEAD into a fresh folder and runs `.ci/run` there (`CI=true`,
an empty HOME, pinned to 2 cores with `taskset -c 0,1`), then adds a row below:
the seconds `make test` itself reported. The target `test_time` of
`targets.toml` reads the last row.

| date | commit | cores | make test (s) | make test (min) | outcome |
|---|---|---|---|---|---|
| 2026-12-16 | a663e29 | 2 | 1735 | 28.9 | 221 passed |
| 2026-12-16 | 2325b04 | 2 | 1119 | 18.6 | 273 passed |
| 2026-12-17 | 6595229 | 2 | 1722 | 28.7 | 334 passed |
| 2026-12-17 | d3ba7b0 | 2 | 1937 | 32.3 | 336 passed |
| 2026-12-17 | 2219e70 | 2 | 1374 | 22.9 | 335 passed |
| 2026-12-17 | 03cacb7 | 2 | 1311 | 21.9 | 395 passed |
| 2026-12-17 | 9bb56bb | 2 | 1356 | 22.6 | 484 passed |
| 2026-12-17 | 7f89938 | 2 | 1908 | 31.8 | 484 passed |
| 2026-12-17 | 7f89938 | 2 | 2228 | 37.1 | 484 passed |
| 2026-12-17 | f64e97a | 2 | 3510 | 58.5 | 438 passed |
| 2026-12-17 | 236746a | 2 | 3196 | 53.3 | 438 passed |
| 2026-12-17 | cd3fff5 | 2 | 1699 | 28.3 | 544 passed |
| 2026-12-18 | d6e8730 | 2 | 1773 | 29.6 | 651 passed |
| 2026-12-18 | 4f77201 | 2 | 1631 | 27.2 | 721 passed |
| 2026-12-18 | c4af70a | 2 | 1499 | 25.0 | 721 passed |
| 2026-12-18 | 278d34b | 2 | 1487 | 24.8 | 721 passed |
| 2026-12-18 | 878198d | 2 | 1641 | 27.4 | 721 passed |
| 2026-12-18 | 64eb613 | 2 | 1698 | 28.3 | 769 passed |
| 2026-12-18 | c45af35 | 2 | 1455 | 24.2 | 770 passed |
| 2026-12-18 | fe0725c | 2 | 1521 | 25.4 | 770 passed |
| 2026-12-18 | 51a9a23 | 2 | 1600 | 26.7 | 828 passed |
| 2026-12-18 | a6c65e5 | 2 | 1591 | 26.5 | 828 passed |
| 2026-12-18 | f7d45f5 | 2 | 1990 | 33.2 | 864 passed |
| 2026-12-18 | 2f85819 | 2 | 1847 | 30.8 | 864 passed |
| 2026-12-18 | 3cbc893 | 2 | 1677 | 27.9 | 953 passed |
| 2026-12-18 | 32f5443 | 2 | 1879 | 31.3 | 953 passed |
| 2026-12-18 | c2d79e2 | 2 | 1851 | 30.9 | 971 passed |
| 2026-12-18 | 4573a37 | 2 | 1725 | 28.8 | 971 passed |
| 2026-12-18 | 14d8f6c | 2 | 1732 | 28.9 | 1040 passed |
| 2026-12-18 | 8d1ca92 | 2 | 1920 | 32.0 | 1041 passed |
| 2026-12-19 | 5296c4b | 2 | 1934 | 32.2 | 1041 passed |
| 2026-12-20 | 950fe02 | 2 | 3865 | 64.4 | 1 failed, 1093 passed |
| 2026-12-20 | 95ddeca | 2 | 4115 | 68.6 | 1094 passed |
| 2026-12-20 | 4e176ce | 2 | 3970 | 66.2 | 1153 passed |
