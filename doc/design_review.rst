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
     - Bench ``phase`` prints the preamplifier gain at 60, 80 and 100 MHz loaded by the real core at every corner. Bench ``step`` prints the LO swing at 20 mV input (``lo60_mv``, ``lo100_mv``), and the design-time bench ``tones`` at 10 mV input (``lo60_10mv_mv``, ``lo100_10mv_mv``). Row ``step`` at every corner.
   * - D2
     - 4 um2 quad devices with a 120 mV LO give 9.7 MHz of offset at 3 sigma.
     - high
     - LO of at least 250 mV, quad devices of 8 um2, load resistors of at least 32 um2, interstage AC coupling.
     - Row ``offset`` (bench ``offset``, 40 samples at the slow corner). Bench ``quadvos`` moves one quad device by 1 mV (delvto) with an 80 MHz tone at 20 mV and prints the output shift against I_T R_L/(pi A_LO), as ``quad_ratio``.
   * - D3
     - DATA stuck low fills the register with zeros, every prediction agrees and PASS rises on a dead chain.
     - high
     - A compare made while the register holds seven zeros counts as an error. The zero-error rows come from the bench's own comparison with the bits sent.
     - Bench ``corrupt`` prints ``flag_held``, a transistor run with the input held at the 60 MHz tone. The checker's testbench around the model (bench ``logic``, row ``logic_bench``) holds the input at the 60 MHz tone, at the 100 MHz tone and inverts every bit, and expects PASS 0 with 64, 255 and 64 errors.
   * - D4
     - With PASS as 48 clean compares in a row, a flip at bit 5 lets PASS recover. A 42-bit corrupt run ends before PASS can rise.
     - medium
     - PASS stays low from the first error until RST_N or TEST falls. Streams carry 8 settling bits, 7 fill bits and 64 compared bits. The corrupted stream flips compared bits 20 and 58.
     - Row ``flag_corrupted`` (bench ``corrupt``) at every corner. Bench ``logic`` flips a fill bit (1 error), the last fill bit (2), the first compare (3), one mid-stream bit (exactly 3) and a bit after PASS has risen (PASS falls and stays low through 48 clean compares). The planted fault ``checker_pass_recovers`` (PASS from 48 clean compares in a row) fails row ``logic_bench``.
   * - D5
     - Code 4 nominal with steps under 8% cannot reach the fast corner.
     - medium
     - Code 3 nominal. The small MIM unit's edge term spreads it by about 20% over the corners, so each arm is two fixed units of 3.4 x 2.8 um, whose edge share is smaller, and binary bits of one, two and four units of 2 x 2.4 um (see R1 below).
     - Bench ``phase`` and bench ``lattice`` print the chosen code and lag at every corner. Both passive crossings are run by ``make crossings`` and recorded in the Crossings document.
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

Drawn core
----------

