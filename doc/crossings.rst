Crossings
=========

The corners of the locked limits put slow transistors with high passives at the cold, low-supply end and fast transistors with low passives at the hot, high-supply end. The crossings below take the other combinations that the supply and temperature ranges allow, and each block's shortest bench and the chain's PRBS bench are run there once, outside CI. Every bench chooses its trim code at 1.8 V and 27 C on the crossing's own process and passives, as in production, and then runs at the crossing's supply and temperature. Every analog cell is its extracted layout.

The figures come from ``make crossings``, which runs ``crossings/run.sh`` on the configuration ``crossings/ophfsk.toml`` (the project's benches and cells with six added corners). The summary is written to build/crossings/summary.txt.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Resistors and MIM
     - Supply (V)
     - Temperature (C)
   * - slow_cold
     - ss
     - typical
     - 1.6
     - -20
   * - fast_hot_low
     - ff
     - low
     - 1.6
     - 85
   * - ss_passives_low_1v6
     - ss
     - low
     - 1.6
     - -20
   * - ss_passives_low_1v98
     - ss
     - low
     - 1.98
     - -20
   * - ff_passives_high_1v6
     - ff
     - high
     - 1.6
     - 85
   * - ff_passives_high_1v98
     - ff
     - high
     - 1.98
     - 85

Results
-------

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Crossing
     - Trim code
     - Lag at 80 MHz (deg)
     - Lattice magnitude at 100 MHz
     - Preamplifier gain at 80 MHz (V/V)
     - Step at 20 mV (mV)
     - LO swing at 20 mV, 60 / 100 MHz (mV)
     - Slicer offset (mV)
     - PRBS errors at 10 mV
     - Eye at 10 mV (mV)
     - PASS
     - Supply current (mA)
   * - slow_cold
     - 3
     - 89.1
     - 0.767
     - 27.4
     - 242.2
     - 480 / 418
     - -0.125
     - 0
     - 65.3
     - 1
     - 0.759
   * - fast_hot_low
     - 6
     - 92.7
     - 0.803
     - 15.8
     - 174.5
     - 310 / 271
     - -0.125
     - 0
     - 34.2
     - 1
     - 0.777
   * - ss_passives_low_1v6
     - 6
     - 87.9
     - 0.812
     - 20.7
     - 199.7
     - 374 / 328
     - -0.125
     - 0
     - 45.7
     - 1
     - 0.754
   * - ss_passives_low_1v98
     - 6
     - 87.9
     - 0.815
     - 21.7
     - 208.3
     - 387 / 338
     - -0.125
     - 0
     - 49.2
     - 1
     - 0.772
   * - ff_passives_high_1v6
     - 1
     - 93.6
     - 0.716
     - 24.5
     - 267.8
     - 476 / 410
     - -0.125
     - 0
     - 51.6
     - 1
     - 0.780
   * - ff_passives_high_1v98
     - 1
     - 93.6
     - 0.718
     - 27.3
     - 285.5
     - 516 / 442
     - -0.125
     - 0
     - 58.8
     - 1
     - 0.799

The trim code, lag and lattice magnitude columns come from ``make crossings BENCHES="phase cal"`` with the half-step bit of the self-calibrated trim drawn, which loads each lattice output with one more switched unit and raises the lag by about 0.9 degrees at every code. The other columns come from the whole ``make crossings`` run before that bit was drawn and were not taken again.

The slicer offset is the bench's staircase result without mismatch, so it only shows that the slicer decides at every crossing. The staircase step is 0.25 mV, and a result of -0.125 or 0.125 mV is a change of decision between the two middle steps.

Every row of the specification holds at every crossing: no PRBS errors, PASS raised after the clean stream, a step of at least 174 mV, and a lag between 87.9 and 93.6 degrees. The passive crossings choose codes 6 and 1, so the trim range still has a code to spare at each end. The supply current reaches 0.799 mA at ff_passives_high_1v98, within the 0.8 mA stretch goal, which the specification holds at the typical corner only.

The LO swing with the 100 MHz tone at fast_hot_low is now 271 mV against the 250 mV floor, where it was 245 mV before the preamplifier's first stage was moved to 200 uA. One architecture budget is still missed at crossings and is listed in signoff/pending: at both ff_passives_high crossings the lattice magnitude at 100 MHz is 0.716 and 0.718 against the 0.75 floor (0.730 and 0.732 before the half-step bit was drawn), because high resistors and MIM with fast transistors choose code 1, which leaves the smallest cross arm against the same gate and wiring load. The same budget is also missed at the slow corner.

Self-calibrated trim
--------------------

Bench cal ran at every crossing in the same run (``make crossings BENCHES="phase cal"``): the 74 MHz calibration tone at 20 mV, CAL, the search, then the checker's sequence and the 64-bit PRBS at 10 mV with the found code. The static code is the one chosen at 1.8 V and 27 C and held, and the nearest code is the code whose lag at 80 MHz is nearest 90 degrees at the crossing's own supply and temperature. The codes of the search are 4-bit, the static code followed by the half bit.

.. list-table:: Self-calibrated trim at the crossings
   :header-rows: 1

   * - Crossing
     - Static code, lag (deg)
     - Found code, lag (deg)
     - Nearest code, lag (deg)
     - CLK cycles to CAL_DONE
     - PRBS errors at 10 mV
     - Eye at 10 mV (mV)
     - PASS
   * - slow_cold
     - 3, 89.1
     - 7, 92.0
     - 6, 89.1
     - 31
     - 0
     - 73.1
     - 1
   * - fast_hot_low
     - 6, 92.7
     - 11, 90.1
     - 11, 90.1
     - 31
     - 0
     - 30.0
     - 1
   * - ss_passives_low_1v6
     - 6, 87.9
     - 14, 92.0
     - 13, 90.0
     - 31
     - 0
     - 59.3
     - 1
   * - ss_passives_low_1v98
     - 6, 87.9
     - 14, 92.0
     - 13, 89.9
     - 31
     - 0
     - 64.2
     - 1
   * - ff_passives_high_1v6
     - 1, 93.6
     - 1, 88.9
     - 1, 88.9
     - 31
     - 0
     - 39.4
     - 1
   * - ff_passives_high_1v98
     - 1, 93.6
     - 1, 88.9
     - 1, 88.9
     - 31
     - 0
     - 46.3
     - 1

The search holds the lag within 88.9 to 92.0 degrees at every crossing, against 87.9 to 93.6 degrees for the static trim, and the cal_lag row's 86 to 94 degrees holds everywhere. At slow_cold and at both ss_passives_low crossings it ends one half step above the nearest code, because there the discriminator's zero at the 74 MHz tone lies above both codes' lags.
