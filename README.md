# uvring

C-element cells for IHP SG13G2 (ihp-sg13g2, 1.2 V sg13_lv_nmos and sg13_lv_pmos), drawn to abut
the kit's sg13g2_stdcell rows, and the Python package that makes every view of them. The plan
is the project's architecture document; the findings of its design reviews, with their severity
and what covers each, are in [doc/design_review.rst](doc/design_review.rst).

## Commands

    make            # build the library: each cell's CDL, GDS, .mag, LEF and Verilog under build/
    make check      # the tests: pytest, the build and the datasheet pages, the rings and
                    # their gate-level bench, the characterisation and Liberty, the block,
                    # signoff/pending and `signoff run signoff/uvring.toml`

Both make their own Python set-up on first use: a venv with pyproject.toml's pins (Python
3.11, klayout 0.30.8, pytest), kept at ~/.cache/uvring-venv (or $UVRING_VENV) and reused, and
every recipe runs its python3. The machine must hold the EDA tools named below, the kit in
$PDK_ROOT, the flow scripts in $FLOW_HOME, and Debian's make, patch and python3-venv;
`.ci/run` installs the Debian packages where missing and runs `make check` with an empty
HOME, printing each stage's wall time. The steps of `make check` can be run alone:

    make cells      # build/gds/CELL.gds and the other views of every cell (what `make` builds)
    make ring       # build/ring/uv_ringtop.v, the five rings, and each ring's census
    make gatesim    # the five rings at gate level with SDF delays: periods, or the failure
    make block      # build/block/6_final.odb, .gds and .v: uv_ringtop placed and routed
    make extracted  # build/extracted/CELL.spice, the netlists that `signoff extract` writes
    make charz      # build/charz/CELL_CORNER.json: every cell at tt and ss, one pool of jobs
    make lib        # build/lib/uvring_tt.lib and uvring_ss.lib from build/charz
    make views      # copy build/lib, then the CDL, LEF and Verilog built from it, over the
                    # committed views
    make datasheets # doc/datasheets/CELL.rst from the committed views, and CELL.png drawn by
                    # KLayout from build/gds

These targets run outside `make check`:

    make block-views  # the block's schematic, ring bench deck and abstract LEF from 6_final.v
                      # (`make block` runs it after the flow)
    make bench-fine   # the ring bench at tt with a 5 ps maximum step (signoff/ring_fine.toml)
    make sweep        # the gate-level bench for N = 3, 4, 6 and 7, each ring's limiting cycle
    make study        # worst_stage of the extracted rings at tt, after `make block`

`make ring STAGES=N` writes rings of N stages in place of 4. N below 3 and multiples of 5 (the
order of the word map) are refused with a one-line error.

signoff's `rebuilt` check holds the committed views equal to the ones just built, Liberty
within 1%. It reads the Liberty of build/lib, so `signoff run signoff/uvring.toml --only
rebuilt` needs `make charz lib` first (`make check` runs both). The Verilog models take their
specify delays from the committed lib/uvring_tt.lib, so a Liberty that moves by 1% leaves them
unchanged. One cell or corner can be characterised alone. The target builds and extracts that
cell first:

    make charz CELLS=uv_c2r_1 CORNERS=tt JOBS=2

The package's commands run with the venv's python3 (~/.cache/uvring-venv/bin/python3), not the
python3 that comes first on PATH. For example, `python3 -m uvring charz uv_c2r_1 --corner tt
--jobs 2` with that python3 does the same as the target above, after `make extracted`.

The datasheets take their kit-gate ratios from six reports in doc/datasheets, which
uvring.kitgates writes beside its table (after `make charz`), one a run:

    for k in tt ss; do
      python3 -m uvring.kitgates --corner $k --jobs 4 --report doc/datasheets/kitgates_c2_$k.json
      python3 -m uvring.kitgates --reset-set --corner $k --jobs 4 \
        --report doc/datasheets/kitgates_reset_set_$k.json
      python3 -m uvring.kitgates --registers --corner $k --jobs 4 \
        --report doc/datasheets/kitgates_registers_$k.json
    done

Each report names its command and commit. uvring.datasheet refuses a report whose uvring
delays lie more than 1% from the committed Liberty, so after a new characterisation the six
runs come before `make datasheets`, which writes the pages again. `make check` writes them
under build/datasheets for signoff's `rebuilt` check, which holds them equal to the committed
pages to the letter.

## Tools it needs

- **signoff**, the project's sign-off command on this machine (`signoff help`). It judges what
  the project builds: DRC and LVS in the kit's decks, abutment, LEF, extraction, logic, Liberty
  and arcs, the specification's rows, the planted faults. Its last line is the verdict: only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
  signoff/pending; `SIGNOFF FAIL` fails CI.
- Magic (with the kit's magicrc), KLayout 0.30.8 (the application, and the same version of the
  klayout module from PyPI), ngspice 45 for the characteriser, Icarus Verilog for the model
  tests and the gate-level bench, yosys and OpenSTA for the ring census and loop cuts,
  OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME for the block, Python 3.11, GNU make and
  patch.
- `$PDK_ROOT` holding ihp-sg13g2. The package reads only `$PDK_ROOT/ihp-sg13g2`.

## 1 Cells

The library holds the five central cells of the plan and the three-input cells uv_c3r_1 and
uv_c3s_1, each with CDL, GDS, LEF, Liberty at tt and ss, and a Verilog model with specify
delays. drc, lvs, abutment, lef, original, pex, logic and liberty pass for each, the routed
block (section 7) places each, and arcs passes every item but the removal values, which signoff
simulates from a long hold only (section 3 and signoff/pending). The delays are A->Q (DT->QT for
the register bits), rise / fall in ps at 33 ps input transition and 10 fF, read from the
committed lib/uvring_tt.lib and lib/uvring_ss.lib, which `make charz lib` wrote at commit
3243c91 for all seven cells.

| cell | function | sites | area um2 | tt | ss |
|---|---|---|---|---|---|
| uv_c2_1 | C2, Q = AB + Q(A+B), Sutherland form, 12 devices | 8 | 14.5152 | 112.8 / 115.0 | 175.0 / 176.8 |
| uv_c2r_1 | C2 with RESET_B (low: Q = 0), 14 devices, NMOS foot and PMOS pull-up on X | 9 | 16.3296 | 137.0 / 127.4 | 215.1 / 197.7 |
| uv_c2s_1 | C2 with SET (high: Q = 1), 14 devices, PMOS header and NMOS pull-down on X | 9 | 16.3296 | 150.5 / 162.1 | 240.8 / 252.7 |
| uv_drreg_r_1 | register bit QT = C(DT, EN), QF = C(DF, EN), RESET_B low gives 00, 28 devices | 18 | 32.6592 | 135.1 / 126.0 | 211.6 / 195.0 |
| uv_drreg_s_1 | register bit as above, SET high gives 11, 28 devices | 19 | 34.4736 | 143.3 / 160.8 | 229.2 / 250.9 |
| uv_c3r_1 | C3, Q = ABC + Q(A+B+C), with RESET_B (low: Q = 0), 18 devices | 11 | 19.9584 | 197.2 / 175.0 | 316.2 / 274.1 |
| uv_c3s_1 | C3 with SET (high: Q = 1), 18 devices | 11 | 19.9584 | 217.6 / 247.1 | 356.9 / 386.7 |

The reset and set cells are one site under their locked goal of 10 sites. Each network is one
Activ strip with seven gates and no break (gate order A, A, B, Q, B, RESET_B or SET, X), 3.88 um
predicted from the column budget; the Euler path and the arithmetic are in each cell's file.
The register bits are two rails of the reset or set cell's devices and sizes (the node X of each
rail is X_T and X_F), with EN and the control pin shared. Each rail's inverter is an Activ strip
of its own at the cell's side, so that EN (one Metal1 run) and RESET_B or SET (one GatPoly run)
can cross between the rails; the two main strips share the rail contact in the middle. Both
are at or under the locked goal of 19 sites. The register bits declare their legal inputs to
signoff (return-to-zero: DT and DF never both 1; return-to-one: never both 0), and the
characteriser applies no other input.

The three-input cells are one site under their locked goal of 12 sites. Each network is one
Activ strip with nine gates and no break, in the gate order B, A, A, B, C, Q, C, RESET_B or SET,
X: the order of the reset cell with a keeper device added at the left and a third device in
block (0)'s stacks. The middle device of a three-high stack has no neighbour to share a
GatPoly bridge with, so B takes a contact on its own gate, 0.18 um wider than two series gaps.
The prediction from the column budget is 5.00 um (11 sites), and the Euler path and the
arithmetic are in uv_c3r_1.py. The drawn cell is 5.115 um of the 5.28 um: the inverter's gate
stands 0.115 um further out than a contacted pitch, so that the X pad on it clears the landing
of RESET_B (SET), and every signal pin lands on a Metal2 track of its own. With C and RESET_B
on one track (0.42 um apart) the flow's detailed router found no access pattern for the cells
in uv_ringtop (DRT-0085, `make block` at commit 729addd). uv_c3s_1 is the same plan mirrored about the middle of the row,
with the NMOS and PMOS networks exchanged, as the two graphs are the same with sp for rn.
Four more cells of the plan (other forms, x2, asymmetric C2) are listed as not built in
signoff/pending under brief:cell:..., with their locked area goals under uvring:goals:....

Each of the five cells has a datasheet written from the committed views, with its function,
pins, area, timing, energy, leakage and constraints at tt and ss, its area, worst delay and
energy per cycle as ratios to its kit-gate forms, and a picture of its layout:
[uv_c2_1](doc/datasheets/uv_c2_1.rst), [uv_c2r_1](doc/datasheets/uv_c2r_1.rst),
[uv_c2s_1](doc/datasheets/uv_c2s_1.rst), [uv_drreg_r_1](doc/datasheets/uv_drreg_r_1.rst) and
[uv_drreg_s_1](doc/datasheets/uv_drreg_s_1.rst).

## 2 Sizing

Blocks (0) and (2) are sized for equal rise and fall of Q at 33 ps input transition and 10 fF,
tt; block (1) is the kit's sg13g2_inv_1 (N 0.74 um, P 1.12 um) in every cell, and each register
bit's rails take the sizes of the reset or set cell. The table gives the widths in um and the
delays in ps at that point, from `make charz` at commit 1dfc090 for the two-input cells and
from `make charz lib` at commit 3243c91 for the three-input cells. These are the figures the
sizing was set by; the data arcs have since taken the worse of two histories (section 3),
and section 1 gives the committed Liberty's figures.

