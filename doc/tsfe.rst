tsfe front end
==============

tsfe holds the PTAT and CTAT current references of the temperature sensor. The PTAT core regulates Vbe(1x) - Vbe(8x) of ``qsense`` across the PTAT resistor of ``rref``, and the CTAT loop puts Vbe of the 1x unit across the CTAT resistor of ``rref``. Both currents leave the block through a PMOS source bank and an NMOS sink bank, and a behavioural sigma-delta loop reads the four output currents. The cells drawn so far are ``qsense``, ``rptat``, ``rctat`` and ``rref``, the PMOS source banks ``mp_ptat`` and ``mp_ctat``, the cascoded NMOS sink banks ``mn_ptat`` and ``mn_ctat``, and the input pairs of A1 and A2 (``a1_pair``, ``a2_pair``) with their ntap rings (see the reference manual of lismat). The rest of the amplifiers, the start-up circuit, the block's layout and its benches are not built yet, and every row that needs them stands in ``signoff/pending``.

The gates of every bank must be driven by an amplifier output or a buffer, never wired to a reference drain, because the banks' gate leakage reaches 0.32 % of the unit current at the fast corner and 90 C. A1 and A2 drive the source banks. The sink banks need a gate driver and a cascode bias of their own, which the schematic of step 4 adds.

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
     - PTAT and CTAT current sourced out of the pin
   * - ``IPTAT_SNK``, ``ICTAT_SNK``
     - output
     - PTAT and CTAT current sunk into the pin

Sizing
------

``tclsh sizing/size.tcl monitor_1u`` runs the characterisation decks of ``sizing/`` on the kit's models (gm/ID, Vgs and gds of both MOS types, Vbe of one and eight npn13G2 units, one rppd segment, and a 40-sample mismatch run of a pair of each MOS type), derives the segment counts and unit sizes from the designer's targets in ``sizing/monitor_1u.choices.tcl``, and writes ``blocks/tsfe/monitor_1u.tcl``, which says that it is generated. A choice that breaks the supply budget, the unit sigma budget, an amplifier pair's offset target or a count bound of the readout is refused with a message that names the budget. For A1 and A2 it derives the unit counts of bias diode, tail and sink from their current multiples, the second stage's finger count from the balance of the first stage, the Miller capacitor from 1.5 gm1 C_load / gm6 and the nulling resistor from 1.4 / gm6, and ``tclsh blocks/tsfe/amps.tcl`` writes both netlists from ``monitor_1u`` (``make sizing`` runs both).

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

The resistors stay at 8 and 100 segments of 1 x 12 um. The source unit stays at 8 um, the floor of the choices, although 6 um would meet 0.18 % with 10 % margin at -40 C. The sink unit grows from 8 to 10 um, because the PTAT unit carries only 1.69 uA at -40 C. The readout slope is 2.046 counts/C at the typical corner. The supply current at the fast corner and 90 C is 21.41 uA against the 25 uA of the specification, with 3.11 uA for the two amplifiers. A1 needs a 4.95 pF Miller capacitor (58 um side) into 5.4 pF and A2 0.93 pF into 4.1 pF; both take the 58 um one, because the CTAT loop feeds back about 3.5 of A2's output and crosses well above A2's own unity-gain frequency. The nulling resistor comes to 451 squares for A1 and 389 for A2, so the drawn 460 squares are kept. The mismatch fit gave A_Vt = 3.76 mV um for the NMOS and 1.84 mV um for the PMOS against the kit's 3.9 and 2.2, and the script sizes with the larger of each pair.

Reference amplifiers
--------------------

A1 holds ``ptat_b`` equal to ``ptat_a`` and drives ``pgate_p``. A2 holds ``ctat_b`` equal to ``ptat_a`` and drives ``pgate_c``. Both are two-stage amplifiers with an NMOS input pair, written as the schematic subcircuits ``blocks/tsfe/a1amp.spice`` and ``blocks/tsfe/a2amp.spice``. Neither has a layout yet, so sign-off holds their rows on the schematic.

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

The input pair is the diffpair cell of the block (``a1_pair``, ``a2_pair``). Its load is a PMOS mirror, and the second stage is a PMOS common-source device whose current sink is an NMOS mirror of the bias diode. The NMOS bias diode, tail and sink are 2/32 units. A1 has its tail and its second stage at twice the bias current each (0.55 uA at tt and 27 C), a load of two 6/6 fingers a side and a second stage of four, so that the second stage sits at the load's diode voltage when the outputs balance. A2 has half the bias current in its tail, which lowers its input gm by four against A1, because the CTAT loop's core gain is about twelve times that of the PTAT loop. Its load is one 4/4 finger a side and its second stage eight, at twice the bias current. Each amplifier is compensated by a 58 x 58 um cap_cmim in series with 460 squares of rppd from the output to the first stage's output.

