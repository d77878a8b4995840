# kudu-pulse

A cell library for the open IHP SG13G2 130 nm kit: KLayout PCells and standard
cells for the pulsed-latch shift register of paper 000 in `../shared/papers`
(static differential sense-amplifier shared pulsed latches, delayed pulses fired
in reverse order), and TSPC dividers that make and count its clock.
Every cell is generated: devices are placed and Metal1/Metal2 routed by OR-Tools
CP-SAT (z3 for yes/no track-count bounds) from one rule table the project owns,
deterministically (fixed seed, one worker, deterministic-time limits).

```sh
make cells      # set-up (.venv from PyPI) and every cell and view into build/
make test       # the test suite (builds what it needs; prints each test's time)
```

Both need the machine's tools where they lie: KLayout, ngspice, Icarus Verilog,
the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) and `$PYTHON_EXE` (a Python
with klayout, pandas, docopt) to run the kit's `run_drc.py` / `run_lvs.py`.
The venv is made from `/usr/bin/python3` (3.13, the interpreter KLayout embeds),
so the PCell library loads inside `klayout` as well. Python packages, pinned in
`pyproject.toml` so that builds are byte-identical: `ortools`, `z3-solver`,
`klayout`, `pytest`. All are served under their own names; none is replaced.

## The flow a cell takes

| stage | package | what |
|---|---|---|
| rules | `kudu_pulse/rules/sg13g2.toml` | every layer and every rule value, keyed by the kit's rule names (Act_a, Gat_b, Cnt_c, M1_b, V1_a, ...); row height 3.78, CoreSite 0.48, grid 0.005 |
| solve | `kudu_pulse/solve/` | `place.py` CP-SAT finger order/flip (width, then channel density, wire length, N/P gate alignment); `maze.py` negotiated Steiner trees as a hint; `route.py` CP-SAT routing of GatPoly/Metal1/Metal2 with Cont/Via1, spacing as constraints; `fit.py` z3 track-count bound |
| layout | `kudu_pulse/layout/` | the frame (diffusion, gates, straps, wells, ties, rails), terminals, pin labels |
| pcells / cells | `kudu_pulse/pcells/`, `kudu_pulse/cells/` | five PCell specs; row cells = hand-written schematic (`schematics/*.cdl`) + Verilog model + one line in `cells.toml` |
| views | `kudu_pulse/views/` | GDS (no timestamps), LEF, placement JSON, PNG pictures |
| signoff | `kudu_pulse/signoff/` | the kit's `run_drc.py --no_density` (errors counted from the lyrdb files), the kit's KLayout LVS (outcome read from the log), XOR against the kit's cells, abutment arrays |
| char | `kudu_pulse/char/` | ngspice benches on the schematics (`docs/sizing.md`) |

`--rules FILE` (CLI) or `rules=` (API) selects another rule table.
The chosen placement of every built cell is written beside it as
`<cell>.placement.json` (device order, flips, x positions, tracks, objective).

## Command line

```sh
kudu-pulse pcell --list                       # each PCell and its parameters (JSON)
kudu-pulse pcell mos_stack type=pmos w=2u ng=2 nser=2 -o build/x.gds --netlist build/x.cdl
kudu-pulse drc build/x.gds                    # per-rule counts, exit 1 on any error
kudu-pulse lvs build/x.gds build/x.cdl --cell mos_stack   # exit 1 on mismatch
kudu-pulse sweep tests/cases/pcell_sweep.toml -o build/pcells
kudu-pulse cells [NAME ...] -o build/cells    # row cells: GDS, LEF, placement
kudu-pulse cells --list                       # one JSON object per row cell
```

A bad parameter (not a number, below the table's minimum, zero fingers, unknown
type) stops with exit 2 and a message naming the parameter, the value and the
rule; no partial GDS or netlist is left.

## PCells (Release 1)