| cell | block (0) N | block (0) P | keepers N, P | reset or set devices | corner | A->Q rise | A->Q fall | B->Q rise | B->Q fall |
|---|---|---|---|---|---|---|---|---|---|
| uv_c2_1 | 0.64 | 1.24 | 0.30, 0.30 | none | tt | 111.6 | 113.5 | 116.5 | 115.7 |
| uv_c2_1 | 0.64 | 1.24 | 0.30, 0.30 | none | ss | 173.8 | 175.4 | 181.1 | 178.5 |
| uv_c2r_1 | 0.74 | 1.24 | 0.30, 0.30 | MNR 0.90, MPR 0.74 | tt | 135.6 | 125.5 | 123.8 | 134.2 |
| uv_c2r_1 | 0.74 | 1.24 | 0.30, 0.30 | MNR 0.90, MPR 0.74 | ss | 213.3 | 194.4 | 195.0 | 208.0 |
| uv_c2s_1 | 0.48 | 1.24 | 0.30, 0.30 | MPS 1.12, MNS 0.50 | tt | 147.4 | 162.2 | 161.3 | 147.0 |
| uv_c2s_1 | 0.48 | 1.24 | 0.30, 0.30 | MPS 1.12, MNS 0.50 | ss | 234.8 | 252.7 | 257.3 | 231.1 |
| uv_c3r_1 | 0.61 | 1.24 | 0.30, 0.30 | MNR 0.90, MPR 0.74 | tt | 197.2 | 175.0 | 188.1 | 191.5 |
| uv_c3r_1 | 0.61 | 1.24 | 0.30, 0.30 | MNR 0.90, MPR 0.74 | ss | 316.2 | 274.1 | 303.3 | 301.0 |
| uv_c3s_1 | 0.42 | 1.03 | 0.30, 0.30 | MPS 0.92, MNS 0.64 | tt | 217.6 | 247.1 | 235.7 | 238.1 |
| uv_c3s_1 | 0.42 | 1.03 | 0.30, 0.30 | MPS 0.92, MNS 0.64 | ss | 356.9 | 386.7 | 386.8 | 376.6 |

In uv_c2_1 each pin's edges meet within 2.6 ps at both corners. In uv_c2r_1 and uv_c2s_1 they
do not, and the row height is not what stops them: the one gate order that both networks share
on one strip puts A at the rail end of one network's stack and B at the other's, so one pin is
slow on the rise and the other on the fall. A width change moves both pins alike, so the
drawing splits the skew (10.1 ps and 10.4 ps at tt in uv_c2r_1, 14.8 ps and 14.3 ps in
uv_c2s_1). With the same pin at the rail in both stacks, an estimate made by exchanging gate
nets in the extracted netlists brings the skew to about 4 ps, which needs a second strip (about 0.5 um more, 10 sites). Block (0)
PMOS is 1.24 um in every cell, the most that NW.c allows under the NWell edge. The reset and
set devices are widened so that the clear (RESET_B->Q fall, 126.9 ps at tt) and the preset
(SET->Q rise, 114.3 ps at tt) are no slower than the data arcs.

In the three-input cells each pin sits at a different place in the two stacks (A at the rail
end of the pull-down stack of uv_c3r_1 and next to X in its pull-up stack, C the other way
round), so each pin's edges differ, and block (0)'s narrower network was sized until the mean
rise of the three pins met their mean fall. At tt the means are 185.2 ps and 188.2 ps in
uv_c3r_1 and 232.1 ps and 232.2 ps in uv_c3s_1. C->Q is 170.2 / 198.1 ps (tt) and 275.4 / 307.9
ps (ss) in uv_c3r_1, 243.1 / 211.3 ps and 397.2 / 335.8 ps in uv_c3s_1. These widths were found
by one-point runs of uvring.charz on the extracted cells (33 ps, 10 fF, tt) and confirmed by
`make charz lib`. In uv_c3s_1, X rises through four PMOS devices in series (MPS and block (0)),
which the row does not let grow: a block (0) PMOS over 1.03 um would reach the C run in the
gap, and an MPS over 0.92 um the SET pad, so uv_c3s_1 is slower than uv_c3r_1 by about a
quarter. For the same reason its release (SET->Q fall, 258.1 ps at tt) is the slowest arc of
the cell. The clear of uv_c3r_1 (RESET_B->Q fall, 143.1 ps at tt) and the preset of uv_c3s_1
(SET->Q rise, 108.2 ps at tt) are faster than every data arc. MNS is 0.64 um, as tall as the
NMOS keeper band reaches, so that the band does not widen it.

## 3 Characterisation

uvring/charz measures the cells at the corners of the specification (tt 1.2 V 25 C, ss 1.08 V
125 C) on the netlists that `signoff extract` writes, with the kit's models (cornerMOSlv.lib,
sections mos_tt and mos_ss), on the grid of input transitions 16.5, 33, 66 ps and loads 2.5,
5, 10, 20, 40 fF. The table below lists what it measures.

| figure | definition |
|---|---|
| delay | input 50% to output 50%, the output checked at its old rail before and its new rail after |
| slew | output 20% to 80%; input transitions are 20-80% times of a straight ramp |
| energy of an arc | supply charge times VDD, less leakage over the window and, for a rising output, the load's C VDD^2 |
| pin capacitance | the input source's charge over the swing at 33 ps, in the held state with the most |
| input energy | VDD energy of an input's fall and then rise that leave the outputs still, from the held state's operating point with the pin high |
| recovery | boundary of the race between the release of RESET_B (SET), held long before, and the storing edge of a data pin, at 33 ps and 2.5 fF, stated 10% (at least 2 ps) beyond it |
| removal | the same race seen from the other side, from the pin held long and from a pulse of the stated least width, the worse of the two, stated likewise |
| least pulse width | shortest RESET_B low (SET high) pulse that changes the stored Q, from the held state's operating point, stated likewise |
| static power | DC operating point of each held input state and stored Q, from VDD alone and from all sources |

Each side state of an arc (a related pin, its side states, an output and its edge) is one
ngspice run over the whole grid in each of its histories (below): one copy of the cell a grid
point, each with its own supply, in one transient with a time step of at most 10 ps. Every arc
deck holds a spare source with a corner at each ramp start and end of the grid, so that a deck
of one point steps at the same times as the grid's. The output's crossings are read on the cubic
through the four samples around each crossing, because straight lines between samples cut the
bend of an output edge (a 10 ps step with straight lines moved a 20-80% slew of uv_drreg_r_1 at
tt by 2.2% against a 5 ps step, the cubic by 0.56%). Where an arc has several side states
(RESET_B and SET from three input states, in a register bit also the other rail's data and
stored output), each is run and the slowest kept at each point; an arc's energy comes from the
slowest side state that leaves the other output still. The two rails of a register bit are one
mirrored layout, so an arc of QF takes the figures of its image among the arcs of QT (DT and DF,
QT and QF exchanged) in both histories where the image reaches its start by mirrored setup
vectors. Over the whole grid the images agreed within 0.025% at tt and ss in `make charz` at
commit 17f3fd9, where every side state was run. Each characterisation runs one point (33 ps, 10
fF) of each mirrored arc itself in each of its histories (11 runs a register bit and corner) and
fails past 0.1%. The largest difference in `make charz` at commit 52963f6 was 0.0208%
(uv_drreg_s_1 at ss). The two side states whose setup vectors are not mirrored are run on their
own. Every run folder has its own .spiceinit that names the ihp-sg13g2 paths in full, because
the kit's own reads $PDK (another kit on this machine). Every deck allows 2,000 Newton
iterations for its operating point (`.option itl1`). With ngspice's default of 100, the 40
copies of uv_c3r_1's pin deck at ss ran out, and the gmin stepping that ngspice falls back to
drops the nodesets, so copies held at Q = 0 settled at Q = 1 and the characteriser's check
stopped the run (commit d605dc9). One thread a ngspice run, one run folder
a worker, one pool of jobs for all cells and corners.

A node inside an off stack of a held state drifts through its off device for far longer than a
setup period, so an arc's figures depend on how long its start state was held. Each side state
of an arc is therefore run from the two histories in the table below, and each table entry takes
the worse.

| history | before the measured edge |
|---|---|
| setup | the setup vectors from the operating point of the first, the second 200 ps later, then one every 600 ps, the last 600 ps before the edge |
| held | the DC operating point of the vector before the edge, its stored state picked by .nodeset on each output and on the internal net that holds its inverse and checked at the edge, which comes 200 ps later |

At each grid point the delay is the larger of the two histories, and the slew and the energy are
each the larger of their own two, because a larger slew slows the next stage and a larger energy
bounds the power. The side state is then chosen as above, so delay and slew come from the
slowest side state and the energy from the slowest that leaves the other outputs still. A side
state whose start vector sets the stored state whatever was held has the held history alone,
because its setup is that vector held from its operating point. The next table gives the history
that each kind of entry takes.

| entry | history |
|---|---|
| data arcs (A, B, DT, DF and EN to an output) | the worse of setup and held |
| clear and preset (RESET_B fall, SET rise) | held alone from the side state in which the data inputs set the stored state (A = B = 1 in uv_c2r_1, A = B = 0 in uv_c2s_1), the worse of setup and held from each other side state |
| release (RESET_B rise, SET fall) | held alone, because RESET_B low (SET high) sets the stored state |
| recovery and removal | the worse of held and a pulse of the stated least width just before the release (below): recovery takes held, removal the pulse |
| least pulse width | held |

In `make charz` at commit 52963f6 the held history was the slower by up to 3.1% in delay, 5.8%
in slew and 7.6% in energy, and the setup history by up to 0.33%, 0.21% and 2.2%, over the five
cells at tt and ss. tests/test_charz_history.py measures three entries with a bench written
apart from uvring.charz (0.5 ps step, straight ramps, every side state from its operating point)
and requires each entry of lib/ to lie between 1% below and 3% above the bench. The three failed
on the Liberty committed before this characterisation (commit d91221e), which took the setup
history alone. The table gives the figures in ps (`python3 -m pytest -q -s
tests/test_charz_history.py` at commit b427dde).

| corner | cell | entry | point | bench, held | lib/ at d91221e | lib/ at b427dde |
|---|---|---|---|---|---|---|
| tt | uv_c2s_1 | B->Q cell_rise | 66 ps, 10 fF | 177.20 | 173.15 | 177.33 |
| ss | uv_drreg_r_1 | EN->QF cell_fall | 33 ps, 2.5 fF | 178.33 | 175.21 | 178.22 |
| tt | uv_drreg_r_1 | EN->QF fall_transition | 66 ps, 10 fF | 52.15 | 51.57 | 52.39 |

Recovery, removal and least pulse width from `make charz` at commit 3e00d2e (the same at
52963f6), in ps. In the register bits the first data pin stands for DT and DF, which are equal,
and the second is EN.

