# uvring

C-element cells for IHP SG13G2 (ihp-sg13g2, 1.2 V sg13_lv_nmos and sg13_lv_pmos), drawn to abut
the kit's sg13g2_stdcell rows, and the Python package that makes every view of them. The plan
is the project's architecture document; its design review and this project's answers to it are
in [docs/review.md](docs/review.md).

## Commands

    make            # build the library: each cell's CDL, GDS, .mag, LEF and Verilog under build/
    make check      # the tests: pytest, the build, `signoff run signoff/uvring.toml`, signoff/pending

`.ci/run` installs what these use (a venv with pyproject.toml's pins, Debian's make and patch
where missing) and runs `make check`, printing each stage's wall time.
`make views` copies the built CDL, LEF and Verilog over the committed ones after a change;
signoff's `rebuilt` check holds them equal.

## Tools it needs

- **signoff**, the project's sign-off command on this machine (`signoff help`). It judges what
  the project builds: DRC and LVS in the kit's decks, abutment, LEF, extraction, logic, Liberty
  and arcs, the specification's rows, the planted faults. Its last line is the verdict: only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
  signoff/pending; `SIGNOFF FAIL` fails CI.
- Magic (with the kit's magicrc), KLayout 0.30.8 (the application, and the same version of the
  klayout module from PyPI), Icarus Verilog for the model tests, Python 3.11, GNU make and patch.
- `$PDK_ROOT` holding ihp-sg13g2. The package reads only `$PDK_ROOT/ihp-sg13g2`.

## Cells

| cell | function | sites | area | status |
|---|---|---|---|---|
| uv_c2_1 | C2, Q = AB + Q(A+B), Sutherland form, 12 devices | 8 | 14.5152 um2 | drawn; drc, lvs, abutment, lef, original, pex, logic pass |

Ten more cells of the plan (reset, set, register bits, other forms, x2, C3, asymmetric C2) are
listed as not built in signoff/pending under brief:cell:..., with their locked area goals under
uvring:goals:....

Area beside the kit gates it replaces: the smallest kit-gate C2 named in the plan,
nand2(nand2(A, B), o21ai(A, B, Q)), covers 2 x 7.2576 + 9.072 = 23.5872 um2 (sizes of
sg13g2_nand2_1 and sg13g2_o21ai_1 in the kit's LEF); uv_c2_1 covers 14.5152 um2, 0.62 of it.
Delay, power and sizing for equal edges come with the characteriser (signoff/pending).

## Layout of the repository

    uvring/          the package: kit.py (the kit's rules, one constant a rule), template.py
                     (row template, KLayout step, access-point rule), magic.py (Magic Tcl),
                     netlist.py (CDL), lef.py, verilog.py, cli.py, cells/ (one file a cell)
    cdl/ lef/ verilog/   committed views, generated (each file says what made it)
    signoff/         uvring.toml (the project's), uvring.limits.toml (the locked copy), pending
    tests/           pytest; tests/faults/ (deliberate test bugs as patches)
    docs/            review.md

## Runs

CI on a clean clone with an empty HOME, pinned to two cores, at commit e737e0b:

    git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

| stage | wall time, 2 cores |
|---|---|
| installs (venv, pinned klayout and pytest) | 6 s |
| pytest (25 tests) | 2 s |
| cells (uv_c2_1: Magic, KLayout, access points) | 1 s |
| signoff run, whole (drc 16 s, abutment 19 s, logic 10 s, in parallel) | 22 s |
| **total** | **31 s** |

Verdict of that run: `SIGNOFF OPEN`: drc, lvs, abutment, lef, original, pex, logic, lock,
rebuilt and faults (node_x_cut caught by lvs) pass; routed, liberty, arcs, the four binding
spec rows and the area goals of the ten undrawn cells stand in signoff/pending.
