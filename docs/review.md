# uvring: review table

The project's answers to the design review of the plan (findings R1 to R14) and to "Cases from
a second review of the plan" (cases 1 and 2), at step 1 of the plan's order of work (the plan,
section 10): row template, uv_c2_1 with CDL, LEF, GDS and Verilog UDP, sign-off configuration,
pending list, fault node_x_cut, klayout pinned, CI script.

## 0 Basis

- Read for this table: the design review; the plan, sections 5 to 10; signoff/pending;
  signoff/uvring.toml; signoff/uvring.limits.toml; Makefile; .ci/run; pyproject.toml;
  the README; uvring/cells/uv_c2_1.py; tests/faults/node_x_cut.patch;
  tests/test_cli.py; the second review.
- Run for this table: only the arithmetic of section 2 (Python, outside the repository).
  Not run for it: `signoff run`, .ci/run, pytest. The verdict and stage times quoted are those
  of .ci/run on a clean clone pinned to two cores, commit e737e0b (the README, Runs), whose
  `signoff run signoff/uvring.toml` gave: SIGNOFF OPEN; drc, lvs, abutment, lef, original, pex,
  logic, lock, rebuilt and faults pass; routed, liberty, arcs, spec and the goals of undrawn
  cells stand in signoff/pending.
- "covered" means the named check, test or run exists and covers the whole finding; "part"
  says what is covered and what is open. "not yet" names the step of the plan, section 10,
  and the pending row that holds the finding until then.

## 1 Design review: findings and coverage

