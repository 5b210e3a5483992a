lismat reference manual
=======================

lismat draws matched device arrays for IHP SG13G2 inside Magic. Every call validates all of its options first, then draws one cell, writes it as GDS and writes a SPICE subcircuit of the same name from the call's parameters. The netlist is never extracted from the layout, so that LVS compares two independent descriptions. A call that fails writes nothing.

Loading
-------

The package runs in Magic started with the kit's rc file and ``PDK=ihp-sg13g2``::

    PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    source lismat/lismat.tcl

Loading stops with an error when ``PDK`` names another kit or when Magic has another technology loaded. The option parser, the placement code and the netlist writer (``options.tcl``, ``place.tcl``, ``netlist.tcl``) also load in plain tclsh, which is how their tests run.

Output
------

``lismat::output ?DIR?`` sets or returns the output folder. The default is ``build/gds`` below the folder Magic was started in. A call writes ``NAME.gds``, ``NAME.spice`` and ``NAME.cdl`` there. Kit PCells that a call needs are written once into ``units/`` below it and read into Magic after ``gds readonly true``, so their layers reach the GDS unchanged.

``NAME.cdl`` holds the same devices as ``NAME.spice`` in the form that the kit's KLayout LVS deck reads, after the ``lvs_format`` of the kit's xschem symbols. npn13G2 units are Q lines with collector, base, emitter and substrate and ``le``, ``we`` and ``m=1``. rppd segments are R lines with three nodes and ``w``, ``l``, ``b=0`` and ``m=1``. sg13_lv_nmos and sg13_lv_pmos fingers are M lines with ``w``, ``l``, ``ng`` and ``m=1``. A device whose terminals all sit on one net, such as a dummy resistor, is left out, because the deck drops it from the layout in its default flat mode. A model with no CDL form stops the call before anything is written. The ``.cdl`` is a second view for running the kit's deck on its own (see the README). Sign-off compares the ``.spice`` netlist.

Options
-------

Every primitive takes ``-name value`` pairs. An unknown option, an option without a value, a number that does not parse or is not above zero, a negative count, a ratio that is not whole numbers above zero joined by ``:`` (or, for ``mirror``, a Tcl list of them), and a word outside an option's choices each stop the call with a message that names the option and the value. Cell names start with a letter and hold letters, digits and ``_``.

hbt_array
---------

::

    lismat::hbt_array NAME ?-dev npn13G2? ?-ratio 1:8? ?-pattern centroid3x3? ?-guard ptap|none?

Draws diode-connected HBT units in a common-centroid array inside a closed substrate ring. Each unit is the kit's ``npn13G2`` PCell from the SG13_dev library with one emitter of 0.07 x 0.9 um, drawn by KLayout. Neighbouring units share their substrate rings, so the pitch is 5.8 um across and 6.21 um up.

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-dev``
     - ``npn13G2``
     - HBT of the kit. Only ``npn13G2`` is drawn. A name the kit does not have is refused, and so are the kit's other HBTs.
   * - ``-ratio``
     - ``1:8``
     - Unit count of each group, two to four groups. The sum must equal the array's size.
   * - ``-pattern``
     - ``centroid3x3``
     - ``centroidRxC`` with 1 to 9 rows and columns.
   * - ``-guard``
     - ``ptap``
     - ``ptap`` draws a closed ring of pSD active with contacts and Metal1 around the array, 0.8 um outside the units' own substrate rings and 0.6 um wide. ``none`` leaves it out and carries the emitters on a Metal2 bar. The PCell's own substrate ring has no contacts, so with ``none`` a ptap tie with contacts, Metal1 and Via1 is drawn wherever an emitter strap crosses a unit's ring, which puts every unit's substrate on ``VSS``.

Placement follows the point symmetry of the array. Units are taken in pairs mirrored through the centre, nearest pairs first, and each pair goes to the group that is furthest behind its share, so every group's centroid lies exactly on the array's centre. In an odd array the centre unit goes to the one group with an odd count. A ratio whose sum differs from the array's size, or with more odd groups than there are centre units, is refused. For ``1:8`` in ``centroid3x3`` the 1x unit sits in the centre and the eight units of the 8x group surround it.

.. list-table:: Ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - ``A``, ``B`` (``C``, ``D``)
     - Metal4 spine right of the ring
     - Collector and base of every unit of that group, in the order of ``-ratio``
   * - ``VSS``
     - Metal1, lower side of the ring
     - Emitters, substrate and guard ring

Inside the array, collector and base of each unit are tied on Metal1 at the unit's left side. A via stack lifts the tie to the group's Metal3 track in the gap above its row, and each track ends on its group's Metal4 spine. A Metal2 strap over each column collects the emitters and drops to the ring with Via1. The netlist holds one ``npn13G2`` instance for every unit (``Nx=1``), each with collector and base on its group's port and emitter and substrate on ``VSS``.

Sign-off of qsense
------------------

