# check-liberty time

`make bench-check` runs `kudu-pulse check-liberty` on both committed Liberty files
(every cell, the datasheets' figures too) into an empty run folder, pinned to 2
cores with `taskset -c 0,1`, and adds a row below. The target `check_time` of
`targets.toml` reads the last row.

| date | commit | cores | check (s) | check (min) | outcome |
|---|---|---|---|---|---|
| 2026-12-17 | 236746a | 2 | 299 | 5.0 | every entry agrees |
| 2026-12-20 | 95ddeca | 2 | 371 | 6.2 | every entry agrees |