| cell | corner | recovery vs A (DT) | recovery vs B (EN) | removal vs A (DT) | removal vs B (EN) | least pulse width |
|---|---|---|---|---|---|---|
| uv_c2r_1 | tt | 90.6 | 99.4 | -36.0 | -43.2 | RESET_B low 97.2 |
| uv_c2r_1 | ss | 136.4 | 147.8 | -45.3 | -56.8 | RESET_B low 135.9 |
| uv_c2s_1 | tt | 123.2 | 130.2 | -40.3 | -47.5 | SET high 80.8 |
| uv_c2s_1 | ss | 183.0 | 191.8 | -45.3 | -56.8 | SET high 114.8 |
| uv_drreg_r_1 | tt | 89.7 | 92.4 | -37.4 | -40.3 | RESET_B low 96.6 |
| uv_drreg_r_1 | ss | 133.7 | 136.4 | -47.4 | -51.1 | RESET_B low 134.8 |
| uv_drreg_s_1 | tt | 121.4 | 126.7 | -34.5 | -40.3 | SET high 78.4 |
| uv_drreg_s_1 | ss | 181.2 | 187.4 | -41.7 | -49.6 | SET high 111.9 |

The three-input cells have one race a data pin. Their figures come from `make charz lib` at
commit 3243c91 and are given in ps in the table below.

| cell | corner | recovery vs A | vs B | vs C | removal vs A | vs B | vs C | least pulse width |
|---|---|---|---|---|---|---|---|---|
| uv_c3r_1 | tt | 134.6 | 138.1 | 150.4 | -49.6 | -53.2 | -63.3 | RESET_B low 108.9 |
| uv_c3r_1 | ss | 212.9 | 216.4 | 234.9 | -69.8 | -74.8 | -91.4 | RESET_B low 154.1 |
| uv_c3s_1 | tt | 201.5 | 201.5 | 217.3 | -64.8 | -66.2 | -80.6 | SET high 75.5 |
| uv_c3s_1 | ss | 307.9 | 307.0 | 329.1 | -87.8 | -89.2 | -113.0 | SET high 106.0 |

Removal is taken from the worse of two histories of the pin: held long, and a pulse of the
stated least width. The node that remembers the pulse is the far node of the stack that the
set or reset device cuts off: the drain of MPS (node sp, the source of both pull-up stacks of X)
in the set cells, and the drain of MNR (node rn, the foot of both pull-down stacks) in the reset
cells, sp_F and rn_F on the rail of QF. A long hold lets it drift toward the other rail, while
after a short pulse it still holds charge from before the pulse, so X is pulled back sooner when
the pin is released. This was found by probing the cell's nodes at the release in one ngspice
run of the extracted uv_drreg_s_1 and uv_drreg_r_1 at tt, after a long hold and after pulses of
150 ps and of the least width, outside the committed benches. So a pulse followed by a data
edge inside the removal window of a long hold can lose the set or reset. A bench written apart from uvring.charz (tests/test_charz_removal.py, 0.5 ps
step, 33 ps edges, 2.5 fF on each output) shows it with the earlier Liberty's long-hold values:
uv_drreg_s_1 at tt, a 77.0 ps SET pulse and DF rising 99.0 ps after its release, loses QF, and
uv_c2s_1 at ss, 110.5 ps and B rising 156.3 ps after it, loses Q. At the values above, after
each cell's own least pulse width, the forced level is kept at tt and ss in all four cells.
The same bench holds uv_c3r_1 and uv_c3s_1 against A, whose removal is the latest of their
three pins, at tt and ss. In a run of that bench outside the committed tests (at commit
a5b5f28, both cells at tt, the data edge 60 ps later than the stated removal), both cells lost
the forced level, so the bench tells the two apart.
Recovery from a pulse is shorter than from a long hold, so recovery keeps the long hold.

Against the Liberty committed before this characterisation (commit d91221e, from `make charz` at
commit 3e00d2e), the Liberty from `make charz lib` at commit 52963f6 moved 697 of the 2,373
numbers of lib/uvring_tt.lib and 696 of those of lib/uvring_ss.lib by more than 1%, all in
delay, slew and energy tables. No constraint, capacitance, leakage or input energy moved. The
table below lists them, read by `uvring.liberty`'s reader from both files and compared entry by
entry. Each row counts the entries of one table (of each output, where a register bit's arcs to
QT and QF are one row) and gives the range of the change. The cause is held where the held
history is the worse at the side state that the entry came from before, and side where the held
history made another side state the slowest (for energy, the slowest that leaves the other
output still), so that the entry now comes from that side state.

| cell | arc | table | tt: entries, change | ss: entries, change | cause |
|---|---|---|---|---|---|
| uv_c2_1 | A->Q | cell_rise | 5, +1.01% to +1.15% | 2, +1.00% to +1.07% | held |
| uv_c2_1 | A->Q | cell_fall | 9, +1.01% to +1.34% | 3, +1.02% to +1.24% | held |
| uv_c2_1 | A->Q | fall_power | 15, +1.81% to +1.93% | 15, +1.69% to +1.92% | held |
| uv_c2r_1 | A->Q | cell_rise | 6, +1.03% to +1.22% | 6, +1.01% to +1.15% | held |
| uv_c2r_1 | A->Q | cell_fall | 15, +1.03% to +1.66% | 15, +1.09% to +1.79% | held |
| uv_c2r_1 | A->Q | fall_transition | 9, +1.38% to +3.89% | 9, +1.33% to +3.73% | held |
| uv_c2r_1 | A->Q | fall_power | 15, +1.09% to +1.26% | 15, +1.21% to +1.66% | held |
| uv_c2r_1 | B->Q | cell_fall | 15, +1.61% to +2.51% | 15, +1.52% to +2.51% | held |
| uv_c2r_1 | B->Q | fall_transition | 9, +1.30% to +3.72% | 9, +1.24% to +3.62% | held |
| uv_c2r_1 | B->Q | fall_power | 15, +2.47% to +2.67% | 15, +2.49% to +2.86% | held |
| uv_c2r_1 | RESET_B->Q | cell_fall | 15, +1.66% to +2.75% | 15, +1.70% to +2.81% | held |
| uv_c2r_1 | RESET_B->Q | fall_transition | 9, +1.80% to +4.63% | 9, +1.74% to +4.17% | held |
| uv_c2r_1 | RESET_B->Q | fall_power | 15, +2.53% to +2.69% | 15, +2.58% to +2.87% | held |
| uv_c2s_1 | A->Q | cell_rise | 15, +1.34% to +2.42% | 15, +1.64% to +2.79% | held |
| uv_c2s_1 | A->Q | rise_transition | 9, +1.22% to +4.89% | 9, +1.59% to +5.99% | held |
| uv_c2s_1 | A->Q | rise_power | 15, +1.27% to +1.81% | 15, +1.39% to +1.95% | held |
| uv_c2s_1 | B->Q | cell_rise | 15, +1.66% to +2.83% | 15, +1.92% to +3.10% | held |
| uv_c2s_1 | B->Q | rise_transition | 9, +1.32% to +4.92% | 9, +1.69% to +6.13% | held |
| uv_c2s_1 | B->Q | rise_power | 15, +1.18% to +1.93% | 15, +1.31% to +2.18% | held |
| uv_c2s_1 | SET->Q | cell_rise | 15, +1.10% to +2.36% | 15, +1.36% to +2.71% | held |
| uv_c2s_1 | SET->Q | rise_transition | 9, +1.01% to +4.02% | 9, +1.29% to +4.62% | held |
| uv_c2s_1 | SET->Q | rise_power | 15, +1.12% to +1.76% | 15, +1.22% to +1.98% | held |
| uv_drreg_r_1 | DT->QT, DF->QF | cell_fall | 15, +1.16% to +1.81% | 15, +1.26% to +1.92% | held |
| uv_drreg_r_1 | DT->QT, DF->QF | fall_transition | 9, +1.82% to +4.43% | 9, +1.77% to +4.56% | held |
| uv_drreg_r_1 | DT->QT, DF->QF | rise_power | none | 3, +3.53% to +8.20% | held |
| uv_drreg_r_1 | DT->QT, DF->QF | fall_power | 15, +1.07% to +1.28% | 15, +1.22% to +5.06% | held |
| uv_drreg_r_1 | EN->QT, QF | cell_fall | 15, +1.43% to +2.12% | 15, +1.25% to +1.91% | held and side |
| uv_drreg_r_1 | EN->QT, QF | fall_transition | 9, +1.53% to +3.87% | 9, +1.44% to +3.70% | held and side |
| uv_drreg_r_1 | EN->QT, QF | fall_power | 15, +2.55% to +8.15% | 15, +2.27% to +8.84% | held and side |
| uv_drreg_r_1 | RESET_B->QT, QF | cell_fall | 15, +1.59% to +2.52% | 15, +1.50% to +2.35% | side |
| uv_drreg_r_1 | RESET_B->QT, QF | fall_transition | 9, +2.14% to +4.80% | 9, +1.98% to +4.29% | side |
| uv_drreg_r_1 | RESET_B->QT, QF | fall_power | 15, +2.39% to +2.61% | 15, +2.47% to +5.91% | held |
| uv_drreg_s_1 | DT->QT, DF->QF | cell_rise | 15, +1.29% to +2.40% | 15, +1.62% to +2.83% | held |
| uv_drreg_s_1 | DT->QT, DF->QF | rise_transition | 9, +1.13% to +4.49% | 9, +1.44% to +5.50% | held |
| uv_drreg_s_1 | DT->QT, DF->QF | rise_power | 15, +1.52% to +2.17% | 15, +1.75% to +3.38% | held |
| uv_drreg_s_1 | EN->QT, QF | cell_rise | 15, +1.33% to +2.36% | 15, +1.48% to +2.47% | held and side |
| uv_drreg_s_1 | EN->QT, QF | rise_transition | 8, +1.02% to +4.07% | 9, +1.25% to +4.77% | held |
| uv_drreg_s_1 | EN->QT, QF | rise_power | 3, +30.53% to +33.10% | 1, +29.05% | side |
| uv_drreg_s_1 | SET->QT, QF | cell_rise | 9, +1.30% to +1.78% | 10, +1.04% to +1.92% | side |
| uv_drreg_s_1 | SET->QT, QF | rise_transition | 8, +2.02% to +10.63% | 9, +2.24% to +10.99% | side |
| uv_drreg_s_1 | SET->QT, QF | rise_power | 15, -13.54% to -8.76% | 15, -12.84% to -8.42% | side |

The fall of the preset energy and the largest rises of energy come from the side rule. The
energy is taken from the slowest still side state, and still side states whose delays differ by
less than 0.1% can differ in energy by a third, so the held history's small change of delay
moved the choice. The preset energy of uv_drreg_s_1 (SET->QT and SET->QF rise_power) fell by
8.4% to 13.5%, because the slowest still side state is now DT=1 DF=1 EN=0 (with QF=1 or QT=1),
whose energy is lower than that of the side state that was the slowest before (at tt, 33 ps and
10 fF, 4.95 fJ against 5.62 fJ). EN->QT and EN->QF rise_power of uv_drreg_s_1 rose by 29% to 33%
at 3 points at tt and 1 at ss, because DT=1 DF=1 (QF=1 or QT=1) became the slowest still side
state there (at tt, 66 ps and 40 fF, 5.48 fJ against 4.17 fJ).

