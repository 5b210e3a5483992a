tsfe front end
==============

tsfe holds the PTAT and CTAT current references of the temperature sensor. The PTAT core regulates Vbe(1x) - Vbe(8x) of ``qsense`` across the PTAT resistor of ``rref``, and the CTAT loop puts Vbe of the 1x unit across the CTAT resistor of ``rref``. Both currents leave the block through a PMOS source bank and an NMOS sink bank, and a behavioural sigma-delta loop reads the four output currents. The schematic (``blocks/tsfe/tsfe.spice``) is built from the drawn cells ``qsense``, ``rref``, ``rsnk``, ``mp_ptat``, ``mp_ctat``, ``mn_ptat`` and ``mn_ctat``, seven loose devices, and the reference amplifiers A1 and A2, drawn as the cells ``a1amp`` and ``a2amp`` around the input pairs ``a1_pair`` and ``a2_pair``. ``lismat::block tsfe -config monitor_1u`` draws the whole block (see Block layout), and sign-off judges every row of the block on its extracted netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``VDD``
     - supply
     - 1.2 V nominal, 1.14 V to 1.32 V
   * - ``VSS``
     - ground
     - substrate and HBT emitters
   * - ``IPTAT_SRC``, ``ICTAT_SRC``
     - output
     - PTAT and CTAT current sourced out of the pin, into 0.6 V
   * - ``IPTAT_SNK``, ``ICTAT_SNK``
     - output
     - PTAT and CTAT current sunk into the pin, from 0.6 V

Circuit
-------

The 1x unit of ``qsense`` sits at ``ptat_a`` and the eight parallel units at ``ptat_c``, below ``rptat``, whose top is ``ptat_b``. Two equal PMOS units of ``mp_ptat`` feed ``ptat_a`` and ``ptat_b``, and A1 drives their gate (``pgate_p``) so that ``ptat_b`` equals ``ptat_a``. The PTAT current is then kT/q ln 8 over ``rptat``. In the CTAT loop A2 drives ``pgate_c`` of ``mp_ctat`` so that ``ctat_b``, the top of ``rctat``, equals ``ptat_a``, which puts Vbe of the 1x unit across ``rctat``. ``rptat`` and ``rctat`` are interleaved in one array, so their ratio holds over process.

Each source bank has one more unit for the sourced output and one that feeds the sink bank. No unit of a source bank is cascoded, and their drains are matched instead (DR11). ``ptat_a`` and ``ptat_b`` sit at Vbe (0.60 to 0.77 V over the corners), the sourced output at 0.6 V, and the feed legs' drains (``snk_p``, ``snk_c``) at 0.43 to 0.64 V. The sink banks are cascoded (10/1 over 10/64). The CTAT bank is self-biased: its feed current enters at the cascode gates (``snk_c``) and drops through 23 segments of ``rsnk`` to the reference cascode's drain, which is wired to the lower gates (``snk_cg``). The cascodes of the PTAT bank share ``snk_c``, and its feed current enters 10 segments of ``rsnk`` above its lower gates (``snk_pg``). No extra branch is needed for the cascode bias. The gate leakage of a sink bank is taken from its feed leg, and it shows in ``mirror_error`` (finding B1 of the design review). The section on the sink bias gives the reasons and the figures.

A1 and A2 are biased by two 1/20 PMOS devices on ``pgate_p``, each at I_PTAT / 8. The amplifiers sit outside ``tsfe_core`` so that the loop bench can break each loop at the amplifier's output. ``tsfe`` joins them by the plan's nets.

.. list-table:: Devices of tsfe
   :header-rows: 1

   * - Instance
     - Cell or device
     - Size
     - Nets
   * - ``xq``
     - ``qsense``
     - 1 + 8 npn13G2 units, common centroid
     - ``ptat_a`` (1x), ``ptat_c`` (8x)
   * - ``xr``
     - ``rref``
     - ``rptat`` 8 and ``rctat`` 100 segments of 1 x 12 um rppd, interleaved
     - ``ptat_b`` to ``ptat_c``, ``ctat_b`` to ``VSS``
   * - ``xsp``
     - ``mp_ptat``
     - four 8/20 sg13_lv_pmos units
     - ``ptat_a``, ``ptat_b``, ``IPTAT_SRC``, ``snk_p``, gate ``pgate_p``
   * - ``xsc``
     - ``mp_ctat``
     - three 8/20 sg13_lv_pmos units
     - ``ctat_b``, ``ICTAT_SRC``, ``snk_c``, gate ``pgate_c``
   * - ``xnp``, ``xnc``
     - ``mn_ptat``, ``mn_ctat``
     - two 10/64 sg13_lv_nmos units under 10/1 cascodes, folded in two rows
     - reference ``snk_pg`` (``snk_cg``), output ``IPTAT_SNK`` (``ICTAT_SNK``), cascode gate ``snk_c`` for both
   * - ``xrsnk``
     - ``rsnk``
     - 10 and 23 segments of 1 x 12 um rppd, interleaved
     - ``snk_p`` to ``snk_pg``, ``snk_c`` to ``snk_cg``
   * - ``xa1``, ``xa2``
     - ``a1amp``, ``a2amp``
     - see Reference amplifiers
     - ``ptat_b`` and ``ctat_b`` against ``ptat_a``
   * - ``xmb1``, ``xmb2``
     - sg13_lv_pmos
     - 1/20
     - gate ``pgate_p``, drains ``a1_bias`` and ``a2_bias``
   * - ``xmsu_sense``
     - sg13_lv_pmos
     - 8/20
     - gate ``pgate_p``, drain ``su_gate``
   * - ``xmsu_pd``
     - sg13_lv_nmos
     - 0.15/60
     - gate ``VDD``, drain ``su_gate``
   * - ``xmsu_inj1``, ``xmsu_inj2``
     - sg13_lv_pmos
     - 0.15/1.5
     - gate ``su_gate``, drains ``a1_bias`` and ``a2_bias``
   * - ``xmsu_inj3``
     - sg13_lv_pmos
     - 0.15/4
     - gate ``su_gate``, drain ``ptat_a``

Sink bias
---------

The sunk copy of each current must equal the sourced one within 0.5 % (``mirror_error``), and the own row ``own_mirror_error_vdd_ends`` holds the same limit at 1.14 and 1.32 V. Two effects set the error of a cascoded sink bank with a resistor bias. When cold, the lower 10/64 devices are left with little drain voltage, because their gate voltage is high and the PTAT current through the bias resistor is small, and the sunk copy reads high. When hot and at 1.14 V, the PTAT feed unit of ``mp_ptat`` runs out of headroom, because its drain sits at the cascode gate and the PTAT current through the resistor is large, and the sunk copy reads low. In the bank as it stood, 250 squares of rppd in each bank, the hot case gave 0.76 % at sf, 90 C and 1.14 V (finding B4). A single resistor cannot serve both ends (design review L1).

The drop that biases the cascodes must therefore fall with temperature. The CTAT current does, so the cascodes of both banks are biased from the CTAT bank's feed node ``snk_c``, where I_CTAT flows through 23 segments (276 squares) of ``rsnk``. The PTAT feed current no longer sets a cascode gate. It enters 10 segments (120 squares) of ``rsnk`` above the PTAT bank's lower gates, which lifts the feed unit's drain towards the 0.6 V of the sourced output. Both resistors are interleaved in the one array ``rsnk``, drawn by ``res_array`` with the rppd unit of ``rref``, and the schematic names the same segments. In the dc deck at 1.14 V the lower devices of ``mn_ptat`` now have 0.29 to 0.37 V of drain voltage at the five corners below (0.18 V at slow and -40 C before), and the PTAT feed unit has at least 0.51 V across it (0.43 V at sf and 90 C before).

The choice was judged at tt, slow and fast and at the crossings ``sf`` (slow MOS with fast resistors, capacitors and HBT) and ``fs`` (fast MOS with slow ones), at -40, 27 and 90 C and at 1.14, 1.2 and 1.32 V. ``studies/crossings.toml`` adds the two crossings to the block's configuration, and ``signoff sim studies/crossings.toml dc --schematic --samples 0`` runs the dc bench at all five corners. The table gives the sunk to sourced error of the worse current, with its sign, before (250 squares in each bank, on a scratch copy of commit 928b552) and after (the block as drawn now, commit 729d603).

.. list-table:: Mirror error before and after the mend (%, larger of PTAT and CTAT)
   :header-rows: 1

   * - Corner, temperature
     - before, 1.14 V
     - before, 1.2 V
     - before, 1.32 V
     - after, 1.14 V
     - after, 1.2 V
     - after, 1.32 V
   * - tt, -40 C
     - 0.19
     - 0.18
     - 0.16
     - 0.21
     - 0.19
     - 0.16
   * - tt, 27 C
     - 0.060
     - 0.050
     - 0.050
     - 0.12
     - 0.11
     - 0.080
   * - tt, 90 C
     - -0.23
     - -0.12
     - 0.080
     - 0.100
     - 0.080
     - 0.070
   * - slow, -40 C
     - 0.26
     - 0.25
     - 0.23
     - 0.21
     - 0.19
     - 0.17
   * - slow, 27 C
     - 0.090
     - 0.090
     - 0.080
     - 0.15
     - 0.13
     - 0.12
   * - slow, 90 C
     - -0.19
     - 0.16
     - 0.15
     - 0.19
     - 0.18
     - 0.18
   * - fast, -40 C
     - 0.13
     - 0.12
     - 0.100
     - 0.18
     - 0.16
     - 0.14
   * - fast, 27 C
     - -0.057
     - -0.066
     - -0.074
     - -0.073
     - -0.076
     - -0.080
   * - fast, 90 C
     - -0.43
     - -0.32
     - -0.26
     - -0.16
     - -0.19
     - -0.22
   * - sf, -40 C
     - 0.22
     - 0.21
     - 0.20
     - 0.18
     - 0.16
     - 0.14
   * - sf, 27 C
     - 0.030
     - 0.040
     - 0.050
     - 0.11
     - 0.100
     - 0.080
   * - sf, 90 C
     - -0.76
     - -0.34
     - -0.11
     - 0.060
     - 0.060
     - 0.080
   * - fs, -40 C
     - 0.17
     - 0.15
     - 0.13
     - 0.23
     - 0.21
     - 0.18
   * - fs, 27 C
     - -0.003
     - -0.015
     - -0.027
     - 0.070
     - 0.050
     - 0.030
   * - fs, 90 C
     - -0.16
     - -0.14
     - -0.13
     - -0.075
     - -0.11
     - -0.13
   * - limit
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5

The worst of the 45 points falls from 0.76 % (sf, 90 C, 1.14 V) to 0.23 % (fs, -40 C, 1.14 V). Folding the sink banks afterwards (b134c9d) added only dummies, and ``make study-crossings`` and the whole sign-off run at 5a73796 read the same worst figures. At tt, slow and fast the worst is 0.22 % at fast, 90 C and 1.32 V, and 0.20 % at 1.2 V. Line regulation falls from 0.444 % at sf and 90 C to 0.216 % at worst (fast, -40 C).

Every attempt was run on the same decks at the same 45 points. Resistor values were swept with ``signoff sim`` on scratch copies of commit 928b552. The cascode and bias variants were run by ngspice alone on the decks that ``signoff sim`` wrote, with the cell netlists edited. Their resistors were single rppd devices of the given squares.

