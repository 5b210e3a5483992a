* tsfe: PTAT and CTAT current references of the thermal monitor, schematic.
* Not generated: it instantiates the cells of blocks/tsfe/cells.tcl and the amplifiers
* of blocks/tsfe/amps.tcl; sizes of the cells are those of monitor_1u.
*
* | port      | direction | function                          |
* |-----------|-----------|-----------------------------------|
* | VDD       | supply    | 1.14 to 1.32 V                    |
* | VSS       | ground    | substrate and HBT emitters        |
* | IPTAT_SRC | output    | PTAT current sourced out, at 0.6 V |
* | ICTAT_SRC | output    | CTAT current sourced out, at 0.6 V |
* | IPTAT_SNK | output    | PTAT current sunk in, at 0.6 V     |
* | ICTAT_SNK | output    | CTAT current sunk in, at 0.6 V     |
*
* The amplifiers sit outside tsfe_core so that the loop bench can break
* each loop at the amplifier's output; tsfe joins them by the nets of the
* plan (ptat_a, ptat_b, ctat_b, pgate_p, pgate_c, su_gate).
.subckt tsfe VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK
xcore VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK ptat_a ptat_b ctat_b
+ pgate_p pgate_c a1_bias a2_bias su_gate tsfe_core
* A1 holds ptat_b at ptat_a: ptat_b above ptat_a raises pgate_p
xa1 ptat_b ptat_a pgate_p a1_bias VDD VSS a1amp
* A2 holds ctat_b, the top of the CTAT resistor, at ptat_a
xa2 ctat_b ptat_a pgate_c a2_bias VDD VSS a2amp
.ends tsfe

.subckt tsfe_core VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK ptat_a ptat_b
+ ctat_b pgate_p pgate_c a1_bias a2_bias su_gate
* PTAT core: leg A ends in the 1x unit at ptat_a, leg B in rptat and the
* 8x group at ptat_c; CTAT: Vbe of the 1x unit across rctat
xq ptat_a ptat_c VSS qsense
xr ptat_b ptat_c ctat_b VSS VSS rref

* source banks, 8/20 units: core legs, sourced output, leg into the sink
xsp ptat_a ptat_b IPTAT_SRC snk_p pgate_p VDD VDD mp_ptat
xsc ctat_b ICTAT_SRC snk_c pgate_c VDD VDD mp_ctat

* sink banks, 10/64 units under 10/1 cascodes. The CTAT bank is
* self-biased: its feed leg enters at the cascode gates (snk_c), and 23
* segments of rsnk drop I_CTAT x R to the reference cascode's drain, which
* is wired to the bottom gates (snk_cg). The PTAT bank's cascodes share
* snk_c, whose drop falls with temperature, so the bottom devices keep
* their drain voltage when cold and the feed units their headroom when hot.
* The PTAT feed leg enters at snk_p, 10 segments above the bottom gates
* (snk_pg), which brings its drain near the 0.6 V of the sourced output.
xnp snk_pg IPTAT_SNK snk_pg snk_c VSS VSS mn_ptat
xnc snk_cg ICTAT_SNK snk_cg snk_c VSS VSS mn_ctat
xrsnk snk_p snk_pg snk_c snk_cg VSS rsnk

* bias of A1 and A2, I_PTAT / 8 each (1/20 against the 8/20 unit)
xmb1 a1_bias pgate_p VDD VDD sg13_lv_pmos w=1u l=20u ng=1
xmb2 a2_bias pgate_p VDD VDD sg13_lv_pmos w=1u l=20u ng=1

* start-up. With no current A1 has no bias and its output stage holds
* pgate_p high. An 8/20 PMOS on pgate_p (a copy of I_PTAT) against an
* always-on 0.15/60 NMOS senses that state: su_gate falls towards VSS and
* three injectors, PMOS devices from VDD, turn on: two (0.15/1.5) drive
* current into the bias of A1 and A2, and one (0.15/4) into ptat_a, which
* puts ptat_a above ptat_b so that A1, now biased, pulls pgate_p down; A2
* pulls pgate_c down at the same time. Without the third injector the gate
* leakage of the input pairs held ptat_b 26 mV above ptat_a at slow, -40 C,
* and a DC sweep of VDD found the core dead with the injectors on. Once the
* core runs, the 8/20 PMOS holds su_gate a few tens of mV below VDD and the
* injectors are off; the dc bench prints their margin and leakage.
xmsu_sense su_gate pgate_p VDD VDD sg13_lv_pmos w=8u l=20u ng=1
xmsu_pd su_gate VDD VSS VSS sg13_lv_nmos w=0.15u l=60u ng=1
xmsu_inj1 a1_bias su_gate VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1
xmsu_inj2 a2_bias su_gate VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1
xmsu_inj3 ptat_a su_gate VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1
.ends tsfe_core