The bench ``benches/amp.sp`` runs each amplifier open loop at the gate voltage that its bank needs. An ideal core gives the corner's I_PTAT (dVbe over the extracted ``rptat``), I_CTAT (Vbe over ``rctat``) and the common mode Vbe. Each extracted bank, diode-connected at its current, sets the output voltage, which a DC servo through a 1e9 H choke holds while the loop stays open for AC. The bench ``benches/amp_offset.sp`` repeats only the offset, for the mismatch samples.

.. list-table:: Own rows of the amplifiers, on the schematic (``make test`` at commit 4bd00fb)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - A1, worst
     - A2, worst
   * - ``own_a1_gain``, ``own_a2_gain``
     - open-loop DC gain at the gate voltage
     - A1 66 dB (0.3 V of output range within 0.15 mV), A2 50 dB
     - 73.4 dB (slow, 90 C, 1.14 V)
     - 70.5 dB (slow, 90 C, 1.14 V)
   * - ``own_a1_out_low``, ``own_a2_out_low``
     - gate voltage less the lowest output at which the gain still meets its row
     - at least 100 mV
     - 124.9 mV (slow, 90 C, 1.14 V)
     - 284.8 mV (slow, 90 C, 1.14 V)
   * - ``own_a1_cm_gain``, ``own_a2_cm_gain``
     - least gain over an input common mode of 0.55 to 0.80 V
     - as the gain row
     - 71.4 dB (slow, 90 C, 1.14 V)
     - 68.6 dB (slow, 90 C, 1.14 V)
   * - ``own_a1_vos``
     - systematic input offset at the gate voltage, finite gain included
     - within 0.3 mV
     - -0.024 mV (slow, 90 C, 1.14 V)
     - 
   * - ``own_a1_vos_sigma``, ``own_a2_vos_sigma``
     - input offset sigma, pair and load, 40 fixed-seed samples at tt and 27 C
     - A1 0.6 mV, A2 2 mV
     - 0.444 mV
     - 1.082 mV
   * - ``own_a1_idd``, ``own_a2_idd``
     - supply current with the bias, fast corner and 90 C
     - at most 2.0 uA
     - 1.865 uA (1.32 V)
     - 1.335 uA (1.32 V)

Gain, output and common-mode rows are judged at tt, slow and fast, at -40, 27 and 90 C and at 1.14 and 1.32 V. The 2.0 uA of each amplifier is the 5.5 uA that the review left at the fast corner and 90 C for amplifiers, bias, cascode bias and start-up (DR7), less 0.3 uA of start-up and 1.2 uA held for the gate drivers and cascode bias of the sink banks, split over two amplifiers.

Stability is judged in the closed loops with the real load. Into the bank's gate capacitance alone (5.4 pF for ``mp_ptat``, 4.1 pF for ``mp_ctat``, from an AC run of the bank's schematic at tt and 27 C) and with unity feedback, the bench prints the unity-gain frequency and phase margin:

.. list-table:: Unity-gain frequency and phase margin into the bank's gate capacitance (``make test`` at commit 4bd00fb)
   :header-rows: 1

   * - Corner
     - A1 (kHz, degrees)
     - A2 (kHz, degrees)
   * - tt
     - 192 to 208, 58.0 to 58.9
     - 66.7 to 69.2, 86.1 to 86.5
   * - slow
     - 164 to 178, 62.7 to 63.6
     - 55.1 to 57.0, 87.2 to 87.7
   * - fast
     - 227 to 246, 52.7 to 53.8
     - 82.2 to 85.6, 84.5 to 84.9

Each range runs over -40, 27 and 90 C and 1.14 and 1.32 V. These are printed figures and no row judges them.

In the block the PTAT loop feeds back only about 0.15 of the output (gm of a source unit times rptat less the difference of the diode resistances), so its loop gain crosses far below the amplifier's unity-gain frequency. The CTAT loop feeds back about 3.5 (gm times rctat), which A2's lower input gm has to absorb.

Benches still to be built
-------------------------

The start-up and temperature benches must hold two rules beyond the specification's rows. They come from the second review of the plan and stand as own rows of ``signoff/tsfe.toml``, which fail until the benches exist.

``own_startup_vdd_ends``
   The ``startup`` bench runs with the VDD ramp ending at 1.14 V and at 1.32 V as well as at 1.2 V, at every corner and at -40, 27 and 90 C. Every output must be within 1 % of its on-state DC value at the same supply 20 us after the ramp. A DC solution at 1.14 V does not show that the block starts from zero there, so only the ramp can cover this.

``own_temp_error_transient``
   The readout is run on the four transient output currents of the conversion window (20 us after the end of the ramp, 51.2 us long), for the calibration at -40 C and for every other temperature, and the resulting temperature error must stay within 2 C. The ``tempsense`` row reads settled DC currents, so it cannot see a start-up tail that has not died out when conversion starts. The ``startup`` bench also prints the mean error of the CTAT outputs over that window, beside the PTAT one.
