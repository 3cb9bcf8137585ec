# uvring

C-element cells for IHP SG13G2 (ihp-sg13g2, 1.2 V sg13_lv_nmos and sg13_lv_pmos), drawn to abut
the kit's sg13g2_stdcell rows, and the Python package that makes every view of them. The plan
is the project's architecture document; the findings of its design reviews, with their severity
and what covers each, are in [doc/design_review.rst](doc/design_review.rst).

## Commands

    make            # build the library: each cell's CDL, GDS, .mag, LEF and Verilog under build/
    make check      # the tests: pytest, the build, `signoff run signoff/uvring.toml`, signoff/pending

`.ci/run` installs what these use (a venv with pyproject.toml's pins, Debian's make and patch
where missing) and runs `make check`, printing each stage's wall time.
`make views` copies the built CDL, LEF and Verilog over the committed ones after a change;
signoff's `rebuilt` check holds them equal. `make extracted` writes build/extracted/CELL.spice
with `signoff extract`, the netlist that the characteriser reads:

    python3 -m uvring charz CELL --corner tt --jobs 2    # build/charz/CELL_tt.json

## Tools it needs

- **signoff**, the project's sign-off command on this machine (`signoff help`). It judges what
  the project builds: DRC and LVS in the kit's decks, abutment, LEF, extraction, logic, Liberty
  and arcs, the specification's rows, the planted faults. Its last line is the verdict: only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
  signoff/pending; `SIGNOFF FAIL` fails CI.
- Magic (with the kit's magicrc), KLayout 0.30.8 (the application, and the same version of the
  klayout module from PyPI), ngspice 45 for the characteriser, Icarus Verilog for the model
  tests, Python 3.11, GNU make and patch.
- `$PDK_ROOT` holding ihp-sg13g2. The package reads only `$PDK_ROOT/ihp-sg13g2`.

## Cells

| cell | function | sites | area | status |
|---|---|---|---|---|
| uv_c2_1 | C2, Q = AB + Q(A+B), Sutherland form, 12 devices | 8 | 14.5152 um2 | drawn; drc, lvs, abutment, lef, original, pex, logic pass |
| uv_c2r_1 | C2 with RESET_B (low: Q = 0), 14 devices, NMOS foot and PMOS pull-up on X | 9 | 16.3296 um2 | drawn; the same checks pass |
| uv_c2s_1 | C2 with SET (high: Q = 1), 14 devices, PMOS header and NMOS pull-down on X | 9 | 16.3296 um2 | drawn; the same checks pass |

The reset and set cells are one site under their locked goal of 10 sites. Each network is one
Activ strip with seven gates and no break (gate order A, A, B, Q, B, RESET_B or SET, X), 3.88 um
predicted from the column budget; the Euler path and the arithmetic are in each cell's file.
Eight more cells of the plan (register bits, other forms, x2, C3, asymmetric C2) are listed as
not built in signoff/pending under brief:cell:..., with their locked area goals under
uvring:goals:....

Area beside the kit gates it replaces: the smallest kit-gate C2 named in the plan,
nand2(nand2(A, B), o21ai(A, B, Q)), covers 2 x 7.2576 + 9.072 = 23.5872 um2 (sizes of
sg13g2_nand2_1 and sg13g2_o21ai_1 in the kit's LEF); uv_c2_1 covers 14.5152 um2, 0.62 of it.
Liberty, sizing for equal edges and the comparison of delay and power with the kit gates come
with the next step of the plan (signoff/pending).

## Characterisation

uvring/charz measures one cell at one corner of the specification (tt 1.2 V 25 C, ss 1.08 V
125 C) on the netlist that `signoff extract` writes, with the kit's models (cornerMOSlv.lib,
sections mos_tt and mos_ss). The table below lists what it measures.

| figure | definition |
|---|---|
| delay | input 50% to output 50%, the output checked at its old rail before and its new rail after |
| slew | output 20% to 80%; input transitions are 20-80% times of a straight ramp |
| energy | supply charge times VDD, less leakage over the window and, for a rising output, the load's C VDD^2 |
| static power | DC operating point of each held input state and stored Q, from VDD alone and from all sources |

