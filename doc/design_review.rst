Design review table
===================

Every finding of the design review of the plan and every case of the second review (issue 5) has one row here, with the test or sign-off run that covers it. Until that test or run exists, the row says "not covered yet" and names the step of the plan's order of work that will add it. Steps 1 to 3 and the sizing script and amplifiers of step 4 are built so far (the package skeleton, ``lismat::hbt_array`` with the cell qsense, ``lismat::res_array`` with rptat, rctat and rref, ``lismat::mirror`` with mp and the banks, ``lismat::diffpair`` with ain and the input pairs of A1 and A2, and ``lismat::guard_ring`` with their rings, ``sizing/size.tcl`` and the schematics of A1 and A2), so no simulation of the block tsfe has been run. Only DR8 and DR10 are covered in full.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An opened outer HBT unit or a shorted ``rptat`` segment only scales I_PTAT, and the one-point calibration removes it (0.30 C and 0.68 C at typical against the 2 C row). LVS cannot see the short.
     - serious
     - Both faults stay planted against ``temp_error`` and are listed as misses if they pass. Both are also planted against ``own_iptat_nominal`` (PTAT output at typical and 27 C within 3 % of the hand figure), and the opened unit against ``lvs``. The design stays at the ratio of best slope.
     - Partly, for the opened unit only. The fault ``hbt_outer_unit_open`` (``tests/faults/hbt_outer_unit_open.patch``) is planted in qsense and caught by ``lvs:qsense``. The same patch planted against ``own_qsense_dvbe`` moves the Vbe difference by about -6.4 % (ln 7 against ln 8) and is caught only at -40 C (-5.24 % against the -5 % bound at the fast corner, signoff faults run of this change), so that row is a thin catch. The shorted segment (``rppd_segment_shorted``) is planted in rptat and rref and caught by ``own_res_ref_ratio`` (14.3 %) and, against the finding, also by ``lvs:rref``, because sign-off compares the merged length of series segments (84 um against 96 um). The entries against ``own_iptat_nominal`` and ``temp_error`` are not covered yet. Step 4 (every planted fault run through the readout at schematic level) and step 8 (every fault of the table) will cover them.
   * - DR2
     - An offset at the input of A1 adds Vos/R to I_PTAT (4.7 % per 2 mV at -40 C, 3.0 % at 90 C), which calibration cannot remove. 2 mV gives 3.06 C while both offset rows pass.
     - serious
     - The systematic offset of A1 plus its finite-gain error stays within 0.3 mV at every corner, temperature and supply end (at least 66 dB of DC gain), with a random sigma near 0.5 mV. A2 keeps the 2 mV of the specification.
     - Partly, for A1 alone. ``own_a1_vos`` holds A1's systematic offset, finite gain included, within 0.3 mV at its bank's gate voltage at tt, slow and fast, -40, 27 and 90 C and 1.14 and 1.32 V, ``own_a1_gain`` its gain at 66 dB there, and ``own_a1_vos_sigma`` its random offset at 0.6 mV (``benches/amp.sp`` and ``benches/amp_offset.sp`` on the schematic of ``a1amp``). The closed loop is not covered yet: step 4 (the schematic of the block), step 5 (the ``dc`` bench printing the nominal ``ptat_vos_mv`` at every corner, with an own row on it) and step 6 (the temperature error rows, the mismatch stretch row among them).
   * - DR3
     - Once I_CTAT exceeds 2 I_PTAT the loop stops counting and returns 0 as a valid reading (ratio 1.1 with A1 10 mV off, at -40 C).
     - serious
     - The loop refuses 0 and 512 counts as clipped. The design keeps N(-40 C) at or above 32 and N(90 C) at or below 480 at every corner. The offset study applies its offsets with the polarity that raises the PTAT current.
     - Not covered yet. Step 6 (the readout loop, with a test at each end) and step 7 (the offset study).
   * - DR4
     - An injector that never releases is also present in the DC solution the start-up bench compares with. ``settle_pct`` reads 0 % while 100 nA into ``ptat_a`` moves the calibrated error by -2.0 C at 90 C.
     - serious
     - The injector gate is labelled ``su_gate``, and the ``dc`` bench prints its off margin (``su_gate_margin_mv``) at every corner, temperature and supply end. Its leakage at the fast corner, 90 C and 1.32 V must stay below 0.05 % of I_PTAT (an off lv NMOS of 0.5/1 um leaks about 6 nA there).
     - Not covered yet. Step 4 (the schematic with its start-up circuit and the injector leakage bench) and step 5 (the ``dc`` bench on the extracted netlist).
   * - DR5
     - A temperature sweep that stops at -20 C with "timestep too small" leaves two rows, and the readout reports +0.43 C as a pass.
     - serious
     - One operating point is run per temperature. The ``tempsense`` command exits non-zero unless all 14 points are present and each PTAT output is above half the hand figure.
     - Not covered yet. Step 6 (the readout loop and the tempsense bench), with a test on a truncated table and one with a missing hand figure.
   * - DR6
     - Four mirror devices at 0.25 % each give exactly the 0.5 % limit, and a 40-sample sigma that scatters by about 11 % fails at one of the 18 points more often than not.
     - serious
     - Each device is sized for a current sigma of 0.18 % at -40 C (about 130 um2 for a PMOS unit).
     - The device part is covered. ``sizing/size.tcl`` sizes every unit for 0.18 % at -40 C with 10 % margin and refuses a choice above it (``tests/size.test``), which gives 8/20 (PMOS, 0.14 %) and 10/64 (NMOS, 0.16 %). The own rows ``own_mirror_*_sigma`` hold the ratio of every output of ``mp_ptat``, ``mp_ctat``, ``mn_ptat`` and ``mn_ctat`` to its reference at 0.3 % or less over 40 fixed-seed samples at tt, -40, 27 and 90 C (0.137 to 0.205 % in ``make test`` at commit 4bd00fb), and ``tests/pelgrom.test`` compares one bank's schematic sigma with the hand figure. The block part is not covered yet: step 5 (``mirror_sigma_ptat`` and ``mirror_sigma_ctat`` on the extracted netlist at every corner and temperature).
   * - DR7
     - At the fast corner and 90 C the seven unit legs draw 18.4 uA. With 4 uA of amplifiers and 0.3 uA of start-up the block reaches 24.1 uA before any cascode bias, and 25.4 uA at a ratio of 1.2.
     - serious
     - The budget is set at that corner. Amplifiers, bias, cascodes and start-up together get at most 5.5 uA, and the CTAT to PTAT ratio stays at 1.1 or below. Nine ``rptat`` segments free about 2 uA if more is needed.
     - Partly. ``sizing/size.tcl`` refuses a choice whose supply current at the fast corner and 90 C exceeds 25 uA (21.41 uA at the choices of ``monitor_1u``, ``tests/size.test`` holds a case just past it), refuses more than 2.0 uA for either amplifier there,, and ``own_a1_idd`` and ``own_a2_idd`` hold each amplifier with its bias at 2.0 uA there on the schematic. The block's current is not covered yet: step 5 (the ``supply_current`` row from the ``dc`` bench).
   * - DR8
     - The amplifier pair has no pSD tie within 20 um (rule LU.b), the ntap ring is not one, and the bulk port has no labelled metal. ``ain`` and ``ain_ring`` fail DRC and LVS on the first run.
     - serious
     - ``diffpair`` draws its own labelled ptap tie inside the ring. Taps follow the device type (ntap for PMOS, ptap for NMOS).
     - Covered. ``diffpair`` draws a ptap ring of its own around an NMOS quad, labelled ``BULK``, and an ntap ring in an NWell around a PMOS quad. The items ``drc:ain``, ``drc:ain_ring``, ``drc:a1_pair``, ``drc:a1_pair_ring``, ``drc:a2_pair``, ``drc:a2_pair_ring`` and the ``lvs`` items of the same cells pass, and so do ``drc:mn_ptat``, ``drc:mn_ctat`` and their ``lvs`` items, whose tap is ptap.
   * - DR9
     - The CTAT loop has about twelve times the gain of the PTAT loop, and A2 cannot copy the compensation of A1.
     - minor
     - Each amplifier gets its own compensation, and each loop a stability bench at every corner.
     - Partly. A2 has its own compensation and a quarter of A1's input gm, and ``benches/amp.sp`` prints the unity-gain frequency and phase margin of each amplifier into its bank's gate capacitance. The stability of both closed loops is not covered yet: the schematic of the block in step 4.
   * - DR10
     - Four single-unit devices in ``abba`` order cannot share one centroid.
     - minor
     - ``abba`` splits every device into two fingers placed mirror-symmetric (A B C D D C B A). The client's exact call is a test.
     - Covered. ``tests/mirror.test`` runs the client's exact call and checks its rows of fingers (``client_row``: MA1 MB1 MC1 MD1 MD2 MC2 MB2 MA2), the order of ``abba`` and ``{1 2 1}``, and that two fingers swapped in either order fail the centroid check (``swapped_fails``, ``swapped_fails_other_order``, ``swapped_inner_fails``). ``mp`` passes DRC, LVS and extraction. The check of centroid order on the drawn layout comes with the layout check of step 8.
   * - DR11
     - Cascoding only the sourced PMOS outputs leaves about 0.5 V of drain difference to the leg that feeds the sink bank, worth about 0.6 % of mirror error.
     - minor
     - Every device of one current sees the same drain voltage, either all cascoded or all uncascoded with matched drains.
     - Not covered yet. Step 4 (the schematic) and step 5 (the ``mirror_error`` row from the ``dc`` bench).
   * - DR12
     - The start-up bench guards against a dead block with the hand figure alone and has nothing to compare with when the figure is missing.
     - minor
     - An absolute floor of 0.5 uA is added, and the bench fails when the hand figure is missing.
     - Not covered yet. Step 5 (the ``startup`` bench on the extracted netlist).
   * - DR13
     - The start-up row ramps only to 1.2 V and never to the ends of the supply range.
     - minor
     - The crossing study runs the start-up bench at the slow corner, -40 C and 1.14 V, and at the fast corner, 90 C and 1.32 V. Case R2.2 extends this to every corner and temperature.
     - Not covered yet. Step 9 (the crossing study) and ``own_startup_vdd_ends`` of case R2.2.
   * - DR14
     - Conversion starts 20 us after the ramp, where a 1 % residual in I_PTAT is worth up to 1.8 C.
     - minor
     - The start-up bench prints the mean PTAT error over the conversion window. Case R2.1 puts a limit on its effect.
     - Not covered yet. Step 5 (the ``startup`` bench) and ``own_temp_error_transient`` of case R2.1.
   * - DR15
     - Three record errors: ``ptat_a`` was called an emitter node, two lab records did not match their decks, and the CTAT squares were quoted as 1,300 against 1,200 in the deck.
     - minor
     - Corrected in the plan and the lab notes.
     - No test applies. The sizing script of step 4 derives the ``rctat`` squares again from the kit's models.
   * - DR16
     - The CI estimate leaves out the 560 operating points of the mismatch stretch row and the whole-block rebuild for every fault against a spec row.
     - minor
     - The first recorded full run sets the figures.
     - Not covered yet. The first full CI run after step 6 (the tempsense bench) and step 8 (every fault of the table) records them.
   * - DR17
     - ``mean_ua`` leaves out the leakage of the supply switch.
     - minor
     - The switch belongs to the chip, not to the block, and the datasheet says so.
     - Not covered yet. Step 9 (the crossing study, ``make mc N=500`` and the datasheet).