| id | finding | fix in the plan | covered by |
|---|---|---|---|
| R1 | Stage 0 resets to a valid word while the DIMS minterm C2s behind it have none: a minterm that powers up at 1 sends illegal codes round the ring, and the ring cannot idle. | Reset puts every register to the spacer; stage 0 takes the token from a TOKEN pin merged into its rails (kit OR2 in RTZ, AND2 in RTO); the specification's row code_errors, max 0 words. | not yet: the stage-0 cells uv_c2r_1 and uv_c2s_1 are drawn (step 2, signoff run at commit 87acd8d); rings with step 5 (brief:block:uv_ringtop), bench with step 6 (brief:bench:ring, uvring:spec:code_errors). As planned, code_errors would see only 0000: section 2, case 1 (brief:ring:xor_map). |
| R2 | worst_stage by longest mean period picks noise: in a closed ring every stage has the same period. | Sum the four causal latencies of each neighbouring pair's handshake; tests on traces of a timed ring model, slow stage first and last. | not yet: comes with step 6 (brief:study:worst_stage). The fix as written ties every pair (section 2, case 2); the rule in that row replaces it. |
| R3 | The 2-core budget filled the requirements' 60-minute CI limit exactly, with no installs, datasheets or N sweep in it. | Whole CI <= 45 min on 2 cores with installs counted; each stage measured on 2 cores by the step that makes it possible; N sweep outside CI. | part: stage lines `== stage installs` (.ci/run), `== stage pytest`, `== stage cells`, `== stage signoff` (make check), each "N s wall", and `== CI total`. 2-core figures of .ci/run on a clean clone, commit e737e0b (the README, Runs): installs 6 s, pytest 2 s, cells 1 s, signoff 22 s, total 31 s wall. Open: characterisation, block and ring-bench stages (brief:budget:stages, steps 3, 5, 6), the N sweep (brief:study:n_sweep, step 6), the 45-min total. |
| R4 | Ring leakage had no reachable held state, one VDD served three rings, and the ring bench printed neither rto_cycle_ratio nor idle leakage. | Stage leakage from bench `stage` (extracted cells, held idle or full); bench `ring` prints every locked ring figure. | not yet: bench ring with step 6 (brief:bench:ring, uvring:spec:speedup_rtz, uvring:spec:speedup_rto, uvring:spec:code_errors); benches leak and stage with step 7 (brief:bench:leak, brief:bench:stage). The leakage ratios and rto_cycle_ratio are stretch rows: reported in the study (brief:study:report), never pending. |
| R5 | Pending rows for stretch rows fail, and the locked area goals of undrawn cells failed from step 1 with no row. | Failing items under signoff's keys; unbuilt parts under brief:; stretch rows never listed. | covered: `signoff run signoff/uvring.toml` (step 1, SIGNOFF OPEN) with signoff/pending: at step 2, 15 rows under signoff's keys (routed, liberty, arcs, 4 spec rows, the area goals of the 8 undrawn cells), 33 brief: rows, no stretch row; make check prints the list before `== stage signoff`. |
| R6 | ORFS's eliminate_dead_logic deletes a cell whose output reaches no port, so the routed check's "uses every row cell" fails. | Every output reaches a port or ring net; ring instances dont_touch; census test on 6_final.v. | not yet: comes with step 5 (brief:block:census, brief:block:uv_ringtop, uvring:routed). |
| R7 | Views derived from a just-rebuilt Liberty differ when Liberty moves by 1% on another machine, and [[rebuilt]] fails; an unpinned klayout redraws the PNGs. | Derive them from the committed lib/*.lib; PNGs outside [[rebuilt]]; klayout pinned. | part: klayout==0.30.8 in pyproject.toml; signoff check rebuilt on cdl/*.cdl, lef/*.lef, verilog/*.v. Open: Verilog delays from committed Liberty with step 3 (brief:view:verilog_delays); datasheets and PNGs with step 7 (brief:view:datasheets). |
| R8 | The kit's .spiceinit reads $PDK, another kit on this machine, so with an empty HOME no deck loads the sg13_lv models. | A .spiceinit per run folder with $PDK_ROOT/ihp-sg13g2 paths; a test with PDK=nokit and an empty HOME; a run without models fails. | covered: uvring/charz/runner.py writes a .spiceinit into each run folder naming the kit's models folder and osdi files in full, and runs ngspice with HOME set to that folder. tests/test_charz_runner.py: with PDK=nokit and an empty HOME one sg13_lv_nmos deck runs (about 0.40 mA); a missing osdi file, an unknown model, a missing output file and a $PDK_ROOT without ihp-sg13g2 (one-line message) each fail. Run: `python3 -m pytest -q tests`, commit 87acd8d, 66 passed. |
| R9 | 5 x 5 grids at 2 corners take 40 to 60 min on 2 cores against 18 min planned. | 3 slews (16.5, 33, 66 ps) x 5 loads; recovery and removal as scalars; `legal` on dual-rail pairs; jobs split; cost measured on 2 cores. | part: the 3 x 5 grid is the command's default, one ngspice run an arc over all 15 points (one cell copy a point), jobs split by arc over --jobs workers. Measured on 2 cores at commit 87acd8d (the README, Characterisation): one arc 7.7 to 10.1 s, uv_c2_1 15 to 16 s and uv_c2r_1 37 to 40 s a corner with two workers; about 15 min for the eleven cells at two corners before constraints, which is the whole budget line. Open: the characterisation stage in CI, constraints as scalars and its 2-core time with step 3 (brief:charz:cost, brief:budget:stages; uvring:liberty, uvring:arcs); `legal` with step 4. |
| R10 | The van Berkel network needs two Activ strips, 9 sites, above uv_c2_1's 8-site goal; other goals sat below their column counts. | uv_c2_1 in Sutherland form on one strip; van Berkel as uv_c2vbk_1; goals from column counts; each cell's Euler path and width written before drawing. | part, uv_c2_1: Euler path and width (3.37 um predicted, so 8 sites of 0.48 um, 3.84 um) written in uvring/cells/uv_c2_1.py before drawing; signoff check goals, item uv_c2_1.area_um2: 8 sites, 14.5152 um2, at the locked ceiling of 14.5152 um2 (drawn geometry, step 1 run). uv_c2r_1 and uv_c2s_1: one strip a network, no break, 3.88 um predicted and written in each cell's file before drawing; drawn 9 sites, 16.3296 um2, under the 10-site goal of 18.144 um2 (signoff check goals, commit 87acd8d). Open: each other cell with its step (uvring:goals:CELL.area_um2; uv_c2vbk_1 with step 8, brief:cell:uv_c2vbk_1). |
| R11 | The make order routed twice, and a fault built with plain make re-characterised and re-routed in each copy. | All cells, then Liberty, then one flow run; each fault's build remakes only its cell's views. | part: fault node_x_cut builds with `python3 -m uvring views uv_c2_1` only (signoff check faults; its time falls in `== stage signoff`). Open: the order cells, Liberty, one flow run, with steps 3 and 5 (brief:view:liberty, brief:block:uv_ringtop); faults of later steps, `needs` where they read built files (brief:fault:c2s_wakes_at_0, step 3). |
| R12 | The kit's default_max_fanout of 8 makes the flow buffer the twin ring's acknowledge nets but not the custom rings'. | Ring instances and nets dont_touch; one explicit fan-out in every ring; census test. | not yet: comes with step 5 (brief:block:census, brief:block:ring_twin). |
| R13 | Each step held five to ten three-hour items. | Steps split into three-hour items (the plan, section 10). | part: the two issues filed so far each hold one step (steps 1 and 2); their time is known when they close. Later steps are filed as they are reached. |
| R14 | The ring bench on a three-ring block takes 15 to 50 min a corner on 2 cores, past signoff's 30-minute limit for a bench run at ss. | Measure on 2 cores in step 6; state step, window and minutes; count edges to drop revolutions; N = 3 or 4; else one hardened block a ring. | not yet: comes with step 6 (brief:bench:ring, brief:budget:stages). |

## 2 Second review: cases

**Case 1, the XOR map empties every token** (the plan, sections 5 and 6). Each link maps q to
q_i XOR q_(i+1 mod 4), which is I + S over GF(2) with S the rotation; (I + S)^4 = I + S^4 = 0.
Checked on all 16 words: each reaches 0000 within four steps (1000, 1001, 1010, 1111, 0000;
0010, 0110, 1010, 1111, 0000), so with N >= 3 and two revolutions dropped every measured word
is 0000, no QT rail switches and code_errors, max 0 words, compares 0000 with 0000. Held for
the plan. Status: not built (ring netlist step 5, bench step 6). Rule: an invertible map, e.g.
next = (q1, q2, q3, q0 XOR q1) from token 0010 (checked: period 15, and at N = 3 and at N = 4
revolutions 3 to 7 at stage 0 set every bit to both 0 and 1); the bench fails unless both
rails of every stage-0 bit switch in the measured revolutions. Row: brief:ring:xor_map.

**Case 2, worst_stage sums waiting time** (the plan, section 6). With edges t1 (k takes data),
t2 (k+1 takes data), t3 (k to spacer), t4 (k+1 to spacer), t5 (k takes data again), the four
latencies sum to (t2 - t1) + (t3 - t2) + (t4 - t3) + (t5 - t4) = t5 - t1, one ring period,
the same for every pair; and since register k+1 switches at max(data arrival, enable arrival)
plus its delay, t2 - t1 carries its wait on stage k+2. Held for the plan. Status: not built
(step 6). Rule: record data arrival at each register input; sum path delays (source output to
register input) plus each register's delay from its last-arriving input, leaving out waiting
time; the planned tests (slow stage first and last, garbled trace) stay. Row:
brief:study:worst_stage.
