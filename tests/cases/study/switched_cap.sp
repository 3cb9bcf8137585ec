energy of a cycle: 100 fF charged from VDD and discharged to ground by switches
* The supply delivers C VDD^2 = 144 fJ a cycle whatever the switches' resistance, and
* 1.2 nW into Rleak (1.2 Gohm): 6 fJ over the window from 0 to 5 ns.
Vvdd vdd 0 1.2
Rleak vdd 0 1.2g
Vup up 0 PWL(0 0 0.5n 0 0.55n 1.2 2n 1.2 2.05n 0)
Vdown down 0 PWL(0 1.2 0.45n 1.2 0.5n 0 2.5n 0 2.55n 1.2)
Scharge vdd n up 0 switch
Sdischarge n 0 down 0 switch
Cn n 0 100f
.model switch sw vt=0.6 vh=0.05 ron=1k roff=1e15
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 5n 0 5p
wrdata switched_cap.data v(vdd) i(vvdd) v(n)
.endc
.end