Cross-check by a second simulation (tests/test_charz_inverter.py, printed by every pytest run):
the kit's sg13g2_inv_1 from its SPICE netlist, tt, 33 ps, 10 fF, against the kit's typical
Liberty interpolated bilinearly, at commit 87acd8d with `python3 -m pytest -q tests`.

| figure | uvring.charz | kit Liberty |
|---|---|---|
| cell_rise | 51.34 ps | 51.69 ps |
| cell_fall | 45.16 ps | 46.46 ps |
| rise_transition | 46.69 ps | 50.62 ps |
| fall_transition | 34.59 ps | 39.02 ps |

An input edge that leaves the outputs still can move charge on a node that floats in the held
state, so its energy depends on what that node held before. charz measures the fall and then
the rise from the operating point with the pin high, the order that signoff's arcs check was
seen to simulate in the two states compared; the other order gave 0.81 fJ against 0.015 fJ
for DT with DF = 1 and EN = 0 at tt, on a stand-in of uv_drreg_s_1 built from two extracted
uv_c2s_1. signoff bounds input-pin energy loosely, so
tests/test_charz_input_energy.py compares it with a second simulation written apart from charz
(1 ps step, 1 ns windows): the three-gate kit C2 at tt, A falling and rising with B = 1 and
Q = 1, 33 ps, 2.5 fF, gives 8.629 fJ from charz and 8.636 fJ from the second simulation,
within the test's 10% (commit 7287f8d, `python3 -m pytest -q -s tests/test_charz_input_energy.py`).

## 4 Liberty and Verilog

lib/uvring_tt.lib and lib/uvring_ss.lib are written by uvring/liberty.py from build/charz, with
the kit's units and thresholds and one 3 x 5 table template. Each cell has a statetable over
its inputs with the internal node IQ and Q's function IQ; a register bit has two nodes, IQT and
IQF, and rows for its legal inputs only. The data arcs A->Q and B->Q are
positive_unate; RESET_B->Q fall is a clear arc and SET->Q rise a preset arc, each from its
slowest side state; the releases (RESET_B->Q rise when A&B, SET->Q fall when !A&!B) are
conditional combinational arcs. A register bit has the same forms on each output (DT->QT,
DF->QF, EN->QT and EN->QF; RESET_B or SET to both; the releases of RESET_B when DT&!DF&EN
and !DT&DF&EN, of SET when !DT&DF&!EN and DT&!DF&!EN).
The three-input cells take the same form with C beside A and B. Their clear (preset) is the
slowest of seven side states, every data vector but the one that holds Q = 0 (Q = 1), and
their releases are RESET_B->Q rise when A&B&C and SET->Q fall when !A&!B&!C. Their statetables
hold 16 rows, and each states leakage in its 22 held states. One builder in uvring/charz/arcs.py
gives the arcs, races and pulses of every reset and set cell, with two or three data pins.
RESET_B and SET carry recovery, removal and min_pulse_width against each storing pin.
Leakage is stated for every legal held state with `when` (the outputs named) and counts all
sources, the input drivers' gate current with VDD's. signoff's liberty check passes for the
seven cells at both corners, and its arcs check passes all but the 32 removal items, which stand
in signoff/pending as a tool row (the CI run at commit 97b3cb1 in section 10: 469 items, 32 of
them removal, 12 of those of the three-input cells). The liberty check passes a reset or set cell without recovery, removal or pulse
width, so tests/test_liberty.py requires them. Each verilog/CELL.v holds a specify block with
the typical Liberty's delays at 33 ps and 10 fF; tests/test_specify.py holds each to its table
entry.

## 5 Beside the kit gates

Users build C-elements today from kit gates. The two forms of the plan are characterised by the
same code at the same points from the kit's SPICE netlists, each first checked for the
C-element truth table in ngspice at tt and ss (19 input vectors). The users' form is Q =
a21oi(nand2(A, B), inv(Q), nor2(A, B)), four gates; the three-gate form Q = nand2(nand2(A, B),
o21ai(A, B, Q)). The kit-gate netlists carry no wiring capacitance while uv_c2_1's is extracted
from its layout. Note that the kit's SPICE netlists also give each device a drain and source
of its own, with no shared diffusion, and leave pre_layout at the model's default of 1: in the
stage bench (doc/study.rst section 9) these netlists gave the twin's stage 11.7% more energy
than signoff's extractions of the kit cells' layouts, so which way the netlists bias this
comparison has not been settled. Delays and
slews are at 33 ps and 10 fF; energy
is one whole input cycle from VDD (B rises, A rises, B falls, A falls), less leakage and the
load's C VDD^2; leakage at 11 is from VDD alone and from all sources. Delays and slews of all
three come from the worse of the two histories of section 3. Figures from `python3 -m
uvring.kitgates --corner tt --jobs 3` (and `--corner ss`) at commit b427dde, beside uv_c2_1's
figures from `make charz` at commit 52963f6.

| corner | cell | area um2 | A->Q rise ps | A->Q fall ps | slew rise / fall ps | energy per cycle fJ | leakage 00 pW | leakage 11 pW |
|---|---|---|---|---|---|---|---|---|
| tt | uv_c2_1 | 14.5152 | 112.8 | 114.9 | 59.4 / 49.9 | 17.40 | 136.3 | 65.7 / 118.0 |
| tt | users' form | 29.0304 | 168.8 | 128.3 | 139.7 / 63.7 | 42.22 | 265.4 | 289.6 / 390.2 |
| tt | three-gate form | 23.5872 | 108.5 | 210.3 | 70.4 / 91.2 | 36.38 | 285.7 | 236.1 / 363.8 |
| ss | uv_c2_1 | 14.5152 | 175.0 | 176.8 | 92.6 / 81.0 | 14.12 | 532.4 | 468.5 / 477.6 |
| ss | users' form | 29.0304 | 260.9 | 196.7 | 214.1 / 101.7 | 33.93 | 751.8 | 1834.4 / 1852.4 |
| ss | three-gate form | 23.5872 | 166.6 | 325.4 | 106.9 / 148.0 | 29.32 | 1103.4 | 1675.9 / 1699.4 |

At tt uv_c2_1's slower edge (114.9 ps) is 0.68 of the users' form's (168.8 ps) and 0.55 of the
three-gate form's (210.3 ps), in 0.50 and 0.62 of their area, with 0.41 and 0.48 of their
energy per cycle. These figures are not simulated again by signoff, so tests/test_kitgates.py
compares each kind once with a hand figure from the kit's typical Liberty (the sum of the gate
delays on the path, the last gate's transition table, the sum of the gates' leakage at 00, C V^2
of the switched pins plus the gates' internal energy), each within 30%, and prints both.

The register bits are set beside two users' C2s with the reset or set a user would add: for
RESET_B, o21ai(D, EN, RESET_B) in place of each rail's nor2, so RESET_B = 0 forces the a21oi's
B1 high; for SET, nor3(D, EN, SET) in place of the nor2 and nor2(Q, SET) in place of the
inverter. Each is eight gates, checked in ngspice at tt and ss over every legal single-input
change from its 19 held states. DT->QT is at 33 ps and 10 fF on both outputs; leakage (pW, VDD
alone / all sources) with the spacer held (return-to-zero: DT = DF = 0, EN = 1, QT = QF = 0;
return-to-one: DT = DF = 1, EN = 0, QT = QF = 1) and with a data word held. Figures from
`python3 -m uvring.kitgates --registers --corner tt --jobs 3` (and `--corner ss`) at commit
b427dde, beside the register bits' figures from `make charz` at commit 52963f6. The kit-gate
netlists carry no wiring capacitance, and the kit-gate registers' delays come from their own
bench after input vectors 1200 ps apart, while the register bits' are the worse of the two
histories of section 3; the second favours the kit gates.

| corner | cell | area um2 | DT->QT rise ps | DT->QT fall ps | leakage spacer pW | leakage data pW |
|---|---|---|---|---|---|---|
| tt | kit-gate register, reset | 61.6896 | 167.1 | 165.5 | 612.3 / 816.7 | 623.5 / 892.3 |
| tt | uv_drreg_r_1 | 32.6592 | 135.1 | 126.0 | 257.9 / 330.7 | 231.6 / 359.7 |
| tt | kit-gate register, set | 65.3184 | 165.5 | 182.8 | 463.8 / 516.4 | 581.7 / 608.0 |
| tt | uv_drreg_s_1 | 34.4736 | 143.3 | 160.8 | 260.6 / 300.2 | 295.0 / 314.8 |
| ss | kit-gate register, reset | 61.6896 | 258.6 | 251.0 | 4322.4 / 4360.2 | 4438.1 / 4487.9 |
| ss | uv_drreg_r_1 | 32.6592 | 211.6 | 194.9 | 1268.3 / 1280.7 | 1439.4 / 1461.5 |
| ss | kit-gate register, set | 65.3184 | 256.0 | 283.9 | 3611.6 / 3620.8 | 2844.6 / 2849.2 |
| ss | uv_drreg_s_1 | 34.4736 | 229.2 | 250.9 | 1867.6 / 1874.6 | 1533.8 / 1537.3 |

Each uvring register bit takes about 0.53 of its kit-gate register's area and 0.40 (reset) and
0.58 (set) of its spacer leakage at tt (all sources), with the slower DT->QT edge 0.81 (reset) and 0.88 (set) of the
kit-gate one. tests/test_kitgates.py compares the kit-gate reset register's DT->QT delays and
spacer leakage at tt with hand figures from the kit's typical Liberty, within 30%.

Three benches of `signoff run` set the two spacer conventions side by side at tt and ss. The
bench leak holds uv_c2_1 at 00 and 11, uv_c2r_1 and uv_c2s_1 at their spacers and the register
bits at their spacer and a data word, each at a DC operating point, and prints each state's
static power (all sources, and VDD alone) and the ratios leak.c2_ratio, leak.c2rs_ratio,
leak.reg_ratio and leak.reg_data_ratio. The bench stage holds stage 2 of each ring (rtz, rto
and the kit-gate twin) idle and full and prints stage.idle_ratio and stage.data_ratio, and the
bench cycle drives the same stages through one four-phase cycle and prints each stage's energy
of a cycle. The figures, their runs and the comparison with the papers are in
[doc/study.rst](doc/study.rst), sections 8 and 9.

## 6 The rings

The block uv_ringtop holds three self-timed rings side by side, written as structural Verilog
by uvring/ring (`make ring` writes build/ring/uv_ringtop.v, which is not committed). Each ring
has N = 4 stages of 4 dual-rail bits, its own reset or set and TOKEN inputs, and its stage-0
rails and completion on output ports. Two more rings of 3-bit stages, rtz3 and rto3, place the
three-input cells and are described at the end of this section.

