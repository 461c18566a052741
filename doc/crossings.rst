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
     - 88.2
     - 0.780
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
     - 91.9
     - 0.815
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
     - 87.1
     - 0.823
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
     - 87.0
     - 0.827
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
     - 92.7
     - 0.730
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
     - 92.7
     - 0.732
     - 27.3
     - 285.5
     - 516 / 442
     - -0.125
     - 0
     - 58.8
     - 1
     - 0.799


The slicer offset is the bench's staircase result without mismatch, so it only shows that the slicer decides at every crossing. The staircase step is 0.25 mV, and a result of -0.125 or 0.125 mV is a change of decision between the two middle steps.

Every row of the specification holds at every crossing: no PRBS errors, PASS raised after the clean stream, a step of at least 174 mV, and a lag between 87.0 and 92.7 degrees. The passive crossings choose codes 6 and 1, so the trim range still has a code to spare at each end. The supply current reaches 0.799 mA at ff_passives_high_1v98, within the 0.8 mA stretch goal, which the specification holds at the typical corner only.

The LO swing with the 100 MHz tone at fast_hot_low is now 271 mV against the 250 mV floor, where it was 245 mV before the preamplifier's first stage was moved to 200 uA. One architecture budget is still missed at crossings and is listed in signoff/pending: at both ff_passives_high crossings the lattice magnitude at 100 MHz is 0.730 and 0.732 against the 0.75 floor, because high resistors and MIM with fast transistors choose code 1, which leaves the smallest cross arm against the same gate and wiring load. The same budget is also missed at the slow corner.