``qsense`` is the client's call above. ``signoff/tsfe.toml`` lists it with ``parasitics = "c"``, because the cell holds no MOS device and its wires are short. The bench ``benches/qsense_vbe.sp`` forces 2 uA into each group of the extracted netlist and compares the difference of the two Vbe values with kT/q ln 8, computed in the deck from the simulation temperature. The own row ``own_qsense_dvbe`` holds that difference within 5 % at -40, 27 and 90 C at the tt, slow and fast corners.

.. list-table:: Vbe difference of qsense (``signoff sim signoff/tsfe.toml qsense_vbe`` at commit b68cab7, extracted netlist)
   :header-rows: 1

   * - Corner
     - Temperature
     - Vbe of 1x (mV)
     - Vbe(1x) - Vbe(8x) (mV)
     - kT/q ln 8 (mV)
     - Error (%)
   * - tt
     - -40 C
     - 771.03
     - 42.323
     - 41.779
     - 1.30
   * - tt
     - 27 C
     - 683.72
     - 55.088
     - 53.785
     - 2.42
   * - tt
     - 90 C
     - 596.91
     - 67.346
     - 65.074
     - 3.49
   * - slow
     - 90 C
     - 606.62
     - 67.363
     - 65.074
     - 3.52
   * - fast
     - -40 C
     - 766.32
     - 42.307
     - 41.779
     - 1.26

The error grows with temperature because the model's Vbe difference is not ideal in kT/q, and it hardly moves with the HBT corner. An outer unit of the 8x group left open (the planted fault ``hbt_outer_unit_open``) lowers the difference by about 6.4 %. That fails the row only at -40 C, where the clean error is smallest (-5.24 % at the fast corner), and LVS catches the same fault outright.

res_array
---------

::

    lismat::res_array NAME ?-dev rppd? ?-w 1.0? ?-l 12? ?-segments 8? ?-dummies 2? ?-guard ptap|none?

Draws equal straight resistor segments side by side in one row, connected in series, with dummy segments at both ends inside a closed substrate ring. Each segment comes from the kit's Magic generator (``sg13g2::rppd``) with ``bar 0``, no guard ring and no vias on its heads. Magic writes rppd without the EXTBlock layer (111/0), so ``lismat/klayout/gds_fix.py`` adds it to the GDS over the pSD and SalBlock of each body, as the kit's PCell draws it. That GDS is the layout that sign-off reads.

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-dev``
     - ``rppd``
     - Resistor of the kit. Only ``rppd`` is drawn.
   * - ``-w``, ``-l``
     - 1.0, 12
     - Width and length of one segment body in um, on the 0.005 um grid and at least the kit's 0.5 um.
   * - ``-segments``
     - ``8``
     - Segment count of one resistor, or the counts of two to four resistors joined by ``:`` (``8:100``), which are interleaved in one row.
   * - ``-dummies``
     - 2
     - Dummy segments at each end of the row. Both heads of a dummy are tied to the ring.
   * - ``-guard``
     - ``ptap``
     - ``ptap`` draws a closed ring of pSD active with contacts and Metal1, 1 um outside the routing. ``none`` leaves out the ring's sides and ties the dummies to two ptap bars with contacts and Metal1, which tie the substrate and are joined by Metal1 on the left.

Segments sit on a pitch of the segment width plus 0.8 um, which keeps the pSD and SalBlock of neighbours apart by more than their spacing rules. An interleaved row is mirror-symmetric about its centre, built by the same pair rule as ``hbt_array``, so every resistor has its centroid on the centre of the row. At most one resistor may have an odd count, and it takes the centre segment. ``8:100`` spreads the eight PTAT segments evenly among the CTAT segments.

Each resistor is chained in row order. Jumpers alternate between the upper and lower heads and run on Metal2 tracks of their own, one pair of tracks for each resistor, reached from the heads by Metal1 and Via1. Ends are labelled on the Metal2 pad of the track at the free head.

.. list-table:: Ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - ``A1``, ``A2``
     - Metal2
     - First and last head of resistor A (the first count of ``-segments``)
   * - ``B1``, ``B2`` ...
     - Metal2
     - The same for the following resistors
   * - ``VSS``
     - Metal1, lower side of the ring
     - Substrate, ring and dummies

The netlist holds one ``rppd`` instance for every segment (``w`` and ``l`` of the call), chained through internal nets ``A_2``, ``A_3`` and so on, and the dummies with all three terminals on ``VSS``.

Cells of tsfe
~~~~~~~~~~~~~

``blocks/tsfe/monitor_1u.tcl`` holds the segment counts, so the cells follow it and nothing in the drawing code fixes them. It is the plan's first estimate until the sizing script writes the file: ``rptat`` of eight 12 um segments of 1 um width (96 squares), ``rctat`` of 100 segments (1,200 squares) for a CTAT to PTAT current ratio near 1.0, and ``rref``, both interleaved in one row (``-segments 8:100``), which the block will use. Each array has two dummies at each end.

