* INP is the non-inverting input. The tail is half the current into IBIAS,
* which lowers the input gm, because the CTAT loop's core gain is about
* twelve times that of the PTAT loop.
.subckt a2amp INP INN OUT IBIAS VDD VSS
xpair da db INN INP tail VSS a2_pair

* load and second stage, 4/4 fingers; the second stage is eight times the
* load, as its current is eight times that of one side of the pair
xmla1 da da VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmlb1 db da VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmo1 OUT db VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmo2 OUT db VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmo3 OUT db VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmo4 OUT db VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmo5 OUT db VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmo6 OUT db VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmo7 OUT db VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmo8 OUT db VDD VDD sg13_lv_pmos w=4u l=4u ng=1

* bias diode, tail and second-stage sink, 2/32 units
xmb1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xmb2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xmt1 tail IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xms1 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xms2 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xms3 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xms4 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1

* compensation: 58 x 58 um MIM and 460 squares of rppd
xrz db zero VSS rppd w=1u l=460u
xcc zero OUT cap_cmim w=58u l=58u
.ends a2amp