| ring | protocol | stage 0 | stages 1 to 3 | validity, DIMS rails, token merge | ports |
|---|---|---|---|---|---|
| rtz | return-to-zero, spacer 00 | 8 uv_c2r_1 | uv_drreg_r_1 | sg13g2_or2_1 | RTZ_RESET_B, RTZ_TOKEN, RTZ_QT0..3, RTZ_QF0..3, RTZ_DONE |
| rto | return-to-one, spacer 11 | 8 uv_c2s_1 | uv_drreg_s_1 | sg13g2_and2_1 | RTO_SET, RTO_TOKEN_B (active low), RTO_QT0..3, RTO_QF0..3, RTO_DONE |
| twin | rtz with every uv cell in its kit-gate form | users' C2 with o21ai reset | kit-gate reset register bit | sg13g2_or2_1 | TWIN_RESET_B, TWIN_TOKEN, TWIN_QT0..3, TWIN_QF0..3, TWIN_DONE |

Stage k's completion is a tree of three uv_c2_1 over its four validity gates, and its inverted
completion enables stage k - 1 (the acknowledge inverter, sized as below). Between stages the
word map is out_i = q_i XOR q_(i+1) for i = 0, 1, 2 and out_3 = q_0: three DIMS XORs of four
minterm uv_c2_1 and two OR2 (AND2 in rto) each, and one pair of wires. The map is invertible
with order 5, and the writer refuses a stage count that is a multiple of 5 or a map under which
a stage-0 bit keeps one value in the measured revolutions 3 to 7. From token 0010, stage 0 sees
1010, 0110, 0010, 0001 and 1111 in those revolutions. The twin's gates come from the netlists
that uvring/kitgates.py simulates (the users' four-gate C2, its one-rail reset form, and the
kit-gate reset register bit), so the writer holds no second copy of them. Each form declares its
feedback pins, where an output re-enters the loop that holds its state (the users' C2 declares
its sg13g2_inv_1 A, and the register bit one such pin on each rail). The gate-level bench leaves
the state loops out of its timing graph at these pins, and the SDC's state-loop cut must name
exactly these pins.

Every acknowledge inverter of the three rings is sized by one rule, written in
uvring/ring/rings.py. Of sg13g2_inv_1, sg13g2_inv_2 and sg13g2_inv_4, the writer takes the one
that makes the acknowledge step shortest: the completion root's slowest arc into the done net
plus the inverter's arc into the enable net, each looked up in the typical Liberty (the kit's
and lib/uvring_tt.lib, read by the project's Liberty reader) at 33 ps on its input, as the mean
of the two waves (root rise with inverter fall, and the reverse). The root's load holds the
inverter's input capacitance (2.87 fF, 5.67 fF and 11.22 fF), so a larger inverter slows the
root: uv_c2_1 in the custom rings, and in the twin the sg13g2_a21oi_1 of the users' C2, whose
done net also holds its loop inverter. Wire is allowed for as a fixed 20 fF on each enable net
and 5 fF on each done net. An extraction of the routed block at commit d91221e, made in review
and not repeated here, gave 17 to 21 fF on the enable nets. The flow's own SPEF (OpenRCX) of the
block at commit ba21d50 gives 2.9 fF to 16.2 fF on the enable nets and 0.3 fF to 9.9 fF on the
done nets. A tie goes to the smaller input capacitance. Ports are not counted as loads. The
choice changes at the enable-net loads below (pins and wire), found by bisection on the
typical Liberty at commit ba21d50 (tests/test_ring.py checks each choice 0.05 fF either side).

| completion root | other pins on the done net | sg13g2_inv_2 from | sg13g2_inv_4 from |
|---|---|---|---|
| uv_c2_1 | none | 4.43 fF | 19.79 fF |
| sg13g2_a21oi_1 of the users' C2 | its sg13g2_inv_1 A, 2.87 fF | 9.07 fF | 39.21 fF |

The enable nets hold 26.2 fF of pins in rto (four uv_drreg_s_1 EN), 30.7 fF in rtz (four
uv_drreg_r_1 EN), 28.0 fF on the net into stage 0 of rtz (eight uv_c2r_1 B) and 50.6 fF in the
twin (eight rails of sg13g2_nand2_1 B and sg13g2_o21ai_1 A2). So every acknowledge inverter is
sg13g2_inv_4, and it would be with no wire allowance at all. The choice is made at tt, and the
same rule on the ss Liberty files gives the same inverters (tests/test_ring.py).

The census of each ring, instances by cell, was printed by `make ring` at commit ba21d50
(`taskset -c 3,4 make ring`).

| ring | uv_c2_1 | uv_c2r_1 | uv_c2s_1 | uv_drreg_r_1 | uv_drreg_s_1 | sg13g2_a21oi_1 | sg13g2_and2_1 | sg13g2_inv_1 | sg13g2_inv_4 | sg13g2_nand2_1 | sg13g2_nor2_1 | sg13g2_o21ai_1 | sg13g2_or2_1 | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rtz | 60 | 8 | 0 | 12 | 0 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 44 | 128 |
| rto | 60 | 0 | 8 | 0 | 12 | 0 | 44 | 0 | 4 | 0 | 0 | 0 | 0 | 128 |
| twin | 0 | 0 | 0 | 0 | 0 | 92 | 0 | 92 | 4 | 92 | 60 | 32 | 44 | 416 |

The two rings of 3-bit stages, rtz3 and rto3, are built as rtz and rto are, with their own
ports (RTZ3_RESET_B, RTZ3_TOKEN, RTZ3_QT0..2, RTZ3_QF0..2 and RTZ3_DONE, and the same with RTO3,
SET and TOKEN_B). Stage k's completion is one uv_c3r_1 (uv_c3s_1 in rto3) over its three
validity gates, on the ring's own RESET_B (SET), so that the completion is forced to the
spacer's level with the registers. The word map is out_0 = q_0 XOR q_1, out_1 = q_1 XOR q_2
and out_2 = q_0: two DIMS XORs and one pair of wires a link. It is invertible with order 7,
which does not divide N = 4, and from token 001 stage 0 holds 101, 110, 111, 011 and 001 in
revolutions 3 to 7, so both rails of every stage-0 bit switch (tests/test_ring.py, which also
refuses the map q_0 ^ q_1, q_1 ^ q_2, q_2 of order 4). These rings are not measured: the
speed-ups, the study and the energy figures keep the three rings above, and the writer leaves
those three as they were. Their acknowledge inverters follow the same rule, with the release
arc of the completion root (RESET_B or SET, idle while the ring runs) left out of the root's
slowest arc. All eight are sg13g2_inv_4 with the wire allowance. Their enable nets hold three
register bits (19.4 fF to 23.0 fF of pins), and with no wire allowance every one would be
sg13g2_inv_2 (tests/test_ring.py). The census below was printed by `make ring` at commit
7f6b53e.

| ring | uv_c2_1 | uv_c2r_1 or uv_c2s_1 | uv_c3r_1 or uv_c3s_1 | uv_drreg_r_1 or uv_drreg_s_1 | sg13g2_or2_1 or sg13g2_and2_1 | sg13g2_inv_4 | total |
|---|---|---|---|---|---|---|---|
| rtz3 | 32 | 6 | 4 | 9 | 31 | 4 | 86 |
| rto3 | 32 | 6 | 4 | 9 | 31 | 4 | 86 |

Every net has one driver and is read by a cell or a port, and no net is named like an
instance; the writer refuses a netlist that breaks either rule. tests/test_ring.py also runs
each ring in a timed event model of the written instances (uvring/ring/model.py, gate delays
drawn from 1 to 2 units with a fixed seed): from reset and one TOKEN pulse, stage 0 holds the
map's sequence at each of its first ten completions, in all five rings and for two seeds. The
model has no electrical content; the gate-level and transistor-level runs come later.
uvring.ring.census compares the instances of two netlists, each read by yosys, fill cells
(sg13g2_fill_1, sg13g2_fill_2) aside, and fails on a removed, added or resized instance.
`python3 -m uvring.ring --compare NETLIST` compares NETLIST with the netlist that the flow
read (the one named by --out, build/ring/uv_ringtop.v by default) and writes nothing.

## 7 The block

`make block` places and routes uv_ringtop with OpenROAD-flow-scripts ($FLOW_HOME, platform
ihp-sg13g2) under build/block, from build/ring/uv_ringtop.v, the committed lef/ and lib/ and
the cells' GDS from `make cells`. Synthesis is skipped (SYNTH_NETLIST_FILES), and the typical
Liberty stands in for the fast corner because no ff Liberty exists. The netlist is kept as
written by a PRE_FLOORPLAN_TCL hook (flow/ring/dont_touch.tcl), which marks the signal nets
dont_touch, then connects VDD and VSS, then marks the instances, before eliminate_dead_logic
runs. Steps that can change cells still run on the marked netlist in this version of the flow:
repair_timing in the floorplan step (REMOVE_ABC_BUFFERS is 0), remove_buffers and the
repair_design of timing-driven global placement (GPL_TIMING_DRIVEN is 1), repair_design in
3_4_place_resized (it has no switch), and antenna repair after global and detailed routing. The
hook is what keeps the netlist. In a run at commit 2e32c01 without it (`make block-flow JOBS=1`
on a copy whose config.mk had no PRE_FLOORPLAN_TCL), timing-driven global placement found 20
fan-out violations and buffered them, and the census stopped `make` on 56 added sg13g2_buf_1.
The configuration turns off port buffering (DONT_BUFFER_PORTS), the tie fan-out repair
(SKIP_REPAIR_TIE_FANOUT), the timing repair after CTS (SKIP_CTS_REPAIR_TIMING) and the design
and timing repairs after global routing (SKIP_INCREMENTAL_REPAIR). MAKE_TRACKS sets Metal1 to
Metal5 on the 0.48 um (x) and 0.42 um (y) grids, and each ring's ports are placed on one side
of the die (rtz left, rto right, twin top, rtz3 and rto3 bottom). The platform's power grid is kept. Its VDD and VSS
rings on TopMetal1 and TopMetal2 lie round the core, in the platform's CORE_MARGIN of 17.5 um.
The die is the core plus that margin on each side, rounded up to the row grid (37 sites or
17.76 um left and right, 5 rows or 18.90 um below and above): core 134.40 um x 132.30 um (280
sites x 35 rows), die 169.92 um x 170.10 um. Fill uses sg13g2_fill_1 and sg13g2_fill_2 only,
without the platform's sg13g2_decap_4 and sg13g2_decap_8, because each decap holds an
sg13_lv_nmos and an sg13_lv_pmos between VDD and VSS that belong to no written instance.
OR_SEED fixes the detailed router's seed, so that a run of one commit can be repeated. After
the flow, `make block` sums the tools' time from the flow's logs, compares 6_final.v with the
written netlist, checks the loop cuts of the SDC on 6_final.v, and writes a report and a
picture of the block. In `make check` the block runs after the characterisation, as one flow
run, so that each stage has the cores to itself and is timed alone.