Second review (issue 5)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - A start-up tail that passes the start-up row (I_PTAT 0.9 % off 20 us after the ramp, slow corner, 90 C) adds about 1.3 C to the reading, which ``tempsense`` does not see because it reads settled DC currents.
     - not graded in the second review
     - The four transient output currents of the conversion window are fed to the readout loop, at -40 C for calibration and at the other temperatures. The resulting error is held to 2 C in the own row ``own_temp_error_transient``.
     - Not built yet. ``own_temp_error_transient`` stands on the pending list. Nothing has been simulated for this case because the block does not exist. Step 5 (the ``startup`` bench) and step 6 (the readout loop and the tempsense bench) will cover it.
   * - R2.2
     - Start-up is simulated only with ramps to 1.2 V. The ``dc`` bench reaches 1.14 V as a DC solution, which can find the running state where a ramp from zero would stall or settle too late.
     - not graded in the second review
     - The start-up bench also runs with ramps to 1.14 V and 1.32 V at every corner and temperature, held to the 1 % of the ``startup`` row in the own row ``own_startup_vdd_ends``.
     - Not built yet. ``own_startup_vdd_ends`` stands on the pending list. Nothing has been simulated for this case because the block does not exist. Step 5 (the ``dc`` and ``startup`` benches on the extracted netlist) will cover it.

