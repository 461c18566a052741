Design review
=============

The plan was reviewed against the specification before design work began. Each fault below was found with a concrete failing case, and the table gives the fix and the test or run that covers it. Runs named here are signoff benches (``signoff sim signoff/ophfsk.toml BENCH --corner CORNER``) on the schematic unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - One resistively loaded pair at the fast corner gives about 4 V/V, an LO swing near 65 mV and a step near 50 mV against the 100 mV row.
     - high
     - Two cascaded pairs, AC-coupled between them, second-stage loads 2 kohm, 20 kohm lattice arms with 10 uA sinks.
     - Bench ``phase`` prints the preamplifier gain at 60, 80 and 100 MHz loaded by the real core at every corner. Bench ``step`` prints the LO swing at 20 mV input (``lo60_mv``, ``lo100_mv``). Row ``step`` at every corner.
   * - D2
     - 4 um2 quad devices with a 120 mV LO give 9.7 MHz of offset at 3 sigma.
     - high
     - LO of at least 250 mV, quad devices of 8 um2, load resistors of at least 32 um2, interstage AC coupling.
     - Row ``offset`` (bench ``offset``, 40 samples at the slow corner). Bench ``quadvos`` moves one quad device by 1 mV (delvto) with an 80 MHz tone at 20 mV and prints the output shift against I_T R_L/(pi A_LO), as ``quad_ratio``.
   * - D3
     - DATA stuck low fills the register with zeros, every prediction agrees and PASS rises on a dead chain.
     - high
     - A compare made while the register holds seven zeros counts as an error. The zero-error rows come from the bench's own comparison with the bits sent.
     - Bench ``corrupt`` prints ``flag_held``, a transistor run with the input held at the 60 MHz tone. The logic bench cases (held low, held high, inverted) belong to the logic bench, which is not built yet and is listed in signoff/pending.
   * - D4
     - With PASS as 48 clean compares in a row, a flip at bit 5 lets PASS recover. A 42-bit corrupt run ends before PASS can rise.
     - medium
     - PASS stays low from the first error until RST_N or TEST falls. Streams carry 8 settling bits, 7 fill bits and 64 compared bits. The corrupted stream flips compared bits 20 and 58.
     - Row ``flag_corrupted`` (bench ``corrupt``) at every corner. The logic fault and the logic bench cases are listed in signoff/pending.
   * - D5
     - Code 4 nominal with steps under 8% cannot reach the fast corner.
     - medium
     - Code 3 nominal. The unit MIM's edge term spreads it by about 20% over the corners, so the arm is 6 fixed units plus binary bits of 1, 2 and 4 units (0.67 to 1.44 of nominal in 11% steps).
     - Bench ``phase`` prints the chosen code and lag at every corner. The passive crossing runs outside CI are not done yet and are listed in signoff/pending.
   * - D6
     - A pfet_01v8 switch on the lattice output side at the slow corner stays below threshold, so a bit vanishes.
     - medium
     - pfet_01v8_lvt switches on the input side, sized for omega R_on C_bit under 0.05.
     - Bench ``bitcap`` prints each bit's capacitance and omega R_on C at 1.8 V and 27 C and at the corner. Row ``phase_lag`` at the slow corner.
   * - D7
     - A trim search per mismatch sample moves some samples to the neighbouring code and spreads the offset by about 4 MHz.
     - medium
     - The code is chosen once per corner without mismatch. Every bench runs that search in a first ngspice process with mismatch off, at 1.8 V and 27 C.
     - Bench ``offset`` prints ``trim_code``, which must equal the code that bench ``phase`` prints at the slow corner.
