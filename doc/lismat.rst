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

.. list-table:: Vbe difference of qsense (``signoff sim signoff/tsfe.toml qsense_vbe``, extracted netlist)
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
