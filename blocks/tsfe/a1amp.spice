* INP is the non-inverting input. Tail and second stage each carry twice
* the current into IBIAS.
.subckt a1amp INP INN OUT IBIAS VDD VSS
xpair da db INN INP tail VSS a1_pair

* load and second stage, 6/6 fingers; the second stage is twice the load
* so that its gate sits at the load's diode voltage at the balanced point
xmla1 da da VDD VDD sg13_lv_pmos w=6u l=6u ng=1
xmla2 da da VDD VDD sg13_lv_pmos w=6u l=6u ng=1
xmlb1 db da VDD VDD sg13_lv_pmos w=6u l=6u ng=1
xmlb2 db da VDD VDD sg13_lv_pmos w=6u l=6u ng=1
xmo1 OUT db VDD VDD sg13_lv_pmos w=6u l=6u ng=1
xmo2 OUT db VDD VDD sg13_lv_pmos w=6u l=6u ng=1
xmo3 OUT db VDD VDD sg13_lv_pmos w=6u l=6u ng=1
xmo4 OUT db VDD VDD sg13_lv_pmos w=6u l=6u ng=1

* bias diode, tail and second-stage sink, 2/32 units
xmb IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xmt1 tail IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xmt2 tail IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xms1 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1
xms2 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=32u ng=1

* compensation: 58 x 58 um MIM and 460 squares of rppd
xrz db zero VSS rppd w=1u l=460u
xcc zero OUT cap_cmim w=58u l=58u
.ends a1amp
