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

``lismat::output ?DIR?`` sets or returns the output folder. The default is ``build/gds`` below the folder Magic was started in. A call writes ``NAME.gds`` and ``NAME.spice`` there. Kit PCells that a call needs are written once into ``units/`` below it and read into Magic after ``gds readonly true``, so their layers reach the GDS unchanged.

Options
-------

Every primitive takes ``-name value`` pairs. An unknown option, an option without a value, a number that does not parse or is not above zero, a negative count, a ratio that is not whole numbers above zero joined by ``:``, and a word outside an option's choices each stop the call with a message that names the option and the value. Cell names start with a letter and hold letters, digits and ``_``.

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
     - ``ptap`` draws a closed ring of pSD active with contacts and Metal1 around the array, 0.8 um outside the units' own substrate rings and 0.6 um wide. ``none`` leaves it out and carries the emitters on a Metal2 bar.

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
     - ``ptap`` draws a closed ring of pSD active with contacts and Metal1, 1 um outside the routing. ``none`` leaves it out and ties the dummies to two Metal1 bars.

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

The planted fault ``rppd_segment_shorted`` draws Metal1 across the first PTAT segment. It moves the ratio of rref by 14.3 % (``own_res_ref_ratio``), and LVS also refuses it, because sign-off merges the series segments and compares their total length (84 um in the layout against 96 um in the netlist).
