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

A point fails when a command or ngspice exits with an error, when a log of a deck bench or a command bench's own output has an error line, when any log shows ngspice's transient operating point, or when a figure of the original run is missing or not a number. At a corner point each figure must also agree with the original within 1e-3 of itself or 1e-3 in its unit, whichever is larger; the output margins ``a1_out_margin_mv`` and ``a2_out_margin_mv``, which ``benches/amp.sp`` reads off a DC sweep of the servo's target in 5 mV steps, within 5 mV. A mismatch sample is judged by convergence and by its figures being there, not by their values: the kit's mismatch models draw their random numbers in the order of the element lines, so a sample of a re-ordered netlist is another sample. A block bench that retried a sweep says so in its output only when every attempt failed, so its attempts' own logs are read only for the transient operating point. ``build/reorder/report.txt`` lists each failed point with its reasons and gives the largest figure difference of each variant and bench.

``tests/reorder.test`` checks the re-ordering (the same cards and nodes after a permutation, different orders for different seeds, a one-to-one renaming that inverts to the original, and a failure for a missing, empty or garbled netlist) and the study's judging (a figure just inside and just past its tolerance, a margin just inside and just past one grid step, a sample whose figures moved, or went missing or NaN, the worst difference picked in both orders, a missing figure and a transient operating point).

Results
-------

All four variants were run on all six benches, 164 points each, 656 in all (``make study-reorder JOBS=5 VARIANTS="permute_1 permute_2 permute_3 rename_4" BENCHES="dc startup loop tempsense amp amp_offset"``, the study scripts as committed with this report and the benches' scripts of d3fe665, on the sign-off build of the work tree committed as d618201). No point had an error, an exit code other than 0, a sweep that failed at every step, a missing or NaN figure, or ngspice's transient operating point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points a variant
     - Past the tolerance (permute_1, permute_2, permute_3, rename_4)
     - Largest difference at a corner point
   * - dc
     - 27 corners, 40 samples
     - 0, 0, 1, 0
     - 1.75 uV of ``ctat_vos_mv`` (permute_3, slow, 27 C, 1.32 V; 0.0141 to 0.0158 mV)
   * - startup
     - 27
     - 0, 0, 0, 0
     - 0.00065 of ``settle_pct`` (rename_4, slow, -40 C)
   * - loop
     - 9
     - 0, 0, 0, 0
     - 5.1e-6 of ``loop_op_error`` (slow, 27 C)
   * - tempsense
     - 3
     - 0, 0, 0, 0
     - none: every count the same
   * - amp
     - 18
     - 2, 2, 1, 1
     - 5.55 mV of ``a1_out_margin_mv`` (rename_4, tt, 90 C, 1.32 V; 345.2 to 339.7 mV)
   * - amp_offset
     - 40 samples
     - 0, 0, 0, 0
     - samples only

The seven points past the tolerance are figures that moved, not operating points that failed:

* ``ctat_vos_mv`` of dc at slow, 27 C and 1.32 V moved by 1.75 uV, the difference of two node voltages near 0.7 V; that is 2.5e-6 of either voltage, at the solver's own tolerance on node voltages (1 uV), and 1.75e-3 of the 2 mV limit of the offset rows.
* ``a1_out_margin_mv`` and ``a2_out_margin_mv`` moved by 5.03 to 5.55 mV at six amp points: the first step of the 5 mV servo sweep where the gain falls below its bound moved by one, and the output moves by slightly more than the target over a step. Reading the margin at the crossing between two steps (by interpolation) instead of at a step would take this quantisation out; that change to ``benches/amp.sp`` is not made yet.

These seven are misses of the figure comparison; the locked pending list takes no new row for them, so they stand here and in the closing note of issue 26.