The plan for drawing the discriminator core, with the first-cut netlists and their measured figures, was reviewed in the same way before the layout was started. Runs named here use ``signoff/disc_core.toml`` or ``signoff/ophfsk.toml`` on the extracted core unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The extracted core is flat, so a bench that reaches a device inside the hierarchy (quadvos, bitcap) stops with an ngspice error, and a deck that still includes the SPICE level of the core only draws a redefinition warning.
     - high
     - Benches quadvos and bitcap run as design-time runs with ``--schematic``. No deck includes the core's SPICE level, and the bench driver voids a run whose log redefines a subcircuit.
     - ``signoff run signoff/ophfsk.toml`` on the extracted core. Unit tests ``test_log_faults_catches_a_redefined_subcircuit`` and ``test_log_faults_passes_a_clean_log_and_catches_errors``.
   * - L2
     - Under a layout fault only nets labelled in the top cell can be probed, so a bench that reads unlabelled lattice outputs crashes and a crash is no catch.
     - high
     - APP and APN are labelled as internal nets on metal in the top cell. One layout fault is aimed at the lag figure.
     - Fault ``trim_switch_bypass`` in ``signoff/disc_core.toml`` fails row ``phase_lag`` (109 degrees at the slow corner). Fault ``trim_pins_swapped`` fails LVS.
   * - L3
     - The analog configuration of the core had no locked limits of its own, so its lock check fails.
     - medium
     - The core's limits are locked and included by ``signoff/disc_core.toml``.
     - ``signoff run signoff/disc_core.toml`` passes its lock check.
   * - L4
     - At the slow corner each fF on a lattice output costs about 0.22 degrees that no code takes back, and 5 fF of coupling between APP and APN counts twice on each side.
     - medium
     - A VSS shield runs between APP and APN from the lattice to the RF pair, each bit's units sit at their own switch, and the lattice outputs run straight to the RF pair. The arm was resized once the extracted lag was known (R1).
     - Row ``phase_lag`` of ``signoff/disc_core.toml`` on the extraction at every corner. The README lists the extracted capacitance of APP, APN and the switch nodes.
   * - L5
     - CI time grows with the second configuration's DRC, LVS and extraction, the layout faults and the core-alone row.
     - low
     - Faults aim at the short phase, step and lattice benches, and the design-time benches (quadvos, bitcap, slicer_offset) stay out of CI.
     - ``.ci/run`` prints its wall time.
   * - R1
     - With six fixed 2 x 2 um units per arm the slow and fast corners chose the end codes 0 and 7, so the lag that the wiring adds could not be taken back.
     - high
     - Two fixed units of 3.4 x 2.8 um and bit units of 2 x 2.4 um per arm. The fixed units were sized on the extracted core.
     - Bench ``lattice`` of ``signoff/disc_core.toml`` and bench ``phase`` print the chosen code at every corner (3, 1 and 6 at typical, slow and fast on the extracted core).
   * - R2
     - The RF pair and the sinks loaded each lattice output with about 40 fF against an 83 fF cross arm, for a lattice magnitude of 0.72 at 100 MHz at the slow corner.
     - medium
     - The RF pair was narrowed from 20 to 12 um. On the schematic the magnitude rose to 0.78, and on the extracted core it is 0.74, still under the 0.75 budget, which is listed in signoff/pending.
     - Bench ``phase`` prints ``mag60``, ``mag80`` and ``mag100`` at every corner.
   * - R3
     - At the fast corner a 10 mV input reaches the slicer as about 30 mV, which the error count alone hides.
     - medium
     - Benches ``prbs`` and ``prbs_5mv`` print ``eye_mv``, the smallest slicer input at the decision instants over the compared bits, signed so that a right decision is positive. The design-time bench ``tones`` prints the LO swing at 10 mV input.
     - Unit tests of ``eye_margin`` with known answers, both signs and garbled inputs. The README gives the eye at every corner.

Test mode and flow
------------------

The checker's testbench, its reset test and its flow were reviewed in the same way once they ran. Runs named here are ``signoff sim signoff/ophfsk.toml logic`` and ``signoff sim signoff/ophfsk.toml flow``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Flipping the 1 that ends the PRBS7's run of six zeros leaves the register all zeros for five compares, and the seven-zeros rule counts each of them, so that one flip costs eight errors, not three. It is the only one of the 127 positions that does.
     - low
     - None in the logic, because the seven-zeros rule is what stops a dead DATA from passing. The checker's comments and the datasheet give the exception.
     - Bench ``logic`` flips that bit and expects 8 errors, and flips a bit elsewhere and expects exactly 3.
   * - T2
     - In simulation an unknown DATA makes every compare unknown, no error is counted and PASS rises after 55 bits.
     - medium
     - The testbench checks every bit that DATA delivers against the bit sent, and an unknown bit counts as a failure.
     - Bench ``logic``, whose delivery check counts every unknown or wrong DATA bit as a failure.
   * - T3
     - TEST low clears the count at the next falling CLK edge, while RST_N clears it at once, so a tester that reads ERRORS right after TEST falls reads the old count.
     - low
     - The datasheet gives both behaviours. PASS is gated by TEST and falls at once.
     - Bench ``logic`` checks PASS 1 ns after TEST falls and ERRORS after the next falling edge.
   * - T4
     - The stock flow repairs one corner, and its final report gives only the worst slack over both.
     - medium
     - CORNERS = slow fast with the kit's -40 C slow and fast views, which time worse than the 100 C ones, a hold margin of 0.1 ns, and OpenSTA on the routed netlist with one corner loaded at a time. The script fails when the worst of its two figures and the flow's own differ by more than 25 ps.
     - Bench ``flow``, rows ``flow_violations`` and the four slack rows.

