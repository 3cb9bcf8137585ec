# Measurement files and a Liberty for the Liberty writer

These files are made here, not measured. The JSON files follow the layout of the
characteriser's build/charz/CELL_CORNER.json, with the keys capacitance, constraints and
input_energy added. Their figures come from simple formulas (delay 80 to 130 ps plus 0.5 of the
input transition and 4 ps a femtofarad), so that a table entry can be computed by hand. The
tests copy them, break one part and expect the writer to refuse it with a message.

In the register bits' files each arc's side states are those of uvring.charz, each later side
state of an arc 2 ps slower than the one before it, and each side state that moves the other
output draws 10 fJ against 5 fJ (plus 0.01 fJ a picosecond of transition and 0.02 fJ a
femtofarad), so that a test can tell which side state an energy table came from.

| file | content |
|---|---|
| uv_c2_1_tt.json | C2: four arcs, six held states, pin capacitance and input energy |
| uv_c2r_1_tt.json | C2 with RESET_B: the clear arc over three side states, the release arc, recovery, removal and pulse width |
| uv_c2s_1_tt.json | C2 with SET: the preset arc over three side states, the release arc, recovery, removal and pulse width |
| uv_c3r_1_tt.json | C3 with RESET_B, written by c3_cases.py from uv_c2r_1_tt.json: C as B 5 ps slower, the clear arc over seven side states, 22 held states, recovery and removal against A, B and C |
| uv_c3s_1_tt.json | the same with SET, from uv_c2s_1_tt.json |
| uv_drreg_r_1_tt.json | dual-rail register bit with RESET_B: twelve arcs on QT and QF from every legal side state, 19 held states, recovery and removal against DT, DF and EN, pulse width |
| uv_drreg_s_1_tt.json | the same with SET |
| reader.lib | one cell with an A arc, a clear arc and a release arc, for the reader and the model delays |
