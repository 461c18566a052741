ophfsk datasheet
================

ophfsk is a 10 Mb/s FSK demodulator macro for the body-channel receiver of a wearable sensor chip, on SKY130 1.8 V devices. It recovers data carried on a 60 MHz tone (logical 0) and a 100 MHz tone (logical 1). It is a fixed-delay quadrature discriminator. A two-stage limiting preamplifier drives both a passive RC lattice all-pass and the switching quad of a Gilbert multiplier. The all-pass lags the signal by 90 degrees at the 80 MHz centre, so the multiplier's mean output is positive for the 60 MHz tone and negative for the 100 MHz tone. A two-pole RC low-pass removes the 2f products and a clocked StrongARM latch slices the result on the rising edge of CLK. A test-mode PRBS7 checker counts errors in the sliced bits and raises a pass flag for the production tester.

.. code-block:: text

    INP/INN ─Cc─ stage 1 ─Cc─ stage 2 ──pre──┬──────────────────────── LO ┐
             VCMI         VCMI               └─ lattice all-pass ──ap── RF ┴ Gilbert ─mix─ RC filter ─bb─ slicer ─ DATA ─ logic ─ ERRORS, PASS, CAL_DONE, CODE[3:0]
                                                 CODE[3:0] from the logic                                     CLK ┘        CLK, TEST, RST_N, CAL, TRIM[2:0]
    IBIAS ─ bias ─ NBIAS, VCMI to every block