Real-number model
-----------------

The model, its fit and its long runs were reviewed in the same way once they ran. Runs named here are ``signoff sim signoff/ophfsk.toml model`` at the corners given, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - A fit that reads the transistor step it is then compared with holds the agreement row by construction, whatever the model's equations.
     - high
     - Every parameter comes from a block run (loaded preamplifier AC and limiting, core DC sweep and tone runs, AC of the core and filter, slicer staircase, .noise). The transistor step runs in its own ngspice process and nothing is taken from it for the fit.
     - Bench ``model``, row ``model_agreement`` at every corner (0.86, 0.98 and 2.10%). Unit tests of every fit with known answers and with missing or garbled inputs.
   * - M2
     - With the preamplifier's pole ahead of its tanh, the model's 60 MHz level at the typical corner is 128.6 mV against 119.4 mV, and a roll-off ahead of an all-pass misplaces the tone lags by 3.7 and 4.9 degrees.
     - medium
     - The tanh comes first, and the lattice is k(1 - s a)/(1 + s b) from its three measured points.
     - Bench ``model`` prints each tone's level for the model and the transistors (``model_mix60_mv``, ``mix60_mv`` and the 100 MHz pair).
   * - M3
     - A circuit fault that leaves the preamplifier linear stops the limit fit, and a bench that stops is no catch.
     - medium
     - The fit still stops on a preamplifier that does not limit, because its limit is then unknown. The planted fault narrows the second stage's tail, so the stage still limits and the model's step falls.
     - Fault ``preamp_tail_width`` fails row ``model_step``.
   * - M4
     - .noise refers no noise of the multiplier or the slicer to the input, because the multiplier has no small-signal gain at balance and the slicer is clocked, so the model's bit errors understate the chain's.
     - medium
     - The noise is stated as an estimate of the preamplifier and source alone, in the model, the model reference and the datasheet. The bit-error curves are read as bounds, and the 10 mV row stands on the transistors.
     - Bench ``model`` prints ``input_noise_nv_per_rthz`` and checks that the poly resistors make noise (``resistor_noise_ratio``). ``make model-ber`` records the curves.
   * - M5
     - A normal draw at every 0.25 ns step costs about a third of the model's time in Icarus, and 1e5 bits a point then take minutes each.
     - low
     - The long runs step at 0.5 ns and hold each draw for 1 ns, which is flat within 1 dB to 260 MHz.
     - Bench ``model`` runs the model at 0.5 ns too (``step_error_coarse_pct``, at most 1.14%).

Drawn macro
-----------

The plan to draw the bias, preamplifier, filter and slicer, and the review of the signed-off macro that came before it, were reviewed in the same way. Runs named here use the configuration of each block or ``signoff/ophfsk.toml`` on the extracted blocks unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C3
     - Once the preamplifier is listed with its layout, every row simulates its extraction, so faults that patch only the schematic leave the step and the model's step unchanged (or fail LVS instead), and the faults check fails.
     - high
     - Each circuit fault patches the same slip into xschem/preamp.sch and layout/preamp.tcl, so LVS still matches and the extracted preamplifier carries the slip.
     - Faults ``preamp_load_length`` (row ``step``) and ``preamp_tail_width`` (row ``model_step``) in ``signoff/ophfsk.toml``, and both again against row ``gain80`` in ``signoff/preamp.toml``.
   * - C5
     - Four more configurations and extracted leaves in every transient do not fit in 20 minutes of CI while bench offset reruns the centre over a 41-step chirp in each of its 40 samples.
     - high
     - Bench offset sweeps 16 steps about the measured centre after 0.5 us, and a flip outside the window fails the sample. The step deck runs at a 100 ps limit and the PRBS deck at 200 ps, after runs showed the same figures. No row, corner, sample or fault was dropped.
     - The wall time that ``.ci/run`` prints: 1163 s on 8 cores for a clean clone, with 115.6 core-minutes of CPU. The before and after times of each bench are in the design failures.
   * - R4
     - The spec check alone took 2320 s of the 2638 s of a clean-clone CI run, two thirds of it in bench offset.
     - high
     - As C5.
     - As C5.
   * - R5
     - At 10 mV the 100 MHz tone settles near 65 mV at the slicer against 90 mV for the 60 MHz tone at the typical corner, because the preamplifier loses 20% of its gain and the lattice 9% of its magnitude between the tones, and that tone sets the eye.
     - medium
     - The first stage runs at 200 uA with 5.8 kohm loads and the second stage's pair is 0.15 um long, which halves the gate load on stage 1. The spread between the tones fell from 27 to 16% at typical and from 19 to 8% at fast on the drawn cells, and stays near 26% at slow, where the RF port is linear at 10 mV and follows the lattice's roll-off too. Closing it there needs a rising preamplifier response, and the budget stays open.
     - Design-time bench ``tones`` (``signoff sim signoff/ophfsk.toml tones --corner typical,slow,fast -j 3``). The eyes of bench ``prbs`` and ``prbs_5mv`` at every corner.
   * - R6
     - At 5 mV the fast corner's eye is 8.1 mV without mismatch, and 2 of 8 mismatch samples make 33 errors with eyes of -10.1 and -6.7 mV.
     - medium
     - The gain raised for R5 and the slicer's offset cut to 1.8 mV (1 sigma) widen the eye. Mismatch yield at 5 mV is recorded, not gated, because the 5 mV row is a stretch row on the nominal die.
     - ``make mismatch`` (prbs and prbs_5mv, 16 fixed-seed samples at the slow and fast corners), recorded in the design failures before and after.

