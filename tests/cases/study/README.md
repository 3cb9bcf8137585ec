# tests/cases/study

Traces and decks written here for tests/test_study_cycle.py and tests/test_study_extracted.py.

| file | what it is |
|---|---|
| two_nets.vcd | a VCD of two nets in scope dut and one in the bench scope, 1 ps time step; the reader must keep the two and drop the third |
| bench_small.sp | a ring bench deck cut down to one ring's sources, the block instance, a nodeset and a control block, in the layout that uvring.ring.bench writes |