Findings made while building
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The long thin-oxide devices of the banks leak through their gates. At the fast corner and 90 C a bank draws 0.32 % (``mp_ptat``) and 0.30 % (``mn_ptat``, 0.35 % when it was 8/64) of its 2 uA reference into its gates. A gate wired to the reference drain takes that current from the reference, and a schematic study of a wired 10/80 sink bank found its output 0.3 to 0.58 % low there, which alone breaks the 0.5 % of ``mirror_error``.
     - serious
     - Every bank of the block has its gate driven by an amplifier output or a buffer that supplies the leakage. A1 and A2 drive the source banks. The sink banks need a gate driver of their own.
     - Partly. ``benches/mirror.sp`` drives the gates of the banks through a buffer and prints the leakage (``BANK_gate_leak_pct``). The gate drivers of the sink banks are not designed yet: step 4, with ``mirror_error`` on the schematic.
   * - B2
     - An ``hbt_array`` drawn with ``-guard none`` left the substrate of its units floating at every array size, because the kit's PCell draws its substrate ring without contacts.
     - serious
     - With ``-guard none`` every emitter strap ties each unit ring it crosses with ptap contacts, Metal1 and Via1.
     - ``tests/hbt_array.test`` (``guard_none_*``, five sizes) counts the ties in the GDS. Sign-off's DRC and LVS of seven ``-guard none`` sizes passed in a separate configuration during the repair; no such cell is listed in ``signoff/tsfe.toml``.
   * - B3
     - A ``res_array`` drawn with ``-guard none`` left the resistors' substrate floating, and its two VSS bars met only through the resistors, so LVS failed.
     - serious
     - With ``-guard none`` both bars are ptap ties with contacts, joined by Metal1 where the ring's left side would be.
     - ``tests/res_array.test`` (``guard_none``, ``guard_none_interleaved``) counts the ties in the GDS. Sign-off's DRC and LVS of ``-segments 8``, ``8:20`` and ``8 -dummies 0`` with ``-guard none`` passed in a separate configuration during the repair; no such cell is listed in ``signoff/tsfe.toml``.
