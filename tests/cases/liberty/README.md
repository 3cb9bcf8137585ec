# Measurement files and a Liberty for the Liberty writer

These files are made here, not measured. The JSON files follow the layout of the
characteriser's build/charz/CELL_CORNER.json, with the keys capacitance, constraints and
input_energy added. Their figures come from simple formulas (delay 80 to 130 ps plus 0.5 of the
input transition and 4 ps a femtofarad), so that a table entry can be computed by hand. The
tests copy them, break one part and expect the writer to refuse it with a message.

| file | content |
|---|---|
| uv_c2_1_tt.json | C2: four arcs, six held states, pin capacitance and input energy |
| uv_c2r_1_tt.json | C2 with RESET_B: the clear arc over three side states, the release arc, recovery, removal and pulse width |
| uv_c2s_1_tt.json | C2 with SET: the preset arc over three side states, the release arc, recovery, removal and pulse width |
| reader.lib | one cell with an A arc, a clear arc and a release arc, for the reader and the model delays |
