Real-number model
=================

The real-number model (module ophfsk_model in model/ophfsk_model.sv) carries the receive chain from the open-circuit source voltage at INP and INN to DATA, for runs that are too long for the transistors. It steps on its own fixed time step (time_step_ns, 0.25 ns by default), so the tones, their harmonics and the multiplier's 2f products are carried as waveforms. Its parameters are fitted at each corner to block simulations of the transistors by the model bench, and the model is then compared with the transistors on the discriminator step, which is the model_agreement row of the specification. The all-pass code enters on CODE, so the same model runs with a corner's static code or under the trim controller of ophfsk_logic. Module ophfsk_source in model/ophfsk_source.sv makes the continuous-phase FSK input.

.. list-table:: Ports of ophfsk_model
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - vin
     - input
     - real
     - open-circuit differential source voltage at the pins (V)
   * - CLK
     - input
     - logic
     - slicer clock, decision on the rising edge
   * - CODE[3:0]
     - input
     - logic
     - all-pass code {TRIM2, TRIM1, TRIM0, half bit}, as ophfsk_logic drives it
   * - baseband
     - output
     - real
     - BBP - BBN at the slicer input (V)
   * - DATA
     - output
     - logic
     - sliced bit, 1 for the 100 MHz tone

Equations
---------

The preamplifier's second-stage pair limits before its load pole, so the model takes the input through a tanh and then one pole, x = V_L tanh(A_0 vin / V_L) and pre = x / (1 + s / w_p). The pole w_p and the low-frequency gain A_0 are those of a single pole through the loaded gains at 60 and 100 MHz. The order matters, because the pole attenuates the limiter's third harmonic, which otherwise reaches the multiplier through the lattice. With the pole ahead of the tanh, the model gave 128.6 mV for the 60 MHz tone at the typical corner against 119.4 mV on the transistors (``signoff sim signoff/ophfsk.toml model --corner typical``, run with that order before it was changed), and it gives 118.1 mV in the present order.

The lattice, loaded by the RF pair's gate and the level-shift sink, is k (1 - s a) / (1 + s b) from its own input. The lag at 80 MHz and the ratio of the magnitudes at 60 and 100 MHz fix a and b, and the magnitude at 60 MHz fixes k. Fitted to the typical corner's three points of an earlier run on the extracted core (a lag of 89.99 degrees and magnitudes of 0.857 and 0.778, from ``signoff sim signoff/ophfsk.toml model --corner typical``), this form gives lags of 74.03 and 102.44 degrees at 60 and 100 MHz, where the phase deck gives 73.96 and 102.52 degrees. A single pole followed by an all-pass, fitted to the same points, would give 70.3 and 107.4 degrees.

Every code has its own lag at 80 MHz (lattice_lag80_code0_deg to lattice_lag80_code15_deg), and every code keeps the two magnitudes fitted at the static code. The model solves a, b and k for all sixteen codes at its start. A new value on CODE takes effect at the next time step, and the lattice keeps its state across the change. An unknown CODE (any bit X or Z) is reported by $error, the lattice keeps its last known code, and DATA is X at every decision until CODE is known again.

