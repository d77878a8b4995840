# kudu-pulse

A cell library for the open IHP SG13G2 130 nm kit: KLayout PCells and standard
cells for the pulsed-latch shift register of "Low-Power and Area-Efficient Shift
Register Using Digital Pulsed Latches" (Sections II.A and II.B: static
differential sense-amplifier shared pulsed latches, delayed pulses fired in
reverse order), and TSPC dividers that make and count its clock.
Every cell is generated: devices are placed and Metal1/Metal2 routed by OR-Tools
CP-SAT (z3 for yes/no track-count bounds) from one rule table the project owns,
deterministically (fixed seed, one worker, deterministic-time limits).

<!-- status: written by `kudu-pulse targets --publish` from UNMET.md -->
**Status.** Built and proved: Release 1, Release 2. Open: 8 target figure(s) not met (plat_mpw_tt, plat_mpw_ss, plat_clock_cap_tt, plat_area, div2_fmax_tt, div2_fmax_ss, shift_rate_k4_tt, test_time) and 19 promise(s) of the specification not built yet (Release 3: r3_double_site, r3_slice4, r3_dpg4, r3_presc45, r3_liberty, r3_datasheets, r3_proof_chain_patterns, r3_proof_ratios, r3_fault_forward_order, r3_fault_swapped_latch; Release 4: r4_shuttle_block, r4_fill, r4_equation2; the next release: next_bidir_latch, next_presc89; the other papers: other_tg_pulsed_latch, other_counter_decoder_pulses, other_register_n512, other_cbs_ip_flipflop), and 3 fault(s) found and not fixed (leakage_states, kit_columns_not_simulated, description_words). [UNMET.md](UNMET.md) lists each with its goal, the tests that will prove it, or why it is not fixed.
<!-- end of status -->

```sh
make cells      # set-up (.venv from PyPI) and every cell and view into build/
make test       # the test suite (builds what it needs; prints each test's time)
```

CI runs `.ci/run`: it checks every tool the tests call (`.ci/tools.sh`: klayout,
magic, netgen, ngspice, iverilog/vvp, sta, openroad, yosys, the kit at
`$PDK_ROOT/ihp-sg13g2`, ORFS at `$FLOW_HOME`, `$PYTHON_EXE` with klayout, pandas
and docopt), installs what is missing and installable (Debian packages with
`apt-get`, a `.venv-kit` from PyPI for `$PYTHON_EXE`), names what is not, then
runs `make test` and prints [UNMET.md](UNMET.md) last. No test is skipped: a
missing tool or kit fails naming it, and the CLI stops with exit 2 and a message
naming the kit path and what is missing, writing nothing.

```sh
make time       # make test on a clean clone of HEAD, pinned to 2 cores: docs/test-time.md
make release    # tag v<version> with notes; refused while UNMET.md holds a row (any table)
make extraction # Magic beside klayout-pex on the characterized cells: docs/extraction.md, README figures
make check-liberty  # every entry of both Liberty files against decks of its own (exit 1 naming any)
make bench-check    # the same pinned to 2 cores from an empty run folder: docs/check-time.md
make bench-char     # kudu-pulse char pinned to 2 cores, its CPU seconds by kind of job: docs/char-time.md
make calibration    # check-liberty on the kit's latch, flip-flop and inverter: docs/calibration.md, README figures
```