The analog receive chain is one hard macro, ophfsk_rx, drawn in Magic (419.4 x 102.4 um, 42,966 um2) from five drawn cells: the bias (1,000 um2), the preamplifier (8,958 um2), the lattice all-pass with its trim array and the multiplier as one core (disc_core, 10,576 um2), the baseband filter (1,983 um2) and the slicer (331 um2). Each cell is also an xschem schematic, and the logic (the checker and the trim controller, ophfsk_logic) is synthesisable SystemVerilog, placed and routed apart from the analog macro (see Hard macro and logic).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.6 V to 1.98 V
   * - INP, INN
     - input
     - FSK signal, AC-coupled inside, 10 mV to 20 mV peak differential (the source's open-circuit voltage) from 200 ohms in each leg
   * - IBIAS
     - input
     - 20 uA into the pin from a source at VDD
   * - CLK
     - input
     - 10 MHz bit clock; the slicer decides on the rising edge and the checker samples on the falling edge
   * - TRIM2, TRIM1, TRIM0
     - input
     - static all-pass trim code, CMOS levels, chosen once per part and taken while CAL is low (see Trim)
   * - CAL
     - input
     - trim mode, a level: a rising edge starts a search for the all-pass code on the calibration tone, and the found code holds while CAL stays high (see Self-calibrated trim)
   * - CAL_DONE
     - output
     - high once a search has ended, while CAL stays high
   * - CODE3..CODE0
     - output
     - the code that the all-pass has, TRIM2..TRIM0 on CODE3..CODE1 and the half-step bit on CODE0
   * - DATA
     - output
     - sliced bit, 1 for the 100 MHz tone, valid 5 ns after the rising CLK edge until the next one
   * - TEST
     - input
     - checker enable, active high
   * - RST_N
     - input
     - checker reset, active low, asynchronous
   * - ERRORS[7:0]
     - output
     - checker error count, saturating at 255
   * - PASS
     - output
     - checker pass flag

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - supply
     - 1.6 V to 1.98 V
     -
   * - temperature
     - -20 C to 85 C
     -
   * - input amplitude
     - 10 mV to 20 mV peak differential
     - 5 mV is a stretch goal. It is met without mismatch in the 64-bit runs below and fails on 2 of 16 mismatch samples at the fast corner (Design failures, Mismatch at 5 mV).
   * - source impedance
     - 200 ohms in each leg
     -
   * - data rate
     - 10 Mb/s, continuous-phase FSK
     -
   * - CLK
     - 10 MHz, rising 70 ns after each bit boundary at the input
     - the instant at which every bench and the eye figures decide
   * - IBIAS
     - 20 uA
     -

The corners of every figure below are typical (tt, 1.8 V, 27 C), slow (ss, resistors and MIM high, 1.6 V, -20 C) and fast (ff, resistors and MIM low, 1.98 V, 85 C).

Performance
-----------

Every row of the specification is listed with its limit and its figure at each corner. The source column says whether a figure comes from the extracted chain (the receive chain drawn as one macro, as Magic extracts it, capacitance only, with the wiring between the cells), from the schematic alone, from the real-number model, or from the checker's RTL and flow. A row taken at one corner shows its figure in that corner's column only.

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 8 8 8 14 14

   * - Row
     - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
     - Run
   * - prbs_errors
     - bit errors, 64-bit PRBS7 at 10 mV (bits)
     - 0
     - 0
     - 0
     - 0
     - extracted chain
     - A, bench prbs
   * - prbs_errors_typical
     - bit errors at the typical corner (bits)
     - 0
     - 0
     -
     -
     - extracted chain
     - A, bench prbs
   * - step
     - discriminator step at 20 mV (mV)
     - at least 100
     - 245.3
     - 277.1
     - 187.1
     - extracted chain
     - A, bench step
   * - phase_lag
     - all-pass lag at 80 MHz after the trim (deg)
     - 82 to 98
     - 91.0
     - 89.1
     - 92.7
     - extracted chain
     - A, bench phase; B, bench lattice
   * - offset
     - offset at the slow corner, mean -/+ 3 sigma of 40 samples (MHz)
     - within -5 and 5
     -
     - -1.54 to 1.84
     -
     - extracted chain
     - A, bench offset
   * - supply_current
     - supply current over the PRBS run (mA)
     - under 1.2
     - 0.780
     -
     -
     - extracted chain
     - A, bench prbs
   * - flag_clean
     - PASS after a clean PRBS stream
     - 1
     - 1
     - 1
     - 1
     - extracted chain with the logic RTL
     - A, bench prbs
   * - flag_corrupted
     - PASS after a stream with flipped bits
     - 0
     - 0
     - 0
     - 0
     - extracted chain with the logic RTL
     - A, bench corrupt
   * - model_agreement
     - model step against the transistors' (%)
     - at most 15
     - 0.45
     - 0.53
     - 2.03
     - model against the extracted chain
     - A, bench model
   * - model_step
     - model step at 20 mV (mV), a row of the project
     - at least 100
     - 246.4
     - 278.6
     - 183.3
     - model
     - A, bench model
   * - cal_lag
     - lag at 80 MHz after the self-calibrated search (deg), a row of the project
     - 86 to 94
     - 91.0
     - 89.1
     - 90.0
     - extracted chain with the logic RTL
     - A, bench cal
   * - cal_errors
     - bit errors, 64-bit PRBS7 at 10 mV with the found code (bits), a row of the project
     - 0
     - 0
     - 0
     - 0
     - extracted chain with the logic RTL
     - A, bench cal
   * - cal_clocks
     - CLK cycles from CAL to CAL_DONE, a row of the project
     - at most 32
     - 31
     - 31
     - 31
     - extracted chain with the logic RTL
     - A, bench cal
   * - standby_current
     - supply current 10 us after IBIAS and CLK stop (uA), a row of the project
     - at most 5
     - 0.276
     - 0.239
     - 0.593
     - extracted chain
     - A, bench standby
   * - standby_data
     - DATA held through standby, a row of the project
     - 1
     - 1
     - 1
     - 1
     - extracted chain
     - A, bench standby
   * - wake_time
     - IBIAS returning to the first of 32 error-free bits at 10 mV (us), a row of the project
     - at most 2.5
     - 0.6
     - 0.7
     - 0.6
     - extracted chain
     - A, bench wake
   * - cal_wake_shift
     - code found with CAL 0.73 us after a wake, less the settled chain's (codes), a row of the project
     - 0
     -
     - 0
     - 0
     - extracted chain with the logic RTL
     - A, bench cal_wake
   * - prbs_errors_5mv
     - bit errors at 5 mV, stretch (bits)
     - 0
     - 0
     - 0
     - 0
     - extracted chain
     - A, bench prbs_5mv
   * - supply_current_stretch
     - supply current, stretch (mA)
     - under 0.8
     - 0.780
     -
     -
     - extracted chain
     - A, bench prbs
   * - logic_bench
     - failed checks of the logic's testbench (of 239)
     - 0
     - 0
     -
     -
     - logic RTL with the model, Icarus
     - A, bench logic
   * - logic_reset
     - output bits unknown after reset
     - 0
     - 0
     -
     -
     - logic RTL, Icarus
     - A, bench logic
   * - flow_violations
     - routing violations after the stock flow
     - 0
     - 0
     -
     -
     - logic, routed
     - A, bench flow
   * - setup_slack_slow
     - setup slack, slow Liberty corner, 5% derate (ns)
     - at least 0
     - 41.53
     -
     -
     - logic, routed
     - A, bench flow
   * - hold_slack_slow
     - hold slack, slow Liberty corner (ns)
     - at least 0
     - 0.581
     -
     -
     - logic, routed
     - A, bench flow
   * - setup_slack_fast
     - setup slack, fast Liberty corner (ns)
     - at least 0
     - 44.17
     -
     -
     - logic, routed
     - A, bench flow
   * - hold_slack_fast
     - hold slack, fast Liberty corner (ns)
     - at least 0
     - 0.176
     -
     -
     - logic, routed
     - A, bench flow

Runs:

- A: ``signoff run signoff/ophfsk.toml`` in the clean-clone CI run named in the README. Every bench of the rows runs at the three corners, except bench offset (40 fixed-seed mismatch samples at the slow corner), bench cal_wake (the slow and fast corners) and benches logic and flow (once). Each bench chooses the trim code for its corner in its own run, except bench cal, whose code comes from the search on the transistors with the logic. The rows taken at one corner are those that the specification names at one corner. signoff's own table labels the transistor rows "met on the schematic" because the configuration is of kind models; every analog cell in them is its extracted layout.
- B: ``signoff run signoff/disc_core.toml``, the core alone driven from resistors equal to the preamplifier's second-stage loads and loaded by the baseband filter, with DRC, LVS and extraction. It chooses the same codes as bench phase in run A.

Other figures
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 16 8 8 8 12 14

   * - Figure
     - Budget
     - Typical
     - Slow
     - Fast
     - Source
     - Run
   * - eye at the slicer, 10 mV input (mV)
     -
     - 70.9
     - 72.2
     - 41.4
     - extracted chain
     - A, bench prbs
   * - eye at the slicer, 5 mV input (mV)
     -
     - 22.6
     - 30.6
     - 11.2
     - extracted chain
     - A, bench prbs_5mv
   * - preamplifier gain at 80 MHz, loaded by the core (V/V)
     - 14 at least
     - 25.0
     - 34.2
     - 17.1
     - extracted chain
     - A, bench phase
   * - LO swing at 20 mV, 60 / 100 MHz tone (mV peak differential)
     - 250 at least
     - 457 / 400
     - 583 / 511
     - 331 / 290
     - extracted chain
     - A, bench step
   * - LO swing at 10 mV, 60 / 100 MHz tone (mV peak differential)
     - 120 at least
     - 259 / 223
     - 351 / 299
     - 179 / 156
     - extracted chain
     - E, bench tones
   * - lattice magnitude at 60 / 100 MHz
     - 0.75 at least
     - 0.851 / 0.767
     - 0.825 / 0.726
     - 0.876 / 0.806
     - extracted chain
     - A, bench phase
   * - 2f ripple at the slicer, share of half the step (%)
     - 12 at most
     - 5.93
     - 5.27
     - 7.41
     - extracted chain
     - A, bench step
   * - baseband -3 dB, multiplier load and filter poles (MHz)
     - 5 to 10
     - 6.8
     - 5.5
     - 8.6
     - fit to the extracted cells
     - A, bench model
   * - CLK to DATA (ns)
     - 5 at most
     - 1.93
     - 2.73
     - 1.64
     - extracted cells
     - A, bench model
   * - slicer input offset, 1 sigma of 16 samples (mV)
     - 2 at most
     - 1.8 / 1.3
     -
     -
     - schematic / extracted slicer and filter
     - ``signoff sim signoff/ophfsk.toml slicer_offset --corner typical --samples 16``, before and after the slicer and filter were drawn
   * - input-referred noise density, 60 to 100 MHz (nV/rtHz, estimate)
     -
     - 7.5
     - 6.6
     - 8.7
     - extracted chain, .noise
     - A, bench model
   * - spread of the two tones at the slicer at 10 mV (%)
     - 10 at most
     - 6.1
     - 15.6
     - 3.8
     - extracted chain
     - E, bench tones
   * - multiplier tail node, operating point (V)
     - 0.28 at least
     -
     - 0.216
     -
     - schematic
     - ``signoff sim signoff/ophfsk.toml headroom --corner slow --schematic``

Run E: ``signoff sim signoff/ophfsk.toml tones --corner typical,slow,fast -j 3``, a design-time bench on the extracted chain that holds each tone at 10 mV for 1.2 us.

The budgets are those of the architecture, and the tone spread is that of design review R5. The lattice magnitude at the slow corner, the multiplier's tail node at the slow corner and the tone spread at the slow corner miss theirs, and the reasons stand in the list of open items. None of them costs a row of the specification.

Curves
------

.. figure:: discriminator_output.png

   Settled output of the filter against input frequency at 20 mV, at the three corners, from the real-number model with each corner's fit. From ``make model-sweep``, which writes doc/model_sweep.csv. The output crosses zero at 75.4, 77.3 and 73.8 MHz at the typical, slow and fast corners, below 80 MHz because the multiplier's RF path adds about 2 degrees of lag to the lattice's.

.. figure:: lattice_lag.png

   Lag of the lattice inside the whole extracted chain against frequency for each trim code, at the typical corner and 1.8 V, from ``signoff sim signoff/ophfsk.toml lag_sweep --corner typical``. Code 3 gives 91.0 degrees at 80 MHz.

.. figure:: ber.png

   Bit-error ratio against input amplitude from the real-number model with its noise estimate, at the three corners. From ``make model-ber``, which writes doc/model_ber.csv: a PRBS15 at 10 Mb/s with each corner's noise estimate, 1e5 bits a point at 0.6, 0.8 and 1.0 mV and 2e4 bits elsewhere. No error was counted in 2e4 bits at 0.5 mV at the typical and slow corners, nor in 1e5 bits at 0.8 mV at the fast corner. At the fast corner 39 to 50% of the bits are wrong from 0.2 to 0.5 mV. The model has no mismatch and none of the multiplier's or slicer's own noise, so these curves are bounds that the input noise estimate alone sets, more than a decade below the 10 mV of the specification.

.. figure:: supply_current.png

   Average supply current of the receive chain (bias current included, checker excluded) over 16 bits of alternating tones at 10 mV, against supply, at each corner's process and temperature, from ``signoff sim signoff/ophfsk.toml supply_sweep --corner typical,slow,fast --at vdd=1.6,1.7,1.8,1.9,1.98`` on the whole extracted chain. It stays between 0.760 mA and 0.794 mA.

.. figure:: preamp_layout.png

   The preamplifier, 160.8 x 55.7 um: input MIMs, stage 1, interstage MIMs, second-stage loads and stage 2 from left to right, mirrored about the horizontal axis.

.. figure:: disc_core_layout.png

   The drawn core, 170.3 x 62.1 um: the lattice with its MIM array, trim switches and the half-step bit on the left, the multiplier with its quad, RF pair, loads and load MIMs on the right.

.. figure:: slicer_layout.png

   The slicer, 9.7 x 34.0 um: the input pair in common centroid at the bottom, the latch mirrored about the vertical axis, and the set-reset latch, clock buffer and output inverter at the top.

The plots are generated by ``doc/plots.py`` (``make plots``) from the runs named above, and the layout pictures by ``layout/plot_layout.py`` (``make picture``). The four curves were taken on the receive chain drawn as one macro, the model's from its fits to the whole extracted chain.

Trim
----

The all-pass lag depends on the product of the res_high_po series arms and the MIM cross arms, which moves by about 0.7 to 1.4 times nominal over the process corners. The 3-bit code on TRIM2..TRIM0 switches binary-weighted MIM units into both cross arms, and each step moves the lag at 80 MHz by 4 to 8 degrees (the lattice lag figure). The code is chosen at 1.8 V and 27 C as the code whose lag at 80 MHz is nearest 90 degrees, and then held at every supply and temperature. In simulation every bench makes that choice itself on the corner's models without mismatch, and the table below gives the result. On a part the lag cannot be measured directly, so the code is found from DATA. For each code an input tone at 20 mV is swept from 72 MHz to 88 MHz, and the code is kept whose decision changes nearest the frequency at which the chosen code's decision changes in simulation. That frequency is taken from the transistors. The run without mismatch in bench offset gives 79.8 MHz at the slow corner. The model sweep gives 76.6, 78.7 and 75.0 MHz at the typical, slow and fast corners, but it reads 8 to 11 mV low at the slow corner, which is about 1.4 MHz there, so it only shows the trend. The sweep is the one that the offset bench runs at one code. It has not been simulated across the codes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - Typical
     - Slow
     - Fast
   * - code chosen at 1.8 V, 27 C (extracted chain)
     - 3
     - 1
     - 6
   * - lag at 80 MHz at 1.8 V, 27 C (deg)
     - 91.0
     - 90.2
     - 90.9
   * - lag at 80 MHz at the corner's supply and temperature (deg)
     - 91.0
     - 89.1
     - 92.7

No chosen code is an end code, so one code is left at each end for wiring and mismatch.

Self-calibrated trim
--------------------

In the second mode the macro finds its own all-pass code at its own supply and temperature, with the slicer as the comparator, so that no tester has to find each part's code. The lattice has a fourth, half-step bit for this mode. It is one bit unit switched into the INP to OUTN cross arm alone, which moves the differential lag by about half a step of bit 0, and the INN to OUTP arm carries an identical unit behind a switch that is held off, so that both outputs see the same load while the bit is off. The 4-bit code is TRIM2..TRIM0 followed by the half bit, and CODE3..CODE0 always show the code that the all-pass has.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - CAL
     - Behaviour
   * - low
     - the all-pass takes TRIM2..TRIM0 with the half bit off, CAL_DONE is low, and every flop of the trim controller is held clear, so static operation needs no reset
   * - rising
     - after a two-flop synchroniser on the falling edge of CLK, a successive-approximation search from the most significant bit: each bit is set, two decisions are skipped while the baseband settles, and the bit is cleared if three of the next five decisions read 1
   * - high, search ended
     - the found code holds and CAL_DONE is high; RST_N and TEST act on the checker alone, so the test-mode sequence does not disturb the code

A decision of 1 means that the discriminator lags the tone by more than 90 degrees, so the search ends on the largest code whose discriminator lag at the tone is at most 90 degrees. CAL_DONE rises 31 CLK cycles (3.1 us) after CAL, against a limit of 32 (row cal_clocks). The sequence on a part is:

1. CAL low from power-up. A part powered up with CAL high holds an unknown code until CAL falls, because nothing else clears the controller.
2. The hub sends the calibration tone, a steady 74 MHz at 20 mV peak differential from 200 ohms in each leg, with IBIAS and CLK running.
3. CAL rises with TEST low, and the tone is held until CAL_DONE rises.
4. With CAL still high, the checker's sequence runs (TEST high, RST_N released, the PRBS), and PASS and ERRORS are read as in the test mode.

The slicer sees the discriminator's own zero, which is the lattice lag at the tone plus the lag of the multiplier's RF path, so the tone is placed from figures measured on the drawn blocks. Near 90 degrees the lattice lag rises by 0.72 to 0.75 degrees per MHz at every corner (design-time bench codes, ``signoff sim signoff/ophfsk.toml codes --corner typical,slow,fast -j 3``). With a 76 MHz tone the slicer inputs during the search put the discriminator's zero at 90.5 to 90.8 degrees of 80 MHz lag, and the typical corner ended one code below the nearest (run C with the tone at 76 MHz, read from the slicer input at each trial code). At 74 MHz the zero moves to 92.0 to 92.5 degrees in run C, about half of the fine steps of 2.2 to 4.6 degrees (the step table below) above 90, so the search ends on the code nearest 90 degrees at 80 MHz. At 74 MHz the 2f ripple at 148 MHz also advances by 0.8 of its period from one decision to the next, so five decisions sample it at five evenly spaced phases.

Each code's lag at 80 MHz at each corner's own supply and temperature is given below (bench cal, run C).

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 18 18 18

   * - Code
     - TRIM
     - Half bit
     - Typical (deg)
     - Slow (deg)
     - Fast (deg)
   * - 0
     - 0
     - 0
     - 68.9
     - 80.0
     - 57.6
   * - 1
     - 0
     - 1
     - 72.9
     - 84.5
     - 60.9
   * - 2
     - 1
     - 0
     - 76.9
     - 89.1
     - 64.4
   * - 3
     - 1
     - 1
     - 80.5
     - 93.1
     - 67.5
   * - 4
     - 2
     - 0
     - 84.7
     - 97.4
     - 71.1
   * - 5
     - 2
     - 1
     - 87.9
     - 100.9
     - 74.0
   * - 6
     - 3
     - 0
     - 91.0
     - 104.1
     - 76.8
   * - 7
     - 3
     - 1
     - 93.9
     - 107.1
     - 79.5
   * - 8
     - 4
     - 0
     - 97.4
     - 110.5
     - 82.8
   * - 9
     - 4
     - 1
     - 100.0
     - 113.1
     - 85.2
   * - 10
     - 5
     - 0
     - 102.6
     - 115.7
     - 87.8
   * - 11
     - 5
     - 1
     - 104.9
     - 117.9
     - 90.0
   * - 12
     - 6
     - 0
     - 107.5
     - 120.4
     - 92.7
   * - 13
     - 6
     - 1
     - 109.6
     - 122.3
     - 94.7
   * - 14
     - 7
     - 0
     - 111.6
     - 124.2
     - 96.8
   * - 15
     - 7
     - 1
     - 113.5
     - 125.9
     - 98.7

The lag after the search is held against the static trim below. The static code is chosen at 1.8 V and 27 C and held (bench phase), and the nearest code is the code whose lag at 80 MHz is nearest 90 degrees at the corner's own supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner or crossing
     - Static code, lag (deg)
     - Found code, lag (deg)
     - Nearest code, lag (deg)
     - Eye at 10 mV after the search (mV)
   * - typical (run C)
     - 3, 91.0
     - 6, 91.0
     - 6, 91.0
     - 69.1
   * - slow (run C)
     - 1, 89.1
     - 2, 89.1
     - 2, 89.1
     - 70.6
   * - fast (run C)
     - 6, 92.7
     - 11, 90.0
     - 11, 90.0
     - 34.1
   * - slow_cold (run D)
     - 3, 89.1
     - 7, 92.0
     - 6, 89.1
     - 73.1
   * - fast_hot_low (run D)
     - 6, 92.7
     - 11, 90.1
     - 11, 90.1
     - 30.0
   * - ss_passives_low_1v6 (run D)
     - 6, 87.9
     - 14, 92.0
     - 13, 90.0
     - 59.3
   * - ss_passives_low_1v98 (run D)
     - 6, 87.9
     - 14, 92.0
     - 13, 89.9
     - 64.2
   * - ff_passives_high_1v6 (run D)
     - 1, 93.6
     - 1, 88.9
     - 1, 88.9
     - 39.4
   * - ff_passives_high_1v98 (run D)
     - 1, 93.6
     - 1, 88.9
     - 1, 88.9
     - 46.3

Runs:

- C: ``signoff sim signoff/ophfsk.toml cal --corner typical,slow,fast -j 3``, on the extracted blocks with the logic. It runs an AC pass over the sixteen codes, then the tone, CAL, the search, TEST, RST_N and the 64-bit PRBS at 10 mV with CAL high, in one transient.
- D: ``make crossings BENCHES="phase cal"``, the same benches at the six crossings of the Crossings document.

The model's long run of 1000 searches a corner with the input noise estimate on is described in the model reference (``make model-cal``).

Power-down and wake-up
----------------------

The receiver is turned off by stopping IBIAS and CLK, with no pin of its own. CLK must stop low, after a falling edge. With IBIAS at zero the bias diode discharges NBIAS, every tail and the VCMI replica turn off, and DATA holds the slicer's last decision. NBIAS decays as C nVT / t, so the mirrors carry a falling share of current for several microseconds after the stop, and the standby current is given at a stated time after it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Limit
     - Typical
     - Slow
     - Fast
   * - supply current 10 us after IBIAS and CLK stop (uA)
     - at most 5
     - 0.276
     - 0.239
     - 0.593
   * - supply current 2 / 5 / 20 us after the stop (uA)
     -
     - 1.69 / 0.58 / 0.13
     - 1.58 / 0.51 / 0.11
     - 2.14 / 0.94 / 0.43
   * - DATA held from the stop to 20 us after it
     - held
     - held
     - held
     - held
   * - wake time, from IBIAS returning to the first of 32 error-free bits at 10 mV (us)
     - at most 2.5
     - 0.6
     - 0.7
     - 0.6
   * - the same, with at least 6 mV at the slicer on every one of the 32 bits (us)
     -
     - 0.8
     - 0.9
     - 0.8
   * - search after a wake: code found with CAL raised 0.73 us after IBIAS returns, and on the settled chain
     - equal
     -
     - 2, 2
     - 11, 11

The figures are taken with no capacitance on IBIAS outside the macro. A capacitance there slows the decay and raises them.

Bench standby decides four bits on the 60 MHz tone, stops IBIAS (a 10 ns ramp) and CLK 10 ns after a falling edge, and turns the input to the 100 MHz tone for the first microsecond after the stop, so that a latch that lost its state would show it. Bench wake starts from the operating point with IBIAS at zero, which is the state after a long standby (VCMI near VSS), and steps IBIAS to 20 uA with CLK and the 10 mV PRBS running. VCMI settles to within 1% of its final level only 2.2 to 3.1 us after IBIAS returns, so the chain decides right well before VCMI has settled. When CAL rises in bench cal_wake, 0.73 us after IBIAS returns, VCMI stands at 0.728 V of its final 1.039 V at the slow corner and at 0.688 V of 0.939 V at the fast corner. The simulated slicer has neither offset nor noise, so the second wake figure also asks for about three sigma of the slicer's offset behind the filter. A faster wake would need a stronger VCMI source, which costs current.

CAL must be low across a power-down, and must be raised no earlier than 1 us (ten bit periods) after IBIAS returns, which covers the wake time with the slicer's offset allowed for. A search that decides inside the wake ramp can take a wrong most significant bit and move the code by half the range. Bench cal_wake raises CAL 0.73 us after IBIAS returns, at the largest wake time of bench wake (0.7 us) and 30 ns into a bit as bench cal does, at the slow and fast corners, then lowers CAL and searches again on the settled chain in the same run, and row cal_wake_shift holds the two codes equal. No figure of this section comes from a DC operating point, because with CLK held low the set-reset latch's operating point is metastable, with both outputs near mid-rail and tens of uA of crowbar current, and every bench fails when ngspice reports that its operating point failed. The figures are those of run A, on the whole extracted chain.

Test mode
---------

With TEST and RST_N high, the checker takes DATA on the falling edge of CLK, half a period after the slicer decides. The first seven bits fill its register, and every later bit is compared with the x^7 + x^6 + 1 prediction from the seven before it. A compare made while the register holds seven zeros counts as an error, because a PRBS7 never holds seven zeros, so a DATA stuck low cannot pass. The received bit is shifted in even when it is wrong, so one channel error counts as three (at the bit and six and seven bits later) and the register resynchronises by itself. The one exception is an error on the 1 that ends the sequence's run of six zeros, which leaves the register all zeros for five compares and counts as eight.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Output
     - Behaviour
   * - ERRORS[7:0]
     - number of failed compares since RST_N or TEST last fell, saturating at 255
   * - PASS
     - rises once 48 bits have been compared with none wrong, stays low from the first error until RST_N or TEST falls, and is low while either is low

The tester sends the PRBS7 at 10 Mb/s, releases RST_N with TEST high between two falling CLK edges, and reads PASS and ERRORS after at least 55 bits.

The logic (ophfsk_logic, the checker and the trim controller) is routed by the stock OpenROAD flow for sky130hd (bench flow in run A).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - standard cells (registers)
     - 217 (40), 2,280 um2, with 46 tap cells
   * - die
     - 61.34 x 61.34 um
   * - power at OpenSTA's default activity, slow / fast Liberty corner
     - 42.7 / 63.4 uW

The logic's power is not part of the supply current rows, which are taken on the analog chain with the logic as RTL.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the transistor runs above carry no noise and their zero-error rows say nothing about the bit-error ratio. The noise of the receive chain is an estimate. The input-referred noise density of the preamplifier, loaded by the core and driven from 200 ohms in each leg, is taken from a small-signal ``.noise`` run at each corner and added to the real-number model's input as a seeded white sequence. The estimate leaves out the multiplier's and slicer's own noise after the gain of the preamplifier, and the noise that the switching quad folds down. The density is 7.5, 6.6 and 8.7 nV/rtHz at the typical, slow and fast corners, or 58, 51 and 68 uV rms over 50 to 110 MHz, and includes the 200 ohm source resistors (2.57 nV/rtHz). Those figures come from bench model in run A (input_noise_nv_per_rthz, input_noise_50_110mhz_uv).

Real-number model
-----------------

The SystemVerilog model (model/ophfsk_model.sv) follows the chain's equations: a one-pole preamplifier with tanh limiting, the lattice's roll-off and all-pass lag, the multiplier as the product of two tanh ports, the multiplier load and filter poles, and the slicer's offset and decision on CLK. Its parameters are fitted at each corner by the model bench from block simulations of the transistors, and its step is compared with that of the transistors in the same run (row model_agreement). The model reference page gives its equations, parameters and long runs.

Hard macro and logic
--------------------

.. figure:: ophfsk_rx_layout.png

   The receive chain ophfsk_rx, 419.4 x 102.4 um: the preamplifier on the west, the bias cell under the east end of the preamplifier, the core, the filter and the slicer (turned a quarter turn so that its inputs face the filter) on one axis, the supply rails along the north and south edges, and the trim bits and the slicer's CLK and DATA on the east edge.

ophfsk_rx is one Magic cell built by layout/ophfsk_rx.tcl, which sources the five cell scripts and draws the straps between them by hand. Each cell is placed from the outlines and pin positions of its neighbours, and each differential pair runs as two mirrored straps of equal length on the same layers. NBIAS runs on metal4 with VSS on both sides, VCMI with VSS on its west side, and the trim bits cross under the NBIAS run at right angles with a grounded metal3 plate between. No clock or logic net runs beside the signal pairs. ``make layout`` writes build/layout/ophfsk_rx.gds and its LEF, build/layout/ophfsk_rx.lef (Magic's ``lef write`` with every other metal under obstructions). signoff/ophfsk_rx.toml signs the macro off with DRC, LVS against spice/ophfsk_rx.spice and the cells' schematics, extraction, the LEF and one row on the whole extracted chain (rx_decisions, no wrong decision on either tone held at 10 mV).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Pin
     - Metal
     - Edge
     - Position (um from the lower left corner)
   * - VDD
     - met5
     - north
     - rail, x 0 to 419.43, y 99.44 to 102.44
   * - VSS
     - met5
     - south
     - rail, x 0 to 419.43, y 0 to 3.00
   * - INP, INN
     - met4
     - west
     - y 71.06, 46.66
   * - IBIAS
     - met2
     - south
     - x 168.02
   * - CLK
     - met4
     - east
     - y 72.36
   * - DATA
     - met3
     - east
     - y 70.93
   * - TRIM2, TRIM1, TRIM0, TRIMH
     - met3
     - east
     - y 26.70, 27.50, 28.30, 29.10

The positions are those of the pin rectangles in the LEF that ``make layout`` writes. IBIAS enters on the south edge under the bias cell, on one short metal2 run clear of every signal pair and of the logic pins. A second VDD rail runs inside the south edge (y 4.6 to 7.6 um) and is joined to the north rail beyond the slicer; it is not a pin.

The logic is not part of the hard macro. ophfsk_logic is synthesised and routed in standard cells (flow/), and the chip connects the two as the macro's SPICE level spice/ophfsk.spice does:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - ophfsk_logic
     - ophfsk_rx
     - Note
   * - CODE3, CODE2, CODE1, CODE0
     - TRIM2, TRIM1, TRIM0, TRIMH
     - the code that the all-pass has, half bit last
   * - DATA (input)
     - DATA
     - the sliced bit, taken on the falling CLK edge
   * - CLK
     - CLK
     - the same 10 MHz clock for both
   * - TRIM2..TRIM0, CAL, TEST, RST_N, ERRORS, PASS, CAL_DONE
     -
     - the chip's own pins or registers

The views handed over are the GDS and LEF of ophfsk_rx (built by ``make layout``, not committed), its extracted netlist (signoff's), the SPICE levels and xschem symbols, the real-number model as its behavioural view, and ophfsk_logic as RTL with its constraints and its flow run.
