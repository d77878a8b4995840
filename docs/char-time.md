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

## By kind of job: 4022a1d (first run) beside 4022a1d (last run)

A search is one constraint's bisection (a latch's hold apart from the setup it starts from);
timing, leakage and fmax are one job per cell and corner. The share is of the command's CPU.

| job | corner | searches / jobs | decks a search, 4022a1d | decks a search, 4022a1d | CPU (s), 4022a1d | CPU (s), 4022a1d | share, 4022a1d | share, 4022a1d |
|---|---|---|---|---|---|---|---|---|
| timing | ss | 14 | 1.0 | 1.0 | 167 | 167 | 7.1 % | 7.1 % |
| timing | tt | 14 | 1.0 | 1.0 | 174 | 174 | 7.4 % | 7.4 % |
| leakage | ss | 14 | 2.0 | 2.0 | 13 | 13 | 0.5 % | 0.5 % |
| leakage | tt | 14 | 2.0 | 2.0 | 12 | 12 | 0.5 % | 0.5 % |
| setup | ss | 14 | 13.4 | 13.4 | 114 | 114 | 4.8 % | 4.8 % |
| setup | tt | 14 | 13.4 | 13.4 | 115 | 115 | 4.9 % | 4.9 % |
| hold | ss | 14 | 13.0 | 13.0 | 100 | 100 | 4.3 % | 4.3 % |
| hold | tt | 14 | 13.0 | 13.0 | 111 | 111 | 4.7 % | 4.7 % |
| recovery | ss | 3 | 14.0 | 14.0 | 22 | 22 | 0.9 % | 0.9 % |
| recovery | tt | 3 | 14.0 | 14.0 | 24 | 24 | 1.0 % | 1.0 % |
| removal | ss | 3 | 13.0 | 13.0 | 20 | 20 | 0.9 % | 0.9 % |
| removal | tt | 3 | 13.0 | 13.0 | 21 | 21 | 0.9 % | 0.9 % |
| min pulse width | ss | 66 | 13.0 | 13.0 | 498 | 498 | 21.2 % | 21.2 % |
| min pulse width | tt | 66 | 13.0 | 13.0 | 482 | 482 | 20.5 % | 20.5 % |
| fmax | ss | 7 | 12.0 | 12.0 | 214 | 214 | 9.1 % | 9.1 % |
| fmax | tt | 7 | 12.0 | 12.0 | 231 | 231 | 9.8 % | 9.8 % |
| extraction (Magic), the characterizer's Python | both | - | - | - | 33 | 33 | 1.4 % | 1.4 % |
| **all** | both | - | - | - | **2351** | **2351** | 100 % | 100.0 % of the first |