Library `kudu_pulse` in KLayout. Open it in the GUI with `make klayout` (that is
`klayout -e -rm kudu_pulse/pcells/register.py` with the venv's packages); the
PCells are then under the library `kudu_pulse` in the cell browser. Every
parameter is a string with units (`0.5u`, `500n`; a bare number is um).
The CDL netlist of an instance is written from its parameters, never extracted.

| PCell | parameters (default: meaning) |
|---|---|
| `mos_stack` | `type`=nmos: nmos or pmos (sg13_lv)<br>`w`=1u: width of each device (all its fingers)<br>`l`=(empty): gate length (empty: the table's minimum, Gat_a1/Gat_a2)<br>`ng`=1: fingers in parallel per device<br>`nser`=1: devices in series<br>`strips`=(empty): nets of the diffusion strips S,...,D of one stack (default S,n1,..,D)<br>`gates`=(empty): gate nets of the series devices (default G or G1..Gn)<br>`bulk`=(empty): bulk net (default VSS for nmos, VDD for pmos) |
| `tgate` | `wn`=0.5u: NMOS width<br>`wp`=0.5u: PMOS width<br>`l`=(empty): gate length<br>`ng`=1: fingers in parallel per device<br>`a`=A: one side<br>`b`=B: other side<br>`c`=C: NMOS gate<br>`cb`=CB: PMOS gate |
| `xcouple` | `type`=inverters: nmos, pmos or inverters<br>`wn`=0.5u: NMOS width<br>`wp`=0.5u: PMOS width<br>`l`=(empty): gate length<br>`ng`=1: fingers in parallel per device<br>`q`=Q: one storage node<br>`qb`=QB: the other storage node |
| `clkfoot` | `w`=2u: total width<br>`l`=(empty): gate length<br>`ng`=4: fingers<br>`clk`=CLK: gate (clock) net<br>`d`=D: drain net<br>`s`=VSS: source net |
| `tap` | `type`=ptap: ptap or ntap<br>`length`=2u: strip length<br>`net`=(empty): net (default VSS for ptap, VDD for ntap) |

Free-standing PCells draw their ties with the kit's ptap1/ntap1 recognition
(the CDL lists them as `R... ptap1` / `ntap1`), so a tap strip is checked by LVS.

The sweep of `tests/cases/pcell_sweep.toml` (43 instances), as `make cells` leaves it:

![PCell sweep](docs/img/pcell_sweep.png)

## Row cells (Release 2)

Height 3.78 um, width a multiple of the 0.48 um CoreSite, origin (0,0),
prBoundary drawn, Metal1 rails 0.44 um centred on y=0 and y=3.78, wells and ties
drawn as the kit's cells do, so they abut `sg13g2_stdcell`. Pins are Metal1 with
labels. Each cell is its hand-written schematic
(`kudu_pulse/cells/schematics/<cell>.cdl`), its Verilog model
(`kudu_pulse/cells/verilog/<cell>.v`) and one entry in `cells.toml`; its committed
views are `kudu_pulse/cells/placement/<cell>.placement.json` and
`kudu_pulse/cells/lef/<cell>.lef` (`make cells` rewrites them; the tests check
they equal a fresh build). Sizing at schematic level: `docs/sizing.md`
(generated by `python -m kudu_pulse.char.sizing`).

| cell | transistors | width in sites | schematic sizing, tt / ss (docs/sizing.md) | layout |
|---|---|---|---|---|
| `kp_plat_x1` | 7 | 8 (3.84 um) | min write pulse 91 / 147 ps | ![kp_plat_x1](docs/img/cells/kp_plat_x1.png) |
| `kp_plat_x2` | 7 | 12 (5.76 um) | min write pulse 87 / 142 ps | ![kp_plat_x2](docs/img/cells/kp_plat_x2.png) |
| `kp_tlat_x1` | 11 | 10 (4.8 um) | min write pulse 71 / 110 ps | ![kp_tlat_x1](docs/img/cells/kp_tlat_x1.png) |
| `kp_cpg_n` | 12 | 13 (6.24 um) | pulse width 180 / 291 ps | ![kp_cpg_n](docs/img/cells/kp_cpg_n.png) |
| `kp_cpg_w` | 12 | 14 (6.72 um) | pulse width 310 / 505 ps | ![kp_cpg_w](docs/img/cells/kp_cpg_w.png) |
| `kp_pdly` | 8 | 9 (4.32 um) | A->Y rise 424 / 695 ps | ![kp_pdly](docs/img/cells/kp_pdly.png) |
| `kp_tspc_div2_x1` | 13 | 11 (5.28 um) | fmax 6.56 / 4.06 GHz | ![kp_tspc_div2_x1](docs/img/cells/kp_tspc_div2_x1.png) |
| `kp_tspc_div2_x2` | 13 | 13 (6.24 um) | fmax 6.53 / 4.16 GHz | ![kp_tspc_div2_x2](docs/img/cells/kp_tspc_div2_x2.png) |
| `kp_tspc_div2r_x1` | 15 | 12 (5.76 um) | fmax 6.78 / 4.16 GHz | ![kp_tspc_div2r_x1](docs/img/cells/kp_tspc_div2r_x1.png) |
| `kp_tspc_div2r_x2` | 15 | 17 (8.16 um) | fmax 6.28 / 3.97 GHz | ![kp_tspc_div2r_x2](docs/img/cells/kp_tspc_div2r_x2.png) |
| `kp_tspc_div23` | 28 | no layout yet | fmax /2 6.41 / 4.06, /3 6.66 / 4.28 GHz | - |
| `kp_cntbit` | 25 | no layout yet | fmax 5.91 / 3.59 GHz | - |

`kp_tspc_div23` and `kp_cntbit` have their schematic, Verilog
model and sizing but no layout yet (`layout = false` in `cells.toml`): their
finger placement needs all four channel tracks of the row (channel density 4 at
any width) and the router finds no legal Metal1/Metal2 routing within its
limits, so they are not built, and the tests do not cover them.

## Status

Open work and known gaps are noted in the project's issues.