The block's flow target depends on build/ring/uv_ringtop.v, which it writes again when the
writer, the kit-gate forms or the typical Liberty is newer, and its census compares 6_final.v
with that file, the netlist the flow read. The figures below are from doc/ringtop.rst, which
uvring.ring.block wrote from the block of the CI run in section 10 (commit 97b3cb1, `make
check` on 2 cores, 109 s of wall time for the block, of which the tools took 78.3 s). The
antenna figure is from the flow's route log (ANT-0002) of that run. The report's utilisation,
computed from the instance boxes, must agree with the flow's own figure within 0.5% or the step
fails.

| figure | value |
|---|---|
| die | 169.92 um x 170.10 um |
| core, utilisation | 134.40 um x 132.30 um, 52.9% (9,404.0 um2 of cells) |
| instances | 844 (128 rtz, 128 rto, 416 twin, 86 rtz3, 86 rto3) and 2,436 fill cells |
| 6_final.v against the netlist the flow read | equal (fill aside) |
| wire length | 14,467 um |
| detailed-route violations, last iteration | 0 |
| antenna violations | 0 |

![uv_ringtop routed: rtz in blue, rto in orange, twin in green, rtz3 in purple, rto3 in red](doc/ringtop.png)

The picture (doc/ringtop.png, drawn by KLayout in batch) shows each ring's cells in its own
colour under Metal2, Metal3 and the power grid. The twin takes about as much area as the two
custom rings together. In the same CI run, signoff's routed check on that block passed 9 of 9
items in 64 s: uses of the seven cells as now drawn, lvs with 6,660 devices, and KLayout drc
with no violation. It notes that the block's timing, antennas and density are not checked
there. With the three rings alone (commit ba21d50) it passed 7 of 7 items, with 4,688 devices.

The SDC (flow/ring/uv_ringtop.sdc) has no clock. It cuts the rings' loops with eleven
set_disable_timing lines at instance pins, in the three groups below, each group with its
reason. The first two groups hold one line for each ring.

| cut | lines | pins | loops it cuts |
|---|---|---|---|
| acknowledge inverter inputs | 5 | 4 a ring | the four pair loops and the backward loop of each ring |
| stage 0's data inputs | 5 | 8 in rtz and rto, 16 in the twin (nand2 A, o21ai A1), 6 in rtz3 and rto3 | the forward loop of the data round each ring |
| the twin's feedback inverters | 1 | 92, the feedback pins that the kit-gate forms declare | the state loop of each kit-gate C2 |

uvring.ring.loops reads OpenSTA's timing arcs and disabled edges for the netlist with the SDC
and both Liberty files, and fails unless the timing graph less the edges the SDC disabled is
acyclic, or when a cut names no existing pin. It passes at tt and ss on the written netlist
(tests/test_ring_loops.py) and on 6_final.v (`make block`, 340 edges cut with the five rings,
288 with the three before them). Each of the eleven lines, removed alone, leaves a loop at tt,
and so does each of the two pin patterns of the twin's stage-0 line (tests/test_ring_loops.py
reads every line of the SDC). The feedback line matches exactly the 92 feedback pins that the
kit-gate forms declare. OpenSTA itself still reports 552 combinational loops and disables 552
edges for the reason `loop` on the block of five rings (456 of each with the three rings), as
with no SDC at all: OpenSTA 3.1.0 levelizes the timing graph without the SDC's disabled edges,
which a three-gate loop cut at one pin shows (tests/test_ring_loops.py). The plan's gate of no
loop in OpenSTA's report is kept as a strict xfail and stands in signoff/pending under
brief:check:sta_loops.

## 8 The rings at gate level

`make gatesim` runs the written uv_ringtop in Icarus Verilog with the committed uv models, the
kit's sg13g2_stdcell models and an SDF, at tt. The kit's models carry zero delays, so every
delay comes from the SDF. OpenSTA's own SDF of the rings holds 0.000 on every edge that it
disables to break a loop, and it breaks 456 of them whatever the SDC says (section 7), so the
bench writes its SDF itself (uvring/ring/sdf.py). Each arc's delay is looked up in the typical
Liberty files (the kit's and lib/uvring_tt.lib, read by the project's Liberty reader) at its
instance's load, the sum of the pin capacitances that its output drives (no wires), and at the
transition of the input edge that moves the output, propagated from 33 ps at the ports until
no net moves by 0.1 ps. Each pin pair gets one unconditional IOPATH with the largest of its
arcs, because Icarus leaves a COND IOPATH at the model's zero delay (seen on sg13g2_a21oi_1
B1). The bench fails when any cell arc of any instance has no IOPATH or a zero one. Against
OpenSTA's SDF of the same netlist, at the 1,041 arcs that OpenSTA times and that are driven
inside the block, the delays differ by 3.7% (rise) and 3.4% (fall) on average and by at most
14%; with rise and fall swapped they would differ by 19% (tests/test_ring_gatesim.py, its
comparison run again at commit ba21d50).

The bench holds each ring's reset for 2 ns, pulses each TOKEN for 2 ns and counts the data
completions of each ring's DONE. It judges the stage-0 word at each completion: the first must
be the token, each must be a code word, each must follow from the one before by the map applied
N = 4 times, and in revolutions 3 to 7 every rail of every stage-0 bit must switch. The rails
must all be at the spacer at each spacer completion. The period is the time of revolutions 3 to
7 over five. The bench passes only when its last line reports that every ring reached 18
data completions, two windows of five past the measured one, for the study below. It fails on
any SDF message, on the simulated-time limit (20 times the slowest ring's Liberty cycle for
each of the 18 completions), on a ring that stops, and on a period outside a factor of 2 of
the ring's Liberty cycle. The planted fault
tests/faults/xor_rails_swapped.patch crosses the rails of one XOR into stage 3 in every ring;
the bench then fails at revolution 1, where stage 0 holds 1101 in place of 0001.

The SDF-level estimates below were printed by `make gatesim` at commit ba21d50 (typical
Liberty, no wires), which took 1.9 s of wall time on 2 cores (`taskset -c 3,4 make gatesim`).
Every acknowledge inverter is sg13g2_inv_4 there (section 6).

| ring | period ns | Liberty cycle ns | cycle class | f ns | b ns |
|---|---|---|---|---|---|
| rtz | 2.043 | 2.047 | bubble trip | 0.417 | 0.512 |
| rto | 2.074 | 2.091 | bubble trip | 0.421 | 0.523 |
| twin | 3.106 | 3.196 | bubble trip | 0.603 | 0.799 |

The rings of 3-bit stages pass the same bench, with their own map and token. `make gatesim`
printed the figures below at commit 6473958, at tt as above, and the same figures at commit
9f022cf with the Liberty of the cells as now drawn. The three measured rings' periods
there differ from the table above, which was made with the Liberty of commit ba21d50, and the
writer's instances of those three rings are the same as before the 3-bit rings were added
(compared line by line at commit 7f6b53e).

| ring | period ns | Liberty cycle ns | cycle class | f ns | b ns |
|---|---|---|---|---|---|
| rtz3 | 1.969 | 1.981 | bubble trip | 0.416 | 0.495 |
| rto3 | 2.225 | 2.233 | bubble trip | 0.419 | 0.558 |
| rtz (same run) | 2.053 | 2.058 | bubble trip | 0.419 | 0.515 |
| rto (same run) | 2.085 | 2.104 | bubble trip | 0.423 | 0.526 |

In rtz3 and rto3 the backward delay b crosses one uv_c3r_1 or uv_c3s_1 in place of two tree
C2s, and rto3's is the longer because uv_c3s_1 is the slower cell (section 2).

At gate level twin / rtz is 1.520 and twin / rto 1.498. The Liberty cycle of a ring is the
largest of the token trip N f, the bubble trip 2N b / (N - 2) and the stage loop 2 (f + b),
with f the slowest stage's forward delay (minterm C2, OR2 or AND2, register data arc) and b its
backward delay (validity gate, two tree C2s, acknowledge inverter, register EN arc), each the
mean of the data and spacer waves, found as the longest paths through the SDF's arcs.

The hand check below takes rtz's link from stage 1 to stage 2 and its acknowledge, with each
arc's entry from the typical Liberty at 33 ps on its input and at its instance's load (linear
between the table's load points), in ps.

The entries below were looked up in the typical Liberty at commit ba21d50 as the hand-check test
(tests/test_ring_gatesim.py) looks them up, and that test printed the same f and b.

| path | arcs, rise wave | sum | arcs, fall wave | sum |
|---|---|---|---|---|
| forward f | uv_c2_1 A->Q 87.8 (2.47 fF), sg13g2_or2_1 A->X 70.2 (3.37 fF), uv_drreg_r_1 DT->QT 141.5 (12.18 fF) | 299.6 | 92.4, 105.0, 129.4 | 326.8 |
| backward b | sg13g2_or2_1 A->X rise 69.6 (3.17 fF), uv_c2_1 A->Q rise 90.2 (3.17 fF) and 115.3 (the root, 11.22 fF of sg13g2_inv_4 A), sg13g2_inv_4 A->Y fall 38.8 (30.67 fF, four uv_drreg_r_1 EN), uv_drreg_r_1 EN->QT fall 143.2 | 457.2 | the other edges: 104.4, 94.6, 116.6, 42.7, 132.0 | 490.3 |

So f = (299.6 + 326.8) / 2 = 313.2 ps and b = (457.2 + 490.3) / 2 = 473.7 ps. The token trip
is 4 f = 1.253 ns, the stage loop 2 (f + b) = 1.574 ns and the bubble trip 2 x 4 x b / 2 =
1.895 ns. The ring is bubble-limited: with one token in four stages there are two bubbles, and
each must travel backward through four stages of b, the slower direction, since the backward
path holds four gates and the register's EN arc against two gates and the data arc forward.
The bench's period of 2.043 ns is 8% above the hand sum (tests/test_ring_gatesim.py holds it
within 15%). The hand sum takes 33 ps on every input, while the bench's SDF takes each
driver's transition at its load: 57 ps to 70 ps on the register outputs (12.18 fF) and 53 ps
to 64 ps on the done net (11.22 fF). Half the period or the token trip, the figures that timing
the wrong edges would give, lie 46% and 34% below it.

