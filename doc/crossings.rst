Crossings
=========

The corners of the locked limits put slow transistors with high passives at the cold, low-supply end and fast transistors with low passives at the hot, high-supply end. The crossings below take the other combinations that the supply and temperature ranges allow, and each block's shortest bench and the chain's PRBS bench are run there once, outside CI. Every bench chooses its trim code at 1.8 V and 27 C on the crossing's own process and passives, as in production, and then runs at the crossing's supply and temperature. The lattice and multiplier are the extracted core, and the other blocks are schematics.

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
     - 88.0
     - 0.778
     - 24.1
     - 234.5
     - 454 / 381
     - -0.125
     - 0
     - 62.3
     - 1
     - 0.669
   * - fast_hot_low
     - 6
     - 91.7
     - 0.813
     - 14.4
     - 162.5
     - 293 / 245
     - 0.125
     - 0
     - 29.2
     - 1
     - 0.676
   * - ss_passives_low_1v6
     - 6
     - 86.9
     - 0.821
     - 18.3
     - 192.7
     - 351 / 297
     - -0.125
     - 0
     - 39.7
     - 1
     - 0.667
   * - ss_passives_low_1v98
     - 6
     - 86.9
     - 0.826
     - 18.9
     - 201.4
     - 359 / 305
     - -0.125
     - 0
     - 42.4
     - 1
     - 0.686
   * - ff_passives_high_1v6
     - 1
     - 92.3
     - 0.728
     - 23.3
     - 259.3
     - 473 / 382
     - 0.125
     - 0
     - 61.7
     - 1
     - 0.672
   * - ff_passives_high_1v98
     - 1
     - 92.4
     - 0.731
     - 24.1
     - 275.1
     - 487 / 392
     - -0.125
     - 0
     - 68.0
     - 1
     - 0.700

The slicer offset is the bench's staircase result without mismatch, so it only shows that the slicer decides at every crossing. The staircase step is 0.25 mV, and a result of -0.125 or 0.125 mV is a change of decision between the two middle steps.

Every row of the specification holds at every crossing: no PRBS errors, PASS raised after the clean stream, a step of at least 162 mV, and a lag between 86.9 and 92.4 degrees. The passive crossings choose codes 6 and 1, so the trim range still has a code to spare at each end.

Two architecture budgets are missed at crossings, and both are listed in signoff/pending. At fast_hot_low the LO swing with the 100 MHz tone is 245 mV against the 250 mV floor, because the preamplifier's gain is lowest there (14.4 V/V). At both ff_passives_high crossings the lattice magnitude at 100 MHz is 0.73 against the 0.75 floor, because high resistors and MIM with fast transistors choose code 1, which leaves the smallest cross arm against the same gate and wiring load. The same magnitude budget is also missed at the slow corner.