.. list-table:: Cell areas (``make test`` at commit b68cab7)
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - qsense
     - 508.6
   * - rptat
     - 431.2
   * - rctat
     - 3,398.7
   * - rref
     - 3,983.3

Sign-off of the resistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/res.sp`` biases the extracted arrays as the references will: 2.2 uA through the PTAT resistor with its lower end at 0.684 V, and 2.2 uA through the CTAT resistor to ground. The hand figure is 260 ohm/sq, the kit's typical sheet resistance, times the drawn squares, which the deck states and a test compares with ``monitor_1u``.

.. list-table:: Own rows of the resistors
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - ``own_res_rptat_hand``, ``own_res_rctat_hand``
     - Resistance against the hand figure
     - within 3 %
     - tt, 27 C
   * - ``own_res_ratio``
     - rctat / rptat against the drawn ratio, separate arrays
     - within 1 %
     - every corner at -40, 27 and 90 C
   * - ``own_res_ref_ratio``
     - The same for the two resistors of rref
     - within 1 %
     - every corner at -40, 27 and 90 C
   * - ``own_res_ref_ratio_sigma``
     - Sigma of 100 x ratio / drawn ratio of rref over 40 fixed-seed mismatch samples
     - at most 0.5 %
     - tt, 27 C

A constant error of the resistor ratio scales the CTAT to PTAT current ratio, which the one-point calibration of the readout removes, so the sigma bound is there to catch a broken interleave rather than to budget the temperature error.

.. list-table:: Resistances on the extracted netlists (``signoff sim signoff/tsfe.toml res`` at commit b68cab7; the run at fb59ffd gave the same figures)
   :header-rows: 1

   * - Corner
     - Temperature
     - rptat (kohm)
     - rctat (kohm)
     - rptat against hand figure (%)
   * - tt
     - -40 C
     - 25.023
     - 312.79
     - 0.25
   * - tt
     - 27 C
     - 25.224
     - 315.30
     - 1.06
   * - tt
     - 90 C
     - 25.494
     - 318.67
     - 2.14
   * - slow
     - -40 C
     - 27.466
     - 343.32
     - 10.04
   * - slow
     - 90 C
     - 27.991
     - 349.88
     - 12.14
   * - fast
     - -40 C
     - 22.580
     - 282.25
     - -9.53
   * - fast
     - 90 C
     - 22.997
     - 287.46
     - -7.86

The ratio of the two resistors stays within 0.00013 % of the drawn 12.5 at every corner and temperature, in the separate arrays and in rref alike. Over 40 mismatch samples at tt and 27 C (``signoff sim signoff/tsfe.toml res --samples 40`` at commit fb59ffd) the ratio of rref has a sigma of 0.20 %, which comes almost entirely from the 96 squares of the PTAT resistor (its own sigma is 0.18 %, against 0.06 % for the CTAT resistor).

The planted fault ``rppd_segment_shorted`` draws Metal1 across the first PTAT segment of ``rref`` only (the patch tests the name of the cell being drawn; ``rptat`` drawn with it met its hand row at 1.06 % in the same run). It moves the ratio of rref by 14.3 % (``own_res_ref_ratio``), and LVS also refuses it, because sign-off merges the series segments and compares their total length (84 um in the layout against 96 um in the netlist).

mirror
------

::

    lismat::mirror NAME ?-dev sg13_lv_pmos|sg13_lv_nmos? ?-w 4? ?-l 4? ?-ratio {1 1}? ?-pattern abba|ab? ?-dummies 1? ?-cascode 0? ?-rows 1?

Draws a row of matched MOS devices with a common gate and a common source, with dummy fingers at both ends, inside a closed tap ring of the device's own type. The row can be folded into several rows that share the ring. The devices are drawn in plain Magic paint (active, poly and contacts) rather than with the kit's generator, so that every finger is an island of its own whose columns the primitive routes. The client's call ``lismat::mirror mp -dev sg13_lv_pmos -w 4 -l 4 -ratio {1 1 1 1} -pattern abba -dummies 1`` gives four 4/4 devices, drawn as eight 2/4 fingers in the order A B C D D C B A.

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-dev``
     - ``sg13_lv_pmos``
     - ``sg13_lv_pmos`` or ``sg13_lv_nmos``. The kit's other MOS devices are refused, and so is a name the kit does not have.
   * - ``-w``
     - 4
     - Width of one unit in um, the sum over its fingers. With ``abba`` each finger is ``w/2`` wide. A finger must be on the 0.005 um grid, at least the kit's 0.15 um, and at least 0.3 um so that its contact column fits.
   * - ``-l``
     - 4
     - Gate length in um, on the 0.005 um grid and at least the kit's 0.13 um.
   * - ``-ratio``
     - ``{1 1}``
     - Unit count of each device as a Tcl list, two to eight devices. The first device is usually the reference.
   * - ``-pattern``
     - ``abba``
     - ``abba`` splits every unit into two fingers. ``ab`` draws one finger a unit and is refused when more than one device has an odd count, or any has one in a row with an even number of fingers.
   * - ``-dummies``
     - 1
     - Dummy fingers at each end of the row. Gate, drain and source of every dummy are on ``S``.
   * - ``-cascode``
     - 0
     - Length in um of a cascode device drawn in series above every finger, in the same island and so in the same centroid order, with the finger's width and its own gate port ``CG``. 0 draws none. The least is 1 um, which leaves room for the cascode's gate contact between the drain and source straps.
   * - ``-rows``
     - 1
     - Number of rows the bank is folded into (see Folded banks). The fingers must split into rows of equal length, and there can be no more rows than fingers.

