# Characterization time

`make bench-char` runs `kudu-pulse char` (extraction, every cell and the kit's latch and
flip-flop at tt and ss, Liberty and datasheets) into an empty folder, pinned to 2 cores
(`taskset -c 0,1`), and adds a run below. The command's CPU seconds are its rusage (every
process it waited for: ngspice, Magic, its own Python); each ngspice run's are its own
(wait4; in a session, the process's between one run and the next), summed by kind of job.
The target `char_cpu` of `targets.toml` reads the last run's CPU (s). Written from
docs/char-time.json by `make bench-char`.

| date | commit | cores | CPU (s) | CPU (min) | wall (s) | decks | decks' CPU (s) |
|---|---|---|---|---|---|---|---|
| 2026-12-17 | 4022a1d | 2 | 2351 | 39.2 | 1201 | 2870 | 2318 |
| 2026-12-17 | fbab9eb | 2 | 1006 | 16.8 | 506 | 1806 | 983 |

## By kind of job: 4022a1d (first run) beside fbab9eb (last run)

A search is one constraint's bisection (a latch's hold apart from the setup it starts from);
timing, leakage and fmax are one job per cell and corner. The share is of the command's CPU.

| job | corner | searches / jobs | decks a search, 4022a1d | decks a search, fbab9eb | CPU (s), 4022a1d | CPU (s), fbab9eb | share, 4022a1d | share, fbab9eb |
|---|---|---|---|---|---|---|---|---|
| timing | ss | 14 | 1.0 | 1.0 | 167 | 130 | 7.1 % | 12.9 % |
| timing | tt | 14 | 1.0 | 1.0 | 174 | 149 | 7.4 % | 14.8 % |
| leakage | ss | 14 | 2.0 | 2.0 | 13 | 10 | 0.5 % | 1.0 % |
| leakage | tt | 14 | 2.0 | 2.0 | 12 | 12 | 0.5 % | 1.2 % |
| setup | ss | 14 | 13.4 | 6.4 | 114 | 26 | 4.8 % | 2.6 % |
| setup | tt | 14 | 13.4 | 10.1 | 115 | 50 | 4.9 % | 5.0 % |
| hold | ss | 14 | 13.0 | 4.5 | 100 | 20 | 4.3 % | 2.0 % |
| hold | tt | 14 | 13.0 | 6.9 | 111 | 42 | 4.7 % | 4.2 % |
| recovery | ss | 3 | 14.0 | 6.7 | 22 | 6 | 0.9 % | 0.5 % |
| recovery | tt | 3 | 14.0 | 13.0 | 24 | 12 | 1.0 % | 1.2 % |
| removal | ss | 3 | 13.0 | 7.7 | 20 | 6 | 0.9 % | 0.6 % |
| removal | tt | 3 | 13.0 | 11.0 | 21 | 10 | 0.9 % | 1.0 % |
| min pulse width | ss | 66 | 13.0 | 6.8 | 498 | 135 | 21.2 % | 13.4 % |
| min pulse width | tt | 66 | 13.0 | 9.1 | 482 | 207 | 20.5 % | 20.6 % |
| fmax | ss | 7 | 12.0 | 8.4 | 214 | 45 | 9.1 % | 4.4 % |
| fmax | tt | 7 | 12.0 | 15.9 | 231 | 123 | 9.8 % | 12.2 % |
| extraction (Magic), the characterizer's Python | both | - | - | - | 33 | 23 | 1.4 % | 2.3 % |
| **all** | both | - | - | - | **2351** | **1006** | 100 % | 42.8 % of the first |