.. list-table:: Attempts at the sink bias
   :header-rows: 1

   * - Bias
     - Worst of 45 points (%)
     - Worst at tt, slow and fast (%)
     - Result
   * - 150 squares in each self-biased bank
     - 0.75 (slow, -40 C, 1.14 V)
     - 0.75
     - lower devices short of drain voltage when cold
   * - 175 squares
     - 0.58 (slow, -40 C, 1.14 V)
     - 0.58
     - the same
   * - 200 squares (the review's choice)
     - 0.44 (slow, -40 C, 1.14 V), -0.38 at sf, 90 C, 1.14 V
     - 0.44
     - only 0.06 % of margin, both ends binding
   * - 225 squares
     - 0.55 (sf, 90 C, 1.14 V)
     - 0.37
     - feed unit short of headroom when hot
   * - 250 squares (as drawn before)
     - 0.76 (sf, 90 C, 1.14 V)
     - 0.43
     - finding B4
   * - 300 squares
     - 1.37 (sf, 90 C, 1.14 V)
     - 0.61
     - the same, worse
   * - 200 squares, cascodes twice as wide (10/1 fingers)
     - 0.38 (sf, 90 C, 1.14 V)
     - 0.27
     - helps when cold only. Not drawable, because ``mirror`` draws each cascode in its finger's island at the finger's width
   * - 150 squares, cascodes four times as wide (20/1 fingers)
     - 0.21 (slow, -40 C, 1.14 V)
     - 0.21
     - not drawable, as above
   * - PTAT cascodes on ``snk_c``, 300 CTAT squares, no PTAT resistor
     - 0.29 (fs, -40 C, 1.14 V)
     - 0.28
     - the PTAT feed drain sits at the lower gates, up to 0.23 V below the sourced output, and the PTAT copy reads up to 0.29 % high when cold
   * - the same with 100 to 150 PTAT and 275 to 325 CTAT squares
     - 0.22 to 0.30, best 0.22 at 125 and 275 squares
     - 0.21 to 0.25
     - the form drawn
   * - 10 and 23 segments of ``rsnk`` (as drawn)
     - 0.23 (fs, -40 C, 1.14 V)
     - 0.22
     - drawn

The 37 segments of ``rsnk`` (dummies included) replace two resistors ahead of the amplifiers in the netlist, and the folded sink banks add two dummies each, so the fixed-seed mismatch draws of A1 and A2 moved twice with no change to either amplifier. The 40-sample sigma of ``ptat_vos_mv`` at tt and 27 C was 0.361 mV at commit 928b552, 0.504 mV with ``rsnk`` (729d603) and 0.455 mV with the folded banks (5a73796). That of ``ctat_vos_mv`` was 1.323, 0.901 and 1.157 mV. All stay well inside the 2 mV rows.

Start-up
--------

With no current A1 has no bias, and its output stage holds ``pgate_p`` high. The sense device ``xmsu_sense`` copies I_PTAT into ``su_gate`` against the always-on ``xmsu_pd``. In the dead state ``su_gate`` falls towards VSS and the three PMOS injectors turn on. Two of them bias A1 and A2, and the third drives current into ``ptat_a``, which puts ``ptat_a`` above ``ptat_b`` so that A1 pulls ``pgate_p`` down. Once the core runs, the sense device holds ``su_gate`` 50 to 84 mV below VDD at tt, slow and fast, and the injectors are off.

The off margin (``su_gate_margin_mv``) is the source-gate voltage at which the three injectors together leak 0.05 % of I_PTAT at the fast corner, 90 C and 1.32 V (104 mV), less the source-gate voltage that the running block gives them. The row asks for 20 mV, more than three sigma of the injectors' threshold mismatch. The leakage is also measured directly, with replicas of the injectors in the dc bench, against the 0.05 % row.

Six circuits failed before the one drawn. Each was judged on the startup bench (27 points) and the off margin:

.. list-table:: Start-up circuits that were tried
   :header-rows: 1

   * - Circuit
     - Result
   * - NMOS injector pulling ``pgate_p`` down
     - overpowered by A1's unbiased output stage
   * - injectors into the bias of A1 alone
     - released at 10 to 50 % of the current. A1 then crept for more than 20 us, and the row failed by up to 42 % at slow and 90 C
   * - a stronger pull-down (0.15/20)
     - held the injectors on at -40 C and 1.32 V, with 77 to 115 % of I_PTAT injected
   * - inverters between sense and injectors
     - the DC sweep of VDD no longer converged
   * - 0.15/1 injectors
     - the loops rang at -40 C and 1.32 V
   * - sense on the CTAT bank, or in series with the core
     - failed at the cold corners
   * - injectors into the bias of A1 and A2 (0.15/1.5) and into ``ptat_a`` (0.15/4)
     - the form drawn. Without the third injector a DC sweep found a dead state at slow and -40 C, where the gate leakage of the input pairs held ``ptat_b`` 26 mV above ``ptat_a`` with the injectors on

Sizing
------

``tclsh sizing/size.tcl monitor_1u`` runs the characterisation decks of ``sizing/`` on the kit's models (gm/ID, Vgs and gds of both MOS types, Vbe of one and eight npn13G2 units, one rppd segment, and a 40-sample mismatch run of a pair of each MOS type), derives the segment counts and unit sizes from the designer's targets in ``sizing/monitor_1u.choices.tcl``, and writes ``blocks/tsfe/monitor_1u.tcl``, which says that it is generated. A choice that breaks the supply budget, the unit sigma budget, an amplifier pair's offset target or a count bound of the readout is refused with a message that names the budget. For A1 and A2 it derives the unit counts of bias diode, tail and sink from their current multiples, the second stage's finger count from the balance of the first stage, the Miller capacitor from 1.5 gm1 C_load / gm6 and the nulling resistor from 1.4 / gm6 as a count of rppd segments whose characterised resistance holds their two head contacts, and ``tclsh blocks/tsfe/amps.tcl`` writes both netlists from ``monitor_1u`` (``make sizing`` runs both).

.. list-table:: Hand figures of ``sizing/size.tcl monitor_1u`` (run of commit 8721b86)
   :header-rows: 1

   * - Figure
     - tt, -40 C
     - tt, 27 C
     - tt, 90 C
     - fast, 90 C
   * - I_PTAT (uA)
     - 1.691
     - 2.184
     - 2.643
     - 2.929
   * - I_CTAT (uA)
     - 2.454
     - 2.176
     - 1.901
     - 2.094
   * - I_CTAT / I_PTAT
     - 1.451
     - 0.996
     - 0.720
     - 0.715
   * - supply current of A1 and A2 with their bias (uA)
     - 1.057, 0.740
     - 1.365, 0.956
     - 1.652, 1.156
     - 1.830, 1.281
   * - supply current, both amplifiers and 0.3 uA of start-up included (uA)
     - 16.22
     - 17.89
     - 19.38
     - 21.41
   * - readout count N of 512, equation 5.6 of the thesis
     - 114.6
     - 257.5
     - 381.2
     - 383.7
   * - current sigma of a source unit, 8/20 (%)
     - 0.142
     - 0.119
     - 0.107
     - 
   * - current sigma of a sink unit, 10/64 (%)
     - 0.161
     - 0.122
     - 0.100
     - 
   * - offset sigma of the pair of A1, 20/14 (mV)
     - 0.330
     - 0.330
     - 0.331
     - 
   * - offset sigma of the pair of A2, 8/4 (mV)
     - 0.976
     - 0.977
     - 0.978
     - 
   * - offset sigma of A1 and of A2, pair and load (mV)
     - 
     - 0.448, 1.172
     - 
     - 

The resistors stay at 8 and 100 segments of 1 x 12 um. The source unit stays at 8 um, the floor of the choices, although 6 um would meet 0.18 % with 10 % margin at -40 C. The sink unit grows from 8 to 10 um, because the PTAT unit carries only 1.69 uA at -40 C. The readout slope is 2.046 counts/C at the typical corner. The supply current at the fast corner and 90 C is 21.41 uA against the 25 uA of the specification, with 3.11 uA for the two amplifiers. A1 needs a 4.95 pF Miller capacitor (58 um side) into 5.4 pF and A2 0.93 pF into 4.1 pF; both take the 58 um one, because the CTAT loop feeds back about 3.5 of A2's output and crosses well above A2's own unity-gain frequency. The nulling resistor comes to 37.2 segments of 1 x 12 um for A1 (3.15 kohm each at tt and 27 C, contacts included) and 32.1 for A2, so both take the 37 segments of the choices. The mismatch fit gave A_Vt = 3.76 mV um for the NMOS and 1.84 mV um for the PMOS against the kit's 3.9 and 2.2, and the script sizes with the larger of each pair.

Reference amplifiers
--------------------

A1 holds ``ptat_b`` equal to ``ptat_a`` and drives ``pgate_p``. A2 holds ``ctat_b`` equal to ``ptat_a`` and drives ``pgate_c``. Both are two-stage amplifiers with an NMOS input pair. ``tclsh blocks/tsfe/amps.tcl`` writes their schematics ``blocks/tsfe/a1amp.spice`` and ``blocks/tsfe/a2amp.spice`` from ``monitor_1u``, and ``blocks/tsfe/amp_layout.tcl`` draws the cells ``a1amp`` and ``a2amp`` from the same sizes on the primitives, in the Magic session of ``make cells``. Both cells are listed in ``signoff/tsfe.toml`` with their layouts and ``parasitics = "rc"``, and their own rows are judged on the extracted netlists.

.. list-table:: Ports of a1amp and a2amp
   :header-rows: 1

   * - Port
     - Function
   * - ``INP``
     - non-inverting input: ``ptat_b`` for A1, ``ctat_b`` for A2
   * - ``INN``
     - inverting input: ``ptat_a``
   * - ``OUT``
     - gate of the bank: ``pgate_p`` for A1, ``pgate_c`` for A2
   * - ``IBIAS``
     - bias current in, I_PTAT / 8 from the PTAT bank in the block
   * - ``VDD``, ``VSS``
     - supply

The input pair is the diffpair cell of the block (``a1_pair``, ``a2_pair``). Its load is a PMOS mirror, and the second stage is a PMOS common-source device whose current sink is an NMOS mirror of the bias diode. A1 has its tail and its second stage at twice the bias current each (0.55 uA at tt and 27 C), a load of two 6/6 fingers a side and a second stage of four, so that the second stage sits at the load's diode voltage when the outputs balance. Its bias diode, tail and sink are 2/32 units. A2 has half the bias current in its tail, which lowers its input gm by four against A1, because the CTAT loop's core gain is about twelve times that of the PTAT loop. Its load is one 4/4 finger a side, its second stage eight, and its bias units 2/16. Each amplifier is compensated from the output to the first stage's output by 58 x 58 um of MIM, drawn and netlisted as 2 x 2 cap_cmim units of 29 um (the kit's Magic generator draws up to 30 um a side), in series with 37 rppd segments of 1 x 12 um (116.6 kohm at tt and 27 C, contacts included).

Layout
~~~~~~

Every matched group of an amplifier is a primitive call, so it has its dummies and its centroid order.

.. list-table:: Parts of a1amp and a2amp
   :header-rows: 1

   * - Part
     - Drawn by
     - A1
     - A2
   * - input pair
     - ``a1_pair_ring``, ``a2_pair_ring`` (diffpair in its ntap ring)
     - 20/14 a side, cross quad
     - 8/4 a side, cross quad
   * - load
     - ``lismat::mirror NAME_load``, abba
     - ratio {2 2} of 6/6
     - ratio {1 1} of 4/4
   * - second stage
     - ``lismat::mirror NAME_stage``, abba, both outputs on ``OUT``
     - ratio {2 2} of 6/6
     - ratio {4 4} of 4/4
   * - bias diode, tail and sink
     - ``lismat::mirror NAME_bias``, abba, one call
     - ratio {1 2 2} of 2/32, 5 rows of 2 fingers, 132.9 um long
     - ratio {2 1 4} of 2/16, 2 rows of 7 fingers, 155.0 um long
   * - nulling resistor
     - ``lismat::res_array NAME_rz``, series segments, 2 dummies a side
     - 37 x 1/12 um
     - 37 x 1/12 um
   * - Miller capacitor
     - the kit's ``sg13g2::cap_cmim`` generator
     - 2 x 2 x 29 um
     - 2 x 2 x 29 um

