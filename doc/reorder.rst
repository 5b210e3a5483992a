Re-ordered netlists
===================

Magic names the pieces of a wire differently at each extraction, and ngspice orders its matrix by the netlist, so two clean clones of one commit simulate the same circuit in different orders (finding B7). ``make study-reorder`` reruns the block's benches on fixed re-orderings of the extracted netlists of the last sign-off run and lists every point that fails. It runs outside CI.

Method
------

``studies/reorder.tcl`` writes each variant of a bench's ``cells.spice``. ``studies/reorder_study.tcl`` copies the inputs of each point from ``build/signoff/tsfe/spec/BENCH/POINT`` to ``build/reorder/VARIANT/BENCH/POINT``, puts the variant's netlist in place and reruns the point as signoff ran it, with the same command, seed and corner.

.. list-table::
   :header-rows: 1

   * - Variant
     - Netlist
   * - ``permute_1``, ``permute_2``, ``permute_3``
     - the element lines of every subcircuit in a permutation drawn from seed 1, 2 or 3 by the script's own generator
   * - ``rename_4``
     - every wire piece ``NET__SUFFIX`` renamed ``NET__pN`` by a permutation from seed 4, then the element lines permuted from the same seed

The points are every corner point of ``dc``, ``startup``, ``loop``, ``tempsense`` and ``amp``, the 40 mismatch samples of ``dc`` at slow and -40 C, and the 40 samples of ``amp_offset`` (it has no corner point): 164 points a variant, 656 in all.

A point fails when a command or ngspice exits with an error, when a log of a deck bench or a command bench's own output has an error line, when any log shows ngspice's transient operating point, when a figure of the original run is missing or not a number, or when a figure differs from the original by more than 1e-3 of itself or 1e-3 in its unit, whichever is larger. A block bench that retried a sweep says so in its output only when every attempt failed, so its attempts' own logs are read only for the transient operating point. ``build/reorder/report.txt`` lists each failed point with its reasons and gives the largest figure difference of each variant and bench.

``tests/reorder.test`` checks the re-ordering (the same cards and nodes after a permutation, different orders for different seeds, a one-to-one renaming that inverts to the original, and a failure for a missing, empty or garbled netlist) and the study's judging (a figure just inside and just past its tolerance, the worst difference picked in both orders, a missing figure and a transient operating point).

Results
-------

Two variants were run to the end on the benches dc, startup, loop, tempsense and amp, 124 points each (``make study-reorder JOBS=3 VARIANTS=rename_4 BENCHES="dc startup loop tempsense amp"`` and the same for ``permute_1``, on the sign-off build of the work tree committed as d618201). No point of either variant had an error, a failed sweep or ngspice's transient operating point.

.. list-table::
   :header-rows: 1

   * - Variant
     - Bench
     - Points
     - Past the tolerance
     - Largest difference
   * - ``rename_4``
     - dc, startup, loop, tempsense, amp
     - 67, 27, 9, 3, 18
     - 40, 0, 0, 0, 4
     - dc 2.74 of ``ctat_vos_mv`` (sample 1), amp 4.58 mV of ``a1_out_margin_mv`` (slow, 90 C, 1.14 V)
   * - ``permute_1``
     - dc, startup, loop, tempsense, amp
     - 67, 27, 9, 3, 18
     - 40, 0, 0, 0, 9
     - dc 4.2 of ``ctat_vos_mv`` (sample 6), amp 4.58 mV of ``a1_out_margin_mv``

The points past the tolerance are not operating points that failed:

* Every dc mismatch sample differs, and every dc corner point agrees. A permutation of the element lines changes which device takes which random draw, so a sample of a re-ordered netlist is another sample, and its figures cannot be compared with the original's. The study should judge samples by convergence alone.
* The amp points differ only in ``a1_out_margin_mv`` and ``a2_out_margin_mv``, by 0.55 mV to 4.6 mV, which is within one 5 mV step of the servo sweep that reads them.

These are misses of the study; the locked pending list takes no new row for them, so they stand here and in the closing note of issue 26. ``permute_2``, ``permute_3`` and the 40 samples of ``amp_offset`` were not run to the end.