Both need the machine's tools where they lie: KLayout, Magic, Netgen, ngspice, Icarus
Verilog, OpenSTA (`sta`), OpenROAD with ORFS at `$FLOW_HOME`,
the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) and `$PYTHON_EXE` (a Python
with klayout, pandas, docopt) to run the kit's `run_drc.py` / `run_lvs.py`.
The venv is made from `/usr/bin/python3` (3.13, the interpreter KLayout embeds),
so the PCell library loads inside `klayout` as well. Python packages, pinned in
`pyproject.toml` so that builds are byte-identical: `ortools`, `z3-solver`,
`klayout`, `pytest`. All are served under their own names; none is replaced.
Every run is deterministic: CP-SAT with one worker, a fixed seed and
deterministic-time limits, `PYTHONHASHSEED=0`, `OR_SEED` in the flow; ngspice
one thread a run, the kit's KLayout DRC on one thread (KLayout's threaded deep
mode crashes at random in the kit's maximal deck; one thread is no slower here).
The same holds from host to host on x86_64 only through `make`: glibc's libm
picks its exp, log and pow by the CPU, and its fused-multiply-add versions
differ from the SSE2 ones in the last bit, enough to move a simulated delay and
so a published figure in its last printed digit; the Makefile exports
`GLIBC_TUNABLES=glibc.cpu.hwcaps=-FMA,-FMA4` so that every process takes the
SSE2 code (`tests/test_same_arithmetic.py`). A `kudu-pulse` command run outside
`make` without it may give figures that differ in the last digit from the
committed ones on a CPU with FMA. KLayout's LVS under klayout-pex numbers a
cell's devices and nets differently from run to run (and gives a net's bare
name to one of its nodes or another), and ngspice's result follows the order of
the text it reads: klayout-pex's netlist is simulated in a canonical form, every
inner node named by its place in the circuit (nothing of its old name used but
the port or port's net it lies on) and the lines sorted
(`kudu_pulse/signoff/relabel.py`, `tests/test_relabel.py`).

## Targets, the promises, and what is not met yet

[targets.toml](targets.toml) lists each figure the library owes (value, unit,
at most / at least, the command that measures it), every promise of the specification
(`[[promise]]`: each cell, proof, block, view and planted fault, built or not,
with the pytest node ids that prove it), every fault found and not fixed yet
(`[[find]]`: what was found and why it is not fixed) and the test block's constraints.
`kudu-pulse targets` measures every figure on the characterized library (the
same results as the datasheets; `make cells` runs it last), asks pytest which
tests it collects (`pytest --collect-only`), and writes [UNMET.md](UNMET.md):
one table of the targets not met, one of the promises whose proving tests
do not all exist yet, and one of the faults found and not fixed. A promise
leaves the list only when its tests exist, and one whose proof is removed comes
back. `tests/test_targets.py` fails when the committed list differs from the one
written now (other rows, other text, or a value more than 2 % away), and `make
release` refuses while any table holds a row. The status paragraph at the top is written from UNMET.md by
`kudu-pulse targets --publish`. Test time is measured by `make time`, never by
a test.

Every figure this README states that a command measures is written by that
command between markers (the status, the cell table, and the extraction,
calibration and block figures), and the test named for it in
`tests/test_readme_figures.py` compares it with a fresh run of this commit.
Every other number with a unit here is a setting, listed in
`tests/cases/readme_settings.toml` with the file and the text that set it; a
figure that is neither, or a setting its source no longer holds, fails the test.

No project file credits its work to anyone (`tests/test_doer_words.py`): none
holds words that give a schematic, a layout, a size or an instance a doer (a
pronoun that speaks for the writer, a role, a reader of the files) or a manner
of work other than the files' own. What such a line would mean is said as a
property of the file: each schematic is written from its circuit as text, never
derived from the layout; the test block's cells are instances written out one by
one in `flow/kp_block.v`, never inferred by synthesis. The words, each with
texts it must find and texts like them it must not, are
`tests/cases/doer_words.toml`; every file of the project is read (a Python
file's comments, strings and, for the words of a manner of work, identifiers; a
PNG's text chunks; any other file whole) but for `tests/fixtures` and that list,
and a file it cannot read or of a kind it does not know is an error. It reads
words, not meaning: a sentence that credits the work without any word on the
list passes.

## The flow a cell takes

| stage | package | what |
|---|---|---|
| rules | `kudu_pulse/rules/sg13g2.toml` | every layer and every rule value, keyed by the kit's rule names (Act_a, Gat_b, Cnt_c, M1_b, V1_a, ...); row height 3.78, CoreSite 0.48, grid 0.005 |
| solve | `kudu_pulse/solve/` | `place.py` CP-SAT finger order/flip (width, then channel density, wire length, N/P gate alignment); `maze.py` negotiated Steiner trees as a hint; `route.py` CP-SAT routing of GatPoly/Metal1/Metal2 with Cont/Via1, spacing as constraints; `fit.py` z3 track-count bound |
| layout | `kudu_pulse/layout/` | the frame (diffusion, gates, straps, wells, ties, rails), terminals, pin labels |
| pcells / cells | `kudu_pulse/pcells/`, `kudu_pulse/cells/` | five PCell specs; row cells = a schematic written from the circuit (`schematics/*.cdl`) + Verilog model + one line in `cells.toml` |
| views | `kudu_pulse/views/` | GDS (no timestamps), LEF, placement JSON, PNG pictures |
| signoff | `kudu_pulse/signoff/` | the kit's `run_drc.py --no_density` (errors counted from the merged lyrdb of both its decks, main and sg13g2_maximal), the kit's KLayout LVS (outcome read from the deck's log), run twice on a cell: as the deck is, which matches a flat cell's pins by name, then on a wrapper that instances the cell by position in its declared port order (a library cell's Verilog model), so two ports exchanged in the schematic's `.SUBCKT` line mismatch; MOS W and L are compared exactly, so one grid step off mismatches; a deck that does not run to its end is an error naming it, never a violation or a mismatch; XOR of Activ, GatPoly and Metal1 against every cell of the kit's GDS libraries (standard cells, I/O, primitives, SRAM), each of ours turned to all eight orientations and moved to the origin first, so a renamed, flipped or moved copy is found (a copy with one shape changed is not: the check is of equality, no likeness score), abutment arrays, Magic extraction (each capacitance once), klayout-pex beside it |
| char | `kudu_pulse/char/` | ngspice benches on the schematics (`docs/sizing.md`) and on the extracted cells (delay, power, constraints, toggle frequency) |
| views (timing) | `kudu_pulse/views/liberty.py`, `datasheet.py` | Liberty per corner, datasheets beside the kit's latch and flip-flop |
| check | `kudu_pulse/check/` | check-liberty: every Liberty entry against ngspice decks of its own (nothing of `char`); every datasheet figure against a deck of its own or the entries it is made of |

`--rules FILE` (CLI) or `rules=` (API) selects another rule table.
The chosen placement of every built cell is written beside it as
`<cell>.placement.json` (device order, flips, x positions, tracks, objective).

## Command line

```sh
kudu-pulse pcell --list                       # each PCell and its parameters (JSON)
kudu-pulse pcell mos_stack type=pmos w=2u ng=2 nser=2 -o build/x.gds --netlist build/x.cdl
kudu-pulse drc build/x.gds                    # per-rule counts, exit 1 on any error, 2 if a deck did not finish
kudu-pulse lvs build/x.gds build/x.cdl --cell mos_stack --ports "S D G VSS"   # exit 1 on mismatch, 2 if the deck did not finish
kudu-pulse lvs build/cells/kp_plat_x1.gds kudu_pulse/cells/schematics/kp_plat_x1.cdl   # a library cell: ports by its Verilog model
kudu-pulse sweep tests/cases/pcell_sweep.toml -o build/pcells
kudu-pulse cells [NAME ...] -o build/cells    # row cells: GDS, LEF, placement
kudu-pulse cells --list [NAME ...]            # one JSON object per row cell (or per named cell)
kudu-pulse char [--corners tt ss] [--publish] # extract, characterize: Liberty, datasheets, README cell table
kudu-pulse extraction [--publish]             # Magic beside klayout-pex: build/extraction (and docs/extraction.md)
kudu-pulse targets [--publish]                # measure targets.toml: build/UNMET.md (and UNMET.md)
kudu-pulse check-liberty FILE.lib --corner tt [--datasheets docs/datasheets] [--readme README.md] [--cells CELL ...]
                                              # every entry against decks of its own, the area against the layout:
                                              # exit 1 naming each that disagrees
```

Every command writes only under its own output folder (`-o`, `--run-dir`):
`char -o DIR` puts Magic's runs in `DIR/extract`, one folder per ngspice deck in
`DIR/runs`, the measurements in `DIR/results/<corner>/<cell>.json`, and the
Liberty files and datasheets beside them.

A bad parameter (not a number, below the table's minimum, zero fingers, unknown
type) stops with exit 2 and a message naming the parameter, the value and the
rule; no partial GDS or netlist is left. A missing or unreadable input (GDS,
netlist, cases file, rule table, the built cells, the characterized library,
targets.toml) stops every command with exit 2 and a message naming the file,
before anything is written; an unknown PCell or cell name lists the known ones.
A Liberty file that `check-liberty` cannot read whole (a group or attribute it
does not know, a part missing; see [check-liberty](#check-liberty-every-entry-against-decks-of-its-own))
is exit 2 too, naming each line and part, before any deck runs.
A DRC or LVS deck that does not run to its end (a crash, an input that is not a
GDS, a report missing or cut short) is exit 2 naming the deck, never counted as
a violation or a mismatch; `block` exits 2 when any of its steps did not run to
its end. Every file the library writes has mode 0644.

`kudu-pulse lvs` runs the kit's deck twice on a cell: as the deck is, which
matches a flat cell's pins by name, then on a top cell that instances the cell
by position in its declared port order, so a `.SUBCKT` line with two ports
exchanged mismatches. A library cell's order is its Verilog model's (the order
its LEF and a netlist written from its Verilog take); any other cell's is given
with `--ports`, and without it the command exits 2. A PCell's netlist is written
from the same parameters as its layout and declares its order itself, so the
PCell sweep's LVS (`tests/test_pcells.py`) matches pins by name only.
`tests/test_lvs_damage.py` damages the schematic of every laid-out cell six
ways (its first device's W, then its L, one grid step up and one down; its first
two ports, then its two supplies, exchanged in the `.SUBCKT` line), and LVS must
fail each copy; case c-04 (`tests/fixtures/c-04`) runs through the CLI.

## PCells (Release 1)

Library `kudu_pulse` in KLayout. Open it in the GUI with `make klayout` (that is
`klayout -e -rm kudu_pulse/pcells/register.py` with the venv's packages); the
PCells are then under the library `kudu_pulse` in the cell browser. Every
parameter is a string with units (`0.5u` or `0.5um`, `500n` or `500nm`; a bare number is um).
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

The sweep of `tests/cases/pcell_sweep.toml`, as `make cells` leaves it:

![PCell sweep](docs/img/pcell_sweep.png)

## Row cells (Release 2)

Height 3.78 um, width a multiple of the 0.48 um CoreSite, origin (0,0),
prBoundary drawn, Metal1 rails 0.44 um centred on y=0 and y=3.78, wells and ties
drawn as the kit's cells do, so they abut `sg13g2_stdcell`. Pins are Metal1 with
labels. Each cell is its schematic, written from the circuit
(`kudu_pulse/cells/schematics/<cell>.cdl`), its Verilog model
(`kudu_pulse/cells/verilog/<cell>.v`) and one entry in `cells.toml`; its committed
views are `kudu_pulse/cells/placement/<cell>.placement.json` and
`kudu_pulse/cells/lef/<cell>.lef` (`make cells` rewrites them; the tests check
they equal a fresh build). `check_lef` (`kudu_pulse/views/lef.py`) judges any LEF
of a cell against its GDS: it reads every statement (one that no block of a cell
LEF holds, a statement without its `;`, a block not closed by its name is named
with its line), compares the header, SITE and MACRO statements and each pin's
with those of the LEF the GDS gives, and names a Verilog port with no PIN, a PIN
that is no port, a pin RECT off its net's drawn metal, pin shape or OBS metal of
the GDS that the LEF leaves out, and OBS where nothing is drawn; the pin-access
check below reads LEFs with the same reader. `tests/test_unreadable.py`
misspells and removes each kind of statement of every cell's LEF, and every PIN,
and each must be named. The cell router keeps every signal pin reachable by a
block's router: each pin net has at least one Via1 landing whose Metal1 pad is
clear of other nets (M1_b) and whose Metal2 pad is clear of all of the cell's
Metal2 (M2_b), a constraint of the CP-SAT model (`RouteModel._pin_access`);
`kudu_pulse/flow/pins.py` re-checks it from the LEF with the platform's Via1
definitions. Sizing at schematic level: `docs/sizing.md`
(generated by `python -m kudu_pulse.char.sizing`; `tests/test_sizing.py` runs it
again and fails when the page differs).

<!-- cell table: written by kudu-pulse char --publish -->
| cell | transistors | width in sites | after extraction, tt / ss | layout |
|---|---|---|---|---|
| [`kp_plat_x1`](docs/datasheets/kp_plat_x1.md) | 7 | 8 (3.84 um) | min pulse high 230 / 363 ps; setup 207 / 307 ps | ![kp_plat_x1](docs/img/cells/kp_plat_x1.png) |
| [`kp_plat_x2`](docs/datasheets/kp_plat_x2.md) | 7 | 12 (5.76 um) | min pulse high 212 / 332 ps; setup 159 / 223 ps | ![kp_plat_x2](docs/img/cells/kp_plat_x2.png) |
| [`kp_tlat_x1`](docs/datasheets/kp_tlat_x1.md) | 11 | 10 (4.8 um) | min pulse high 137 / 200 ps; setup 178 / 254 ps | ![kp_tlat_x1](docs/img/cells/kp_tlat_x1.png) |
| [`kp_cpg_n`](docs/datasheets/kp_cpg_n.md) | 12 | 13 (6.24 um) | pulse width 261 / 428 ps | ![kp_cpg_n](docs/img/cells/kp_cpg_n.png) |
| [`kp_cpg_w`](docs/datasheets/kp_cpg_w.md) | 12 | 14 (6.72 um) | pulse width 432 / 719 ps | ![kp_cpg_w](docs/img/cells/kp_cpg_w.png) |
| [`kp_pdly`](docs/datasheets/kp_pdly.md) | 8 | 9 (4.32 um) | delay 583 / 962 ps | ![kp_pdly](docs/img/cells/kp_pdly.png) |
| [`kp_tspc_div2_x1`](docs/datasheets/kp_tspc_div2_x1.md) | 13 | 11 (5.28 um) | fmax 4.72 / 2.93 GHz | ![kp_tspc_div2_x1](docs/img/cells/kp_tspc_div2_x1.png) |
| [`kp_tspc_div2_x2`](docs/datasheets/kp_tspc_div2_x2.md) | 13 | 13 (6.24 um) | fmax 4.66 / 2.94 GHz | ![kp_tspc_div2_x2](docs/img/cells/kp_tspc_div2_x2.png) |
| [`kp_tspc_div2r_x1`](docs/datasheets/kp_tspc_div2r_x1.md) | 15 | 12 (5.76 um) | fmax 4.55 / 2.80 GHz | ![kp_tspc_div2r_x1](docs/img/cells/kp_tspc_div2r_x1.png) |
| [`kp_tspc_div2r_x2`](docs/datasheets/kp_tspc_div2r_x2.md) | 15 | 17 (8.16 um) | fmax 4.57 / 2.85 GHz | ![kp_tspc_div2r_x2](docs/img/cells/kp_tspc_div2r_x2.png) |
| [`kp_tspc_div23`](docs/datasheets/kp_tspc_div23.md) | 28 | 23 (11.04 um) | fmax 4.05 / 2.53 GHz | ![kp_tspc_div23](docs/img/cells/kp_tspc_div23.png) |
| [`kp_cntbit`](docs/datasheets/kp_cntbit.md) | 25 | 19 (9.12 um) | fmax 4.12 / 2.55 GHz | ![kp_cntbit](docs/img/cells/kp_cntbit.png) |
<!-- end of cell table -->

Each figure is the one in the cell's datasheet (linked from its name), measured after extraction
under the conditions listed there; the schematic-level sizing before extraction is in
[docs/sizing.md](docs/sizing.md).

## Characterization and Liberty (Release 2)

`make cells` ends with `kudu-pulse char --publish`: every laid-out row cell is
extracted with Magic and the kit's magicrc (devices with the kit's names and
every capacitance once; see [Extraction](#extraction) below), and so are the
kit's `sg13g2_dlhq_1` and `sg13g2_dfrbp_1`, read from the kit's GDS. ngspice
then measures all of them with the same benches at tt (mos_tt, 1.2 V, 25 C)
and ss (mos_ss, 1.08 V, 125 C), one ngspice per CPU, with progress:

- delay (50 %), output slew (20-80 %), internal energy and input capacitance
  from one transient of 16 copies of the cell (4 input slews x 4 loads, the
  load on every output alike, each copy with its own supply;
  `kudu_pulse/char/timing.py`); a differential latch's D -> Q and DB -> Q arcs
  each with the other data input held low;
- leakage per Liberty `when` as the supply's power (`kudu_pulse/char/leakage.py`):
  at a DC operating point (`.op`) with the inputs held and every node `.nodeset`
  to the state a transient left it in; in the TSPC cells (`dynamic = true` in
  `cells.toml`), whose state sits on floating nodes that a DC point lets go,
  every net that drives a gate is also held at its logic level, through the
  copy's supply: the state as designed (a held transient is no measure there:
  the floating nodes drift for microseconds, and with CLK high the current
  grows with time and moves several-fold with the simulator's tolerances);
- setup, hold, recovery, removal (at 80 ps / 5 fF) and minimum pulse widths (at
  20 and 80 ps slew, every output at max_capacitance; narrower than the edge a
  pulse is a runt that peaks below VDD) by bisection to a 2 ps bracket, the
  passing side written, a search that passes at its own bound an error
  (`kudu_pulse/char/constraints.py`). A latch's setup is measured with D
  removed as P falls and its hold with D arriving at that setup, so D valid
  from P-fall minus setup to P-fall plus hold writes it with Q crossing 50 %
  once; recovery allows Q's edge 10 % later than with an early release. The
  toggle frequency of the clocked cells: the fastest clock (20 ps edges) that Q
  divides by exactly 2 for 32 output cycles, to a 1 % bracket
  (`kudu_pulse/char/toggle.py`). The divide-by-2/3 is measured
  dividing by 2 (MC low); its MC pin gets its capacitance from flips while CLK
  is low, and its setup and hold against CLK from an internal state set by `.ic`
  (Q high, q1 low), where MC across one edge decides Q after the next (`tie_check`
  in `cells.toml`).

Magic writes the parasitics in an order that changes from run to run, so the
extracted netlists are written in a canonical order, and two regenerations give
the same Liberty files byte for byte.

What the characterization costs is `make bench-char` (docs/char-time.md: CPU
seconds by kind of job, decks per search, each ngspice run's seconds from its own
rusage). Three things keep it down without other numbers:

- A search starts where an earlier one puts it: at ss, the constraint's value at
  tt times the cell's own ss/tt delay ratio (fmax: the period likewise); at tt,
  the nearest constraint of its chain already found (the other case at the same
  slew, then the other slew, then the other edge; a latch's hold at 0, where its
  setup was found). It steps out of the guess (5 % of it, doubling) until it has a
  failing and a passing offset, never past its own bounds, then halves that
  bracket to the same 2 ps (`measure.bisect_from`); a search with nothing to go
  by halves from its bounds and tries a bound only where it ends beside it.
- The trials of a chain run in one ngspice process (`spice.Session`, pipe mode):
  the circuit is read once, each trial sets its PWL sources with `alter` and
  runs its own `tran`, and the waves are those of the deck run alone, bit for bit
  (`tests/test_search.py`), and the kit's model files are read once a chain,
  not once a trial.
- fmax first runs each clock for the warm-up and 4 output cycles: a run cut
  short takes the same steps as the whole run up to its last one, so a clock
  that fails there fails, and only one that passes runs the warm-up and all 32
  output cycles.

`tests/test_same_numbers.py` compares the regenerated Liberty files, datasheets
and cell table with those made before (tests/cases/char_before): every searched
value within its 2 ps bracket (fmax 1 %), every table value within 1 %.

### Extraction

The recipe (`kudu_pulse/signoff/extract.py`): Magic reads a flat copy of the
cell (written by KLayout), extracts it with every coupling capacitance
(`ext2spice cthresh 0`) and no resistance step, and writes the netlist with
`ext2spice lvs` followed by `hierarchy off`. Each capacitance of Magic's own
record, the `.ext` file, then appears once: each node's capacitance to the
substrate (VSS) and each coupling.

Why: with `extract do resistance`, `extresist all` and `ext2spice extresist on`,
Magic 8.3.629 moves each coupling capacitance onto the net's sub-nodes as
capacitance to ground and still writes the coupling capacitors (Magic issue
#550), so every signal net carried its coupling twice (kp_tspc_div2_x1's QBI in
the figures below). The resistance step is also unreliable on hierarchy (Magic issue
#184), and `ext2spice hierarchy on`, which `ext2spice lvs` sets, moves a net's
substrate capacitance onto other nets (Magic issue #557): hence the flat copy
and `hierarchy off`.

What it leaves out: wire and via resistance (the kit's Magic rules give GatPoly
none at all). Inside a cell it is tens of ohms on a few femtofarads; what it
adds to the kit's `sg13g2_dlhq_1` D -> Q is in the figures below.

Checked in `make test` (`tests/test_extraction.py`): every net's capacitance to
ground and every pair's coupling in each netlist the characterizer extracts
(our cells, `sg13g2_dlhq_1`, `sg13g2_dfrbp_1`) equal the `.ext` file's within
1 % or 0.01 fF (`kudu_pulse/signoff/parasitics.py`), and a copy with one
coupling capacitor also written to ground fails naming its net; a flattened
abutment of kp_tspc_div2_x1 and kp_plat_x1 holds each net between its
capacitance alone and that plus its coupling across the shared edge, within
2 % (the lower bound is not the sum: a neighbour takes part of a net's fringe
to ground, Magic's fringe shielding).

A second extractor: klayout-pex (PyPI `klayout-pex`, in its own `.venv-pex`,
made by `make`) with its 2.5D engine, nets named by its LVS against the
schematic. `make extraction` (`kudu-pulse extraction --publish`) writes
[docs/extraction.md](docs/extraction.md): per cell and net the total
capacitance from both and their ratio, calibration lines, and the kit's
`sg13g2_dlhq_1` D -> Q delay from each beside the kit's Liberty. Magic's sidewall
coupling (the kit's `ihp-sg13g2-extract.tech`) is larger than klayout-pex's, so
klayout-pex's totals are lower on most nets; every net above 1 fF is within
20 % or listed with that reason, and a net outside the range the calibration
lines explain fails the test. The kit's cells and ours are extracted and
measured alike, so the comparisons in the datasheets stand, but every delay of
both carries Magic's coupling. The figures, as `kudu-pulse extraction --publish`
writes them (`tests/test_extraction.py` fails when a fresh comparison gives
others):

<!-- extraction figures: written by `kudu-pulse extraction --publish` -->
What `kudu-pulse extraction` gives (docs/extraction.md has every net): on the
calibration lines the two agree on capacitance to ground within 2.1 %, and Magic's
sidewall coupling is 2.0 times klayout-pex's. kp_tspc_div2_x1's QBI in Magic's `.ext`:
0.48 fF to ground and 1.75 fF of coupling (the coupling that the resistance step writes
a second time, to ground). The kit's sg13g2_dlhq_1 D -> Q rise at tt (80 ps, 5 fF):
252.3 ps on Magic's netlist, 235.2 ps on klayout-pex's, 214.9 ps in the kit's Liberty;
klayout-pex with wire and via resistance makes it 2.6 ps (1.1 %) slower than without.
<!-- end of extraction figures -->

What a cell is for characterization is one line in `cells.toml` (`char = {kind =
"latch", enable = "P", data = "D", data_b = "DB", q = "Q", qb = "QB"}`; the
kinds and keys are listed in `kudu_pulse/char/spec.py`). The outputs, committed:

- `kudu_pulse/cells/liberty/kudu_pulse_typ_1p20V_25C.lib` and
  `kudu_pulse_slow_1p08V_125C.lib`: NLDM 4x4 tables in the kit's units and
  thresholds; latches as `latch (IQ, IQN)` enabled by the pulse P (a clock pin
  with a `min_pulse_width` table), setup/hold of D and DB against P falling,
  P->Q `rising_edge`, D->Q and DB->Q through the open latch (`data_in : "D &
  !DB"`, so that a timer takes both as latch data, not as a combinational path
  through every latch); the unbuffered latches' max_capacitance kept low (10 fF
  for kp_plat_x1, 20 fF for kp_plat_x2), since the load slows their write;
  kp_cpg_n's max_capacitance 40 fF (with a slow CLK edge and a larger load its
  delay chain ends the pulse before P reaches the supply);
  dividers as `ff`;
  TSPC resets with `recovery_rising` and `removal_falling` (their reset may only
  be released while CLK is low); the pulse generators as `combinational_rise`
  and `combinational_fall` arcs from CLK rising. OpenSTA reads both files
  without a warning.
- `docs/datasheets/`: a page per cell (picture, pins, every figure at tt and ss
  beside the kit's latch and flip-flop) and [a summary](docs/datasheets/README.md)
  that names, for each cell, the figures where it is worse than its kit
  counterpart as the pages print them (two figures that print alike tie).
  Every figure is checked without the numbers of before: `check-liberty
  --datasheets` derives each of a cell's figures from the Liberty entries it
  judges, by the page's own rule, the area from the layout's boundary, and reads
  every other number a page prints (size, transistors, pins, bench, conditions)
  against the layout, the schematic, the judged entries or its own decks' values
  (see below; a description's words beyond its transistor count are compared with
  the schematic's words only: UNMET.md, `description_words`); the kit's columns are the same
  benches' measurements of the kit's cells, written beside ours as
  `build/library/kudu_pulse_kit_reference_*.lib` and compared with the pages
  the same way, but no check simulates that file (UNMET.md,
  `kit_columns_not_simulated`).

`make test` re-extracts and re-characterizes (its share of the run: the
durations `make test` prints) and checks: each extracted cell against its Verilog model at tt and ss
(`tests/cases/schematic_vectors`, or `tests/cases/extracted_vectors` where the
extracted timing needs other sample times; for each latch also the case of
`tests/fixtures/c-02`: P held high while D and DB change, and pulses with
D = DB = 0), D/DB swapped caught; two extractions
in fresh folders byte-identical, and the committed Liberty files and datasheets
byte-identical to the regenerated ones; our
leakage code on the kit's own schematic netlists within 15 % of the kit's
Liberty; the divide-by-2/3's MC missing the edge 20 ps after its Liberty setup
and caught 20 ps before it; a latch-to-latch path in OpenSTA (`tests/cases/sta`):
on one pulse the same-pulse race is reported (hold violated at tt), in the
paper's reverse order both checks are met.

What the comparison with the models proves is itself tested
(`tests/test_model_faults.py`, Icarus only). Every fault of a fixed catalogue
(`kudu_pulse/char/mutants.py`, the same rules for every model: a level-sensitive
block made edge-triggered, an edge's sense changed, an event dropped, a case
label or assigned value, an operator, a negation, a constant or an operand
changed, two operands swapped) and each planted fault of
`tests/cases/model_faults.toml` (stated behaviours that take more than one change
to break: a pulse on both CLK edges, a reset that acts in one CLK phase only) is
put in a copy of the model, and must give other samples than the model on the
stimuli of the schematic test and, by themselves, on those of the extracted test.
So a model that hides a latch's transparency while P=1 or its hold through a
pulse with D = DB = 0, a divider that moves on CLK falling, or a reset that waits
for the clock fails `make test`; the same test checks that every line of a model
that assigns or decides a known value has faults of its own. No sample valid at
both tt and ss can pin a delay down, so a fault of a model that carries delays
may instead be told apart by its delays against the typical Liberty file
(`check-liberty --models`, below): a pulse generator whose P rises with CLK
itself, or a delay cell whose Y is the AND of its two delayed copies of A (or
one of them alone), fails that way. What neither judges: a latch given D = DB = 1 during a pulse and
any input at x (the models give x there, and the catalogue leaves those branches
as written), and the models' power-up values (each vector file sets the state it
starts from).

The models carry delays only where the cell's function is a delay: kp_cpg_n and
kp_cpg_w (P rises `CLK_P_RISE` after CLK rises and falls `CLK_P_FALL` after it)
and kp_pdly (Y rises `A_Y_RISE` after A rises and falls `A_Y_FALL` after A
falls). Each is named after the Liberty arc it is, and `make cells` writes its
value from the typical file it has just written, at the nominal point of the
datasheets (`kudu_pulse/views/verilog.py`); the tests check the committed models
equal that, digit for digit, and `check-liberty --models` judges them in
Icarus. kp_pdly's model (Y the OR of A delayed each way) holds while its rise is
the shorter delay, as in both committed files; from a file with the rise longer
the build writes a model that check fails on both edges. Every other model is
functional, with no delay: the latches', the dividers' and the counter bit's
arcs are timed by the Liberty file (OpenSTA), not by their models, and the
check fails a delay written in one. The models hold the typical delays at one
load and slew; a block's own loads and the slow corner are the Liberty's and
OpenSTA's to time.

### check-liberty: every entry against decks of its own

`kudu-pulse check-liberty FILE.lib --corner tt|ss` (`make check-liberty` for both
committed files) reads a Liberty file whole and checks every entry type it carries
that describes the cells' behaviour on the cells' netlists (the extracted ones under `build/library/extract`, or a kit's
schematics with `--spice FILE`) with ngspice decks of its own: `kudu_pulse/check`
imports nothing of `kudu_pulse.char`. It plans each stimulus from the file's own
logic (the ff / latch group and the pin functions; a differential latch's D = DB = 0
holds and D = DB = 1 is never applied), one thread a run, each deck in a folder
(`-o`, default `build/check`) named after a hash of its text and of every file the
run reads: the cell's netlist and each file it includes, the kit's model files
followed through their `.include`s, the OSDI models the kit's `.spiceinit` loads,
and ngspice itself (the folder's `reads.json` lists them). A deck already run on
the same text and files is read back; one whose netlist or model file has changed
since runs again, and a stored result that cannot be read whole is run again too
(`kudu_pulse/check/reads.py`). The hash does not cover the shared libraries
ngspice loads or its own start-up files: after a change to those, give an empty
`-o` folder. Progress goes to stderr; it prints a table of every entry (Liberty,
simulated, ratio, verdict) and exits 1 naming each that disagrees.

Each cell's `area` is judged against its layout (`kudu_pulse/check/area.py`): the
width times the height of the prBoundary of the GDS the netlist was extracted from
(`build/library/extract/<cell>/<cell>.flat.gds`), or the cell in the GDS given by
`--gds` (with `--spice` there is no other), to the file's 5 significant digits and never coarser than
0.001 um^2. No layout, a file klayout cannot read, or a cell without prBoundary
disagrees; a cell without `area` is refused.

With `--datasheets DIR` it also checks the pages there (`kudu_pulse/check/datasheet.py`):
a pulse generator's pulse width and a divider's fmax on decks of their own, and every
figure a page's table or the summary gives for a cell of the file at the corner, in any
column, derived from the file's entries at the nominal point by the rule the page
states (an entry, a mean, a difference, or the worst of several: the largest setup,
hold, data-valid window or minimum pulse width over the data edges and cases; the area
from the layout's boundary, never from the file's `area`) and compared with the printed
text at its last digit (rounded down where the page rounds down). Each page's list of
the figures where its cell is worse than the kit's counterpart must be the one its own
table gives, and the summary's for that cell the one its page gives. A row or column
the check does not know, a cell of the file no page gives, or a missing summary
disagrees. Every other line of a page and of the summary is read too
(`kudu_pulse/check/page.py`): the title; the description, which must be the words of the
first line of the cell's schematic (`--schematics DIR`, default the library's
`kudu_pulse/cells/schematics`), and its leading transistor count that schematic's
devices; the size sentence (the kit's CoreSite from its LEF, the boundary's width in
those sites, its area); the pin table (each of the file's pins once with the file's
direction, its function, or for an input its role: the clock, the pulse generator's
clock, an active-low clear, or the level the check's decks hold it at where the file
describes no state; the capacitances against the file's at the corner the table's head
names); and every number of every other line, each against the phrase it stands in: the
bench's slew and load, each corner's models, supply and temperature, the header's
thresholds, the outputs' max_capacitance, the min_pulse_width tables' slews, and the
values the check's own decks use (the latch's 1.5 ns pulse, the 2 ps search bracket, the
recovery pushout, fmax's edges, cycles, warm-up, period tolerance, swing, load and
1 % bracket). A number on such a line that no phrase knows disagrees. A description's
words beyond its transistor count ("D=1 writes Q=1 while P=1", "divides by 3") are
compared with the schematic's own words only, not with the circuit. With
`--readme FILE` it reads the README's cell table the same way: each cell's transistors
(the schematic), width in sites (the layout) and key figures at the corner (the file's
entries by the pages' rules; fmax the page's, which the same run simulates).

With `--models DIR` it also runs the cells' Verilog models (`DIR/<cell>.v`) in
Icarus (`kudu_pulse/check/models.py`). For a cell whose every arc is combinational
each delay table is one entry: the related pin takes the level its edge goes to,
then the other, then makes the edge that moves the pin as the table says
(`timing_sense`: positive_unate the same edge, negative_unate the other), other
inputs held low, and the time from that edge to the pin's first change to its
new level must be the file's value at the datasheets' nominal point (a grid
point of the table, never an interpolation) within half a unit of the last digit
the file gives. A model that does not compile, never settles, or whose pin never
gets there, a missing model, an arc whose sense does not say which edge moves it,
and a table without the nominal point each disagree. Any other cell's model must
hold no delay. The models carry the typical file's delays, so `make check-liberty`
gives `--models` at tt only.

It reads every part of the file before any deck runs (`kudu_pulse/check/schema.py`).
Each group and attribute it knows is listed there under the group that may hold
it, as used (judged, or read to plan the stimuli), as read and not judged (each
with its reason: names and notes, design-rule limits the file states such as
`max_transition`, synthesis and SDF annotations, wire-load models,
`cell_leakage_power`; the summary lists those the file carries), or as beyond its
decks (state tables, scan, clock gating, three-state and bus-hold pins,
state-dependent arcs, a leakage state that is not a product of pin levels). It
stops with exit 2, naming the file, each line and part, on: a group or attribute
it does not know; text that is not Liberty syntax; an attribute given twice; a
value outside its kind (`timing_type`, `timing_sense`, `direction`, a threshold
other than the 50 % and 20-80 % its decks measure at); a name that is no pin of
the cell; a part a group must hold (a table's own index for each variable of its
template, increasing, and values that fit them, a delay and a transition for each edge an arc
gives, both tables of a setup or hold, the `timing_sense` of a combinational,
clear or preset arc, an input's capacitance). For each cell it checks, the cell's
own logic says what else the file must hold, and a part missing is exit 2 as
well: an arc for each output edge that an input's move makes, and no arc the
logic never shows; arcs that make each output rise and fall; a function on each
output of a cell with state or a combinational arc; setup and hold of each data
input against the clock, a flip-flop's recovery and removal, `clock : true` on
the clock and its `min_pulse_width` (high and low for a flip-flop or an
edge-triggered cell, the open pulse for a latch); every Liberty pin a port of
the cell's netlist, and every port but VDD and VSS a pin; and, checked against
the library without `--cells`, every cell of `cells.toml` in the file. A cell
carrying behaviour beyond the checker is refused when it is checked (the kit's
sg13g2_mux2_1 or sg13g2_sdfrbp_1; and the kit's sg13g2_dllr_1, whose file lacks
the RESET_B -> Q arc its own logic gives).

What it cannot miss: a part Liberty lets a file leave out, which the file alone
does not show was ever there: `capacitance`, `rise_capacitance` or
`fall_capacitance` where the others remain, `max_capacitance` (pulse widths are
then judged at 5 fF), an `internal_power` group or one of its `rise_power` /
`fall_power` tables, a `leakage_power` group, a `when` (the group then stands for
every state), a `timing_type` of combinational (the default), and
`operating_conditions` or `nom_voltage` / `nom_temperature` where the other
remains. Such a file is judged as it is. The committed files are also compared
byte for byte with a fresh characterization by `make test`, which fails on any
such removal there.

| entry | how it is checked |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | at a point half way between the 2nd and 3rd grid points of slew and load, the table read as a timer reads it (bilinear, extrapolated at the edges), within 10 % of the nearest working state the copy visits (a flip-flop's clock arcs twice: its first edge after a reset is not a steady one) |
| timing_sense, timing_type | the output makes the table's edge after the input edge the sense allows, in every state the file's logic says it must; an edge-type arc's output never moves on the other edge |
| setup, hold, recovery, removal | passes at its value + 10 ps and fails at - 10 ps (the outputs ending as with the pin 1 ns on the safe side; recovery: the output's edge at most 10 % later); a latch's setup and hold as one data-valid window, which must write exactly and not 5 ps narrower on either side |
| min_pulse_width | writes (a latch, each value) or toggles (a flip-flop, from each state, as the header says) at 1.05 times, misses one at 0.95 times; a latch at 80 ps also at 1.00 and 0.97 times |
| capacitance, internal_power | each input edge in every working state the file's logic reaches; a value the file gives for all states (no `when`) must be within 10 % of one of them; an event's energy against the sum of the tables a timer would add |
| leakage_power | a DC operating point of each `when` (the TSPC cells' gate nets held), the state kept, within 10 % |
| function (and the ff / latch group it reads) | each output at the level its function gives before and after every move of the tours (each input edge through every working state the file's logic reaches), wherever the file's logic gives one; a state power-up leaves unknown is judged from the move that makes it known (a latch's first write), or, where no move does (a divider without reset), followed from the value each copy shows |
| nom_voltage, nom_temperature, operating_conditions' voltage and temperature | each the supply and temperature of the corner the decks run at (`--corner`): a header of another corner disagrees |
| datasheet figures | a pulse generator's pulse width within 10 %; a divider's fmax: divides by 2 over 32 cycles at it, not at 1.01 times; every other figure of the pages' tables and the summary: the file's entries by the page's rule (the area the layout's), within the page's rounding; the lists "worse than the kit" against the pages' tables; every other line of a page, the summary and the README's cell table against the schematic, the layout, the judged entries and the check's own bench values |
| area | the width times the height of the cell's prBoundary in its layout, to 5 significant digits |

`tests/test_check_liberty.py` runs it on both committed files (no entry may
disagree, and every type a cell carries is counted), and on damaged copies that
must each be caught by name: a delay x2 and x0.5, cell_rise and cell_fall
swapped, positive and negative unate swapped, setup_falling made setup_rising, a
latch's min_pulse_width replaced by the smaller of its two write cases (or, where
no latch's two cases differ by 6 %, 6 % below the larger case of the latch whose
cases differ most), a leakage x10, a pin capacitance x0.5; one output's function
changed: refused (exit 2) where the file's own arcs then contradict it (a latch's
Q or QB inverted, a counter's carry written as an OR or read from the other
state, a divider's Q and QB swapped), else naming that output's function and no
other's (a buffer's written as an inverter's, with and without its sense); and the three copies
of case c-09: a buffer's function written as an inverter's, the slow corner's
header on the typical tables (its four values named, no table), an index out of
order (exit 2 naming its line). `tests/test_liberty_describes.py` takes each
header value a part in ten million past the corner on either side, and indexes
of templates, delay, power and constraint tables out of order or with two equal
points. The check's time (both files, 2 cores) is `make bench-check`
(docs/check-time.md, target `check_time`). Run on the kit's own sg13g2_dlhq_1,
sg13g2_dfrbp_1 and sg13g2_inv_1 (`make calibration`), it lists where the kit's
decks differ from ours, each with its size and why:
[docs/calibration.md](docs/calibration.md). How closely it reproduces the kit's
tables (`tests/test_check_liberty.py` fails when a fresh run gives other figures):

<!-- calibration figures: written by `make calibration` -->
On the kit's own cells (`make calibration`, tt and ss) the checker reproduces the kit's
delay and transition tables within 5.5 % for sg13g2_dlhq_1, 6.7 % for sg13g2_dfrbp_1 and
18.2 % for sg13g2_inv_1 (the largest |kit / checker - 1| of each cell's tables).
<!-- end of calibration figures -->

`tests/test_unreadable.py` runs the damaged copies of `tests/fixtures/c-01`
(each must be exit 2 naming its part), then misspells each kind of group and
attribute of every cell of both files and removes each (every pin, timing group
and table of the typical file one at a time), and garbles the syntax; each must
be refused, but for the parts named above that a file may leave out. The kit's
calibration cells are read whole, and kit cells beyond the checker are refused.

`tests/test_figures.py` reads the committed files as they are: no leakage zero
or negative, the kit's cells beside ours carrying the kit's own leakage, the DB ->
Q / QB arcs in both files and timed by OpenSTA as latch D to Q, and no constraint
equal to a bound of its search.

What extraction showed (the figures are in the [cell table](#row-cells-release-2)
and the datasheets; the schematic's in docs/sizing.md): the wiring slows the
pulse generators' delay chains, so their pulses are wider than at schematic
level; the TSPC dividers toggle slower than on the schematic (20 ps clock edges;
Q's swing is what gives out). The unbuffered pulsed latches (kp_plat_x1,
kp_plat_x2) need a longer setup before P falls and a wider pulse than the kit's
latch (the datasheets' summary names each figure where a cell is worse); their
write slows with the load on Q and QB. The TSPC cells' leakage holds their
dynamic nets at their levels; with the clock stopped high their floating nodes
decay and the current grows with time past it.

## The test block

`flow/kp_block.v` is a small block that instantiates every laid-out row cell
next to kit cells. It is the paper's shift register ("Low-Power and
Area-Efficient Shift Register Using Digital Pulsed Latches", Section II.A,
Figs. 5 and 6) with N = 6 and K = 3: two sub-registers of three
pulsed latches and one temporary latch. Four pulses come from `kp_cpg_w`/`kp_cpg_n`
generators on the taps of a `kp_pdly` chain and fire in the reverse order of the
latches. Data enter and leave through kit flip-flops. Beside it there are a TSPC
divider chain (`kp_tspc_div2r_x1`, `_div2r_x2`, `_div2_x1`, `_div2_x2`, then a kit
flip-flop: clk/32), two counter bits `kp_cntbit` and a divide-by-2/3
`kp_tspc_div23`.

```sh
make block      # = kudu-pulse block --publish: everything under build/block, report.json; README figures
```

- `flow/config.mk` is the ORFS design config (platform ihp-sg13g2, run in place
  from `$FLOW_HOME`). It takes our committed LEF, the built GDS and the
  characterized Liberty (`ADDITIONAL_TYP_LIBS`/`ADDITIONAL_SLOW_LIBS`). `kp_*` are
  `DONT_USE`, so synthesis never infers them and repair never adds them. Other
  settings: `OR_SEED` fixed, `NUM_CORES` = nproc, a 60 x 60 um die with its own
  power grid (`flow/pdn.tcl`), and fill cells only.
  `flow/keep.tcl` makes every kudu_pulse instance and the nets it drives
  dont_touch (supplies are connected first). `flow/cts.tcl` keeps the clock-tree
  builder off the nets of those instances.
- `flow/kp_block.sdc` defines each pulse as the enable clock of its latches: a
  generated clock on the generator's P pin, rising and falling on sclk's rise,
  so the pulse's fall and width come from the generator's Liberty arcs. Latency
  is propagated through the `kp_pdly` taps. Inside a sub-register the capturing
  latch is pulsed before its source, so those paths get a setup multicycle of 2
  to the capturing pulse and no hold multicycle. The same-pulse race stays
  checked. Paths captured later in the same cycle (flip-flop to first latch, and
  temporary latch to the next sub-register) keep the default relation. The
  latches' Liberty has D->Q/QB and DB->Q/QB arcs through the open latch
  (`data_in : "D & !DB"`), so OpenSTA times transparency from both data inputs
  as latch D to Q (`tests/test_figures.py`), and D and DB each keep their setup
  and hold checks against P falling.
- The constraints are those of `targets.toml` `[block]`: clk 4.0 ns and sclk
  8.0 ns; `set_timing_derate` early 0.95 and late 1.05 on cell and net delays;
  `set_max_transition 0.9` and `set_max_fanout 16` on the design; max
  capacitance from each Liberty pin. `flow/config.mk` sets `CORNERS = typ slow`:
  the typical and the slow Liberty (kit and ours), both with the platform's
  `setRC.tcl` at scale 1.0. `tests/test_constraints.py` reads the SDC through
  OpenROAD (`write_sdc` after `read_sdc`) and the settings the flow ran with
  (`make print-VAR`, the steps' logs) and compares each with `targets.toml`; a
  copy with one value one step off (derate 1.06, period 4.1, fanout 17, ...) fails.
- After the flow, `kudu_pulse/flow/block.py` runs these checks: detailed-routing
  violations (`5_route_drc.rpt`); OpenSTA on the routed block with the extracted
  parasitics at each corner, one OpenROAD session a corner (`flow/sta.tcl`:
  every latch data pin must have setup and hold paths, `check_setup` clean, no
  limit violated (the SDC's max_transition and max_fanout, each Liberty pin's
  max_capacitance: OpenSTA's violation counts), no negative slack; with both corners in one session OpenROAD 26Q2 times a
  generated clock's propagated latency over both corners at once, so typ hold
  checks saw slow-corner capture clocks); the kit's `run_drc.py
  --no_density` on the merged `6_final.gds`; and the kit's `run_lvs.py` in deep
  mode against the routed netlist written as CDL (kit CDL and our schematics;
  OpenROAD's write_cdl instances our cells in their Verilog models' port order,
  not in their schematics', so a schematic with two ports exchanged mismatches).
  Flat mode merges the cells' pin labels into top-level net names and fails the
  deck's strict port check. Last, `flow/tb_kp_block.v` runs in Icarus, first on
  the RTL, then on the routed netlist with the kit's Verilog and our models. It
  checks every latch after every sclk cycle, the divider chain and counter after
  every clk cycle, and the 2/3 periods. No SDF is annotated: the pulse chain
  runs on the models' delays (the typical Liberty's at the nominal point), every
  other cell with none, so the simulation shows the order of the pulses and the
  function, and OpenSTA the timing at each corner.
  `kudu_pulse/flow/pins.py` checks, from each cell's LEF, that every signal pin
  has a legal Via1 position.
- `tests/test_block.py` asserts each of these, fails if a laid-out cell is
  missing from the routed netlist, checks that LVS catches a latch with D and DB
  swapped and a latch schematic with D and P exchanged in its `.SUBCKT` line,
  and prints each step's time (report.json's `seconds`; they are the host's, so
  no figure of them is stated here).

What the block gives, as `make block` (`kudu-pulse block --publish`) writes it
from its report (`tests/test_block.py` fails when the suite's run of the block
gives other figures; the flow is deterministic):

<!-- block figures: written by `kudu-pulse block --publish` from its report.json -->
22 kudu_pulse instances of all 12 row cells and 7 kit cell instances; 0 detailed-routing
violations; 0 errors in the kit's DRC (--no_density) on the merged GDS; LVS match;
OpenSTA at typ (with the derates): 8 latches timed, 0 latch inputs unconstrained,
check_setup clean, limit violations 0 max_slew, 0 max_capacitance, 0 max_fanout, worst
setup / hold slack +1.463 / +0.132 ns; OpenSTA at slow (with the derates): 8 latches
timed, 0 latch inputs unconstrained, check_setup clean, limit violations 0 max_slew, 0
max_capacitance, 0 max_fanout, worst setup / hold slack +1.332 / +0.227 ns; the RTL
passes and the routed netlist passes `flow/tb_kp_block.v`.
<!-- end of block figures -->