Self-calibrated trim
--------------------

The plan for the second mode, in which the macro finds its own all-pass code, was reviewed in the same way before it was built. Runs named here are ``signoff sim signoff/ophfsk.toml cal --corner typical,slow,fast -j 3`` on the extracted blocks with the logic, unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The slicer decides on the discriminator's own zero, which adds the multiplier's RF path (about 70 ps, 2 degrees) to the lattice lag. A tone 4 MHz below the centre buys about 3 degrees, so at the fast corner the search ends one code below the nearest one.
     - high
     - The tone frequency is set from measured figures. Bench ``codes`` gives each code's lag at 72, 74, 76, 78 and 80 MHz at every corner (0.72 to 0.75 degrees per MHz near 90 degrees, ``signoff sim signoff/ophfsk.toml codes --corner typical,slow,fast -j 3``), and the slicer inputs during the search of bench ``cal`` place the discriminator's zero. At 76 MHz the zero sat 0.5 to 0.8 degrees of 80 MHz lag above 90 degrees and the typical corner ended a code low. At 74 MHz it sits near 92 degrees, about half a fine step above 90, at every corner.
     - Bench ``cal`` prints the found code, its lag at 80 MHz, the nearest code at the corner's own supply and temperature and the static code there. Row ``cal_lag`` (86 to 94 degrees) at every corner, and ``make crossings`` at the six crossings.
   * - C2
     - Every code adds the same capacitance, so the lag per code falls from about 9 degrees at the bottom of the range to 4 at the top, and one threshold cannot place the nearest of eight codes within 4 degrees of 90.
     - high
     - A half-step bit, one bit unit switched into the INP to OUTN cross arm only, with an identical unit behind a switch held off in the other arm so that both outputs carry the same load with the bit off. The search runs over four bits, and static operation keeps TRIM[2:0] with the half bit off. The fine steps near 90 degrees are 2.2 to 4.6 degrees on the drawn core.
     - Bench ``cal`` prints each code's lag at 80 MHz (the step table in the datasheet) and bench ``codes`` each code's lag from 72 to 80 MHz. Row ``phase_lag`` of ``signoff/disc_core.toml`` with the half bit drawn, and every static row of ``signoff/ophfsk.toml``.
   * - C4
     - If RST_N reset the controller, the test-mode sequence after a search would return the all-pass to TRIM[2:0], and a part that never pulses RST_N would power up on an unknown code.
     - high
     - CAL is a level. With CAL low every flop of the controller is cleared and CODE is TRIM[2:0] with the half bit off, from power-up and with no clock. RST_N and TEST reach the checker alone. The tester raises CAL with TEST low and runs the checker's sequence with CAL still high.
     - Bench ``logic`` covers CAL falling mid-search, RST_N and TEST during and after a search, CAL with TEST high and power-up with CAL low, and the reset test covers every output of the logic. Bench ``cal`` runs the search, then TEST, RST_N and the 64-bit PRBS at 10 mV with CAL high (row ``cal_errors``).

