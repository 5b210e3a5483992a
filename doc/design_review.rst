Design review table
===================

Every finding of the design review of the plan and every case of the second review (issue 5) has one row here, with the test or sign-off run that covers it. Until that test or run exists, the row says "not covered yet" and names the step of the plan's order of work that will add it. Steps 1 to 4 are built (the package skeleton, ``lismat::hbt_array`` with the cell qsense, ``lismat::res_array`` with rptat, rctat and rref, ``lismat::mirror`` with mp and the banks, ``lismat::diffpair`` with ain and the input pairs of A1 and A2, ``lismat::guard_ring`` with their rings, ``sizing/size.tcl``, A1 and A2, drawn as the cells ``a1amp`` and ``a2amp`` (step 5), the schematic of tsfe with its dc, startup and loop benches, and the sigma-delta readout of step 6 with its tempsense bench). Step 5's block layout is drawn (``lismat::block tsfe -config monitor_1u``), and every row of the block is judged on its extracted netlist. DR8 and DR10 are covered in full. DR3, DR5, DR12 and cases R2.1 and R2.2 are covered on the schematic.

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
     - Covered, except the opened unit against ``temp_error``, which passes that row and stands in ``signoff/pending``. The fault ``hbt_outer_unit_open`` (``tests/faults/hbt_outer_unit_open.patch``) is planted in qsense and caught by ``lvs:qsense``. The same patch planted against ``own_qsense_dvbe`` moves the Vbe difference by about -6.4 % (ln 7 against ln 8) and is caught only at -40 C (-5.24 % against the -5 % bound at the fast corner, signoff faults run of this change), so that row is a thin catch. The shorted segment (``rppd_segment_shorted``) is planted in rref and caught by ``own_res_ref_ratio`` (14.3 %) and, against the finding, also by ``lvs:rref``, because sign-off compares the merged length of series segments (84 um against 96 um). Run outside CI through the readout on the schematic, the opened unit gave ``error_c`` of 0.86, 1.55 and 0.66 C at tt, slow and fast and the shorted segment 1.55, 2.61 and 1.03 C. On the extracted block (doc/tsfe.rst, Planted faults on the extracted block) ``own_iptat_nominal`` catches the opened unit (-7.0 %) and the shorted segment (+13.5 %), both planted; ``temp_error`` catches the shorted segment only at slow (2.08 C against 2 C; 1.03 and 0.50 C at tt and fast), and misses the opened unit at every corner (0.74, 1.32 and 0.56 C), as the finding says.
   * - DR2
     - An offset at the input of A1 adds Vos/R to I_PTAT (4.7 % per 2 mV at -40 C, 3.0 % at 90 C), which calibration cannot remove. 2 mV gives 3.06 C while both offset rows pass.
     - serious
     - The systematic offset of A1 plus its finite-gain error stays within 0.3 mV at every corner, temperature and supply end (at least 66 dB of DC gain), with a random sigma near 0.5 mV. A2 keeps the 2 mV of the specification.
     - Partly, for A1 alone. ``own_a1_vos`` holds A1's systematic offset, finite gain included, within 0.3 mV at its bank's gate voltage at tt, slow and fast, -40, 27 and 90 C and 1.14 and 1.32 V, ``own_a1_gain`` its gain at 66 dB there, and ``own_a1_vos_sigma`` its random offset at 0.6 mV (``benches/amp.sp`` and ``benches/amp_offset.sp``). Since ``a1amp`` is drawn, these rows are judged on its extracted netlist (``parasitics = "rc"``), whose offset holds the drawn source, tail and load wiring: -0.025 mV at worst (slow, 90 C, 1.14 V), 73.84 dB of gain and a sigma of 0.460 mV (doc/tsfe.rst, reference amplifiers). In the closed loop ``own_ptat_vos`` holds ``ptat_vos_mv`` of the ``dc`` bench, without mismatch, within 0.3 mV at tt, slow and fast, -40, 27 and 90 C and 1.14, 1.2 and 1.32 V on the schematic of tsfe (worst -0.049 mV at fast, 90 C and 1.14 V), and ``offset_sigma_ptat`` reads 0.368 mV at worst. On the extracted block ``own_ptat_vos`` reads -0.049 mV at worst (fast, 90 C, 1.14 V) and ``offset_sigma_ptat`` 0.349 mV (CI run at 9598fc9). The effect on the temperature error, the mismatch stretch row among them, is not traced yet.
   * - DR3
     - Once I_CTAT exceeds 2 I_PTAT the loop stops counting and returns 0 as a valid reading (ratio 1.1 with A1 10 mV off, at -40 C).
     - serious
     - The loop refuses 0 and 512 counts as clipped. The design keeps N(-40 C) at or above 32 and N(90 C) at or below 480 at every corner. The offset study applies its offsets with the polarity that raises the PTAT current.
     - On the schematic. ``readout/sigma_delta.tcl`` refuses a count of 0 or 512, and a loop whose integrator has run away (a loop clipped at the top reads 511). ``tests/readout.test`` holds a clipped reading at each end (``clipped_low``, ``clipped_high``), a reading just inside each end, and the clip test itself at 0, 1, 511 and 512 counts. N(-40 C) is 114 to 116 and N(90 C) 377 to 383 at tt, slow and fast. The offset study (doc/offset.rst) applies its offsets with the polarity that raises the currents, and none of its 27 cases on the extracted block clipped: N(-40 C) 109 to 194 and N(90 C) 371 to 432.
   * - DR4
     - An injector that never releases is also present in the DC solution the start-up bench compares with. ``settle_pct`` reads 0 % while 100 nA into ``ptat_a`` moves the calibrated error by -2.0 C at 90 C.
     - serious
     - The injector gate is labelled ``su_gate``, and the ``dc`` bench prints its off margin (``su_gate_margin_mv``) at every corner, temperature and supply end. Its leakage at the fast corner, 90 C and 1.32 V must stay below 0.05 % of I_PTAT (an off lv NMOS of 0.5/1 um leaks about 6 nA there).
     - Covered on the extracted block. The injectors' gate is ``su_gate``. ``own_su_gate_margin`` holds ``su_gate_margin_mv`` at 20 mV or more at every corner, temperature and supply end (least 50.2 mV at fast, -40 C and 1.32 V), against a limit of 104 mV at which the three injectors leak 0.05 % of I_PTAT. ``own_su_leak`` holds the leakage, measured by replicas of the injectors in the ``dc`` bench, at 0.05 % at the fast corner, 90 C and 1.32 V (0.0079 %). ``tests/dc_post.test`` holds cases just past both limits. On the extracted block the least margin is 48.3 mV (fast, -40 C, 1.32 V) and the leakage 0.0083 % (CI run of c37fdbc).
   * - DR5
     - A temperature sweep that stops at -20 C with "timestep too small" leaves two rows, and the readout reports +0.43 C as a pass.
     - serious
     - One operating point is run per temperature. The ``tempsense`` command exits non-zero unless all 14 points are present and each PTAT output is above half the hand figure.
     - On the schematic. ``readout/tempsense.tcl`` runs one operating point per temperature in one ngspice run and exits 1 unless all 14 points are present and every PTAT output is above half of the hand figure. ``tests/tempsense.test`` holds a table with 13 points, a point printed twice, a garbled point, a PTAT output just below and one just above half of the hand figure, a missing hand figure, and the whole command run on a garbled ngspice output, on 13 points and on an error line.
   * - DR6
     - Four mirror devices at 0.25 % each give exactly the 0.5 % limit, and a 40-sample sigma that scatters by about 11 % fails at one of the 18 points more often than not.
     - serious
     - Each device is sized for a current sigma of 0.18 % at -40 C (about 130 um2 for a PMOS unit).
     - The device part is covered. ``sizing/size.tcl`` sizes every unit for 0.18 % at -40 C with 10 % margin and refuses a choice above it (``tests/size.test``), which gives 8/20 (PMOS, 0.14 %) and 10/64 (NMOS, 0.16 %). The own rows ``own_mirror_*_sigma`` hold the ratio of every output of ``mp_ptat``, ``mp_ctat``, ``mn_ptat`` and ``mn_ctat`` to its reference at 0.3 % or less over 40 fixed-seed samples at tt, -40, 27 and 90 C (0.137 to 0.205 % in ``make test`` at commit 4bd00fb), and ``tests/pelgrom.test`` compares one bank's schematic sigma with the hand figure. On the schematic of tsfe, ``mirror_sigma_ptat`` and ``mirror_sigma_ctat`` read 0.343 % and 0.237 % at worst (slow, -40 C). The extracted block is not covered yet: step 5.
   * - DR7
     - At the fast corner and 90 C the seven unit legs draw 18.4 uA. With 4 uA of amplifiers and 0.3 uA of start-up the block reaches 24.1 uA before any cascode bias, and 25.4 uA at a ratio of 1.2.
     - serious
     - The budget is set at that corner. Amplifiers, bias, cascodes and start-up together get at most 5.5 uA, and the CTAT to PTAT ratio stays at 1.1 or below. Nine ``rptat`` segments free about 2 uA if more is needed.
     - Covered. ``sizing/size.tcl`` refuses a choice whose supply current at the fast corner and 90 C exceeds 25 uA (21.41 uA at the choices of ``monitor_1u``, ``tests/size.test`` holds a case just past it), refuses more than 2.0 uA for either amplifier there,, and ``own_a1_idd`` and ``own_a2_idd`` hold each amplifier with its bias at 2.0 uA there on the schematic. On the schematic of tsfe, ``supply_current`` reads 21.95 uA at the fast corner and 90 C, and on the extracted block 21.81 uA there, its worst, with ``own_a1_idd`` 1.86 uA and ``own_a2_idd`` 1.38 uA at fast, 90 C and 1.32 V on the extracted amplifiers (CI run of c37fdbc).
   * - DR8
     - The amplifier pair has no pSD tie within 20 um (rule LU.b), the ntap ring is not one, and the bulk port has no labelled metal. ``ain`` and ``ain_ring`` fail DRC and LVS on the first run.
     - serious
     - ``diffpair`` draws its own labelled ptap tie inside the ring. Taps follow the device type (ntap for PMOS, ptap for NMOS).
     - Covered. ``diffpair`` draws a ptap ring of its own around an NMOS quad, labelled ``BULK``, and an ntap ring in an NWell around a PMOS quad. The items ``drc:ain``, ``drc:ain_ring``, ``drc:a1_pair``, ``drc:a1_pair_ring``, ``drc:a2_pair``, ``drc:a2_pair_ring`` and the ``lvs`` items of the same cells pass, and so do ``drc:mn_ptat``, ``drc:mn_ctat`` and their ``lvs`` items, whose tap is ptap.
   * - DR9
     - The CTAT loop has about twelve times the gain of the PTAT loop, and A2 cannot copy the compensation of A1.
     - minor
     - Each amplifier gets its own compensation, and each loop a stability bench at every corner.
     - On the schematic. A2 has its own compensation and a quarter of A1's input gm. ``benches/loop.sp`` breaks each loop at its amplifier's output, and ``own_ptat_loop_pm`` and ``own_ctat_loop_pm`` hold both phase margins at 45 degrees or more at tt, slow and fast and -40, 27 and 90 C (least 58.7 and 62.7 degrees, both at fast and -40 C). ``tests/loop.test`` runs the bench's loop-gain lines on a loop with a closed-form margin. The loop bench now runs the extracted ``a1amp`` and ``a2amp`` inside the schematic of ``tsfe_core``. Its operating point fails at 90 C there (finding B7), so both loop rows stand in ``signoff/pending``, while the points that converge give at least 58.2 degrees (PTAT) and 60.1 degrees (CTAT, both at fast and -40 C, ``signoff sim signoff/tsfe.toml loop --samples 0`` with 1e12 ohm of ``rshunt`` and ngspice's transient fallback cut to 2 ns, on a scratch copy of commit cf20be6; seven of nine points converged). The amplifier bench prints each amplifier's own margin into its bank's gate capacitance on the extracted cells (51.3 degrees at least for A1, 83.9 for A2). The loop bench now runs the extracted ``tsfe_core``, ``a1amp`` and ``a2amp``. Its operating point fails at 90 C at every corner, and in some runs at one more point that moves between extractions, and at the other points the margins are at least 57.8 degrees (PTAT) and 54.9 degrees (CTAT, both at fast and -40 C, CI run at 9598fc9). The rows stay in ``signoff/pending``.
   * - DR10
     - Four single-unit devices in ``abba`` order cannot share one centroid.
     - minor
     - ``abba`` splits every device into two fingers placed mirror-symmetric (A B C D D C B A). The client's exact call is a test.
     - Covered. ``tests/mirror.test`` runs the client's exact call and checks its rows of fingers (``client_row``: MA1 MB1 MC1 MD1 MD2 MC2 MB2 MA2), the order of ``abba`` and ``{1 2 1}``, and that two fingers swapped in either order fail the centroid check (``swapped_fails``, ``swapped_fails_other_order``, ``swapped_inner_fails``). ``mp`` passes DRC, LVS and extraction. The check of centroid order on the drawn layout comes with the layout check of step 8.
   * - DR11
     - Cascoding only the sourced PMOS outputs leaves about 0.5 V of drain difference to the leg that feeds the sink bank, worth about 0.6 % of mirror error.
     - minor
     - Every device of one current sees the same drain voltage, either all cascoded or all uncascoded with matched drains.
     - On the schematic. Both sink banks are cascoded, and the units of each source bank have matched drains (0.43 to 0.77 V over the corners, against the 0.6 V of the sourced output). ``mirror_error`` reads 0.195 % at worst (fast, 90 C) against 0.5 %, and ``own_mirror_error_vdd_ends`` 0.22 % at the supply ends. The crossing case of finding B4 is mended. The extracted block is not covered yet: step 5.
   * - DR12
     - The start-up bench guards against a dead block with the hand figure alone and has nothing to compare with when the figure is missing.
     - minor
     - An absolute floor of 0.5 uA is added, and the bench fails when the hand figure is missing.
     - Covered on the extracted block. ``benches/startup_post.tcl`` prints ``settle_pct`` as 100 and ``startup_dead`` as 1 when the DC solution's PTAT or CTAT output is below half of the hand figure, when any output is below 0.5 uA, or when the hand figures are missing. ``tests/startup_post.test`` holds a case of each, just past each limit. The bench runs on the extracted block: at all 27 points of the CI run of c37fdbc it printed ``startup_dead`` as 0, and ``startup`` read 0.11 % at worst (slow, 27 C).
   * - DR13
     - The start-up row ramps only to 1.2 V and never to the ends of the supply range.
     - minor
     - The crossing study runs the start-up bench at the slow corner, -40 C and 1.14 V, and at the fast corner, 90 C and 1.32 V. Case R2.2 extends this to every corner and temperature.
     - Partly. ``own_startup_vdd_ends`` ramps to 1.14 V and 1.32 V at every corner and temperature, on the schematic (worst 0.59 % at slow, 90 C and 1.14 V) and on the extracted block (worst 0.58 % there, CI run of c37fdbc). The crossings sf and fs were run outside CI at both ends (worst 0.25 % at sf, 90 C and 1.14 V, doc/tsfe.rst). The crossing study on the extracted block is step 9.
   * - DR14
     - Conversion starts 20 us after the ramp, where a 1 % residual in I_PTAT is worth up to 1.8 C.
     - minor
     - The start-up bench prints the mean PTAT error over the conversion window. Case R2.1 puts a limit on its effect.
     - Covered on the extracted block. The ``startup`` bench prints the mean error of each of the four outputs over the conversion window, and ``own_temp_error_transient`` (case R2.1) holds the effect on the reading to 2 C: 1.55 C at worst (slow), the same as the DC ``temp_error`` there (CI run of c37fdbc).
   * - DR15
     - Three record errors: ``ptat_a`` was called an emitter node, two lab records did not match their decks, and the CTAT squares were quoted as 1,300 against 1,200 in the deck.
     - minor
     - Corrected in the plan and the lab notes.
     - No test applies. The sizing script of step 4 derives the ``rctat`` squares again from the kit's models.
   * - DR16
     - The CI estimate leaves out the 560 operating points of the mismatch stretch row and the whole-block rebuild for every fault against a spec row.
     - minor
     - The first recorded full run sets the figures.
     - Covered. Every CI run prints the time of each check. The clean clone of c37fdbc took 2,220 s on two cores with the 40 mismatch samples of the tempsense bench and the cell faults (spec 1,798 s, faults 98 s, doc/tsfe.rst, Run time); the block faults, four entries that each draw the whole block again, brought the clean clone of 7bb71b4 to 2,624 s (faults 480 s), under the 50 minutes of the budget (doc/tsfe.rst, Run time).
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
     - Covered on the extracted block. The tempsense bench feeds the readout the mean of each cycle of the transient currents in the conversion window after the start-up bench's ramp, for the calibration at -40 C and at every other temperature. ``own_temp_error_transient`` reads 0.26, 1.55 and 0.67 C at tt, slow and fast against 2 C on the schematic, and 0.40, 1.55 and 0.37 C on the extracted block (CI run of c37fdbc).
   * - R2.2
     - Start-up is simulated only with ramps to 1.2 V. The ``dc`` bench reaches 1.14 V as a DC solution, which can find the running state where a ramp from zero would stall or settle too late.
     - not graded in the second review
     - The start-up bench also runs with ramps to 1.14 V and 1.32 V at every corner and temperature, held to the 1 % of the ``startup`` row in the own row ``own_startup_vdd_ends``.
     - Covered on the extracted block. ``own_startup_vdd_ends`` reads 0.59 % at worst (slow, 90 C and 1.14 V) against 1 % over 18 points, from the same ``startup`` bench with the ramp ending at each supply. On the extracted block it reads 0.58 % at worst, at the same point (CI run of c37fdbc).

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
     - A1 and A2 drive the gates of the source banks. The sink banks are cascoded and self-biased, with their lower gates on the reference drain, so their leakage is taken from the feed leg and stays in the ratio.
     - On the schematic. ``benches/mirror.sp`` prints the leakage of each bank (``BANK_gate_leak_pct``), and in the block ``mirror_error`` reads 0.321 % at the fast corner and 90 C against 0.5 %, with the sink banks' leakage included. The extracted block is not covered yet: step 5.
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
   * - B4
     - At the crossing of slow MOS with fast passives and HBT, 90 C and 1.14 V, the feed leg of ``mn_ptat`` has its drain at 0.706 V and 0.43 V across it at a source-gate voltage of 0.83 V. ``IPTAT_SNK`` falls 0.76 % below ``IPTAT_SRC``, and line regulation reads 0.444 %. No row judges the mirror error away from 1.2 V, and at 1.2 V the ratio is 0.336 % off.
     - minor
     - The cascodes of both sink banks are biased from the CTAT bank's feed node through 23 segments of ``rsnk``, a drop that falls with temperature, and the PTAT feed enters 10 segments above its lower gates (doc/tsfe.rst, sink bias).
     - On the schematic. ``own_mirror_error_vdd_ends`` holds the mirror error within 0.5 % at 1.14 and 1.32 V at tt, slow and fast (0.22 % at worst, fast, 90 C, 1.32 V). The crossings stay in the crossing study (``studies/crossings.toml``, ``make study-crossings``): 0.23 % at worst (fs, -40 C, 1.14 V) and 0.062 % of line regulation at sf and 90 C, from ``signoff sim studies/crossings.toml dc --schematic --samples 0`` at commit 729d603. The extracted block is not covered yet: step 5.
   * - B5
     - The amplifier bench read the common-mode gain from the output step of a 4 mV DC sweep of the servo's target. The input then moves by under 1 uV, within the solver's tolerance, and one clean build's extraction order read -240 dB for A2 at slow, 90 C and 1.32 V while the same deck read 72 dB on another build.
     - serious
     - The bench reads the gain by one AC point at 0.01 Hz at each of the six common modes, each in a new plot, and prints the least only when all six are finite. A first attempt with AC (rshunt of 1e13 ohm, issue 16) lost its operating point at tt, 90 C and 1.32 V on one build; the reading now shares the ``ac`` operating point of both amplifiers and converged at all 18 points on the schematic and on the extracted cells.
     - Covered. ``tests/amp.test`` runs the bench's marked lines on stand-in amplifiers of known gain with the least at either end of the range and inside it (within 0.1 dB), and on a missing output vector, an operating point that fails at one common mode and a nan reading, each of which must print no figure. On the kit's models at tt, 27 C and 1.2 V it compares the reading with a DC reading of 40 mV output steps at tight tolerances within 1 dB (``second_method``: 0.13 dB for A1 and 0.04 dB for A2 at commit cf20be6). The output-range rows still read the gain from 5 mV DC steps; their margins did not move with tighter tolerances at tt, 27 C and 1.2 V, and no test plants a glitch there.
   * - B6
     - In one ngspice run that steps the temperature with ``option temp``, the slow corner at -20 C, run after -40 C and -30 C, settled with I_PTAT 2.4 % low, and a fresh run at -20 C did not.
     - serious
     - The tempsense deck resets the circuit before each temperature. The mismatch draw survives the reset (sample 17 reads the dc bench's currents at -40 C and 90 C).
     - The tempsense bench. No test plants the history, because it needs the simulator.
   * - B7
     - The operating points of the block's benches are fragile. A netlist change that does not touch the circuit (a few dummy instances more, or another resistor array) moves which point fails: at commit b134c9d the dc bench lost one mismatch sample at slow and -40 C at 0.67 V of its VDD sweep, the loop bench lost tt and 90 C, and the amplifier bench lost its common-mode sweep at tt, 90 C and 1.32 V. Each failure starts with the temperature limiting of the npn13G2 model receiving NaN on its thermal node during the first Newton iterations. About a third of the dc bench's runs at slow reach their sweep points only through ngspice's transient fallback.
     - serious
     - Mended at the root (issue 26). Every operating point of the block's benches is reached by a sweep of VDD from 0 V, with gmin stepping allowed only below ``low_v`` (0.57, 0.43 and 0.30 V at -40, 27 and 90 C: Vbe of one npn13G2 unit at 1 nA, less 40 mV), where the block has one solution, and every later point converged by Newton from the point before. A sweep that stops short or needs a homotopy above ``low_v`` is repeated with the other linear solver and in 2, 1 and 0.5 mV steps instead of 5 mV. Runs that need more than the sweep (the loop bench's AC runs, the tempsense bench's op at each temperature) start from the sweep's solution as node sets, written by ``wrnodev``, with Newton alone, given again after each ``reset``; the amplifier bench starts every analysis from its first op the same way. Runs without an AC or transient analysis read the netlist without its capacitors. No run may use ngspice's transient operating point. The transients start from the unpowered block. ``benches/solve.tcl`` holds the method and doc/tsfe.rst (Operating points) describes it. Tried first and dropped: Newton alone at the sweep's first point (NaN at 90 C on the loop bench, with every output at 0 V too), gmin stepping at the first point only (three samples at slow and -40 C needed it between 10 and 50 mV at every step), node sets from an operating point at 0 V (the sweep's first point still failed), and ngspice's DC sweep of temperature (failed at its second point at every step down to 0.5 C).
     - Covered. Every sign-off run prints the sweep step that each dc point used, and ``tests/solve.test`` holds the retry rules on stand-in ngspice runs. ``make study-reorder`` (doc/reorder.rst) ran four fixed re-orderings of the extracted netlists, three permutations of the element lines and one with every wire piece renamed; all 656 points of dc, startup, loop, tempsense, amp and amp_offset (corner points and the mismatch samples of slow and -40 C) converged without an error and without the transient operating point, and every figure was printed (study run of 25 December 2026 on the sign-off build of the CI run of ae9a41b, benches of c37fdbc). Nineteen corner figures moved past the study's tolerance without a failed point: dc offsets by 1.4 to 19.9 uV, a second sweep in 2 mV steps at three startup points, two amplifier output margins by one step of the servo sweep, and the amplifiers' unity-gain frequencies, which no row reads, by 0.15 to 0.34 % at three points.
   * - B8
     - Slow HBT with fast resistors, MOS typical: the extracted block reads -2.61 C at 90 C against the 2 C of ``temp_error``.
     - serious
     - Listed, not mended.
     - ``lismat:study:crossings`` in ``signoff/pending``, and doc/tsfe.rst (Crossing corners), from ``signoff sim`` at e0aa1ac.

Review of the block layout plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The sink bias could not reach its target with one resistor. ``snk_p`` spans 147 mV from -40 C to 90 C at tt (250 squares), and 150 squares break ``mirror_error`` at slow, -40 C and 1.2 V (0.736 %).
     - serious
     - The bias is chosen by the worst mirror error over five corners, three temperatures and three supplies, with a drop that falls with temperature where one resistor leaves too little margin.
     - On the schematic. Every attempt is recorded in doc/tsfe.rst (sink bias). The cascodes of both sink banks sit on ``snk_c``, biased by I_CTAT through 23 segments of ``rsnk``, and the worst of 45 points is 0.23 % against 0.5 % (``signoff sim studies/crossings.toml dc --schematic --samples 0`` at commit 729d603). ``own_mirror_error_vdd_ends`` holds the supply ends at tt, slow and fast. The extracted block is not covered yet: step 5.
   * - L2
     - The cells of the block at the schematic's sizes come to about 45,000 um2 before routing, over the 0.04 mm2 stretch row.
     - serious
     - Every cell is counted, the Miller capacitors go over other circuitry, the amplifiers' bias units get shorter and long rows are folded.
     - In part, and the row misses. ``lismat::mirror -rows`` folds a bank, and ``mn_ptat`` and ``mn_ctat`` are drawn in two rows (273.6 um against 402 um). A1's bias bank is folded into five rows of 132.9 um, A2's units are shortened to 2/16 and folded into two rows of 155.0 um, each Miller capacitor lies over its bias bank, routing channel and nulling resistor, and the loose devices fill the length that the source banks leave. The block is drawn (``lismat::block tsfe -config monitor_1u``), and the stretch row ``area`` is printed from its outline: 83,511 um2 against 40,000 um2 (signoff run at b311885). The cells alone come to 51,203 um2, so the row cannot be met at these sizes. doc/tsfe.rst (block layout) gives every cell's area and the space left in the top level.
   * - L3
     - The loop bench breaks each loop at an amplifier's output on ``tsfe_core``, ``a1amp`` and ``a2amp``, which a flat block does not have.
     - serious
     - The layout keeps the schematic's hierarchy.
     - Covered. The top cell ``tsfe`` holds ``tsfe_core``, ``a1amp`` and ``a2amp``, each a cell of ``signoff/tsfe.toml`` with its own layout, and LVS matches ``tsfe`` (335 devices) and ``tsfe_core`` (207 devices) with ``blocks/tsfe/tsfe.spice`` (signoff run at b311885). The loop bench runs on the three extracted cells. Its rows ``own_ptat_loop_pm`` and ``own_ctat_loop_pm`` stay in ``signoff/pending``, because its operating point fails at 90 C (finding B7). doc/tsfe.rst names the joining wires of the top cell that the loop bench leaves out.
   * - L4
     - ``snk_p`` and ``snk_c`` are nets inside ``xcore``, and a probe of them voids the run.
     - serious
     - Only top-level nets of ``tsfe`` are probed, each labelled in the top cell.
     - Covered. Every probed net (``ptat_a``, ``ptat_b``, ``ctat_b``, ``pgate_p``, ``pgate_c``, ``su_gate``, ``a1_bias``, ``a2_bias``) is a top-level net of ``tsfe`` and is labelled on Metal4 in the top cell (``tests/block.test``, case ``probed_labels``), and no bench probes a net inside ``xcore``. A probe read through an E source made the missing node afresh and rshunt held it at 0 V, so the dc bench now stops with an error when a probed net reads exactly 0 V over its sweep. ``tests/probe.test`` runs the dc bench on a stand-in tsfe without ``ctat_b``, ``a1_bias`` or ``su_gate`` and sees each run fail.
   * - L5
     - 300 um of minimum-width Metal2 carrying 3 uA drops 0.40 mV, which alone breaks ``own_ptat_vos``.
     - serious
     - Kelvin taps from Q1 and the resistor heads to the amplifier inputs and labels, and every current-carrying wire near a sense point under about 15 ohm.
     - Covered. ``ptat_a``, ``ptat_b`` and ``ctat_b`` have a forcing track and a sense track each in ``tsfe_core``, joined only at Q1's collector spine (past the strap to the 1x unit) and at the heads of ``rptat`` and ``rctat``, and the amplifier inputs and top-level labels are on the sense tracks. The worst current-carrying wire between a sense point and its device is the 11.5 ohm of strap and Via3 inside ``qsense`` (33 uV at 2.90 uA, hand figure in doc/tsfe.rst), and ``own_ptat_vos`` reads -0.049 mV at worst on the extracted block (fast, 90 C, 1.14 V, signoff run at b311885).
   * - L6
     - The plan said the schematic items keep running once the layout exists, which signoff does not do.
     - minor
     - The schematic's figures stay in the documents with their runs.
     - For the amplifiers. doc/tsfe.rst gives every own row of A1 and A2 on the schematic beside its extracted figure, each with its run. The block is not covered yet: step 5d.
   * - L7
     - A patch to a primitive reaches every cell drawn with it, the amplifiers' loads and the bias resistors too.
     - minor
     - Each patch names the one cell or instance it breaks.
     - Covered. ``tests/faults/mirror_finger_halved.patch`` halves a finger only where the cell being drawn is ``mp_ptat``, and ``tests/faults/rppd_segment_shorted.patch`` shorts a segment only in ``rref``; ``lismat/hbt_array.tcl`` draws ``qsense`` alone. On patched copies of c37fdbc the other banks' error rows held within 0.011 % and ``rptat`` met its hand row (doc/lismat.rst).
   * - L8
     - One make rule redraws all 18 cells (66 s) on any change, so five block faults cost at least 5.5 minutes before the block is drawn.
     - minor
     - A make rule per cell.
     - Covered. Each cell has its own rule in the ``Makefile`` with the files its drawing reads, so ``make qsense.gds`` draws qsense alone, and a ring cell redraws only its inner cell with it. ``make cells`` draws every out-of-date cell in one Magic session. After a change to ``lismat/hbt_array.tcl`` it draws qsense and qsense_ring in 9 s, against 52 s for every cell (8 cores, at commit 729d603).