Each arc (a related pin, its side states, an output edge) is one ngspice run over the whole
grid: one copy of the cell a grid point, each with its own supply, in one transient with a time
step of at most 2 ps. Where an arc has several side states (RESET_B and SET from three input
states), each is run and the slowest kept at each point. Every run folder has its own .spiceinit
that names the ihp-sg13g2 paths in full, because the kit's own reads $PDK (another kit on this
machine). One thread a ngspice run, one run folder a worker.

Cross-check by a second simulation (tests/test_charz_inverter.py, printed by every pytest run):
the kit's sg13g2_inv_1 from its SPICE netlist, tt, 33 ps, 10 fF, against the kit's typical
Liberty interpolated bilinearly, at commit 87acd8d with `python3 -m pytest -q tests`.

| figure | uvring.charz | kit Liberty |
|---|---|---|
| cell_rise | 51.34 ps | 51.69 ps |
| cell_fall | 45.16 ps | 46.46 ps |
| rise_transition | 46.69 ps | 50.62 ps |
| fall_transition | 34.59 ps | 39.02 ps |

Cost on two cores (`taskset -c 0,1`), commit 87acd8d, build/extracted from `make extracted`.
One arc at 15 points is one ngspice run on one thread (`ngspice -b` on the deck A_rise_*.cir
that `python3 -m uvring charz CELL --corner CORNER --jobs 2` writes, run twice); a whole cell is
its arc runs and one operating-point run with two workers.

| cell | arc runs | one arc, tt | one arc, ss | whole cell, tt | whole cell, ss |
|---|---|---|---|---|---|
| uv_c2_1 | 4 | 7.7 to 8.0 s | 7.7 to 8.9 s | 16.3 s | 15.4 s |
| uv_c2r_1 | 8 | 8.2 to 10.1 s | 9.4 to 9.8 s | 37.0 s | 39.7 s |

In the plan's terms: about 9 s a run, two runs at a time on two cores. The eleven cells of the
first release hold about 100 arc runs a corner (4 for a C2, 8 with reset or set, about 16 for a
register bit), so 200 runs at two corners cost about 15 min on two cores before pin
capacitance, recovery, removal and pulse width are added. That is the plan's whole line for
characterisation, so the next step must cut the run cost: a 5 ps time step halved it on uv_c2_1
and moved delays by up to 0.18 ps, and the setup vectors (1.2 ns apart) and the 1.6 ns window
can shrink where the slowest point settles sooner.

## Layout of the repository

    uvring/          the package: kit.py (the kit's rules, one constant a rule), template.py
                     (row template, KLayout step, access-point rule), magic.py (Magic Tcl),
                     netlist.py (CDL), lef.py, verilog.py, cli.py, cells/ (one file a cell),
                     charz/ (runner, arcs, decks, measurements, characteriser)
    cdl/ lef/ verilog/   committed views, generated (each file says what made it)
    signoff/         uvring.toml (the project's), uvring.limits.toml (the locked copy), pending
    tests/           pytest; tests/cases/ (inputs written here), tests/faults/ (deliberate
                     test bugs as patches)
    doc/             design_review.rst (the review table); later study.rst and datasheets/

## Runs

CI on a clean clone with an empty HOME, pinned to two cores, at commit 87acd8d:

    git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

| stage | wall time, 2 cores |
|---|---|
| installs (venv, pinned klayout and pytest) | 10 s |
| pytest (66 tests, ngspice runs of the characteriser among them) | 10 s |
| cells (three cells: Magic, KLayout, access points) | 3 s |
| signoff run, whole (drc 22 s, logic 33 s, abutment 35 s, in parallel) | 39 s |
| **total** | **62 s** |

Verdict of that run: `SIGNOFF OPEN`: drc, lvs, abutment, lef, original, pex, logic, lock,
rebuilt and faults (node_x_cut caught by lvs) pass for the three cells; routed, liberty, arcs,
the four binding spec rows and the area goals of the eight undrawn cells stand in
signoff/pending.
