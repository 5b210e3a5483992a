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

All four variants were run on all six benches, 164 points each, 656 in all (``make study-reorder JOBS=4``, the study scripts and benches of c37fdbc, on the sign-off build of the clean-clone CI run of ae9a41b, 25 December 2026). The 160 ``amp_offset`` points were run a second time (``make study-reorder JOBS=4 BENCHES=amp_offset``) after the build had been copied from that run's folder, because in the first pass the study refused each of them: their ``run.log.cmd`` named the folder of the copied build. No point had an error, an exit code other than 0, a sweep that failed at every step, a missing or NaN figure, or ngspice's transient operating point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points a variant
     - Past the tolerance (permute_1, permute_2, permute_3, rename_4)
     - Largest difference at a corner point
   * - dc
     - 27 corners, 40 samples
     - 0, 3, 3, 0
     - 19.9 uV of ``ctat_vos_mv`` (permute_2, slow, 27 C, 1.14 V; -0.0376 to -0.0575 mV)
   * - startup
     - 27
     - 0, 3, 0, 0
     - ``sweep_step_mv`` 5 to 2 at slow and -40 C (permute_2, all three supplies); 0.0013 % of ``conv_ictat_src_err_pct`` there at 1.14 V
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
     - 4, 2, 2, 2
     - 0.34 % of ``a2_ugf_hz`` (tt, 27 C, 1.14 V); 5.27 mV of ``a1_out_margin_mv`` (permute_1, tt, 90 C, 1.32 V)
   * - amp_offset
     - 40 samples
     - 0, 0, 0, 0
     - samples only

The 19 points past the tolerance are figures that moved, not operating points that failed:

* ``ctat_vos_mv`` of dc at slow and 27 C and at tt, 27 C and 1.32 V moved by 1.4 to 19.9 uV, the difference of two node voltages near 0.7 V, which ngspice converges to its relative tolerance of 1e-3 of each; 19.9 uV is 1 % of the 2 mV limit of the offset rows, which read it as a sigma over the samples.
* The startup bench at slow and -40 C needed a second sweep in 2 mV steps on permute_2; its figures moved by at most 0.0013 % of an output.
* ``a1_out_margin_mv`` and ``a2_out_margin_mv`` moved by 5.26 and 5.27 mV at two amp points: the first step of the 5 mV servo sweep where the gain falls below its bound moved by one (reading the margin between two steps would take this quantisation out; not done).
* ``a1_ugf_hz`` and ``a2_ugf_hz`` moved by 0.15 to 0.34 % at fast, 90 C, 1.32 V and at tt, 27 C, 1.14 and 1.32 V. Each moved figure has the same value to seven digits on every variant that moved it, and the benches of ae9a41b and of c37fdbc both give the sign-off value again on the original netlist, so the figure follows the order of the lines, not the run. Why every re-ordering lands on one value is not understood. No row reads the amplifiers' unity-gain frequency; the loop rows read the loop bench's phase margins, which moved by less than 1e-3.

These 19 are misses of the figure comparison, none of a row's limit; the locked pending list takes no new row for them, so they stand here and in the closing note of issue 26. The study run of 24 December 2026 on the sign-off build of d618201 (benches of d3fe665) found seven such points and no failure.
