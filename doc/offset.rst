The offset study
================

The thesis "Low-voltage CMOS temperature sensor design using Schottky diode-based references" varies the input offset of the amplifiers of its current references by 0, 5 and 10 mV (chapter 4, figures 4.5 and 4.6) and reports temperature slopes of 2.14 to 2.27 counts/C from its simulations (section 5.5). ``make study-offset`` repeats the study on the extracted tsfe. The thesis's figures are printed beside ours for comparison only: its readout, references and process are not ours.

Method
------

``studies/offset_study.tcl`` copies the extracted netlist of tsfe from the tempsense point of each corner of the last sign-off run (``build/signoff/tsfe/spec/tempsense/CORNER``) and edits the copy only. It finds the input devices of each amplifier in the flat extracted netlist, the MOS devices whose gate is a piece of the sensed net (``ptat_b`` for A1, ``ctat_b`` for A2) and whose drain or source lies on a net of that amplifier (``xa1_...``, ``xa2_...``), moves each gate to a node of its own and puts a voltage source between that node and the gate's old node. The source holds the gate V below the sensed node, so the amplifier, which holds its two gates equal, holds the resistor side V above ``ptat_a``: the polarity that raises the PTAT and CTAT currents (design review DR3). Each of the nine cases of 0, 5 and 10 mV at A1 and A2 runs the tempsense bench's DC table from -40 to 90 C in 10 C steps (``tclsh readout/tempsense.tcl dc``, the bench without its transients) and reads it with the constants of ``readout/constants.tcl``, fitted once on the schematic and never fitted again. A case whose bench fails, whose sweep stops short or whose reading clips is printed as failed with the bench's message, never as a slope.

Before the cases the study checks its own sources at tt and 27 C: +5 mV at A1 must raise the sourced I_PTAT by 5 mV over the hand resistance of ``rptat`` (260 ohm/sq times 96 squares, 24.96 kohm) within 5 %, and -5 mV must lower it; the same at A2 for I_CTAT over ``rctat``. The study fails otherwise. In the run below: +0.1977 uA against 0.2003 uA at A1 (-1.3 %), +0.0160 uA against 0.0160 uA at A2 (-0.4 %), and both negative offsets lowered their currents.

``tests/offset_study.test`` holds the netlist edit on a small flat netlist (the source at each input named, with its sign, every other line unchanged, and a failure for a netlist without A1's or A2's input devices, without the subcircuit tsfe, or with an offset that is no number), the readout table (a missing, short, doubled, foreign, garbled and NaN line each fail), the largest error in both orders, and the check's judgement just inside and just past 5 % on each side and with the wrong sense. CI runs the check and the case of 0 and 0 mV at tt after the sign-off (``make study-offset CORNERS=tt CASES=zero``, about 40 s on one core).

Results
-------

``make study-offset`` (tt, slow and fast, all nine cases) with ``studies/offset_study.tcl`` as committed with this report, on the sign-off build of the clean-clone CI run of ae9a41b, 25 December 2026: 27 cases and the check in about 9.5 minutes on one core, none failed. The error is the largest calibrated error over -40 to 90 C by magnitude.

.. list-table:: Slope (counts/C), N(-40 C), N(90 C) and error (C); the thesis reports 2.14 to 2.27 counts/C
   :header-rows: 1

   * - A1, A2 (mV)
     - tt
     - slow
     - fast
   * - 0, 0
     - 2.0462, 115, 381, 0.40
     - 2.0231, 114, 377, 1.56
     - 2.0462, 117, 383, 0.37
   * - 0, 5
     - 2.0385, 113, 378, 0.50
     - 2.0231, 111, 374, 1.56
     - 2.0462, 114, 380, 0.37
   * - 0, 10
     - 2.0308, 111, 375, 1.03
     - 2.0154, 109, 371, 2.08
     - 2.0385, 112, 377, 0.50
   * - 5, 0
     - 1.9231, 156, 406, 8.39
     - 1.9154, 154, 403, 8.92
     - 1.9385, 157, 409, 7.35
   * - 5, 5
     - 1.9154, 154, 403, 8.92
     - 1.9077, 152, 400, 9.44
     - 1.9308, 155, 406, 7.87
   * - 5, 10
     - 1.9154, 151, 400, 8.92
     - 1.9077, 149, 397, 9.44
     - 1.9231, 152, 402, 8.39
   * - 10, 0
     - 1.8231, 193, 430, 15.18
     - 1.8077, 191, 426, 16.22
     - 1.8308, 194, 432, 14.66
   * - 10, 5
     - 1.8154, 191, 427, 15.70
     - 1.8000, 189, 423, 16.74
     - 1.8231, 192, 429, 15.18
   * - 10, 10
     - 1.8154, 188, 424, 15.70
     - 1.8000, 186, 420, 16.74
     - 1.8231, 189, 426, 15.18

The slope changes by -0.0223 counts/C per mV at A1 and -0.0015 per mV at A2 at tt (the change from 0 to 10 mV with the other amplifier at 0 mV, divided by 10), and by -0.0215 and -0.0008 at slow and fast. One count over the 130 C span is 0.0077 counts/C, so A2's figure is one or two counts and its cases move the slope in steps of one count. The largest error of the table is 16.74 C (slow, 10 mV at A1 and 5 mV at A2, the same as 10 and 10 mV).

Hand check of one case, tt, 5 mV at A1: the count is N/M = (2 I_PTAT - I_CTAT) / (I_PTAT + I_CTAT) (doc/tsfe.rst, Readout). With the bench's currents at 0 mV (I_PTAT 1.683 and 2.622 uA, I_CTAT 2.442 and 1.886 uA at -40 and 90 C) and I_PTAT raised by the 0.198 uA of the check at both temperatures, the counts are 156.2 and 408.5 and the slope 1.941 counts/C, against 156, 406 and 1.923 from the study. The hand figure holds the added current constant, while the resistor's rise with temperature makes it smaller at 90 C.

Why A1 matters more than A2
---------------------------

In the Kelvin-to-Celsius form the count moves with the logarithm of either current by the same amount and opposite sign: d(N/M)/d(ln I_PTAT) = 3 I_PTAT I_CTAT / (I_PTAT + I_CTAT)^2 = -d(N/M)/d(ln I_CTAT). What differs is how much of each current one millivolt moves. A1's offset adds to the voltage across ``rptat``, which is only the Vbe difference of the core, 53.8 mV at 27 C, so 1 mV adds 1.8 % to I_PTAT (0.198 uA for 5 mV in the check, on 2.17 uA). A2's offset adds to the voltage across ``rctat``, a whole Vbe of about 0.69 V, so 1 mV adds 0.15 % to I_CTAT, 12 times less. The added current is nearly constant in temperature, so against the PTAT current it is largest at -40 C: it raises the count at -40 C more than at 90 C and lowers the slope, and the calibration at -40 C with the fixed gain turns the slope change into an error that grows to 90 C, 8 C for 5 mV. This is design review finding DR2; the own rows hold A1's offset to 0.3 mV systematic (``own_a1_vos``) and about 0.5 mV random (``own_a1_vos_sigma``) for this reason.