The bench also dumps every net of uv_ringtop into trace.vcd, and uvring.study.cycle.worst_stage
reads it. Before the estimates above, `make gatesim` prints for each ring its limiting cycle
(token trip, bubble trip or pair loop) with its mean, its worst pair of neighbouring stages with
that pair's loop, the token trip, the bubble trip, f and b, over the first five revolutions
from revolution 3 on that repeat five revolutions later, and the bench's period less theirs as
start-up. It fails unless the trace's period of revolutions 3 to 7 lies within 1 ps of the
bench's period and each limiting cycle's mean within 1 ps of the period of those repeating
revolutions (doc/study.rst section 2). At commit 020f0a3 (`make gatesim` in .ci/run) all
three measured rings were bubble-limited at their bench periods, and the worst pair was stages
3 and 0 in each (loops of 1.844 ns, 1.890 ns and 2.728 ns). `make sweep`, outside CI, runs the bench for N = 3, 4, 6 and 7.
The method, the gate classes' parts of f and b and the sweep are in doc/study.rst.

## 9 The rings after extraction

signoff takes the routed block as a cell, uv_ringtop in signoff/uvring.toml (row = false), and
runs the ring bench on its extracted netlist at tt and ss. After the flow, `make block` writes
three files under build/block that are not committed:

| file | written by | what it is |
|---|---|---|
| uv_ringtop.cdl | uvring.ring.schematic | the top subcircuit from 6_final.v (read by yosys), each instance's pins mapped by name onto its cell's subcircuit in cdl/ or the kit's CDL |
| uv_ringtop.lef | flow/ring/abstract_lef.tcl | OpenROAD's abstract LEF of 6_final.odb |
| bench.sp | uvring.ring.bench | the ring bench deck |

The schematic holds no subcircuit of its own: signoff takes the cells' from cdl/ and the kit.
The kit's subcircuits put the output first (sg13g2_or2_1 X A B VDD VSS) and the uv cells keep
the order of their CDL, so the writer reads each .SUBCKT line and connects by pin name. It fails
on a pin that is not connected, a pin that the cell lacks, a constant tie and a cell with no
subcircuit. The ports are those of the routed module in its own order, which OpenROAD writes
sorted by name, followed by VDD and VSS. The [[cell]] entry names them, and a test holds that
list equal to the writer's ports sorted by name. The block has no Liberty function, so its
verilog is empty and the bench `ring` stands in for logic and arcs. On the block of five rings
(CI run at commit 020f0a3, section 11) lvs matched 6,660 devices and 53 ports, pex found
4,729 fF of wiring, and the lef check passed the abstract (169.92 um x 170.10 um, 53 pins, no
metal outside a PIN or OBS). On the block of three rings (commit 72ecd1c, section 9.2) they
were 4,688 devices, 35 ports and 3,377 fF.

`[spice] options = "klu"` is set because ngspice's default solver had not finished the block's
operating point after 13.6 min in the ring flow trial. It applies to every simulation of the
configuration. signoff's own arcs and logic decks of the five cells already carry `klu` in their
option lines, so for them the setting only repeats it: a run of arcs and logic without it
(`signoff run --only arcs,logic` on a copy of the configuration with no [spice] table and no
uv_ringtop, on the tree of commit 61b8a9b) printed the same text in all 325 arcs items and 29
logic items as the whole run below, to the four significant figures that signoff prints.

### 9.1 The bench

The bench holds each ring's reset for 2 ns and each TOKEN for 2 ns from 2.5 ns (0.4 ns did not
start the extracted twin in the trial). A .nodeset puts every net of the written rings at its
level in the reset state, taken from the event model of uvring/ring/model.py, so the
operating point starts from a state that the circuit holds. ngspice skips a .nodeset of a
missing node in silence, so the generator refuses a net that the routed netlist lacks. The
transient has a 50 ps maximum
step, and its window is set from counted edges. It pauses at 20 ns and every 2 ns after,
counts each ring's spacer completions after the token from DONE's samples, and stops 1 ns
after every ring has its eighth, the last edge that the bench measures. The count uses no
measure, which would fail while the edges are still missing. A ring that stops lets the
transient run on to 80 ns, where its measures fail. The twin's eighth data completion came at
31.92 ns (tt) and 48.85 ns (ss), and the bench stopped at 35.0 ns and 53.1 ns; it prints its
stop time as stop_ns.

The bench measures each ring at DONE's crossings of half the supply after the token. A data
completion is a rising DONE in rtz and twin and a falling DONE in rto. The period is (data
completion 8 - data completion 3) / 5, which spans revolutions 3 to 7. At each data completion
of those revolutions the eight stage-0 rails must lie within 10% of the supply of the levels
that carry the map's word, and at each spacer completion all eight must lie at the spacer.
The rail levels of a word come from the writer's rule (uvring.ring.wordmap.code_word), not
from a second copy. code_errors counts the words that fail, 30 at most (five data and five
spacer words in each ring). A rail is silent when it is never at its active level at a data
completion or never at the spacer; silent_rails counts them, and a project row in
signoff/uvring.toml (max 0) fails the bench unless it is 0. Every flag and figure is first set
to its failing value, because a `let` that reads a failed measure leaves its target as it was.
Each run of the bench may take 20 minutes (minutes = 20 in its [[bench]] entry).

tests/test_ring_bench.py replays stage-0 traces from PWL sources, without the block, through the
same transient loop and the same measure and let lines in ngspice. The good trace gives its
known periods (2.5 ns, 2.4 ns and 3.75 ns, speed-ups 1.5 and 1.5625) with no error, and its
transient stops between 1 ns and 3 ns after the last counted edge. One bad word (bit 0 on both
rails in revolution 5, in each ring) gives code_errors 1. A rail that never switches gives
silent_rails 1. A ring that stops after six revolutions leaves its period, its speed-up and
rto_cycle_ratio at 0, counts revolution 7's two words as errors, and runs the transient to its
limit. A missing trace (rto_qf2 or twin_done) counts the ten words it touches. A bad word in
revolution 2, outside the window, is not counted. On the extracted block, a probe deck whose
transient ended at 6 ns (written by the generator of commit dd8e813 with `--stop-ns 6`, run by
`signoff sim` at tt) printed code_errors 30, silent_rails 24 and every period, speed-up and
ratio at 0, and signoff voided the run for the errors of the lets that read the failed measures.

### 9.2 Figures

The block of five rings, with every acknowledge inverter sg13g2_inv_4 (section 6), gave the
figures below in .ci/run on a clean clone at commit 020f0a3 (section 11). The bench counts the
words and rails of all five rings: code_errors and silent_rails cover 50 words and 36 rails,
and it prints the periods of rtz3 and rto3 beside the locked figures.

| figure | tt | ss |
|---|---|---|
| cycle_rtz_ns | 2.4720 | 3.9143 |
| cycle_rto_ns | 2.5505 | 4.0724 |
| cycle_twin_ns | 3.7337 | 5.9110 |
| speedup_rtz | 1.5104 | 1.5101 |
| speedup_rto | 1.4640 | 1.4515 |
| rto_cycle_ratio | 1.0317 | 1.0404 |
| rtz3 period ns | 2.3055 | 3.6658 |
| rto3 period ns | 2.6350 | 4.2230 |
| code_errors | 0 | 0 |
| silent_rails | 0 of 36 | 0 of 36 |
| stop_ns | 33.04 | 49.08 |

Against the block of three rings below, the load-sized acknowledge inverters shortened the
extracted periods by 10% (rtz), 7% (rto) and 9% (twin) at tt. speedup_rtz rose from 1.496 to
1.510 and speedup_rto fell from 1.505 to 1.464, both under the study's goal of 1.6. rto is now
3% slower than rtz at tt and 4% at ss, so the stretch row rto_cycle_ratio (at most 1) is missed.
At gate level (section 8) twin / rtz is 1.513 and twin / rto 1.490. The wiring of each ring,
from `python3 -m uvring.ring.wiring` on signoff's extracted netlist of that run, is rtz 804 fF,
rto 802 fF, twin 1,230 fF, rtz3 544 fF, rto3 561 fF and 789 fF on supplies and fill, 4,729 fF
in all. The 5 ps comparison below was not run again on this block.

The figures that follow are those of the block of three rings, before the load rule.

The figures below come from the whole run at commit 72ecd1c (`taskset -c 6,7 signoff run
signoff/uvring.toml`, cores 6 and 7), on the block from `taskset -c 6,7 make block JOBS=2` at
commit d91221e, whose ring sources are those of 72ecd1c. Each corner ran on one thread.

| figure | tt | ss |
|---|---|---|
| cycle_rtz_ns | 2.7504 | 4.3689 |
| cycle_rto_ns | 2.7338 | 4.3653 |
| cycle_twin_ns | 4.1140 | 6.5470 |
| speedup_rtz | 1.4958 | 1.4986 |
| speedup_rto | 1.5049 | 1.4998 |
| rto_cycle_ratio | 0.9940 | 0.9992 |
| code_errors | 0 | 0 |
| silent_rails | 0 of 24 | 0 of 24 |
| stop_ns | 35.0 | 53.1 |

The earlier deck ran to a fixed 60 ns (whole run at commit c10ba5c, and the 2-core CI run at
f119825 of section 11, which routed the block again). Its figures differ from these by at most
0.20% (cycle_rto_ns at tt, 2.7392 ns) and 0.14% in a speed-up (speedup_rto at tt, 1.5028),
because the pauses place other time points. The review run at d91221e ran to a fixed stop as
well: these figures lie within 0.16% of its periods and 0.15% of its speed-ups. The custom
rings run about 1.5 times as fast as the twin at both corners, under the study's goal of 1.6.
At gate level (section 8) twin / rtz was 1.543 and twin / rto 1.541; after extraction they are
1.496 and 1.505 at tt. Against the gate-level periods of section 8, which carry no wire, the
extracted periods are 24% (rtz), 23% (rto) and 20% (twin) longer.

The wiring each ring carries was summed from the extracted netlist by `python3 -m
uvring.ring.wiring NETLIST`, on build/extracted/uv_ringtop.spice (`signoff extract
signoff/uvring.toml uv_ringtop` on the block above) and on the netlist of the CI run at
f119825, which gave the same table. A capacitor between two
rings' nodes is split evenly, one between a ring's node and a supply or floating fill goes to
the ring, and the rest is listed apart. The total equals signoff's pex figure.

| ring | wiring fF |
|---|---|
| rtz | 810 |
| rto | 773 |
| twin | 1,189 |
| supplies and fill | 604 |
| total | 3,377 |

A second simulation at one point, the bench at tt with a 5 ps maximum step (`taskset -c 6 make
bench-fine`, outside CI, through signoff/ring_fine.toml, which adds the 5 ps deck as a bench of
60 minutes), gave the figures below beside the 50 ps run. It ran twice: at commit c41b5b5 with
the window from counted edges (stop_ns 35.0, 1,145 s of wall time on one thread, 1,837,776 kB
of peak memory), and at commit d482de9 to a fixed 40 ns (1,579 s, 1,589,704 kB, 8,026 time
points). Both printed the same figures to the fifth digit, so at 5 ps the pauses move nothing.

