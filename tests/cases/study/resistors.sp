static power of resistors: known currents into VDD and two input sources
* VDD 1.2 V: 1 uA into Rvdd and 1.5 uA through Rback into the source Vb, 3.0 uW delivered.
* Va 1.2 V: 0.5 uA into Ra, 0.6 uW delivered. Vb 0.3 V: takes 1.5 uA, -0.45 uW delivered.
* From VDD alone 3.0 uW, from all sources 3.15 uW.
Vvdd_k vdd_k 0 1.2
Va_k a_k 0 1.2
Vb_k b_k 0 0.3
Rvdd vdd_k 0 1.2meg
Ra a_k 0 2.4meg
Rback vdd_k b_k 0.6meg
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
wrdata resistors.data v(vdd_k) i(vvdd_k) v(a_k) i(va_k) v(b_k) i(vb_k)
.endc
.end
