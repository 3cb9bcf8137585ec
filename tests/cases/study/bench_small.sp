uv_ringtop ring bench: periods, speed-ups and stage-0 words after extraction
* Written here for tests/test_study_extracted.py in the layout of the ring bench deck.

* supplies, reset and tokens
Vdd VDD 0 {vdd}
Ehalf HALF 0 VDD 0 0.5
VRTZ_RESET_B RTZ_RESET_B 0 pwl(0p 0 2000p 0 2050p {vdd})
VRTZ_TOKEN RTZ_TOKEN 0 pwl(0p 0 2500p 0 2550p {vdd} 4500p {vdd} 4550p 0)

* the extracted block, ports in the module's order then VDD and VSS
Xdut RTZ_RESET_B RTZ_TOKEN RTZ_QT0 RTZ_DONE VDD 0 uv_ringtop

* reset state of every net of the written rings, from the logic model
.nodeset v(rtz_qt0)=0 v(xdut.rtz_q1_t0)=0

.control
tran 50p 60n 0 50p
meas tran rtz_d3 when v(rtz_done)=v(half) rise=3 td=2.5n
let cycle_rtz_ns = 0
echo "cycle_rtz_ns = $&cycle_rtz_ns"
.endc
.end