Receive chain drawn as one macro
--------------------------------

The plan to draw the receive chain as one hard macro and to characterise power-down and wake-up was reviewed in the same way before it was built. Runs named here use ``signoff/ophfsk.toml`` or ``signoff/ophfsk_rx.toml`` on the whole extracted chain unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The trim search and benches phase and lag_sweep read the lattice outputs through the core's level (xcore.app), which a flat extraction of the whole chain no longer has, so every bench would stop at its trim search, and a layout fault of the top would only crash it.
     - high
     - spice/ophfsk_rx.spice instantiates the lattice and the multiplier itself, so APP and APN are nets of ophfsk_rx in the schematic and in the extraction. The top cell labels them with the other nets between cells, and the decks probe v(xdut.app) and v(xdut.apn).
     - ``signoff sim signoff/ophfsk.toml phase --corner slow`` on the extracted chain (89.1 degrees, code 1). The top's layout fault rx_nbias_shield_short fails LVS of ``signoff/ophfsk_rx.toml``.
   * - M2
     - The model bench's block decks instantiate bias, disc_core, bbfilter and slicer, which a configuration that lists the flat chain alone does not define, so model_agreement and model_step would fail at every corner and the preamplifier's tail fault would become a crash.
     - high
     - ``signoff/ophfsk.toml`` lists ophfsk_rx with its layout key and keeps the five cells listed beside it. The chain benches name ophfsk_rx, and the model bench names ophfsk_rx and the cells that its block decks use. The flat ophfsk_rx calls no subcircuit, so nothing is defined twice.
     - ``signoff sim signoff/ophfsk.toml model --corner typical`` on the drawn chain (0.52% against the transistors), and rows model_agreement and model_step at every corner in run A of the README.
   * - M3
     - With CLK held low the set-reset latch's operating point is metastable, so a standby figure from an operating point reads tens of uA of crowbar current, and a short transient still carries the mirrors' 1/t tail from NBIAS.
     - high
     - Bench standby decides bits on a held tone, then stops IBIAS and CLK in the same transient and reads the current 10 us after the stop. Every bench fails when ngspice reports that its operating point failed and fell back on a transient one.
     - Rows standby_current and standby_data at every corner. A design-time run of the standby deck on the schematic, with IBIAS at zero and CLK low from the operating point on, read 30.4 uA at typical and 101 uA at fast with DATA near mid-rail. The unit tests hold ngspice logs of a failed operating point.
   * - M4
     - The chain is ready only once VCMI has recharged through the replica, so a bench sized on a few bits would never see 32 clean bits, and a search raised inside the wake ramp could take a wrong most significant bit.
     - medium
     - Bench wake runs 2.5 us plus 32 bits after IBIAS returns. The datasheet requires CAL low across a power-down and raised no earlier than 1 us after IBIAS returns, which covers the largest wake time (0.7 us) and the wake with 6 mV at the slicer (0.9 us). The wake came out at 0.6 to 0.7 us, faster than the 1 to 1.5 us of the charge estimate, because the chain decides right long before VCMI settles.
     - Row wake_time at every corner. Bench cal_wake at the slow and fast corners raises CAL 0.73 us after IBIAS returns (the largest wake time, 30 ns into a bit) and searches again on the settled chain in the same run (row cal_wake_shift). Design-time runs of bench cal_wake on the schematic with CAL raised 30 and 230 ns after the wake still found the settled codes, so the wrong MSB was not seen at these corners.
   * - M5
     - The cell scripts ended with a GDS write and quit at file scope, so a top script could not source them, and a patched cell would not rebuild the top's GDS, so the preamplifier's faults would reach no row.
     - medium
     - Each cell script draws its cell alone only when it is run alone (a standalone guard), and the top's GDS rule in the Makefile lists every cell script and draw.tcl. The cells' own GDS are unchanged by the guards (compared shape by shape).
     - Faults preamp_load_length (row step) and preamp_tail_width (row model_step) of ``signoff/ophfsk.toml``, which rebuild the top's GDS.
   * - M6
     - The pin table gave 5 mV, failing 2 of 16 mismatch samples at the fast corner; the standby table left out that IBIAS was unloaded.
     - medium
     - Pin range 10 mV; condition stated.
     - ``make mismatch``; no loaded-IBIAS run.
