tsfe front end
==============

tsfe holds the PTAT and CTAT current references of the temperature sensor. The PTAT core regulates Vbe(1x) - Vbe(8x) of ``qsense`` across the PTAT resistor of ``rref``, and the CTAT loop puts Vbe of the 1x unit across the CTAT resistor of ``rref``. Both currents leave the block through a PMOS source bank and an NMOS sink bank, and a behavioural sigma-delta loop reads the four output currents. The cells drawn so far are ``qsense``, ``rptat``, ``rctat`` and ``rref``, the PMOS source banks ``mp_ptat`` and ``mp_ctat``, the cascoded NMOS sink banks ``mn_ptat`` and ``mn_ctat``, and the input pairs of A1 and A2 (``a1_pair``, ``a2_pair``) with their ntap rings (see the reference manual of lismat). The rest of the amplifiers, the start-up circuit, the block's layout and its benches are not built yet, and every row that needs them stands in ``signoff/pending``.

The gates of every bank must be driven by an amplifier output or a buffer, never wired to a reference drain, because the banks' gate leakage reaches 0.35 % of the unit current at the fast corner and 90 C. A1 and A2 drive the source banks. The sink banks need a gate driver and a cascode bias of their own, which the schematic of step 4 adds.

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

Benches still to be built
-------------------------

The start-up and temperature benches must hold two rules beyond the specification's rows. They come from the second review of the plan and stand as own rows of ``signoff/tsfe.toml``, which fail until the benches exist.

``own_startup_vdd_ends``
   The ``startup`` bench runs with the VDD ramp ending at 1.14 V and at 1.32 V as well as at 1.2 V, at every corner and at -40, 27 and 90 C. Every output must be within 1 % of its on-state DC value at the same supply 20 us after the ramp. A DC solution at 1.14 V does not show that the block starts from zero there, so only the ramp can cover this.

``own_temp_error_transient``
   The readout is run on the four transient output currents of the conversion window (20 us after the end of the ramp, 51.2 us long), for the calibration at -40 C and for every other temperature, and the resulting temperature error must stay within 2 C. The ``tempsense`` row reads settled DC currents, so it cannot see a start-up tail that has not died out when conversion starts. The ``startup`` bench also prints the mean error of the CTAT outputs over that window, beside the PTAT one.