Fingers are placed by the pair rule of ``hbt_array`` on a row of ``ratio x fingers per unit`` places, which fills the row from the centre outwards. The two halves are then reversed, so the first device takes the ends and every device keeps its centroid on the row's centre. ``{1 2 1}`` in ``abba`` gives A B C B B C B A.

Each finger is an active island with a contact column, the gate and a second contact column. With a cascode the island holds, from the drain, the cascode gate, 0.25 um of uncontacted diffusion and the mirror gate. Drains face the ends of the row, so the two halves are mirror images, and islands sit 0.5 um apart. Mirror gates end on a poly bar above the row, contacted to a Metal1 rail. Cascode gates end on a poly bar below the row, contacted and lifted to a Metal2 track. Every source and drain column runs down on Metal1 to its Metal2 track: the source track first, then one drain track for each device in ratio order. A dummy spans the whole gate stack of a device finger. A PMOS row has an ntap ring inside an NWell that covers the cell, and an NMOS row a ptap ring. The ring lies 1 um outside the routing, so every active is a few um from a tie, well inside the 20 um of the kit's rules LU.a and LU.b.

.. list-table:: Ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - ``DA``, ``DB`` ... ``DH``
     - Metal2 track below the row
     - Drain of each device in the order of ``-ratio`` (the cascode's drain where there is one)
   * - ``G``
     - Metal1 rail above the row
     - Common gate
   * - ``CG``
     - Metal2 track below the row
     - Cascode gate, only with ``-cascode``
   * - ``S``
     - Metal2 track below the row
     - Common source and every dummy terminal
   * - ``BULK``
     - Metal1, lower side of the ring
     - NWell of a PMOS row, substrate of an NMOS row

The netlist holds one instance a finger (``XMA1`` and on, ``w`` of the finger, ``ng=1``) in row order. A cascoded finger adds ``XCA1`` and a node of its own between the two gates (``A_1``), because the layout has no contact there. Dummies are ``XMDUMMY1`` and on, with drain, gate and source on ``S``.

Folded banks
~~~~~~~~~~~~

With ``-rows N`` the fingers are placed by the same pair rule on an array of N rows and fingers/N columns, and the two halves of every row are then reversed as in a single row. The array stays point symmetric about its centre, so every device has its centroid on the centre of the bank in both axes. The order is checked for this before anything is written, and ``-rows 1`` gives the single-row order and drawing unchanged.

Each row is drawn as a single row would be, with its own dummies at both ends, gate bar, cascode bar and tracks. Row 0 is at the bottom, and each further row is placed 1 um above the gate rail of the row below. Every net (``G``, ``CG``, ``S`` and each drain) has its own vertical Metal3 strap, 0.4 um wide on a 0.8 um pitch, to the right of the rows. The Metal2 track of each row is extended to its strap and joined to it by one Via2. The Metal1 gate rail first steps up to a Metal2 stub through a Via1 pad. Ports are labelled on row 0, with the names and layers of a single row, and one tap ring encloses the rows and the straps. In a deep fold a device can be missing from some rows (``-ratio {1 2 2} -rows 5`` puts the diode's two fingers in the middle row alone). Such a row has no track for that device, its strap joins only the rows that hold it, and its port is labelled on the first of them.

A folded call is refused when the fingers do not split into equal rows, when there are more rows than fingers, and when a device with an odd finger count would be left off the centroid (``-pattern ab -ratio {1 1} -rows 2``). Because the ring is the only tie, a call is also refused when any active would lie more than 20 um from it (rule LU.a for PMOS, LU.b for NMOS), which limits how many long rows can be stacked. The netlist lists the fingers row by row from row 0, followed by the dummies of all rows, two times ``-dummies`` for each row.

The sink bank of tsfe is folded into two rows of two fingers by::

    lismat::mirror mn_ptat -dev sg13_lv_nmos -w 10 -l 64 -ratio {1 1} -pattern abba -dummies 1 -cascode 1 -rows 2

.. list-table:: Order of two folded banks, top row first (d is a dummy)
   :header-rows: 1

   * - Row
     - ``mn_ptat`` as above
     - ``mp``, the client's call with ``-rows 2``
   * - 1
     - d B A d
     - d B D C A d
   * - 0
     - d A B d
     - d A C D B d

Banks of tsfe
~~~~~~~~~~~~~

The banks follow ``blocks/tsfe/monitor_1u.tcl``, which ``sizing/size.tcl`` writes (see the notes of tsfe). Every unit carries about 2.2 uA at 27 C, and both currents leave the block as 1:1 copies of the unit.

.. list-table:: Banks
   :header-rows: 1

   * - Cell
     - Devices in ratio order
     - Unit W/L (um)
     - Area (um2)
   * - ``mp``
     - the client's call, four 4/4 devices
     - 4/4
     - 646.1
   * - ``mp_ptat``
     - core leg A (reference), core leg B, sourced output, leg into the sink bank
     - 8/20
     - 2,933.5
   * - ``mp_ctat``
     - core leg (reference), sourced output, leg into the sink bank
     - 8/20
     - 2,217.7
   * - ``mn_ptat``, ``mn_ctat``
     - reference, sunk output, each with a 10/1 cascode
     - 10/64
     - 6,091.2 each

The sink banks are folded into two rows (``-rows 2``). Their outline is 273.64 x 22.26 um, against 401.58 x 12.26 um (4,923.4 um2) in one row, and most of the extra area is taken by the dummies of the second row.

Units are sized for a current sigma of 0.18 % at -40 C with 10 % margin (design review, finding 6). By the sizing script's hand figures the 8/20 PMOS unit has 0.14 % and the 10/64 NMOS unit 0.16 % at -40 C, where the PTAT unit carries 1.69 uA. The NMOS needs four times the area of the PMOS because its threshold coefficient is 3.9 mV um against 2.2 mV um and it runs at a higher gm/ID. Each bank has one dummy finger at each end of every row.

The sink banks carry their cascodes inside the mirror row (``-cascode``) rather than as a second stacked bank, so that every cascode shares the island, centroid and drain routing of its own mirror finger. The banks are biased as a wide-swing cascode: the mirror gate sits at the reference cascode's drain and ``CG`` about 0.1 V above it. A 1 um cascode gave the widest bias window in a schematic study at tt, ss and ff and -40, 27 and 90 C, and at the fast corner and 90 C no fixed ``CG`` kept all four devices of a 10/80 sink in saturation. In tsfe both banks take ``CG`` from the CTAT bank's feed node (doc/tsfe.rst, sink bias).

The gate leakage of these long thin-oxide devices is not small. At the fast corner and 90 C the whole bank draws 0.32 % (``mp_ptat``) and 0.30 % (``mn_ptat``) of the 2 uA reference current into its gates (``make test`` at commit 4bd00fb). A gate wired to the reference drain takes that current from the reference and moves every output by as much. The banks of the block therefore have their gates driven by an amplifier output or a buffer, which supplies the leakage: A1 and A2 drive the source banks, and the sink banks need a gate driver of their own, which step 4 adds. The client's ``mp`` keeps its wire (0.01 % at most).

Sign-off of the banks
~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/mirror.sp`` feeds 2 uA into the reference unit of each extracted bank, holds every other drain at the reference drain voltage with a controlled source, and prints each output against the reference in % (``BANK_X_ratio_pct``) and its error (``BANK_err_pct``). The gate of every bank of the block follows the reference drain through a unity buffer, as above, and the bench prints the current that buffer delivers (``BANK_gate_leak_pct``). The sink banks have ``CG`` 0.1 V above the gate. The client's ``mp`` is diode-connected by a wire.

.. list-table:: Own rows of the banks
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - ``own_mirror_src_ptat_err``, ``own_mirror_src_ctat_err``, ``own_mirror_snk_ptat_err``, ``own_mirror_snk_ctat_err``
     - Systematic error of every output of the bank
     - within 0.1 %
     - every corner at -40, 27 and 90 C
   * - ``own_mirror_BANK_X_sigma`` (seven rows, one for every output of the four banks)
     - Sigma of the output against the reference over 40 fixed-seed mismatch samples
     - at most 0.3 %
     - tt at -40, 27 and 90 C
   * - ``own_mirror_mp_err``, ``own_mirror_mp_b_sigma`` to ``own_mirror_mp_d_sigma``
     - The same for the client's ``mp``
     - stretch rows, 0.1 % and 0.3 %
     - as above

.. list-table:: Figures on the extracted banks (``make test`` at commit 4bd00fb)
   :header-rows: 1

   * - Bank
     - Largest systematic error (%)
     - Sigma at -40 / 27 / 90 C (%)
   * - ``mp_ptat``, outputs B, C, D
     - 0.021 (fast, -40 C)
     - B 0.191 / 0.178 / 0.168, C 0.176 / 0.164 / 0.154, D 0.160 / 0.147 / 0.137
   * - ``mp_ctat``, outputs B, C
     - 0.011 (fast, -40 C)
     - B 0.197 / 0.183 / 0.172, C 0.205 / 0.190 / 0.178
   * - ``mn_ptat``, output B
     - 0.015 (fast, -40 C)
     - 0.198 / 0.165 / 0.142
   * - ``mn_ctat``, output B
     - 0.015 (fast, -40 C)
     - 0.204 / 0.170 / 0.147
   * - ``mp`` (stretch)
     - -0.010 (fast, 90 C)
     - B 0.691 / 0.608 / 0.548, C 0.833 / 0.732 / 0.659, D 0.823 / 0.724 / 0.653

Every row of the block's banks is met. The client's ``mp`` meets its systematic row and misses its sigma rows by a factor of two to three, as expected of 16 um2 units (the plan measured 0.67 % on one 4/4 pair at 2 uA).

The figures of the sink banks above were taken with each bank drawn in one row. Folded into two rows, their systematic error is -0.0002 % at worst over tt, slow and fast and -40, 27 and 90 C, and the sigma of output B is 0.214 / 0.177 / 0.152 % (``mn_ptat``) and 0.192 / 0.161 / 0.140 % (``mn_ctat``) at -40 / 27 / 90 C, within the 0.3 % of their rows (``signoff run signoff/tsfe.toml`` at commit 5a73796).

The hand figure of a ratio sigma is sqrt(2) times the current sigma of one device, (gm/ID A_Vt)^2 / (W L) + A_beta^2 / (W L) + (dw / W_finger)^2 + (dl / L)^2 for each finger, divided by the number of fingers. The coefficients are read from the kit's ``sg13g2_moslv_mismatch.lib`` (``sizing/pelgrom.tcl``): A_Vt = 2.2 mV um and A_beta = 0.33 % um for the lv PMOS, 3.9 mV um and 0.5 % um for the lv NMOS, and dw = 4 nm and dl = 2 nm on every instance. For ``mp_ptat`` at tt and 27 C, gm/ID of a finger is 5.53 per V (``tests/pelgrom.test``), which gives 0.173 %. Forty schematic samples in the same test gave 0.195 %, and the extracted rows above 0.147 to 0.178 %. The test fails when the schematic sigma leaves 0.7 to 1.4 times the hand figure.

The planted fault ``mirror_finger_halved`` draws the first finger of device C (the sourced PTAT output) of ``mp_ptat`` at half its width and leaves the netlist as it is; the patch tests the name of the cell being drawn, so no other mirror changes (design review L7). It is caught by ``own_mirror_src_ptat_err`` (output C of ``mp_ptat`` 23.8 % low at tt and 27 C, while the rows of the other banks held within 0.011 %: ``signoff sim signoff/tsfe.toml mirror --samples 0 --corner tt`` on a patched copy of c37fdbc) and by ``lvs:mp_ptat``, and in the block by ``mirror_error`` (doc/tsfe.rst).

diffpair
--------

::

    lismat::diffpair NAME ?-dev sg13_lv_nmos|sg13_lv_pmos? ?-w 8? ?-l 2? ?-pattern cross? ?-dummies 1?

Draws a matched pair as a cross-coupled quad with a common source: A B in the lower row and B A in the upper row, so both devices share one centroid. Each device is two fingers of ``w/2``, one in each row. The client's call ``lismat::diffpair ain -dev sg13_lv_nmos -w 8 -l 2 -pattern cross`` gives two 8/2 devices drawn as four 4/2 fingers.

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-dev``
     - ``sg13_lv_nmos``
     - ``sg13_lv_nmos`` or ``sg13_lv_pmos``.
   * - ``-w``, ``-l``
     - 8, 2
     - Width of one device (the sum of its two fingers) and gate length in um, with the same grid and minimum rules as ``mirror``.
   * - ``-pattern``
     - ``cross``
     - ``cross`` is the only pattern.
   * - ``-dummies``
     - 1
     - Dummy fingers at each end of both rows, with gate, drain and source on ``S``.

Each row is one island of two fingers on a shared source column (drain A, gate A, source, gate B, drain B) between its dummies. The upper row is the lower one turned by 180 degrees, drawn once as the subcell ``NAME_half``, so the quad is point-symmetric and both devices see the same wiring. The gates reach into a 3 um channel between the rows. Gates of A end on the two outer Metal2 rails of the channel, which a Metal1 strap joins left of the quad, and gates of B end on the middle rail. Sources and drains run to Metal2 tracks below the lower row and above the upper row, and three Metal3 straps right of the quad join the two sets. A tap ring of the device's own type surrounds the quad 1 um outside the routing: ptap for NMOS, which is the pair's own substrate tie, and ntap in an NWell for PMOS. A guard ring from ``guard_ring`` goes around that.

.. list-table:: Ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - ``DA``, ``DB``
     - Metal2 tracks below the quad
     - Drains of A and B
   * - ``GA``, ``GB``
     - Metal2 rails in the channel
     - Gates of A and B
   * - ``S``
     - Metal2 track below the quad
     - Common source and every dummy terminal
   * - ``BULK``
     - Metal1, lower side of the ring
     - Substrate of an NMOS pair, NWell of a PMOS pair

The netlist holds the fingers in the order ``XMA1 XMB1`` (lower row) and ``XMB2 XMA2`` (upper row), then the dummies ``XMDUMMY1`` and on.

Pairs of tsfe
~~~~~~~~~~~~~

.. list-table:: Pairs
   :header-rows: 1

   * - Cell
     - Use
     - W/L of a device (um)
     - Current of a device
     - Area (um2)
   * - ``ain``
     - the client's example
     - 8/2
     - 1 uA in the bench
     - 430.1
   * - ``a1_pair``
     - input pair of A1
     - 20/14 (17.5 times the gate area of ``ain``)
     - 0.25 uA
     - 2,247.7
   * - ``a2_pair``
     - input pair of A2
     - 8/4
     - 0.25 uA
     - 595.4

A1's offset moves the PTAT current and costs about 1.5 C a mV, so its pair is sized for an offset sigma near 0.35 mV. A2's offset is compared with Vbe, and its pair is sized for about 1 mV, which leaves room for its load within the specification's 2 mV.

Sign-off of the pairs
~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/pair.sp`` holds gate A of each extracted pair at 0.7 V (inside the 0.6 to 0.78 V of Vbe that the pairs see), both drains at 0.9 V and the source on an ideal tail of twice the device current. A source in series with gate B is moved by four secant steps until both drain currents are equal (to about 1e-8 % at the typical corner), and the bench prints the gate-source voltage difference of A and B in mV (``PAIR_dvgs_mv``).

.. list-table:: Own rows of the pairs
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - ``own_pair_a1_offset``, ``own_pair_a2_offset``
     - Offset without mismatch
     - within 0.05 mV
     - every corner at -40, 27 and 90 C
   * - ``own_pair_a1_sigma``
     - Sigma of the offset over 40 fixed-seed mismatch samples
     - at most 0.5 mV
     - tt at -40, 27 and 90 C
   * - ``own_pair_a2_sigma``
     - The same
     - at most 1.4 mV
     - tt at -40, 27 and 90 C
   * - ``own_pair_ain_offset``, ``own_pair_ain_sigma``
     - The same for the client's ``ain``
     - stretch rows, 0.05 mV and 1.4 mV
     - as above

.. list-table:: Figures on the extracted pairs (``make test`` at commit 694814e)
   :header-rows: 1

   * - Pair
     - Largest offset without mismatch (mV)
     - Sigma at -40 / 27 / 90 C (mV)
   * - ``a1_pair``
     - 2.0e-5 (tt, 90 C)
     - 0.308 / 0.309 / 0.310
   * - ``a2_pair``
     - 1.1e-5 (fast, 90 C)
     - 1.006 / 1.010 / 1.013
   * - ``ain`` (stretch)
     - 3.4e-5 (fast, 90 C)
     - 1.407 / 1.409 / 1.410

Every row of the block's pairs is met. The point-symmetric quad leaves no offset above 0.0001 mV after extraction. The sigma hardly moves with temperature, because the threshold term dominates in the weak inversion the pairs run in. The client's ``ain`` misses its stretch sigma row by 0.01 mV at 1 uA a device (the plan saw 1.57 mV on one 8/2 pair at 1 uA with the ideal lab deck).

The hand figure of the offset sigma is the ratio sigma of the two devices over their gm/ID (see the mirror section). For ``a1_pair`` at tt and 27 C gm/ID of a finger is 27.69 per V (``tests/pelgrom.test``), which gives 0.330 mV. Forty schematic samples in the same test gave 0.322 mV. The test fails when the schematic sigma leaves 0.7 to 1.4 times the hand figure.

guard_ring
----------

::

    lismat::guard_ring -around CELL -type ntap|ptap ?-name NEWCELL?

Writes a new cell that places ``CELL`` at its origin and draws a closed ring of the tap type around it: tap active with contacts and Metal1, on an NWell ring for ``ntap``. The new cell is named ``CELL_ring`` (``ain_ring`` for ``-around ain``) unless ``-name`` gives another name. ``CELL`` must have been drawn by a lismat primitive in the same Magic session, because the ring takes the inner cell's ports and its substrate tie from the record each primitive keeps. The client's call ``lismat::guard_ring -around ain -type ntap`` puts an ntap ring around the input pair, whose own ptap ring stays its substrate tie.

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-around``
     - required
     - A cell drawn by lismat in this session, written to the same output folder.
   * - ``-type``
     - required
     - ``ntap`` or ``ptap``.
   * - ``-name``
     - ``CELL_ring``
     - Name of the new cell. A name that Magic or lismat already holds is refused.

The ring is 0.6 um wide. A ptap ring lies 1 um outside the inner cell's bounding box. An ntap ring lies 1.3 um outside it, and its NWell extends 0.3 um beyond the tap on both sides. That keeps the NWell 1 um from the inner cell's active (rule NBL.e, because Magic writes nBuLay under every NWell that holds an ntap). Where the inner cell has an NWell of its own, the ring's NWell keeps 3.2 um from it (NBL.c), since the two wells are different nets. Before anything is drawn, the four sides of the ring, and of its NWell, are checked to close around the inner box: each side must lie on its own side of the box and meet both neighbours along an edge.

.. list-table:: Ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - the inner cell's ports
     - as in the inner cell, labelled again in the new cell
     - unchanged
   * - ``RING``
     - Metal1, lower side of the ring
     - An ntap ring, and a ptap ring around a cell with no substrate tie (a PMOS mirror or pair)

A ptap ring around a cell that ties the substrate (``VSS`` of ``hbt_array`` and ``res_array``, ``BULK`` of an NMOS mirror or pair) is on that same net, so it is labelled with that port's name and adds no port. The netlist of the new cell holds the inner cell's subcircuit, copied from its ``.spice``, and a subcircuit with one instance of it. The ``.cdl`` holds the same in CDL form. Magic leaves the pSD out of an rppd generator cell when it writes that cell a second time in one session, so the GDS of the inner cell, as its own call wrote it, replaces its copy in the new cell's GDS.

.. list-table:: Ring cells of tsfe (areas from ``make test`` at commit 694814e)
   :header-rows: 1

   * - Cell
     - Inner cell, ring
     - Ports
     - Area (um2)
   * - ``ain_ring``
     - ``ain``, ntap
     - DA DB GA GB S BULK RING
     - 629.0
   * - ``a1_pair_ring``, ``a2_pair_ring``
     - ``a1_pair``, ``a2_pair``, ntap
     - DA DB GA GB S BULK RING
     - 2,706.9, 829.0
   * - ``qsense_ring``
     - ``qsense``, ntap
     - A B VSS RING
     - 724.1
   * - ``rptat_ring``
     - ``rptat``, ntap
     - A1 A2 VSS RING
     - 632.2
   * - ``mp_ring``
     - ``mp``, ptap
     - DA DB DC DD G S BULK RING
     - 876.2

Every ring cell passes DRC, LVS and extraction. The planted fault ``ain_ring_spacing_cut`` draws an ntap ring 0.4 um from its inner cell instead of 1.3 um, which brings its NWell within 0.1 um of the inner ptap ring (rules NW.f and NBL.f). It is caught by ``drc:ain_ring``. A ring that is missing or broken by a gap is a matter for the layout check, which is not written yet.

block
-----

::

    lismat::block NAME -config CONFIG

Draws a whole block from its floorplan and writes ``NAME.gds`` with every cell below it. The client's call is ``lismat::block tsfe -config monitor_1u``, which ``make tsfe.gds`` runs in a Magic session of its own (``blocks/tsfe/block.tcl``). The generic part lives in ``lismat/block.tcl``: placement of drawn cells, the router's columns, tracks and risers, pads for loose devices from the kit's generators, and labels. What is special to a block lives beside its configurations: ``blocks/NAME/floorplan.tcl`` names the sizes it needs, the primitive call of each cell, the rows and the nets that join them.

.. list-table:: Arguments
   :header-rows: 1

   * - Argument
     - Meaning
   * - ``NAME``
     - A block with a floorplan in ``blocks/NAME/floorplan.tcl`` (today only ``tsfe``).
   * - ``-config``
     - Required. The name of a configuration in ``blocks/NAME/``, a Tcl file that sets a variable of its own name to a list of names and sizes (``monitor_1u.tcl`` sets ``monitor_1u``), or a path to such a file ending in ``.tcl``.

The configuration is read in a safe interpreter, and every size that the floorplan names must be in it and be a number. An unknown block, a configuration that is missing, that Tcl cannot read or that is not a list of names and values, and a configuration without a size the floorplan needs each stop the call with a message naming it, before anything is drawn. ``tests/block.test`` holds a case of each.

The router works in the parent cell's um. A placed cell brings its labels and its Metal2 and Metal3 (and, where asked, Metal4) as obstacles. A port on Metal1 or Metal2 is taken to its net's Metal4 track by a Metal3 column 0.4 um wide, at the first position from the middle of the port outward where the column and its pad keep 0.3 um from all other metal on those layers, wires of the same net included, so no notch is left. A port labelled on part of its strap is widened to the whole strap before the search. Ports on Metal4 reach their tracks on Metal5 (a riser), with Via4 at both ends. A loose device comes from the kit's Magic generator in its own guard ring, with a pad outside the ring for each terminal: drain to the left, source to the right, gate up and body down. Below 0.3 um of width the generator's source and drain Metal1 is under the kit's least Metal1 area and its Via1 comes within 0.18 um of the gate contacts, so for such devices the generator draws no Via1 there and ``block.tcl`` draws a Metal1 patch and a Via1 of its own.

The tsfe floorplan and its figures are in doc/tsfe.rst (block layout).