The bias bank lies along the bottom. Above it runs a channel with one Metal4 track for each net (``INP``, ``INN``, ``OUT``, ``IBIAS``, ``VDD``, ``VSS``, ``da``, ``db``, ``tail``), and above the channel the pair's ring with the load over it sits on the left, the nulling resistor with the second stage over it on the right. Every port of a part is taken to its net's track by a Metal3 column with stacked vias, placed where it keeps 0.3 um from every other Metal3 of the cell. The ports of the amplifier are labelled on their tracks. The MIM sits over the right side from the bottom edge, above the bias bank, the channel and the nulling resistor. Its bottom plates are joined into one Metal5 plate, which a Via4 between the MIM columns ties to the ``OUT`` track. Its top plates are joined by TopMetal1 above the MIM and taken through a TopVia1 and a Metal5 pad above the bottom plate, a Via4 and a Metal4 jog to the Metal3 column of the nulling resistor's free end. The bias bank is folded into the fewest rows that keep it within 160 um and that ``mirror`` accepts (A2's 14 fingers at 2/32 would have needed two rows of 299 um, because seven rows put active 23.2 um from the ring, beyond rule LU.b).

.. list-table:: Outline and area (``make cells`` and ``signoff run signoff/tsfe.toml`` at commit 15114d4)
   :header-rows: 1

   * - Cell
     - Outline (um)
     - Area (um2)
   * - ``a1amp``
     - 155.90 x 103.40
     - 16,131
   * - ``a2amp``
     - 162.68 x 70.00
     - 11,397

The review's count (finding L2) gave the amplifiers' parts, the pairs' rings included, about 23,900 um2 before routing, with bias rows 401 and 534 um long. Drawn, the two amplifiers take 27,528 um2 with their routing, and the two capacitors' 7,515 um2 lie over the bias banks, the channels and the nulling resistors. The bias units were to be shortened where the amplifiers' rows allow it. A first drawing with 2/16 units in both amplifiers (not committed) met every own row of A1 and A2 on the extracted cells (A1 gain 70.6 dB, cm gain 68.5 dB, output margin 154.9 mV, from ``signoff sim signoff/tsfe.toml amp --samples 0``), but the block's start-up row was not met: at slow, 90 C and 1.14 V the outputs are still 54.9 % off 20 us after the ramp. The same bench point gave the following, with only the units' length changed in the schematics of commit 15114d4 (``signoff sim signoff/tsfe.toml startup --schematic --samples 0 --corner slow --at temp=90 --at vdd=1.14`` on scratch copies):

.. list-table:: Start-up row at slow, 90 C and 1.14 V against the bias units' length (limit 1 %)
   :header-rows: 1

   * - A1 units
     - A2 units
     - ``settle_pct``
   * - 2/16
     - 2/16
     - 54.9 %
   * - 2/20
     - 2/20
     - 10.1 %
   * - 2/24
     - 2/24
     - 1.16 %
   * - 2/28
     - 2/28
     - 0.98 %
   * - 2/32
     - 2/32
     - 0.62 %
   * - 2/16
     - 2/32
     - 70.6 %
   * - 2/32
     - 2/16
     - 0.59 %

Only A2's units are shortened, and A1 keeps 2/32. Why A1's start-up depends so strongly on the length of its bias units has not been analysed; the row is run at every corner, temperature and supply end.

Figures
~~~~~~~

The bench ``benches/amp.sp`` runs each amplifier open loop at the gate voltage that its bank needs. An ideal core gives the corner's I_PTAT (dVbe over the extracted ``rptat``), I_CTAT (Vbe over ``rctat``) and the common mode Vbe. Each extracted bank, diode-connected at its current, sets the output voltage, which a DC servo through a 1e9 H choke holds while the loop stays open for AC. The common-mode row reads the gain by one AC point at 0.01 Hz at each common mode from 0.55 to 0.80 V in 50 mV steps, and prints it only when all six points give a finite gain (finding B5). The bench ``benches/amp_offset.sp`` repeats only the offset, for the mismatch samples. Both run on KLU, and ``benches/amp.sp`` with 1e13 ohm of ``rshunt``, because the first operating point of the extracted amplifiers failed every method at slow and -40 C without it. ``tclsh benches/amp.tcl amp`` runs ``benches/amp.sp`` for sign-off: its first operating point from the kit's initial voltages, and every later analysis from that point's node voltages (Operating points, below). ``benches/amp_offset.sp`` stays a deck of ``signoff/tsfe.toml``.

.. list-table:: Own rows of the amplifiers, worst over tt, slow and fast, -40, 27 and 90 C and 1.14 and 1.32 V
   :header-rows: 1

   * - Row
     - Limit
     - A1, schematic
     - A1, extracted
     - A2, schematic
     - A2, extracted
   * - ``own_a1_gain``, ``own_a2_gain``
     - A1 66 dB, A2 50 dB
     - 73.43 dB
     - 73.84 dB
     - 67.14 dB
     - 67.61 dB
   * - ``own_a1_out_low``, ``own_a2_out_low``
     - at least 100 mV
     - 124.9 mV
     - 130.0 mV
     - 299.8 mV
     - 299.8 mV
   * - ``own_a1_cm_gain``, ``own_a2_cm_gain``
     - as the gain row
     - 71.29 dB
     - 71.73 dB
     - 65.10 dB
     - 65.55 dB
   * - ``own_a1_vos``
     - within 0.3 mV
     - -0.025 mV
     - -0.025 mV
     -
     -
   * - ``own_a1_vos_sigma``, ``own_a2_vos_sigma``
     - A1 0.6 mV, A2 2 mV
     - 0.444 mV
     - 0.460 mV
     - 0.965 mV
     - 1.023 mV
   * - ``own_a1_idd``, ``own_a2_idd``
     - at most 2.0 uA
     - 1.865 uA
     - 1.863 uA
     - 1.380 uA
     - 1.375 uA

Gain, output and common-mode rows have their worst point at slow, 90 C and 1.14 V, and the supply rows at fast, 90 C and 1.32 V. The schematic columns come from ``signoff sim signoff/tsfe.toml amp --schematic --samples 0`` and ``amp_offset --schematic`` at commit cf20be6, the extracted ones from ``signoff sim signoff/tsfe.toml amp --samples 0`` at commit cf20be6 and, for the sigmas, the ``amp_offset`` bench of ``signoff run signoff/tsfe.toml`` at commit 15114d4 (the same cells and deck). The sigmas are over 40 fixed-seed mismatch samples at tt and 27 C. The systematic offset of A1 includes the drawn source and tail wiring and the load's routing. Extraction moved every row by less than 0.5 dB, 5.1 mV, 0.06 mV of sigma or 0.005 uA. The 2.0 uA of each amplifier is the 5.5 uA that the review left at the fast corner and 90 C for amplifiers, bias, cascode bias and start-up (DR7), less 0.3 uA of start-up and 1.2 uA held for the gate drivers and cascode bias of the sink banks, split over two amplifiers.

Stability is judged in the closed loops with the real load. Into the bank's gate capacitance alone (5.4 pF for ``mp_ptat``, 4.1 pF for ``mp_ctat``, from an AC run of the bank's schematic at tt and 27 C) and with unity feedback, the bench prints the unity-gain frequency and phase margin:

.. list-table:: Unity-gain frequency and phase margin into the bank's gate capacitance, extracted (schematic in brackets), from the same runs
   :header-rows: 1

   * - Corner
     - A1 (kHz, degrees)
     - A2 (kHz, degrees)
   * - tt
     - 188 to 203, 56.4 to 57.2 (191 to 207, 57.7 to 58.5)
     - 67.6 to 70.3, 85.4 to 86.1 (68.3 to 71.1, 86.2 to 86.8)
   * - slow
     - 161 to 174, 60.9 to 61.8 (163 to 177, 62.2 to 63.1)
     - 55.6 to 57.7, 86.6 to 87.2 (56.1 to 58.3, 87.2 to 87.9)
   * - fast
     - 221 to 240, 51.3 to 52.3 (226 to 245, 52.5 to 53.5)
     - 83.7 to 87.4, 83.9 to 84.5 (84.5 to 88.4, 84.7 to 85.3)

Each range runs over -40, 27 and 90 C and 1.14 and 1.32 V. These are printed figures and no row judges them.

In the block the PTAT loop feeds back only about 0.15 of the output (gm of a source unit times rptat less the difference of the diode resistances), so its loop gain crosses far below the amplifier's unity-gain frequency. The CTAT loop feeds back about 3.5 (gm times rctat), which A2's lower input gm has to absorb.

Block layout
------------

``lismat::block tsfe -config monitor_1u`` draws the whole block in one Magic session (``make tsfe.gds``). It calls the primitives with the sizes of ``monitor_1u`` for every cell of the block, draws A1 and A2 as above, then ``tsfe_core`` and the top cell ``tsfe``, and writes ``build/gds/tsfe.gds`` with every cell below it. What is special to tsfe is in ``blocks/tsfe/floorplan.tcl``: the primitive call of each cell, the rows, the loose devices, the tracks and the nets that join the three cells of the top level. LVS compares ``tsfe`` and ``tsfe_core`` with the hand-written ``blocks/tsfe/tsfe.spice``, whose instances take their subcircuits from the primitives' own netlists and from ``a1amp.spice`` and ``a2amp.spice``.

.. figure:: tsfe_layout.png

   The block as ``make picture`` draws it from ``build/gds/tsfe.gds`` (``lismat/klayout/picture.py``). The caption names the commit it was drawn from. ``tsfe_core`` is below, A1 (left) and A2 (right) above it, and the channel of joining tracks between them.

Hierarchy
~~~~~~~~~

The layout keeps the schematic's hierarchy. The top cell ``tsfe`` holds ``tsfe_core``, ``a1amp`` and ``a2amp`` and the wires that join them, and each of the three is a cell of ``signoff/tsfe.toml`` with its own layout, checked and extracted on its own. The loop bench therefore runs on the extracted ``tsfe_core``, ``a1amp`` and ``a2amp``. It joins them with ideal wires, so it leaves out the joining wires of the top cell: the Metal4 stubs, Metal5 risers and channel tracks of ``ptat_a``, ``ptat_b``, ``ctat_b``, ``pgate_p``, ``pgate_c``, ``a1_bias``, ``a2_bias``, ``VDD`` and ``VSS``. Together they add 427 fF of wiring (``tsfe.wiring_fF`` less that of the three cells), spread over nine nets, against the several pF of bank gates that ``pgate_p`` and ``pgate_c`` drive. The dc, startup and tempsense benches run on the extracted top cell, which holds those wires.

Floorplan of tsfe_core
~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Rows of tsfe_core, bottom up (``make tsfe.gds`` at commit b311885)
   :header-rows: 1

   * - Row
     - Cells, left to right
   * - 1
     - ``mn_ptat`` (273.6 x 22.3 um)
   * - 2
     - ``mn_ctat`` (273.6 x 22.3 um)
   * - channel
     - 22 Metal4 tracks at 0.8 um pitch, one for each net and a second, sense track for ``ptat_a``, ``ptat_b`` and ``ctat_b``
   * - 3
     - ``rref`` (204.1 x 19.5 um), ``qsense`` (23.1 x 22.0 um), ``rsnk`` (69.1 x 19.5 um)
   * - 4
     - ``xmsu_sense``, ``xmb1``, ``xmb2``, ``xmsu_inj1``, ``xmsu_inj2``, ``xmsu_inj3``, then ``mp_ptat`` (215.7 x 13.6 um)
   * - 5
     - ``xmsu_pd``, then ``mp_ctat`` (173.3 x 12.8 um)