| figure | tt, 50 ps | tt, 5 ps | 50 ps against 5 ps |
|---|---|---|---|
| cycle_rtz_ns | 2.7504 | 2.6823 | +2.5% |
| cycle_rto_ns | 2.7338 | 2.6693 | +2.4% |
| cycle_twin_ns | 4.1140 | 4.0592 | +1.4% |
| speedup_rtz | 1.4958 | 1.5134 | -1.2% |
| speedup_rto | 1.5049 | 1.5207 | -1.0% |
| rto_cycle_ratio | 0.9940 | 0.9952 | -0.1% |
| code_errors, silent_rails | 0, 0 | 0, 0 | |

CI uses the 50 ps step. It lengthens the custom rings' periods by 2.4% to 2.5% and the twin's by
1.4%, so it understates both speed-ups by 1.0% to 1.2%: at 5 ps they are 1.513 and 1.521, still
under 1.6. The 5 ps figures lie within 0.12% of the review run's at 5 ps (rtz and twin equal to
the fourth decimal).

### 9.3 Cost

Each corner of the bench alone (`taskset -c N signoff sim signoff/uvring.toml ring --corner C
-j 1`, tt on core 6 and ss on core 7 at once) took the wall time and peak memory below,
extraction of the block included, with the deck of commit 72ecd1c and with the earlier deck of
commit c10ba5c that ran to a fixed 60 ns. The machine was shared with other runs on other
cores.

| corner | window | wall time, one thread | peak memory |
|---|---|---|---|
| tt | to 35.0 ns from counted edges | 304 s | 675,676 kB |
| ss | to 53.1 ns from counted edges | 364 s | 675,416 kB |
| tt | fixed 60 ns | 487 s | 618,140 kB |
| ss | fixed 60 ns | 389 s | 618,572 kB |

The fixed window stored 1,232 time points at tt and 1,226 at ss, so why tt took 25% longer
than ss there was not found. The deck with pauses took about 57,000 kB more memory, which was
not looked into.

A whole `signoff run` pays for the bench once: the spec check runs each corner once
(build/signoff/uvring/spec/ring), and logic's item uv_ringtop/bench reads those runs. The
faults check does not run the bench: c2s_wakes_at_0 names its cell (fails =
"logic:uv_c2s_1/*") and was caught by logic:uv_c2s_1/tt/liberty/Q, and node_x_cut was caught by
lvs; the check took 21 s (20 s at 72ecd1c). The whole run at commit 72ecd1c took 502 s of
wall time on cores 6 and 7 and ended `SIGNOFF OPEN` (section 11). On one core, a whole run at
commit d482de9 with the fixed window (`taskset -c 7 signoff run signoff/uvring.toml`) took
1,213 s, past the 18 min that the signoff run is given on 2 cores.

## 10 Layout of the repository

    uvring/          the package: kit.py (the kit's rules, one constant a rule), template.py
                     (row template, KLayout step, access-point rule), magic.py (Magic Tcl),
                     netlist.py (CDL), lef.py, verilog.py, liberty.py, kitgates.py,
                     datasheet.py, cli.py, cells/ (one file a cell), charz/ (runner, arcs,
                     decks, measurements, pins, constraints, characteriser), ring/ (word map,
                     ring writer, Liberty cells, event model, census, loop cuts, block report,
                     SDF and gate-level bench, block schematic, ring bench, wiring), study/
                     (worst_stage and traces, sweep, extracted rings, leak and stage benches)
    benches/         signoff [[bench]] decks written by uvring.study (leak, stage, cycle)
    cdl/ lef/ lib/ verilog/   committed views, generated (each file says what made it)
    flow/ring/       ORFS configuration of uv_ringtop: config.mk, SDC, hooks, tracks, pins,
                     abstract LEF
    signoff/         uvring.toml (the project's), ring_fine.toml (the 5 ps ring bench),
                     uvring.limits.toml (the locked copy), pending
    tests/           pytest; tests/cases/ (inputs written here), tests/faults/ (deliberate
                     test bugs as patches: node_x_cut, c2s_wakes_at_0, xor_rails_swapped)
    doc/             design_review.rst (the review table), ringtop.rst and ringtop.png (the
                     routed block), study.rst (ring cycles, leakage and energy), datasheets/
                     (one page a cell, its picture and the kit-gate reports)

## 11 Runs

CI on a clean clone with an empty HOME and no venv, pinned to two cores, at commit 020f0a3, with
no other run on the machine:

    d=$(mktemp -d); cp -r ../shared $d; git clone . $d/x; cd $d/x
    HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

| stage | wall time, 2 cores |
|---|---|
| installs (Debian packages, all present) | 1 s |
| venv (made by `make check`: pinned klayout, pyvcd and pytest) | 6 s |
| pytest (656 passed, 6 strict xfails) | 204 s |
| cells (seven cells: Magic, KLayout, access points) | 4 s |
| datasheets (the five pages under build/datasheets) | 1 s |
| ring (the five written rings and their census) | 0 s |
| gatesim (the five rings at gate level, worst_stage of the three measured rings) | 2 s |
| characterisation (extraction, 550 ngspice runs for seven cells at two corners, Liberty) | 622 s |
| block (ORFS floorplan to finish, census, loop cuts, report, schematic, bench deck, abstract LEF; tools 76.5 s) | 110 s |
| signoff run, whole, with the ring bench on the five-ring block and the leak, stage and cycle benches | 623 s |
| **total** | **1,573 s (26.2 min)** |

Verdict of that run: `SIGNOFF OPEN`. lock, original, lef, rebuilt (28 items, the datasheet
pages among them), liberty, lvs (uv_ringtop with 6,660 devices and 53 ports), pex, drc,
abutment, routed, logic and faults (node_x_cut caught by lvs, c2s_wakes_at_0 by
logic:uv_c2s_1) pass. arcs passes 437 of 469 items; the 32 removal items stand in
signoff/pending as a tool row (section 3). spec passes code_errors, speedup_rtz, speedup_rto and
silent_rails at tt and ss; keeper_margin and the area goals of the four undrawn cells stand in
signoff/pending. In the signoff run the checks ran side by side: logic 527 s, spec 580 s (the
ring bench at tt and ss, one thread each, with the leak, stage and cycle benches) and arcs
594 s, within the 18 min of its budget. The same CI on six cores (`taskset -c 2-7`) at commit
fc7e6b0 took 1,404 s and gave the same figures. Earlier 2-core runs: 1,213 s at commit 97b3cb1
(seven cells, no ring bench), 1,277 s at commit f119825 (five cells, ring bench on three
rings), 1,068 s at commit 1207fea (five cells).

`make charz lib` on 2 cores at commit 3243c91 with the seven cells (`taskset -c 3,4 make charz
lib JOBS=2`, timed by /usr/bin/time) took 750 s of wall time, of which the characterisation
took 746.2 s: 1,490 s of ngspice time in 550 runs, of which the arcs' setup history 544 s,
their held history 269 s, constraints 445 s, pins 197 s, static 19 s and the mirror checks
17 s. The two three-input cells took 487.1 s of it in 172 runs (uv_c3r_1 261.4 s, uv_c3s_1
225.7 s). The five other cells ran the same 378 decks as at commit 52963f6, with the iteration
limit of section 3 added, and took 1,002.8 s of ngspice time against 884 s there (13% more).
Other ngspice, signoff and flow runs shared the machine's other cores during this run,
and how much of the 13% they caused was not measured apart. The same command at commit
3c0d9e5, before the iteration limit and under a heavier load (a load average of about 10 on
the machine's 8 cores), took 826 s and 1,637 s of ngspice time.

The cost fell where it lay: the register bits' QF arcs take their mirror images' figures with a
one-point check (28 arc runs a cell and corner became 16 and the check), the constraint searches
run a sweep of seven trials and then three runs of four from operating points in place of three
runs of nine after setup vectors, the arc and pin decks step at 10 ps in place of 5 ps, and the
decks' leads and the pin copies were cut by measurement. Steps tried and dropped because they
moved the Liberty by 1% or more: a 50 ps or 20 ps step, a shorter arc or pin window. ngspice's
account of one held run (uv_drreg_s_1, DT rise, tt, 3.8 s) gives 1.6 s to reading and expanding
the netlist, 2.2 s to evaluating the devices and 0.13 s to the matrix, so a faster matrix solver
cannot help. One deck that holds both histories' copies of a side state was tried and dropped:
it took 12.8 s against 6.1 s and 2.8 s for the two decks (the same side state, one core),
because the held copies then simulate the setup too. A characterisation from the held history
alone would take less time than the one before it, but the setup history is the worse by up to
0.33% in delay and 2.2% in energy (section 3).

The block's flow alone on 2 cores, at commit bcb01fe with `taskset -c 0,1 make block JOBS=2`,
took 225 s of wall time, of which the tools took 176.5 s (232.8 s of CPU time, the sum of the
flow's step logs) and make, file copies and the checks after the flow the other 48 s. Detailed
routing is the longest step (130 s on 2 cores). In the CI run at commit 1207fea it took 197 s,
the tools 153.5 s, and in the CI run at commit 97b3cb1, with five rings, 109 s, the tools 78.3 s.

CI with the ring bench ran on a clean clone with an empty HOME at commit f119825, on cores 6
and 7 (`HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`), while other runs used the machine's
other cores. Its stages took the wall times below, 1,277 s (21.3 min) in all, and it ended
`SIGNOFF OPEN`.

| stage | wall time, 2 cores |
|---|---|
| installs, venv | 0 s, 9 s |
| pytest (375 passed, 2 strict xfails) | 174 s |
| cells, ring, gatesim | 5 s, 0 s, 1 s |
| characterisation | 452 s |
| block (flow, census, loop cuts, report, then schematic, bench deck and abstract LEF) | 131 s |
| signoff run, whole, with the ring bench | 505 s |
| **total** | **1,277 s (21.3 min)** |

The whole signoff run took 505 s against 168 s without the bench at commit 1207fea, within its
18 min. Its checks ran side by side: logic and spec 478 s (the bench at tt and ss at once, one
thread each), arcs 484 s, drc 396 s, routed 386 s, lvs and pex 38 s, faults 21 s. The peak
memory of the CI run was 755,432 kB (a step of the flow). That run's bench ran to a fixed 60 ns,
and each of its corners took at most 618,572 kB alone (section 9.3). With the window set from
counted edges (commit 72ecd1c), the whole `taskset -c 6,7 signoff run signoff/uvring.toml` took
502 s (logic and spec 472 s, arcs 480 s, lvs and pex 97 s, faults 20 s) and ended
`SIGNOFF OPEN`. The whole CI was not run again at that commit. An earlier whole run at commit
c10ba5c on the same cores took 535 s and ended `SIGNOFF FAIL`, only because signoff/pending
still listed the three spec rows that the bench met.
