# tests/cases/study

Traces written here for tests/test_study_cycle.py.

| file | what it is |
|---|---|
| two_nets.vcd | a VCD of two nets in scope dut and one in the bench scope, 1 ps time step; the reader must keep the two and drop the third |