The multiplier output is mix = G tanh(pre / V_LO) tanh(ap' / V_RF), where ap' is the lattice output delayed by tau. The delay lumps whatever lags the RF path inside the multiplier behind the LO path (the quad's source nodes are a likely part, but the parts were not separated), and the tone runs of the core put it at 68 to 71 ps on the drawn core and at 40 to 45 ps on its schematic (``python3 model/long_runs.py fits --schematic``). The delay is a first-order Pade all-pass. Two poles follow it, the multiplier's load (f_load) and the RC filter (f_filter). On the rising CLK edge the slicer sets DATA to 1 when -baseband exceeds V_os, clk_to_data_ns later.

The preamplifier and baseband poles are discretised by impulse invariance, and the lattice and the delay by the bilinear transform, which is prewarped at 80 MHz for the lattice so that its lag there is exact.

Input noise is a density e_n added to vin. It is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so e_n is taken from a .noise run on the transistors and added in the model as seeded normal draws, each held for noise_hold_ns (1 ns, two steps at 0.5 ns). The held noise is flat within 1 dB up to 260 MHz, with its first null at 1 GHz. Each draw has a standard deviation of e_n / sqrt(2 T_hold), which gives the one-sided density e_n at low frequency. The draws cost time in Icarus, so the density is zero, and no draw is made, unless input_noise_nv_per_rthz is set. time_step_ns, noise_hold_ns and noise_seed are settings of a run, not fitted values.

Parameters and fits
-------------------

The model bench is ``python3 model/model_bench.py``, the command bench model of signoff/ophfsk.toml with the receive chain ophfsk_rx and the cells bias, preamp, disc_core, bbfilter and slicer, each as Magic extracts it. The block decks instantiate single cells, and the transistor step runs on the whole chain. It chooses the trim code as every bench does, runs the block decks below through the corner's header and netlist, fits the parameters with model/fit.py, writes them to model_params.json in its run folder and prints each as fit_NAME. The static code goes to model_trim.json beside it, because it is a setting of the testbenches and not a parameter of the model. The transistor step runs in a second ngspice process beside the block decks, with bench step's deck and stimulus (20 mV peak from 200 ohms a leg, 1 us of the 60 MHz tone, then 1 us of the 100 MHz tone, each averaged over its last 0.4 us). Nothing is taken from that run for the fit. The model's step runs in step_tb with CODE held at the static code and the half bit off.

.. list-table:: Block runs of the model bench
   :header-rows: 1

   * - Deck
     - Circuit and stimulus
     - Parameters
   * - benches/phase.sp
     - macro from 200 ohms a leg, AC at 60, 80 and 100 MHz
     - preamp_gain60, preamp_gain100, lattice_magnitude60, lattice_magnitude100, and the static code's lag for the multiplier fit
   * - benches/model_lattice.sp
     - macro from 200 ohms a leg, AC at 80 MHz for each of the sixteen codes, the four code pins (TRIMH on its own source) driven from the corner's supply
     - lattice_lag80_code0_deg to lattice_lag80_code15_deg
   * - benches/model_preamp.sp
     - macro from 200 ohms a leg, 80 MHz tone held at 2.5, 10, 20, 30 and 40 mV for 125 ns each, fundamental of the preamplifier output over the last 75 ns
     - preamp_limit_v
   * - benches/model_core.sp, DC
     - disc_core fed through the preamplifier's second-stage load resistors with half its tail current on each side, the current difference swept (the lattice has no lag at DC), loaded by the filter and slicer
     - lo_port_v, rf_port_v
   * - benches/model_core.sp, transient
     - the same circuit driven by tones at 60 and 100 MHz at two levels (164 to 180 mV and 330 to 360 mV peak at the typical corner), mean output over the last 100 ns of each 200 ns tone
     - multiplier_gain_v, multiplier_delay_ns
   * - benches/model_core.sp, AC
     - a differential probe current into the multiplier outputs
     - load_pole_mhz (output impedance), filter_pole_mhz (filter transfer)
   * - benches/model_slicer.sp
     - filter and slicer behind the 3 kohm multiplier loads, a staircase from -0.3 to 0.3 mV in 0.03 mV steps, then six bits of -10 and +10 mV
     - slicer_offset_v, clk_to_data_ns
   * - benches/model_noise.sp
     - bias and preamplifier loaded by the core, 200 ohms a leg, .noise from 20 to 180 MHz
     - input_noise_nv_per_rthz

The limit is fitted to the compression of the 80 MHz swing against the smallest level, with the model's own pole roll-off at 80 MHz. The port scales are the least-squares fit of G tanh(x / V_LO) tanh(x / V_RF) to the even part of the DC sweep. The DC sweep cannot tell the two ports apart, so V_RF is taken as the larger. The gain and delay are fitted to the four tone points with the lattice of the phase run and the port scales of the DC sweep, on a 1 ps grid of delays. The slicer offset is taken without mismatch, so it is near zero and resolved to 0.015 mV. The clock-to-DATA delay is the mean over the six toggling bits, from CLK at the slicer pin to DATA, both at half the supply.

The fitted values below are those of the fit files, made by ``python3 model/long_runs.py fits``, the command of ``make model-fits``, on the receive chain drawn as one macro (its flat extraction for the preamplifier's runs, the cells' own extractions for the block decks). Bench model refits every parameter at every run, so the figures of the specification's rows come from the design as drawn, and the datasheet gives them. The defaults of ophfsk_model are the typical corner's fit, with the noise off.

.. list-table:: Model parameters at each corner
   :header-rows: 1

   * - Parameter
     - Meaning
     - Typical
     - Slow
     - Fast
   * - preamp_gain60, preamp_gain100
     - preamplifier gain loaded by the core at 60 and 100 MHz (V/V)
     - 27.09, 23.18
     - 37.41, 31.47
     - 18.45, 16.03
   * - preamp_limit_v
     - second-stage limiting level ahead of the load pole (V)
     - 0.664
     - 0.746
     - 0.579
   * - lattice_lag80_code0_deg to lattice_lag80_code15_deg
     - lattice lag at 80 MHz of each code (deg)
     - table below
     - table below
     - table below
   * - lattice_magnitude60, lattice_magnitude100
     - lattice magnitude at 60 and 100 MHz, static code
     - 0.851, 0.766
     - 0.825, 0.726
     - 0.876, 0.806
   * - multiplier_gain_v
     - multiplier output with both ports switched (V)
     - 0.775
     - 0.820
     - 0.713
   * - multiplier_delay_ns
     - delay of the RF path inside the multiplier (ns)
     - 0.071
     - 0.069
     - 0.068
   * - lo_port_v, rf_port_v
     - tanh scales of the quad and the RF pair (V)
     - 0.157, 0.166
     - 0.146, 0.155
     - 0.175, 0.186
   * - load_pole_mhz
     - multiplier load pole (MHz)
     - 11.95
     - 9.72
     - 14.99
   * - filter_pole_mhz
     - RC filter pole (MHz)
     - 9.54
     - 7.74
     - 12.05
   * - slicer_offset_v
     - slicer offset without mismatch (mV)
     - -0.135
     - -0.075
     - -0.195
   * - clk_to_data_ns
     - CLK to DATA (ns)
     - 1.93
     - 2.73
     - 1.64
   * - input_noise_nv_per_rthz
     - input-referred noise density, 60 to 100 MHz (nV/rtHz)
     - 7.53
     - 6.61
     - 8.73

The lattice deck drives the four code pins from the corner's supply, as the logic drives them, at the corner's own temperature and with the corner's mismatch setting, and takes the lag from the lattice's own input as the phase deck does. The bench fails unless the static code's lag agrees within 0.05 degrees with the phase deck's, which runs the same analysis through the static pins. It prints each lag as lag80_codeN_deg, the smallest and largest step between adjacent codes (lag_step_min_deg, lag_step_max_deg) and the code whose lag is nearest 90 degrees (nearest_code).

.. list-table:: Lattice lag at 80 MHz of each code at the corner's own supply and temperature (deg)
   :header-rows: 1

   * - Code
     - TRIM2, TRIM1, TRIM0, half bit
     - Typical
     - Slow
     - Fast
   * - 0
     - 0, 0, 0, 0
     - 68.89
     - 79.99
     - 57.62
   * - 1
     - 0, 0, 0, 1
     - 72.86
     - 84.51
     - 60.93
   * - 2
     - 0, 0, 1, 0
     - 76.94
     - 89.10 (static)
     - 64.36
   * - 3
     - 0, 0, 1, 1
     - 80.55
     - 93.06
     - 67.47
   * - 4
     - 0, 1, 0, 0
     - 84.67
     - 97.45
     - 71.14
   * - 5
     - 0, 1, 0, 1
     - 87.91
     - 100.86
     - 74.02
   * - 6
     - 0, 1, 1, 0
     - 91.02 (static)
     - 104.14
     - 76.80
   * - 7
     - 0, 1, 1, 1
     - 93.94
     - 107.12
     - 79.49
   * - 8
     - 1, 0, 0, 0
     - 97.41
     - 110.54
     - 82.81
   * - 9
     - 1, 0, 0, 1
     - 99.95
     - 113.06
     - 85.22
   * - 10
     - 1, 0, 1, 0
     - 102.64
     - 115.69
     - 87.81
   * - 11
     - 1, 0, 1, 1
     - 104.93
     - 117.90
     - 90.04
   * - 12
     - 1, 1, 0, 0
     - 107.53
     - 120.36
     - 92.65 (static)
   * - 13
     - 1, 1, 0, 1
     - 109.58
     - 122.29
     - 94.70
   * - 14
     - 1, 1, 1, 0
     - 111.62
     - 124.21
     - 96.76
   * - 15
     - 1, 1, 1, 1
     - 113.48
     - 125.92
     - 98.66

The steps between adjacent codes are 1.85 to 4.12 degrees at the typical corner, 1.72 to 4.60 degrees at the slow corner and 1.90 to 3.67 degrees at the fast corner, largest at the bottom of the range and smallest at the top. At the typical and slow corners the code nearest 90 degrees at the corner's own supply and temperature is the static code chosen at 1.8 V and 27 C (6 and 2). At the fast corner it is code 11 (90.04 degrees), one half step below the static code 12 (92.65 degrees).

Fit files
---------

model/fits/typical.svh, slow.svh and fast.svh hold each corner's fit as a comma-separated list of named parameter assignments, with every parameter of model_params.json in the order of the model's parameter list, the sixteen lags and the noise estimate included. ``make model-fits`` runs the model bench at each corner, as the long runs do, and writes the three files, which are committed. With ``--schematic`` given to model/long_runs.py, the files say in their second line that they were fitted on the schematics. An include must stand on a line of its own, so an instance takes a fit over several lines and is compiled with ``-I model/fits``:

.. code-block:: systemverilog

   ophfsk_model #(
       `include "typical.svh"
       , .time_step_ns(0.5)
   ) dut (.vin(vin), .CLK(clk), .CODE(code), .baseband(baseband), .DATA(data));

Such an instance has the noise estimate on. A testbench that needs it off takes the values by defparam, as the model bench and the long runs do.

Agreement
---------

.. list-table:: Step at 20 mV, model against the drawn cells
   :header-rows: 1

   * - Corner
     - Transistors (mV)
     - Model, 0.25 ns (mV)
     - Error (%)
     - Model, 0.5 ns (mV)
     - Error (%)
     - 60 MHz tone, transistors / model (mV)
     - 100 MHz tone, transistors / model (mV)
   * - typical
     - 245.15
     - 246.44
     - 0.52
     - 248.60
     - 1.41
     - 111.89 / 113.27
     - -133.26 / -133.17
   * - slow
     - 276.93
     - 278.56
     - 0.59
     - 280.80
     - 1.40
     - 144.76 / 139.17
     - -132.17 / -139.40
   * - fast
     - 187.01
     - 183.33
     - 1.97
     - 185.08
     - 1.04
     - 81.29 / 80.05
     - -105.73 / -103.28

The figures come from the run that made the fit files, with CODE held at the static code, in which the three corners took 263 s of wall time together, most of it the transistor steps, with the block decks running beside them. The row model_agreement holds the error at the 0.25 ns step within 15% at every corner. The bench also runs the model at 0.5 ns (model_step_coarse_mv, step_error_coarse_pct), the step of the long runs. The step agrees within 2.0% at every corner, and the level of each tone within 7.3 mV. At the slow corner the model's 60 MHz level is 5.6 mV below the transistors' and its 100 MHz level 7.2 mV further from zero. On the schematics of every cell (``python3 model/long_runs.py fits --schematic``) the errors at the 0.25 ns step are 1.71, 2.45 and 1.61% and the model's steps 257.59, 295.42 and 195.73 mV at the typical, slow and fast corners.

Noise estimate
--------------

input_noise_nv_per_rthz is the rms mean over 60 to 100 MHz of the input-referred density of a .noise run (deck benches/model_noise.sp, default solver, because KLU breaks .noise). The input is one differential source of 200 ohms a leg, and the output is the preamplifier's differential output, so the figure includes the two source resistors (2.57 nV/rtHz at 27 C), the bias, both preamplifier stages and the core's load on them. The multiplier and the slicer are left out. At balance the multiplier has no small-signal gain, so .noise cannot refer its noise to the input, and the slicer's noise is that of a clocked circuit. The same run checks that the kit's poly resistors make noise. A divider of two res_high_po must give 4kT(R/2), and the bench fails unless the ratio lies between 0.8 and 1.25.

.. list-table:: Input-referred noise from .noise (estimate), drawn cells
   :header-rows: 1

   * - Corner
     - Density, 60 to 100 MHz (nV/rtHz)
     - Integrated, 50 to 110 MHz (uV rms)
     - res_high_po divider against 4kTR/2
   * - typical
     - 7.53
     - 58.4
     - 1.000
   * - slow
     - 6.61
     - 51.3
     - 1.000
   * - fast
     - 8.73
     - 67.8
     - 1.000

The figures come from the run that made the fit files.

Long runs
---------

The long runs are make targets outside CI. Each first runs the model bench at every corner (``signoff sim signoff/ophfsk.toml model --corner C --out build/model_C``, with ``--schematic`` when model/long_runs.py is given it) to get that corner's parameters and static code, and then runs the model in Icarus at a 0.5 ns step, with at most four vvp processes at once (two for the trim search). The results are written to doc/model_sweep.csv, doc/model_ber.csv and doc/model_cal.csv. The sweep and the bit-error runs below were made on the receive chain drawn as one macro.

Discriminator output against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-sweep`` holds a tone at 20 mV for the model bench's hold (1 us) at each frequency from 50 to 110 MHz in 2.5 MHz steps, with the noise off, and averages the baseband over the last 0.4 us. The run below took 302 s, of which 301 s were the three model benches.

.. list-table:: Settled baseband at 20 mV, model (mV)
   :header-rows: 1

   * - Frequency (MHz)
     - Typical
     - Slow
     - Fast
   * - 50
     - 200.34
     - 233.23
     - 150.41
   * - 55
     - 156.07
     - 185.57
     - 114.46
   * - 60
     - 114.10
     - 140.06
     - 80.73
   * - 65
     - 74.51
     - 96.78
     - 49.36
   * - 70
     - 37.37
     - 55.79
     - 20.41
   * - 75
     - 2.69
     - 17.14
     - -6.10
   * - 80
     - -29.52
     - -19.14
     - -30.21
   * - 85
     - -59.28
     - -53.05
     - -51.98
   * - 90
     - -86.65
     - -84.62
     - -71.52
   * - 95
     - -111.70
     - -113.88
     - -88.93
   * - 100
     - -134.49
     - -140.74
     - -104.35
   * - 105
     - -155.17
     - -165.75
     - -117.89
   * - 110
     - -173.79
     - -188.53
     - -129.71

The CSV holds every 2.5 MHz step. The output crosses zero at 75.4, 77.3 and 73.8 MHz at the typical, slow and fast corners, below 80 MHz although the trim puts the lattice's lag within 2.7 degrees of 90 there. The multiplier's RF-path delay adds about 2 degrees at 80 MHz, and the lattice's lag falls by about 0.6 degrees per MHz, so the crossing moves down by about 3 MHz besides each corner's trim residue.

Bit errors against amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-ber`` sends a PRBS15 (x^15 + x^14 + 1) at 10 Mb/s with each corner's noise estimate, and compares DATA on the falling CLK edge, as the checker does, after 20 settling bits. The points at 0.6, 0.8 and 1.0 mV take 100,000 bits each, in four runs of 25,000 bits with PRBS and noise seeds 1 to 4. The other points take 20,000 bits with seed 1.

.. list-table:: Bit errors with the noise estimate, model at 0.5 ns
   :header-rows: 1

   * - Amplitude (mV)
     - Bits
     - Typical, errors (BER)
     - Slow, errors (BER)
     - Fast, errors (BER)
   * - 0.2
     - 20,000
     - 8679 (4.3e-01)
     - 417 (2.1e-02)
     - 10051 (5.0e-01)
   * - 0.3
     - 20,000
     - 1698 (8.5e-02)
     - 25 (1.3e-03)
     - 10047 (5.0e-01)
   * - 0.4
     - 20,000
     - 2 (1.0e-04)
     - 3 (1.5e-04)
     - 9938 (5.0e-01)
   * - 0.5
     - 20,000
     - 0
     - 0
     - 7725 (3.9e-01)
   * - 0.6
     - 100,000
     - 0
     - 0
     - 6654 (6.7e-02)
   * - 0.8
     - 100,000
     - 0
     - 0
     - 0
   * - 1
     - 100,000
     - 0
     - 0
     - 0
   * - 1.5
     - 20,000
     - 0
     - 0
     - 0

The run took the noise densities of its own fits (7.53, 6.61 and 8.73 nV/rtHz), on the receive chain drawn as one macro. It took 1367 s, of which 315 s were the three model benches. No error was counted in 20,000 bits at 0.5 mV at the typical and slow corners, nor in 100,000 bits at 0.6 mV there and at 0.8 mV at the fast corner, which bounds the BER at those 100,000-bit points below 3e-5 at 95% confidence. At the fast corner 39 to 50% of the bits are wrong from 0.2 to 0.5 mV, where the run on the extracted core and the schematic leaves before the other cells were drawn counted 26% at 0.2 mV and 0.94% at 0.5 mV with a higher noise density (11.65 nV/rtHz). The cause of the change was not looked into. These limits are those that the input noise estimate alone sets. The slicer's offset with mismatch (2.15 mV at 1 sigma in bench slicer_offset) and its own noise are not in the model.

Trim search
~~~~~~~~~~~

``make model-cal`` runs ophfsk_logic, with the trim controller of rtl/ophfsk_trim.sv beside the checker, around the model in testbench cal_tb (model/cal_tb.sv) at each corner's fit. Two chains share the input and CLK, one with the corner's noise estimate and one without, each with its own copy of the logic, so every search is also run without noise. The calibration tone is the setting cal_tone_hz of cal_tb, which long_runs.py sets to the transistor bench's CAL_TONE_HZ (74 MHz), one frequency for every corner, as the hub sends one tone. It is held at 5 and 20 mV peak differential, the open-circuit amplitude from 200 ohms a leg as in every bench. TRIM holds the corner's static code, TEST is low and RST_N is high.

Each search holds CAL low for six clocks, raises it 20 ns after a rising CLK edge, reads CODE on the falling edge at which CAL_DONE rises, and lowers CAL on the next rising edge. Search k (0 to 999) draws its noise from seed k + 1. At the start of its six clocks the tone restarts at a phase of k times 0.618 of a turn (the fractional part of the golden ratio), taken modulo one turn, so that the tone's phase against CLK is spread evenly and any one search can be run again alone. Each corner and amplitude gets 1000 searches in two runs of 500, with at most two vvp processes at once.

The nearest code is the code whose fitted lag at 80 MHz, at the corner's own supply and temperature, is nearest 90 degrees. doc/model_cal.csv gives for each corner and amplitude the nearest code, the lowest and highest code found without noise and with it, the standard deviation of the codes found with it, how many searches found a code other than the nearest (off_nearest) and other than the same search without noise (off_clean), the largest distance from 90 degrees of a found code's 80 MHz lag, and the most clocks from CAL to CAL_DONE.

.. list-table:: Trim search on the model at a 74 MHz tone, 1000 searches at each corner and amplitude
   :header-rows: 1

   * - Corner
     - Nearest code (lag at 80 MHz, deg)
     - Amplitude (mV)
     - Code found without noise / with noise
     - Searches off the nearest code
     - Searches off the same search without noise
     - Lag at 80 MHz of the found codes (deg)
     - CAL to CAL_DONE (clocks)
   * - typical
     - 6 (91.02)
     - 5 and 20
     - 6 / 6
     - 0
     - 0
     - 91.02
     - 31
   * - slow
     - 2 (89.10)
     - 5 and 20
     - 2 / 2
     - 0
     - 0
     - 89.10
     - 31
   * - fast
     - 11 (90.04)
     - 5
     - 11 / 11 or 12
     - 22
     - 22
     - 90.04 or 92.65
     - 31
   * - fast
     - 11 (90.04)
     - 20
     - 11 / 11 or 12
     - 16
     - 16
     - 90.04 or 92.65
     - 31

The figures come from ``make model-cal`` (``python3 model/long_runs.py cal``), which took 961 s, of which 256 s were the three model benches. At the typical and slow corners every search ends on the nearest code at both amplitudes, with the noise estimate on or off. At the fast corner the search without noise ends on the nearest code 11, and the noise estimate moves 22 of 1000 searches at 5 mV and 16 at 20 mV to code 12, half a step above, because code 12 lies within about 1 mV of the slicer's threshold at the tone. The found code's lag at 80 MHz lies within 2.65 degrees of 90 at every corner. At a 76 MHz tone, the first one tried, the same run ended every typical search without noise on code 5 (87.91 degrees), half a step below the nearest code, as bench cal did on the transistors. These are figures of the model, so the lag at the tone carries the error named below, and the noise leaves out the multiplier and the slicer.

Limits of the model
-------------------

The model has no mismatch, so the slicer offset and the discriminator's offset of a mismatch sample are not in it. Its noise is the input-referred estimate above, without the multiplier's and the slicer's own noise. Supply and temperature enter only through each corner's fit. Each code's lag is fitted at 80 MHz alone, and every code takes the magnitudes and so the frequency shape of the static code's fit, so a code's lag at another frequency, such as the calibration tone, is less exact than its lag at 80 MHz.