The NMOS sink banks lie along the bottom and the PMOS source banks along the top. ``qsense`` sits at the end of ``rref`` that holds the foot of ``rptat`` (``ptat_c``), so that the wire from ``rptat`` to the 8x group is short, and the heads of ``rptat`` and ``rctat`` face the channel at the other end. Each port of a cell reaches its net's track by a Metal3 column that keeps 0.3 um from all other Metal3 and from the Metal2 under its pad, and the ports of ``tsfe_core`` are labelled on their tracks, which run on to the cell's right edge. The seven loose devices come from the kit's Magic generators in their own guard rings, each with a pad per terminal outside its ring, and sit beside the source banks in the length those rows leave.

Kelvin taps
~~~~~~~~~~~

The leg currents and the amplifier inputs use separate wires that meet only at the devices. ``ptat_a``, ``ptat_b`` and ``ctat_b`` each have a forcing track, which takes the source bank's drain to the device, and a sense track (``ptat_a.sense`` and so on in the floorplan), which carries no current and holds the port label of ``tsfe_core``. In the top cell the sense tracks go on to A1's and A2's inputs and to the labels ``ptat_a``, ``ptat_b`` and ``ctat_b``.

* ``ptat_a``: Q1's collector and base are tied to the Metal4 spine A of ``qsense``, which a Metal3 strap joins to the centre unit. The forcing wire enters the spine at its lower end on Metal5, and the sense wire leaves it at its upper end, past the strap, and runs down beside ``qsense`` on Metal5.
* ``ptat_b`` and ``ctat_b``: the forcing column lands on the Metal2 pad at the head of ``rptat`` or ``rctat``, and a Metal2 stub from the same pad takes the sense column 1 um away.

The current-carrying wire between a sense point and its device is then the strap and Via3 inside ``qsense`` for Q1, and one Via1 at each resistor head. With the kit's extraction values (Metal3 88 mohm per square, 9 ohm a via cut):

.. list-table:: Worst wire between a sense point and its device (hand figures)
   :header-rows: 1

   * - Net
     - Wire
     - Resistance
     - Largest current (dc bench, signoff run at b311885)
     - Drop
   * - ``ptat_a``
     - 11.3 um of 0.4 um Metal3 strap and one Via3
     - 2.5 + 9 = 11.5 ohm
     - 2.90 uA of I_PTAT (fast, 90 C)
     - 33 uV
   * - ``ptat_b``
     - one Via1 at the head of ``rptat``
     - 9 ohm
     - 2.90 uA of I_PTAT (fast, 90 C)
     - 26 uV
   * - ``ctat_b``
     - one Via1 at the head of ``rctat``
     - 9 ohm
     - 2.70 uA of I_CTAT (fast, -40 C)
     - 24 uV

Both of A1's inputs see such a drop in the same sense, so the offset they add is their difference, about 7 uV, against the 0.3 mV of ``own_ptat_vos``. On the extracted block ``own_ptat_vos`` reads -0.049 mV at worst (fast, 90 C, 1.14 V, signoff run at b311885), as on the schematic. Without the taps the forcing track of ``ptat_a`` alone, about 200 um of 0.4 um Metal4, would have added about 50 ohm.

Outline and area
~~~~~~~~~~~~~~~~

.. list-table:: Cells of tsfe (``drc`` figures of ``signoff run signoff/tsfe.toml`` at commit b311885)
   :header-rows: 1

   * - Cell
     - Outline (um)
     - Area (um2)
   * - ``mn_ptat``, ``mn_ctat``
     - 273.6 x 22.3
     - 6,091 each
   * - ``rref``
     - 204.1 x 19.5
     - 3,983
   * - ``mp_ptat``
     - 215.7 x 13.6
     - 2,934
   * - ``mp_ctat``
     - 173.3 x 12.8
     - 2,218
   * - ``rsnk``
     - 69.1 x 19.5
     - 1,348
   * - ``qsense``
     - 23.1 x 22.0
     - 509
   * - seven loose devices
     - 
     - 501 together
   * - ``tsfe_core``
     - 319.6 x 130.3
     - 41,667
   * - ``a1amp``
     - 155.9 x 103.4
     - 16,131
   * - ``a2amp``
     - 162.7 x 70.0
     - 11,397
   * - ``tsfe``
     - 335.4 x 248.9
     - 83,511

The cells of ``tsfe_core`` fill 57 % of its outline, and the three cells of the top level 83 % of the block's. The area row (0.04 mm2, a stretch row) is printed from the block's outline and misses by a factor of 2.1. Area was won back where the review proposed (finding L2): both sink banks are folded into two rows (273.6 um against 402 um in one), A1's bias bank into five rows and A2's into two with 2/16 units, each Miller capacitor lies over its bias bank, channel and nulling resistor, and the loose devices fill the length that the source banks leave in their rows. Not done: a tighter top level. A2 is 33 um lower than A1, which leaves about 5,400 um2 empty above it, and the amplifiers' row is 16 um wider than ``tsfe_core``. None of these brings the block near 40,000 um2, because the cells alone come to 51,203 um2.

DRC and LVS
~~~~~~~~~~~

``make drc lvs pex`` checks ``tsfe`` and ``tsfe_core`` with the other cells. The first ``signoff run --only drc,lvs,pex`` of the block failed DRC with 8 Metal1 area errors (M1.d) and 32 Metal1 space errors (M1.b) in ``tsfe_core``, and the same in ``tsfe``, all at the three 0.15 um injectors and the 0.15/60 pull-down. At that width the generator's source and drain Metal1 is 0.30 x 0.21 um (0.063 um2 against 0.09 um2), and the Metal1 of its Via1 comes 0.16 um from the gate contact's Metal1. For devices below 0.3 um the block now asks the generator for no Via1 on source and drain and draws a Metal1 patch of 0.30 x 0.55 um with its own Via1 there, 0.19 um from the gate contact. LVS and extraction passed at the first run: ``tsfe`` matches with 335 devices and 6 ports, ``tsfe_core`` with 207 devices and 14 ports. Extraction gives ``tsfe`` 2,847 wire resistors and 4,024 fF, ``tsfe_core`` 1,417 resistors and 2,203 fF.

Benches of the block
--------------------

Every bench holds the four outputs at 0.6 V with ideal sources in the testbench. The block's benches are commands of ``signoff/tsfe.toml`` that run their ngspice decks through ``benches/solve.tcl``, one ngspice process for each run, so that a run that fails can be repeated and its errors stay in its own log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
   * - ``benches/dc.tcl`` (deck ``benches/dc.sp``)
     - DC sweep of VDD from 0 V to 1.32 V, read at the corner's supply and every 20 mV from 1.14 V to 1.32 V. Replicas of the injectors at the running bias measure their leakage. ``benches/dc_post.tcl`` computes the figures
     - ``idd_ua``, ``line_pct``, ``mirror_err_pct``, ``ptat_ratio_pct``, ``ctat_ratio_pct``, ``ptat_vos_mv``, ``ctat_vos_mv``, ``iptat_ua``, ``iptat_err_pct``, ``su_gate_margin_mv``, ``su_leak_pct``, ``sweep_step_mv``
   * - ``benches/startup.tcl`` (deck ``benches/startup.sp``)
     - the on-state DC solution by a sweep from 0 V, then, in a run of its own, VDD ramped from 0 V in 1 us, 20 us of settling and one 51.2 us conversion. ``benches/startup_post.tcl`` computes the figures
     - ``settle_pct`` (largest output error 20 us after the ramp), ``mean_ua``, the mean error of each output over the conversion
   * - ``benches/loop.tcl`` (deck ``benches/loop.sp``)
     - ``tsfe_core`` with A1 and A2, swept from 0 V, then each loop broken at the amplifier's output for AC by voltage and current injection, from the sweep's solution
     - ``ptat_loop_pm_deg``, ``ctat_loop_pm_deg``, unity-gain frequency and DC loop gain, ``loop_op_error``
   * - ``readout/tempsense.tcl``
     - a sweep at -40 C, an operating point at each of 14 temperatures from its solution, and the start-up ramp at each temperature (corners only)
     - see the tempsense bench below

The startup bench prints ``settle_pct`` as 100 and ``startup_dead`` as 1 when its DC solution has a PTAT or CTAT output below half of the sizing script's hand figure, when any output is below 0.5 uA, or when the hand figures are missing (DR12).

Operating points
~~~~~~~~~~~~~~~~

The block has a zero-current state beside its running one, and the npn13G2 model limits its thermal node's temperature, so an operating point started from the kit's initial junction voltages can fail or land on the wrong state. Which point failed also moved from one extraction to the next, because Magic names the pieces of a wire differently each time and the matrix order follows the names (finding B7). A clean clone of commit 30f779c lost dc sample 19 at slow and -40 C at 1.03 V of its 10 mV sweep, where the same deck passed in 2 mV steps and I_PTAT is smooth through that point, and the loop bench lost its operating point at 90 C at every corner. Every operating point of the block's benches is therefore reached the same way:

* The supply is swept from 0 V, where the block has one solution. Up to a limit ``low_v`` ngspice may use gmin stepping where Newton fails: Newton from the kit's initial junction voltages sent the npn13G2's thermal node to NaN at 90 C, and three mismatch samples at slow and -40 C needed gmin stepping between 10 and 50 mV at every step down to 0.5 mV. Below ``low_v`` no HBT junction of the block carries 1 nA, so the running state cannot exist there. ``low_v`` is Vbe of one npn13G2 unit at 1 nA, the least of the hbt corners (bcs: 0.6117, 0.4763 and 0.3433 V at -40, 27 and 90 C), less 40 mV and rounded down to 10 mV: 0.57, 0.43 and 0.30 V, on straight lines between those temperatures (``tests/cases/vbe_1na.sp``, run by ``tests/solve.test`` against the table). It was 0.3 V at every temperature before: in the CI run of ae9a41b, 29 of the 41 dc points of tt at -40 C were swept more than once; 11 of them were rerun outside sign-off with the check sweep stopped at 0.55 V instead of 0.3 V, and in 10 the extra gmin stepping lay between 0.3 and 0.55 V (in sample 2, between 0.4 and 0.5 V). Above ``low_v`` every point must converge by Newton from the point before (``optran 0 1 0 0 0 0``: no source stepping and no transient operating point), because a homotopy where the block has two solutions may land on its zero-current state.
* The sweeps and operating points, every run without an AC or transient analysis, read the extracted netlist without its capacitors (``solve::dc_netlist``): a capacitor is open at DC, yet each of the 4,900 wire capacitances of the extracted ``tsfe`` adds entries to the matrix. The 5 mV sweep of one dc point took 2.4 s without them against 4.1 s with them, and its currents agreed within 2e-5 of themselves (tt, -40 C, sample 1); ``tests/amp.test`` compares the two forms at one point on the kit's models. The AC runs of the loop bench and every transient read the whole netlist.
* A sweep that stops short, or whose log has more homotopy notes than the same sweep stopped at ``low_v`` (which runs the same points first), is run again with the other linear solver (KLU where the deck has ngspice's default one, and the reverse), then in 2 mV, 1 mV and 0.5 mV steps with each solver. KLU found the matrix singular at 0.69 V at every step on the dc bench's fast, 27 C, sample 1, where the default solver went through in 5 mV steps. Any other error ends the bench with the list of its attempts, which ``NAME.txt`` in the run's folder also keeps. The dc bench prints the step that was used as ``sweep_step_mv``.
* Where a bench needs more than the sweep, the sweep's last point is written with ngspice's ``wrnodev`` and read back as ``.nodeset`` lines by the runs that follow, which use Newton alone (``optran 1 0 0 0 0 0``). The loop bench's AC runs start there, and the bench fails unless their operating point gives the sweep's I_PTAT within 1e-3 (``loop_op_error`` was 0 at all nine points in the sign-off run of the work tree committed as d618201). The tempsense bench takes its op at each temperature from the sweep at -40 C and sweeps from 0 V only at a temperature whose op failed. Each of those ops follows a ``reset``, which also takes back ``optran``, so the bench gives ``optran 1 0 0 0 0 0`` again after each one. The amplifier bench starts the same way from its own first op (``solve::warm``): that op may use gmin stepping, because the open-loop amplifier has one solution, and every later op, AC point and DC sweep starts next to its solution, which took 22 to 25 s a point on the extracted cells against 80 to 107 s when each analysis stepped gmin from the kit's initial voltages. If the run from the node sets fails, the deck runs as written.
* The transients start from the unpowered block: VDD's DC value is 0 V, and the transient's first operating point may use gmin stepping there. Before, the transient began from an operating point at full supply, and VDD stepped to 0 V at its first time step.
* No run of the block's benches may use ngspice's transient operating point; a log that shows one fails, as does any error line. The amplifier benches leave it out too (``optran 1 1 1 0 0 0``), and keep their gmin stepping, which each of their operating points uses.

Every run of one bench has the same element lines and seed, so a mismatch sample has the same draw in each of its ngspice runs. The tempsense bench checks this: its op at -40 C must give the sweep's I_PTAT within 1e-3.

``make study-reorder`` reruns the block's benches on re-ordered extracted netlists (doc/reorder.rst). On four variants all 656 points converged without an error or the transient operating point (study run of 25 December 2026, benches of c37fdbc); nineteen corner figures moved past the study's tolerance, by the solver's node tolerance, one servo sweep step, a second sweep in 2 mV steps, or 0.15 to 0.34 % of the amplifiers' unity-gain frequency, which no row reads.

Run time
~~~~~~~~

``.ci/run`` on a clean clone of c37fdbc (empty HOME, ``taskset -c 0,1``) passed in 2,220 s (37.0 minutes): installing, drawing and the tests 331 s, then signoff: drc 27 s, lvs 42 s and pex 54 s as it reports them, spec 1,798 s, faults 98 s. The clean clone of ae9a41b before it took 2,733 s with spec 2,369 s and faults 87 s, and that of d996826 6,029 s. The block faults (Planted faults on the extracted block) came next: the clean clone of 7bb71b4, with the four entries that each draw the whole block again, passed in 2,624 s (43.7 minutes): installing, drawing and the tests 336 s, drc 32 s, lvs 51 s, pex 65 s, spec 1,808 s, faults 480 s (12 entries; the four block entries about 6.5 minutes of it). The offset study's check and its case of 0 and 0 mV, which CI runs after the sign-off since 76aa3ea, took about 35 s on one core. The study ``make study-reorder`` and scratch simulations shared the machine's other six cores during both runs. The spec check's time by bench, as the sum over its points of each point's time from its first input file to its last output (two points run at a time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - c37fdbc (s)
     - ae9a41b (s)
     - Where it goes
   * - dc
     - 387
     - 1,691
     - 2,760
     - one VDD sweep of 264 points in 5 mV steps a point, on the netlist without its capacitors; the run to ``low_v`` where the sweep has homotopy notes; retries at -40 C
   * - tempsense
     - 43
     - 924
     - 964
     - the sweep at -40 C, 14 ops from node sets, each after a ``reset`` (a re-read of the circuit, about 0.3 s), and 14 transients at the three corners
   * - amp
     - 18
     - 206
     - 205
     - the first op, then 12 analyses from its node voltages
   * - amp_offset
     - 40
     - 195
     - 225
     - two ops a sample on the whole netlist
   * - startup
     - 27
     - 193
     - 189
     - sweep without the capacitors, then the transient from the unpowered block
   * - loop
     - 9
     - 160
     - 180
     - sweep without the capacitors, then the AC runs on the whole netlist
   * - mirror, pair, res, qsense_vbe
     - 316
     - 124
     - 121
     - one deck run a point

The dc bench's time fell by 39 %: dropping the capacitors shortens each sweep by about 40 % (2.4 s against 4.1 s for one sweep at tt and -40 C), and ``low_v`` by temperature spares most second sweeps at -40 C. On the 40 mismatch samples of tt at -40 C, run five at a time on cores 2 to 6 from the folders of the CI run of ae9a41b, the bench took 293 s against 538 s in that run, and 25 of them passed at the first sweep against 11; at tt and 27 C, 92 s against 158 s.

Trials that did not cut the time and are not in the benches: in the amplifier bench, fewer Newton iterations before gmin stepping (``itl1`` of 50 or 100 against 400) or none at all (``optran 0 1 1 0 0 0``) left each op at about 10 s. On the dc bench, ngspice's default linear solver in place of KLU passed about as many points at the first attempt, but a sweep took 14.3 s against 5.5 s; ``itl2`` of 400 left the gmin stepping of the five samples of tt at -40 C that needed 2 mV steps; node sets of 0 V at every node for the sweep's first point spared the gmin stepping there at -40 C (232 s against 293 s for the 40 samples) but took a sweep at 27 C from 2.7 s to 17 s; and node sets from the mismatch-free solution for a mismatch sample, written by ``wrnodev``, failed at the first point of the sweep with a singular matrix, because ``wrnodev`` leaves out the models' internal nodes. ``amp_offset`` on the netlist without its capacitors took 7.3 s a sample against 5.1 s with them, so it stays a deck. Earlier, 20 mV steps, an op at 0.3 V, source stepping and a transient power-up followed by Newton all failed at slow and -40 C.

Figures on the extracted block
------------------------------

Every bench of the block runs on the extracted netlists: the dc, startup and tempsense benches on ``tsfe``, the loop bench on ``tsfe_core``, ``a1amp`` and ``a2amp``. The figures below come from the CI run of ``.ci/run`` at commit 9598fc9, a whole ``signoff run signoff/tsfe.toml``. Sigmas are over 40 fixed-seed mismatch samples at the row's corners. The figures on the schematic follow in the next section, with their run.

Every row of ``signoff/tsfe.toml``, the cells' own rows included, on the schematic beside the extracted netlist, each at its worst point, with the extracted margin to the limit. Schematic: ``signoff sim signoff/tsfe.toml qsense_vbe res mirror pair amp amp_offset dc startup loop tempsense --schematic`` with the benches of 7bb71b4 and the cells drawn in the CI run of c37fdbc (25 December 2026). Extracted: the clean-clone CI run of a5e26a0 (``.ci/run``, 25 December 2026). Rows marked stretch gate nothing.

.. list-table:: Every row on the schematic and on the extracted netlist, worst point
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Margin, extracted
     - Status, extracted
   * - ``supply_current``
     - at most 25 uA
     - 21.99 at fast temp=90
     - 21.81 at fast temp=90
     - 3.189 uA
     - met
   * - ``line_regulation``
     - at most 0.5 %
     - 0.2197 at fast temp=-40
     - 0.2237 at fast temp=-40
     - 0.2763 %
     - met
   * - ``mirror_error``
     - at most 0.5 %
     - 0.195 at fast temp=90
     - 0.201 at slow temp=-40
     - 0.299 %
     - met
   * - ``mirror_sigma_ptat``
     - at most 0.5 %
     - not measured (5 of 360 runs failed)
     - 0.3482 at slow temp=-40, sigma of 40 samples
     - 0.1518 %
     - met
   * - ``mirror_sigma_ctat``
     - at most 0.5 %
     - not measured (5 of 360 runs failed)
     - 0.2983 at slow temp=-40, sigma of 40 samples
     - 0.2017 %
     - met
   * - ``offset_sigma_ptat``
     - at most 2 mV
     - not measured (5 of 360 runs failed)
     - 0.3492 at slow temp=90, sigma of 40 samples
     - 1.651 mV
     - met
   * - ``offset_sigma_ctat``
     - at most 2 mV
     - not measured (5 of 360 runs failed)
     - 0.8972 at slow temp=90, sigma of 40 samples
     - 1.103 mV
     - met
   * - ``temp_error``
     - at most 2 C
     - 1.027 at slow
     - 1.555 at slow
     - 0.4452 C
     - met
   * - ``startup``
     - at most 1 %
     - not measured (1 of 9 runs failed)
     - 0.111 at slow temp=27
     - 0.889 %
     - met
   * - ``slope``
     - at least 2 counts/C
     - 2.031 at slow
     - 2.023 at slow
     - 0.0231 counts/C
     - met (stretch)
   * - ``area``
     - at most 40000 um2
     - not run
     - 8.351e+04 at the bounding box of tsfe
     - -4.351e+04 um2
     - missed (stretch)
   * - ``mean_current``
     - at most 1 uA
     - not measured (1 of 9 runs failed)
     - 0.03081 at fast temp=90
     - 0.9692 uA
     - met (stretch)
   * - ``temp_error_mismatch``
     - at most 2 C
     - 2.083 at tt sample 1
     - 3.664 at tt sample 22
     - -1.664 C
     - missed (stretch)
   * - ``own_qsense_dvbe``
     - at least -5, at most 5 %
     - 3.519 at slow temp=90
     - 3.518 at slow temp=90
     - 1.482 %
     - met
   * - ``own_startup_vdd_ends``
     - at most 1 %
     - not measured (2 of 18 runs failed)
     - 0.5773 at slow temp=90 vdd=1.14
     - 0.4227 %
     - met
   * - ``own_temp_error_transient``
     - at most 2 C
     - 1.027 at slow
     - 1.555 at slow
     - 0.4452 C
     - met
   * - ``own_res_rptat_hand``
     - at least -3, at most 3 %
     - 1.058 at tt temp=27
     - 1.058 at tt temp=27
     - 1.942 %
     - met
   * - ``own_res_rctat_hand``
     - at least -3, at most 3 %
     - 1.058 at tt temp=27
     - 1.058 at tt temp=27
     - 1.942 %
     - met
   * - ``own_res_ratio``
     - at least -1, at most 1 %
     - -0.000123 at fast temp=-40
     - -0.000123 at fast temp=-40
     - 0.9999 %
     - met
   * - ``own_res_ref_ratio``
     - at least -1, at most 1 %
     - -0.000123 at fast temp=-40
     - -0.000123 at fast temp=-40
     - 0.9999 %
     - met
   * - ``own_res_ref_ratio_sigma``
     - at most 0.5 %
     - 0.1805 at tt temp=27, sigma of 40 samples
     - 0.201 at tt temp=27, sigma of 40 samples
     - 0.299 %
     - met
   * - ``own_mirror_src_ptat_err``
     - at least -0.1, at most 0.1 %
     - 5.684e-13 at slow temp=27
     - 0.02113 at fast temp=-40
     - 0.07887 %
     - met
   * - ``own_mirror_src_ctat_err``
     - at least -0.1, at most 0.1 %
     - 5.684e-13 at slow temp=27
     - 0.01057 at fast temp=-40
     - 0.08943 %
     - met
   * - ``own_mirror_snk_ptat_err``
     - at least -0.1, at most 0.1 %
     - 4.832e-13 at tt temp=90
     - -0.0001869 at fast temp=-40
     - 0.09981 %
     - met
   * - ``own_mirror_snk_ctat_err``
     - at least -0.1, at most 0.1 %
     - -5.258e-13 at slow temp=27
     - -0.0001869 at fast temp=-40
     - 0.09981 %
     - met
   * - ``own_mirror_src_ptat_b_sigma``
     - at most 0.3 %
     - 0.1584 at tt temp=-40, sigma of 40 samples
     - 0.1912 at tt temp=-40, sigma of 40 samples
     - 0.1088 %
     - met
   * - ``own_mirror_src_ptat_c_sigma``
     - at most 0.3 %
     - 0.1691 at tt temp=-40, sigma of 40 samples
     - 0.1759 at tt temp=-40, sigma of 40 samples
     - 0.1241 %
     - met
   * - ``own_mirror_src_ptat_d_sigma``
     - at most 0.3 %
     - 0.2 at tt temp=-40, sigma of 40 samples
     - 0.1604 at tt temp=-40, sigma of 40 samples
     - 0.1396 %
     - met
   * - ``own_mirror_src_ctat_b_sigma``
     - at most 0.3 %
     - 0.1741 at tt temp=-40, sigma of 40 samples
     - 0.1966 at tt temp=-40, sigma of 40 samples
     - 0.1034 %
     - met
   * - ``own_mirror_src_ctat_c_sigma``
     - at most 0.3 %
     - 0.1678 at tt temp=-40, sigma of 40 samples
     - 0.2053 at tt temp=-40, sigma of 40 samples
     - 0.09468 %
     - met
   * - ``own_mirror_snk_ptat_b_sigma``
     - at most 0.3 %
     - 0.2395 at tt temp=-40, sigma of 40 samples
     - 0.214 at tt temp=-40, sigma of 40 samples
     - 0.08596 %
     - met
   * - ``own_mirror_snk_ctat_b_sigma``
     - at most 0.3 %
     - 0.2165 at tt temp=-40, sigma of 40 samples
     - 0.1918 at tt temp=-40, sigma of 40 samples
     - 0.1082 %
     - met
   * - ``own_mirror_mp_err``
     - at least -0.1, at most 0.1 %
     - -0.01207 at fast temp=90
     - -0.0105 at fast temp=90
     - 0.0895 %
     - met (stretch)
   * - ``own_mirror_mp_b_sigma``
     - at most 0.3 %
     - 0.8215 at tt temp=-40, sigma of 40 samples
     - 0.6907 at tt temp=-40, sigma of 40 samples
     - -0.3907 %
     - missed (stretch)
   * - ``own_mirror_mp_c_sigma``
     - at most 0.3 %
     - 0.876 at tt temp=-40, sigma of 40 samples
     - 0.833 at tt temp=-40, sigma of 40 samples
     - -0.533 %
     - missed (stretch)
   * - ``own_mirror_mp_d_sigma``
     - at most 0.3 %
     - 0.8157 at tt temp=-40, sigma of 40 samples
     - 0.8231 at tt temp=-40, sigma of 40 samples
     - -0.5231 %
     - missed (stretch)
   * - ``own_pair_a1_offset``
     - at least -0.05, at most 0.05 mV
     - 4.312e-13 at slow temp=27
     - -2.001e-05 at tt temp=90
     - 0.04998 mV
     - met
   * - ``own_pair_a1_sigma``
     - at most 0.5 mV
     - 0.3518 at tt temp=90, sigma of 40 samples
     - 0.3099 at tt temp=90, sigma of 40 samples
     - 0.1901 mV
     - met
   * - ``own_pair_a2_offset``
     - at least -0.05, at most 0.05 mV
     - -0 at tt temp=-40
     - -1.084e-05 at fast temp=90
     - 0.04999 mV
     - met
   * - ``own_pair_a2_sigma``
     - at most 1.4 mV
     - 0.8682 at tt temp=-40, sigma of 40 samples
     - 1.013 at tt temp=90, sigma of 40 samples
     - 0.3869 mV
     - met
   * - ``own_pair_ain_offset``
     - at least -0.05, at most 0.05 mV
     - -0 at tt temp=-40
     - -3.397e-05 at fast temp=90
     - 0.04997 mV
     - met (stretch)
   * - ``own_pair_ain_sigma``
     - at most 1.4 mV
     - 1.463 at tt temp=90, sigma of 40 samples
     - 1.411 at tt temp=90, sigma of 40 samples
     - -0.0105 mV
     - missed (stretch)
   * - ``own_a1_gain``
     - at least 66 dB
     - 73.43 at slow temp=90 vdd=1.14
     - 73.84 at slow temp=90 vdd=1.14
     - 7.842 dB
     - met
   * - ``own_a1_out_low``
     - at least 100 mV
     - 124.9 at slow temp=90 vdd=1.14
     - 125 at slow temp=90 vdd=1.14
     - 24.98 mV
     - met
   * - ``own_a1_cm_gain``
     - at least 66 dB
     - 71.29 at slow temp=90 vdd=1.14
     - 71.74 at slow temp=90 vdd=1.14
     - 5.736 dB
     - met
   * - ``own_a1_vos_sigma``
     - at most 0.6 mV
     - 0.4438 at tt temp=27, sigma of 40 samples
     - 0.4605 at tt temp=27, sigma of 40 samples
     - 0.1395 mV
     - met
   * - ``own_a1_idd``
     - at most 2 uA
     - 1.865 at fast temp=90 vdd=1.32
     - 1.863 at fast temp=90 vdd=1.32
     - 0.137 uA
     - met
   * - ``own_a1_vos``
     - at least -0.3, at most 0.3 mV
     - -0.02532 at slow temp=90 vdd=1.14
     - -0.02473 at slow temp=90 vdd=1.14
     - 0.2753 mV
     - met
   * - ``own_a2_gain``
     - at least 50 dB
     - 67.14 at slow temp=90 vdd=1.14
     - 67.61 at slow temp=90 vdd=1.14
     - 17.61 dB
     - met
   * - ``own_a2_out_low``
     - at least 100 mV
     - 299.8 at slow temp=90 vdd=1.14
     - 299.7 at slow temp=27 vdd=1.14
     - 199.7 mV
     - met
   * - ``own_a2_cm_gain``
     - at least 50 dB
     - 65.1 at slow temp=90 vdd=1.14
     - 65.56 at slow temp=90 vdd=1.14
     - 15.56 dB
     - met
   * - ``own_a2_vos_sigma``
     - at most 2 mV
     - 0.9652 at tt temp=27, sigma of 40 samples
     - 1.023 at tt temp=27, sigma of 40 samples
     - 0.9769 mV
     - met
   * - ``own_a2_idd``
     - at most 2 uA
     - 1.38 at fast temp=90 vdd=1.32
     - 1.375 at fast temp=90 vdd=1.32
     - 0.6245 uA
     - met
   * - ``own_temp_error_at_m40``
     - at least -2, at most 2 C
     - 0 at tt
     - 0 at tt
     - 2 C
     - met (stretch)
   * - ``own_temp_error_at_m30``
     - at least -2, at most 2 C
     - 0.401 at fast
     - -0.5098 at slow
     - 1.49 C
     - met (stretch)
   * - ``own_temp_error_at_m20``
     - at least -2, at most 2 C
     - 0.0368 at tt
     - -0.425 at slow
     - 1.575 C
     - met (stretch)
   * - ``own_temp_error_at_m10``
     - at least -2, at most 2 C
     - 0.274 at tt
     - -0.6626 at slow
     - 1.337 C
     - met (stretch)
   * - ``own_temp_error_at_0``
     - at least -2, at most 2 C
     - -0.2928 at slow
     - -0.7673 at slow
     - 1.233 C
     - met (stretch)
   * - ``own_temp_error_at_10``
     - at least -2, at most 2 C
     - -0.2582 at slow
     - -0.7391 at slow
     - 1.261 C
     - met (stretch)
   * - ``own_temp_error_at_20``
     - at least -2, at most 2 C
     - -0.578 at slow
     - -0.578 at slow
     - 1.422 C
     - met (stretch)
   * - ``own_temp_error_at_30``
     - at least -2, at most 2 C
     - -0.2839 at slow
     - -0.7771 at slow
     - 1.223 C
     - met (stretch)
   * - ``own_temp_error_at_40``
     - at least -2, at most 2 C
     - 0.6429 at fast
     - -0.8557 at slow
     - 1.144 C
     - met (stretch)
   * - ``own_temp_error_at_50``
     - at least -2, at most 2 C
     - -0.8137 at slow
     - -0.8137 at slow
     - 1.186 C
     - met (stretch)
   * - ``own_temp_error_at_60``
     - at least -2, at most 2 C
     - -0.6512 at slow
     - -1.162 at slow
     - 0.8378 C
     - met (stretch)
   * - ``own_temp_error_at_70``
     - at least -2, at most 2 C
     - -0.8851 at slow
     - -0.8851 at slow
     - 1.115 C
     - met (stretch)
   * - ``own_temp_error_at_80``
     - at least -2, at most 2 C
     - -1.01 at slow
     - -1.01 at slow
     - 0.9897 C
     - met (stretch)
   * - ``own_temp_error_at_90``
     - at least -2, at most 2 C
     - -1.027 at slow
     - -1.555 at slow
     - 0.4452 C
     - met (stretch)
   * - ``own_iptat_nominal``
     - at least -3, at most 3 %
     - 0.08974 at tt temp=27
     - -0.6291 at tt temp=27
     - 2.371 %
     - met
   * - ``own_mirror_error_vdd_ends``
     - at most 0.5 %
     - 0.2164 at fast temp=90 vdd=1.32
     - 0.217 at slow temp=-40 vdd=1.14
     - 0.283 %
     - met
   * - ``own_ptat_vos``
     - at least -0.3, at most 0.3 mV
     - -0.05045 at fast temp=90 vdd=1.14
     - -0.04853 at fast temp=90 vdd=1.14
     - 0.2515 mV
     - met
   * - ``own_su_gate_margin``
     - at least 20 mV
     - 50.15 at fast temp=-40 vdd=1.32
     - 48.3 at fast temp=-40 vdd=1.32
     - 28.3 mV
     - met
   * - ``own_su_leak``
     - at most 0.05 %
     - 0.007868 at fast temp=90 vdd=1.32
     - 0.008336 at fast temp=90 vdd=1.32
     - 0.04166 %
     - met
   * - ``own_ptat_loop_pm``
     - at least 45 deg
     - 58.61 at fast temp=-40
     - 57.69 at fast temp=-40
     - 12.69 deg
     - met
   * - ``own_ctat_loop_pm``
     - at least 45 deg
     - 63.07 at fast temp=-40
     - 54.87 at fast temp=-40
     - 9.869 deg
     - met

On the schematic the dc bench failed at 5 of its 360 mismatch samples, all at slow and -40 C, and the startup bench at slow and -40 C: every sweep stopped between 0.03 and 0.23 V, where gmin stepping failed, at every step and with both solvers. The benches of ae9a41b fail the same dc point the same way (sample 14), so it is not the change of ``low_v``. The extracted block, which sign-off judges, converged at every point in both CI runs and in the re-ordering study. The sigma rows and the start-up rows therefore have no schematic figure in this run; the schematic figures of 5a73796 below have them.

The table below is the earlier one, from the CI run of 9598fc9.

.. list-table:: Rows of the block on the extracted netlist, worst point
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - ``supply_current``
     - at most 25
     - 21.811 uA
     - fast temp=90
     - met
   * - ``line_regulation``
     - at most 0.5
     - 0.21889 %
     - fast temp=-40
     - met
   * - ``mirror_error``
     - at most 0.5
     - 0.201 %
     - slow temp=-40
     - met
   * - ``mirror_sigma_ptat``
     - at most 0.5
     - 0.34825 %
     - slow temp=-40, sigma of 40 samples
     - met
   * - ``mirror_sigma_ctat``
     - at most 0.5
     - 0.29835 %
     - slow temp=-40, sigma of 40 samples
     - met
   * - ``offset_sigma_ptat``
     - at most 2
     - 0.34921 mV
     - slow temp=90, sigma of 40 samples
     - met
   * - ``offset_sigma_ctat``
     - at most 2
     - 0.89719 mV
     - slow temp=90, sigma of 40 samples
     - met
   * - ``temp_error``
     - at most 2
     - 1.5548 C
     - slow
     - met
   * - ``startup``
     - at most 1
     - 0.11152 %
     - slow temp=27
     - met
   * - ``own_startup_vdd_ends``
     - at most 1
     - 0.57687 %
     - slow temp=90 vdd=1.14
     - met
   * - ``own_temp_error_transient``
     - at most 2
     - 1.5548 C
     - slow
     - met
   * - ``own_iptat_nominal``
     - at least -3, at most 3
     - -0.62958 %
     - tt temp=27
     - met
   * - ``own_mirror_error_vdd_ends``
     - at most 0.5
     - 0.218 %
     - slow temp=-40 vdd=1.14
     - met
   * - ``own_ptat_vos``
     - at least -0.3, at most 0.3
     - -0.048509 mV
     - fast temp=90 vdd=1.14
     - met
   * - ``own_su_gate_margin``
     - at least 20
     - 48.308 mV
     - fast temp=-40 vdd=1.32
     - met
   * - ``own_su_leak``
     - at most 0.05
     - 0.0083356 %
     - fast temp=90 vdd=1.32
     - met
   * - ``slope``
     - at least 2
     - 2.0231 counts/C
     - slow
     - met (stretch)
   * - ``mean_current``
     - at most 1
     - 0.030808 uA
     - fast temp=90
     - met (stretch)
   * - ``temp_error_mismatch``
     - at most 2
     - 3.6644 C
     - tt sample 22
     - missed (stretch)
   * - ``area``
     - at most 40000
     - 83511 um2
     - the bounding box of tsfe
     - missed (stretch)

The loop rows, which the run above could not measure at 90 C, are met at all nine points since the operating-point mend: least ``own_ptat_loop_pm`` 57.69 degrees and least ``own_ctat_loop_pm`` 54.87 degrees, both at fast and -40 C, with the AC runs' operating point equal to the sweep's at every point (``signoff run signoff/tsfe.toml`` of the work tree committed as d618201). Over the 40 mismatch samples ``temp_error_mismatch`` has a mean of 1.16 C, a sigma of 0.76 C and a worst of 3.66 C (sample 22), with 8 samples above 2 C (the same in the signoff run at b311885), against a mean of 1.04 C, a sigma of 0.54 C and 3 samples above 2 C on the schematic at 5a73796. In the CI run of c37fdbc the row read the same (mean 1.16 C, sigma 0.77 C, worst 3.66 C at sample 22, 8 samples above 2 C). Each sample's in-circuit offset of A1 (``ptat_vos_mv`` of the dc bench at tt and 27 C, the same draw, since both benches read the same netlist and seed; sigma 0.35 mV) explains 48 % of the variance of the sample's signed worst error over temperature, at -2.8 C per mV (least squares over the 40 samples); A2's (``ctat_vos_mv``, sigma 0.89 mV) explains 5 %, and both together 51 %. Sample 22, the worst, has 0.64 mV at A1. The rest follows the other mismatch of the block: the sourced-to-sunk mirror ratios (``mirror_sigma_ptat`` 0.35 %), the resistors and the HBT units. The script of this fit is not in the repository; it read ``build/signoff/tsfe/spec/tempsense/tt_sample_N/command.log`` and ``dc/tt_temp_27_sample_N/command.log``.

I_PTAT at tt and 27 C is 2.1703 uA on the extracted block (``own_iptat_nominal`` -0.63 %, CI run of c37fdbc), 2.186 uA on the schematic (+0.09 %) against a hand figure of 2.184 uA, so the extraction lowers it by 0.72 %. The wire resistance in the PTAT resistor's path takes it: the seven tracks that join the eight segments of resistor A in ``rref`` carry about 33 ohm of extracted wire each, 233 ohm in series with about 24.8 kohm (0.9 %). The dc bench of c37fdbc rerun outside sign-off at that point on the same extracted netlist with only those wire pieces at 1 % of their value read +0.28 %, and with every wire piece of the block at 1 % +0.33 %; with the pieces of ``ptat_b`` alone at 1 %, -0.57 %. The 0.2 % left against the schematic is not traced. The limit is 3 %.

Figures on the schematic
------------------------

All figures in this section come from a whole ``signoff run signoff/tsfe.toml`` at commit 5a73796, whose block rows are judged on the schematic. Sigmas are over 40 fixed-seed mismatch samples. The supply is 1.2 V unless a column names the supply ends.

.. list-table:: DC rows at 1.2 V
   :header-rows: 1

   * - Corner, temperature
     - ``supply_current`` (uA)
     - ``line_regulation`` (%)
     - ``mirror_error``, ``own_mirror_error_vdd_ends`` worse end (%)
     - ``mirror_sigma_ptat``, ``_ctat`` (%)
     - ``offset_sigma_ptat``, ``_ctat`` (mV)
   * - tt, -40 C
     - 16.76
     - 0.176
     - 0.189, 0.208 (1.14 V)
     - 0.336, 0.264
     - 0.453, 1.160
   * - tt, 27 C
     - 18.34
     - 0.061
     - 0.105, 0.125 (1.14 V)
     - 0.272, 0.238
     - 0.455, 1.157
   * - tt, 90 C
     - 19.78
     - 0.021
     - 0.078, 0.098 (1.14 V)
     - 0.235, 0.220
     - 0.458, 1.156
   * - slow, -40 C
     - 15.23
     - 0.150
     - 0.193, 0.210 (1.14 V)
     - 0.345, 0.270
     - 0.456, 1.165
   * - slow, 27 C
     - 16.69
     - 0.052
     - 0.134, 0.150 (1.14 V)
     - 0.279, 0.242
     - 0.457, 1.161
   * - slow, 90 C
     - 18.02
     - 0.019
     - 0.183, 0.193 (1.14 V)
     - 0.244, 0.223
     - 0.460, 1.159
   * - fast, -40 C
     - 18.63
     - 0.220
     - 0.163, 0.184 (1.14 V)
     - 0.326, 0.258
     - 0.450, 1.154
   * - fast, 27 C
     - 20.37
     - 0.077
     - 0.076, 0.080 (1.32 V)
     - 0.265, 0.233
     - 0.452, 1.152
   * - fast, 90 C
     - 21.95
     - 0.024
     - 0.195, 0.216 (1.32 V)
     - 0.229, 0.216
     - 0.456, 1.152
   * - limit
     - 25
     - 0.5
     - 0.5
     - 0.5
     - 2

.. list-table:: Start-up, loop and own rows
   :header-rows: 1

   * - Corner, temperature
     - ``startup`` (%)
     - ``own_startup_vdd_ends``, worse end (%)
     - ``own_ptat_loop_pm``, ``own_ctat_loop_pm`` (degrees)
     - ``own_ptat_vos``, largest of 1.14, 1.2, 1.32 V (mV)
     - ``own_su_gate_margin``, least (mV)
     - ``mean_current`` (uA)
   * - tt, -40 C
     - 0.009
     - 0.011 (1.14 V)
     - 60.9, 68.2
     - -0.014 (1.14 V)
     - 54.0 (1.32 V)
     - 0.023
   * - tt, 27 C
     - 0.006
     - 0.036 (1.14 V)
     - 61.2, 71.5
     - -0.024 (1.14 V)
     - 66.5 (1.32 V)
     - 0.026
   * - tt, 90 C
     - 0.075
     - 0.105 (1.14 V)
     - 61.8, 74.1
     - -0.035 (1.14 V)
     - 74.5 (1.32 V)
     - 0.028
   * - slow, -40 C
     - 0.012
     - 0.047 (1.14 V)
     - 62.6, 72.9
     - -0.014 (1.14 V)
     - 58.7 (1.32 V)
     - 0.021
   * - slow, 27 C
     - 0.068
     - 0.091 (1.14 V)
     - 62.9, 75.9
     - -0.022 (1.14 V)
     - 69.6 (1.32 V)
     - 0.024
   * - slow, 90 C
     - 0.117
     - 0.610 (1.14 V)
     - 63.4, 78.1
     - -0.030 (1.14 V)
     - 76.6 (1.32 V)
     - 0.025
   * - fast, -40 C
     - 0.005
     - 0.008 (1.14 V)
     - 58.7, 62.8
     - -0.016 (1.14 V)
     - 50.1 (1.32 V)
     - 0.026
   * - fast, 27 C
     - 0.010
     - 0.015 (1.14 V)
     - 59.2, 66.4
     - -0.030 (1.14 V)
     - 64.0 (1.32 V)
     - 0.029
   * - fast, 90 C
     - 0.016
     - 0.052 (1.14 V)
     - 59.8, 69.3
     - -0.049 (1.14 V)
     - 72.7 (1.32 V)
     - 0.031
   * - limit
     - 1
     - 1
     - at least 45
     - within 0.3
     - at least 20
     - 1 (stretch)

Two own rows are judged at one point. ``own_iptat_nominal`` reads +0.09 % at tt and 27 C (I_PTAT 2.186 uA against the hand figure of 2.184 uA, limit 3 %), and ``own_su_leak`` reads 0.0079 % of I_PTAT at fast, 90 C and 1.32 V (limit 0.05 %). ``tests/dc_post.test`` compares the dc bench at tt and 27 C with hand figures: I_PTAT with kT/q ln 8 over ``rptat``, I_CTAT with Vbe over ``rctat`` (2.178 uA), and the supply current with the branch table.

The worst margins are on the start-up row at the supply ends (0.61 % against 1 % at slow, 90 C and 1.14 V), the PTAT loop's phase margin (58.7 degrees against 45 at fast and -40 C) and the mirror error (0.22 % against 0.5 % at fast, 90 C and 1.32 V).

Crossing corners
----------------

The dc and startup decks were run outside CI at two crossings that the specification's ranges allow: slow MOS with fast resistors, capacitors and HBT (``sf``), and fast MOS with slow ones (``fs``), at -40, 27 and 90 C and at 1.14, 1.2 and 1.32 V, 36 runs in all. The decks were those of ``benches/dc.sp`` and ``benches/startup.sp`` on the block of commit c952ddb, with the kit's corner libraries named in a scratch header rather than by signoff, and the same figure scripts. Every run printed all its figures, and no block was dead.

.. list-table:: Crossing corners (scratch runs of the block of c952ddb)
   :header-rows: 1

   * - Corner, temperature
     - supply (uA)
     - line (%)
     - mirror error at 1.2, 1.14 V (%)
     - start-up, 1.2 V and worse end (%)
     - least margin (mV)
     - largest leakage (%)
   * - sf, -40 C
     - 18.34
     - 0.213
     - 0.207, 0.215
     - 0.016, 0.028
     - 64.2
     - 0.0000
   * - sf, 27 C
     - 20.11
     - 0.067
     - 0.039, 0.027
     - 0.025, 0.061
     - 73.3
     - 0.0000
   * - sf, 90 C
     - 21.71
     - 0.444
     - 0.336, 0.762
     - 0.167, 0.249
     - 79.4
     - 0.0002
   * - fs, -40 C
     - 15.51
     - 0.156
     - 0.149, 0.165
     - 0.011, 0.008
     - 42.3
     - 0.0001
   * - fs, 27 C
     - 16.93
     - 0.060
     - 0.015, 0.003
     - 0.008, 0.025
     - 59.2
     - 0.0014
   * - fs, 90 C
     - 18.23
     - 0.028
     - 0.140, 0.156
     - 0.010, 0.034
     - 69.3
     - 0.0104

Every row passes at 1.2 V at both crossings. At sf, 90 C and 1.14 V the sunk PTAT output was 0.76 % below the sourced one (finding B4), because the slow NMOS and 2.93 uA raised the cascode gate and left the feed unit 0.43 V. The same effect gave the 0.444 % of line regulation there. The sink bias was mended for it (see the section on the sink bias), and the crossing case of the mirror error now stays in this study rather than in an own row, because a corner added to ``signoff/tsfe.toml`` would put every row of the specification there. ``make study-crossings`` runs the dc, startup and loop benches at sf and fs with ``studies/crossings.toml``. After the mend the dc bench gives 0.23 % of mirror error at worst at the crossings (fs, -40 C, 1.14 V), line regulation of 0.212 % at worst (sf, -40 C) and start-up within 0.24 % at both supply ends (sf, 90 C, 1.14 V). The loop bench gives phase margins of 59.1 and 63.2 degrees at worst (sf, -40 C). These figures are from ``make study-crossings`` at commit 5a73796. The study has not been run on the extracted block, and it does not run the tempsense bench at sf and fs.

The HBT crossed against the resistors fails the temperature error row on the extracted block. At slow HBT with fast resistors (``hbt_wcs``, ``res_bcs``, MOS and capacitors typical, 1.2 V, outputs at 0.6 V) the calibrated error is -2.05 C at 80 C and -2.61 C at 90 C against the 2 C of ``temp_error``, and ``own_temp_error_transient`` reads the same 2.61 C. The count's slope there is 2.008 counts/C against the fixed G of 2.046 in ``readout/constants.tcl``, and the calibration at -40 C removes only an offset, so the error grows towards 90 C. The opposite crossing (fast HBT with slow resistors) reads 1.62 C. These figures are from ``signoff sim`` of the tempsense bench on the extracted tsfe of commit e0aa1ac, with both crossings as corners of a scratch configuration that includes ``signoff/tsfe.toml`` (25 December 2026). The case is not mended and stands in ``signoff/pending`` under ``lismat:study:crossings``.

Readout
-------

``readout/sigma_delta.tcl`` is a behavioural first-order current-mode sigma-delta loop in the Kelvin-to-Celsius form of the Schottky-reference thesis (section 5.3, equation 5.6). It runs M = 512 cycles of a 10 MHz clock and takes the four output currents separately, one set per cycle. The integrator stands for the differential voltage of the two sense lines and starts from zero at every reading. In a cycle with PHI1 asserted the sourced copies charge it by 2 I_CTAT,SRC - I_PTAT,SRC, and in the other cycles the sunk copies discharge it by 2 I_PTAT,SNK - I_CTAT,SNK. The comparator asserts PHI1 while the integrator is below zero, and the count N is the number of PHI1 cycles. The loop balances at

   N / M = (2 I_PTAT,SNK - I_CTAT,SNK) / ((2 I_PTAT,SNK - I_CTAT,SNK) + (2 I_CTAT,SRC - I_PTAT,SRC)),

which is equation 5.18 of the thesis with the sourced copies as I and sunk minus sourced as delta I, and equation 5.6 when the copies match. The model is written to this result. The loop derivation of the thesis's equations 5.9 to 5.14 is not reproduced.

A reading is refused as clipped when the count is 0 or 512, or when the integrator ends beyond one cycle's step. The second condition is needed because the first cycle never asserts PHI1, so a loop that has lost balance at the top reads 511 with its integrator run away (DR3). The design keeps N(-40 C) between 114 and 116 and N(90 C) between 377 and 383 at tt, slow and fast, well inside the 32 and 480 counts of the plan.

A temperature is read as T_lin = -40 C + (N - N(-40 C)) / G, corrected by a fixed curvature term, T = T_lin + K (T_lin + 40) (T_lin - 90). N(-40 C) is the one-point calibration, read at each corner and sample. G and K are fitted once at tt by ``readout/fit.tcl`` from the DC table that the tempsense bench writes there, on the loop's balance point without quantisation. G is the end-point slope from -40 C to 90 C and K a least-squares fit of the remaining bow. ``make readout-fit`` reruns the bench at tt and the fit, and writes ``readout/constants.tcl``, which says that it is generated. The constants are never refitted for a corner or a sample.

.. list-table:: Readout constants (``readout/constants.tcl``, fitted on the schematic at commit 7f069f2)
   :header-rows: 1

   * - Constant
     - Value
   * - ``gain_cpc``, G
     - 2.0457 counts/C (the sizing script's hand slope is 2.046)
   * - ``curvature``, K
     - 6.307e-4 /C, a correction of -2.7 C at 25 C
   * - ``cal_temp_c``, ``span_c``
     - -40 C, 130 C

Without the curvature term the bow alone would give about 2.7 C at tt, so the correction is needed to meet the row.

The tempsense bench
-------------------

``readout/tempsense.tcl`` is the ``tempsense`` bench of ``signoff/tsfe.toml``, a command that signoff runs once for each corner and sample. From ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` it runs a sweep of VDD from 0 V at -40 C, then one ngspice run with every node set to the sweep's solution that takes an operating point at each temperature from -40 C to 90 C in 10 C steps, each after a reset of the circuit (finding B6), with every output held at 0.6 V (see Operating points). A temperature whose op fails is swept from 0 V on its own. At the corners a third run repeats the start-up bench's ramp at each temperature and writes the four currents on a 20 ns grid. On the slow corner of the extracted block the ops gave the same currents to five digits as the earlier deck, which reset the circuit and swept VDD from 0 V at each temperature, and the same ``error_c`` and ``slope_cpc``; a mismatch sample now takes about 25 s against about 45 s. ngspice's own DC sweep of temperature was tried and failed at its second point at every step from 10 C down to 0.5 C (the npn13G2's thermal node at NaN), so it is not used.

The command exits 1, which fails every row that reads it, when ngspice exits with an error or prints an error line, when a point is missing, doubled or garbled (DR5), when a sourced or sunk PTAT output is below half of the hand figure (the sizing script's 2.184 uA at 27 C, scaled with absolute temperature), when the hand figure is missing, and when a reading is clipped.

.. list-table:: Figures of tempsense
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``error_c``
     - largest calibrated error over the 14 temperatures, by magnitude (C)
   * - ``slope_cpc``
     - (N(90 C) - N(-40 C)) / 130 C
   * - ``tran_error_c``
     - as ``error_c``, with each cycle fed the mean of the transient currents over that cycle, in the 51.2 us window that starts 20 us after the 1 us ramp, for the calibration as well
   * - ``error_m40_c`` to ``error_90_c``
     - signed calibrated error at each temperature, read by the stretch rows ``own_temp_error_at_*`` for the plot
   * - ``count_m40`` to ``count_90``
     - count of the DC currents at each temperature

.. list-table:: Temperature error on the schematic (``signoff run signoff/tsfe.toml`` at commit 5a73796, the same figures as ``signoff sim signoff/tsfe.toml tempsense --schematic`` on the block of 729d603)
   :header-rows: 1

   * - Corner
     - ``temp_error`` (C)
     - ``own_temp_error_transient`` (C)
     - ``slope`` (counts/C)
     - N(-40 C), N(90 C)
   * - tt
     - 0.27
     - 0.27
     - 2.046
     - 115, 381
   * - slow
     - 1.03
     - 1.03
     - 2.031
     - 113, 377
   * - fast
     - 0.70
     - 0.70
     - 2.054
     - 116, 383
   * - limit
     - 2
     - 2
     - at least 2 (stretch)
     - 

The worst corner is slow, with 0.97 C of margin. Its error grows towards 90 C (-1.03 C there), in line with the plan's estimate of about 0.95 C at the slow corner with ideal parts. Before the sink bias was mended the slow corner read 1.55 C (``signoff run`` at commit 7f069f2), because the sunk PTAT copy fell away from the sourced one when hot. The constants of the readout were fitted on the block of 7f069f2 and were not fitted again. One count is about 0.49 C, so the tt figure is quantisation. The transient currents change one reading by one count (tt, 10 C at 7f069f2), and the start-up tail is otherwise below a count at every temperature.

.. image:: temp_error.svg

The plot (``make plot``) draws the ``own_temp_error_at_*`` rows of signoff's ``spec/values.csv`` with ``readout/plot.tcl`` and ``readout/temp_error.gp``. Its title names the run.

The stretch row ``temp_error_mismatch`` misses on the schematic. Over 40 fixed-seed samples at tt the error has a mean of 1.04 C, a sigma of 0.54 C and a worst of 2.15 C (sample 27), and 3 samples exceed 2 C (the run of the table above). The draws of A1 and A2 moved with the netlist (see the section on the sink bias), and with ``rsnk`` alone (729d603) the row read a mean of 1.12 C and a worst of 2.68 C with 7 samples over 2 C. At commit 7f069f2 the same row read a mean of 1.05 C, a sigma of 0.64 C and a worst of 2.61 C, with 6 samples over 2 C. The signed error at 90 C had a sigma of 1.11 C there, and a least-squares fit on the offsets and ratios that the dc bench reads on the same samples explains 46 % of its variance, most of it A1's offset (-1.7 C per mV, against a sigma of 0.36 mV) and the sunk to sourced PTAT ratio (-1.5 C per %). The remainder is not traced. A stretch row gates nothing, and signoff refuses a pending row for it, so the miss is printed in the notes of every sign-off run.

Planted faults through the readout
----------------------------------

Each fault of the specification's table that the schematic can carry was planted in a copy of the cells' schematic netlists and run through the tempsense command at tt, slow and fast, outside CI (scratch runs at commit 7f069f2). The ``[[fault]]`` entries against ``temp_error`` come with the layout.

.. list-table::
   :header-rows: 1

   * - Fault, as planted in the schematic
     - I_PTAT,SRC at tt, 30 C
     - ``error_c`` at tt, slow, fast (C)
   * - ``rppd_segment_shorted``: the first segment of ``rptat`` in ``rref`` replaced by a short
     - +14.3 %
     - 1.55, 2.61, 1.03
   * - ``hbt_outer_unit_open``: one unit of the 8x group removed
     - -6.4 %
     - 0.86, 1.55, 0.66
   * - ``mirror_finger_halved``: the first finger of device B halved in ``mp_ptat``, ``mp_ctat``, ``mn_ptat`` and ``mn_ctat``
     - +48.7 %
     - refused as clipped from 40 C up at every corner

As DR1 predicted, the opened HBT unit passes ``temp_error`` at every corner and the shorted segment passes at tt and fast. Both move I_PTAT far past the 3 % of ``own_iptat_nominal``, which is the row that catches them.

Planted faults on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each patch names the one cell it breaks (design review L7): the mirror and resistor patches test the name of the cell being drawn, and ``lismat/hbt_array.tcl`` draws only ``qsense``. The ``[[fault]]`` entries against the block's rows build ``make build/gds/tsfe.gds``, whose block call draws every cell of tsfe again with the patch, and signoff extracts tsfe and simulates the row alone. The figures below are from ``signoff sim signoff/tsfe.toml dc tempsense --samples 0`` on patched copies of c37fdbc (25 December 2026).

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Figure on the extracted block
     - Entry
   * - ``mirror_finger_halved``: first finger of output C of ``mp_ptat`` at half width
     - ``mirror_error``
     - 30.9 to 31.8 % at all nine corner temperatures (limit 0.5 %)
     - planted, caught
   * - ``rppd_segment_shorted``: first PTAT segment of ``rref`` shorted
     - ``temp_error``
     - 1.03, 2.08 and 0.50 C at tt, slow and fast (limit 2 C)
     - planted, caught at slow only, by 0.08 C
   * - ``rppd_segment_shorted``, the same patch
     - ``own_iptat_nominal``
     - +13.5 % at tt and 27 C (limit 3 %)
     - planted, caught
   * - ``hbt_outer_unit_open``: corner unit of the 8x group open
     - ``temp_error``
     - 0.74, 1.32 and 0.56 C at tt, slow and fast
     - not planted: it passes the row, and signoff fails an entry that passes (``signoff/pending``)
   * - ``hbt_outer_unit_open``, the same patch
     - ``own_iptat_nominal``
     - -7.0 % at tt and 27 C
     - planted, caught

The shorted segment is a thin catch of ``temp_error``: it meets the limit at tt and fast, and the row catches it only at slow and 90 C. ``own_iptat_nominal`` is the row that catches both scale faults with a wide margin.

Rows still open
---------------

Every binding row of the block and every own row is met on the extracted block, the loop rows included since the operating-point mend (see Operating points): at least 57.7 degrees for the PTAT loop and 54.9 degrees for the CTAT loop, both at fast and -40 C (``signoff run signoff/tsfe.toml`` of the work tree committed as d618201). The fault entries against the block's rows are planted (Planted faults on the extracted block), except the open HBT unit against ``temp_error``, which passes that row and is listed in ``signoff/pending`` with its figures. The stretch rows ``area`` and ``temp_error_mismatch`` miss, and a stretch row gates nothing (see Block layout and Readout).
