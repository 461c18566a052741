Real-number model
=================

The real-number model (module ophfsk_model in model/ophfsk_model.sv) carries the receive chain from the open-circuit source voltage at INP and INN to DATA, for runs that are too long for the transistors. It steps on its own fixed time step (time_step_ns, 0.25 ns by default), so the tones, their harmonics and the multiplier's 2f products are carried as waveforms. Its parameters are fitted at each corner to block simulations of the transistors by the model bench, and the model is then compared with the transistors on the discriminator step, which is the model_agreement row of the specification. Module ophfsk_source in model/ophfsk_source.sv makes the continuous-phase FSK input.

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

The lattice, loaded by the RF pair's gate and the level-shift sink, is k (1 - s a) / (1 + s b) from its own input. The lag at 80 MHz and the ratio of the magnitudes at 60 and 100 MHz fix a and b, and the magnitude at 60 MHz fixes k. Fitted to the typical corner's three points (run of the table below), this form gives lags of 74.03 and 102.44 degrees at 60 and 100 MHz, where the phase deck gives 73.96 and 102.52 degrees. A single pole followed by an all-pass, fitted to the same points, would give 70.3 and 107.4 degrees.

The multiplier output is mix = G tanh(pre / V_LO) tanh(ap' / V_RF), where ap' is the lattice output delayed by tau. The delay lumps whatever lags the RF path inside the multiplier behind the LO path (the quad's source nodes are a likely part, but the parts were not separated), and the tone runs of the core put it at 69 to 71 ps. The delay is a first-order Pade all-pass. Two poles follow it, the multiplier's load (f_load) and the RC filter (f_filter). On the rising CLK edge the slicer sets DATA to 1 when -baseband exceeds V_os, clk_to_data_ns later.

The preamplifier and baseband poles are discretised by impulse invariance, and the lattice and the delay by the bilinear transform, which is prewarped at 80 MHz for the lattice so that its lag there is exact.

Input noise is a density e_n added to vin. It is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so e_n is taken from a .noise run on the transistors and added in the model as seeded normal draws, each held for noise_hold_ns (1 ns, two steps at 0.5 ns). The held noise is flat within 1 dB up to 260 MHz, with its first null at 1 GHz. Each draw has a standard deviation of e_n / sqrt(2 T_hold), which gives the one-sided density e_n at low frequency. The draws cost time in Icarus, so the density is zero, and no draw is made, unless input_noise_nv_per_rthz is set. time_step_ns, noise_hold_ns and noise_seed are settings of a run, not fitted values.

Parameters and fits
-------------------

The model bench is ``python3 model/model_bench.py``, the command bench model of signoff/ophfsk.toml with the cells bias, preamp, disc_core (extracted), bbfilter and slicer. It chooses the trim code as every bench does, runs the block decks below through the corner's header and netlist, fits the parameters with model/fit.py, writes them to model_params.json in its run folder and prints each as fit_NAME. The transistor step runs in a second ngspice process beside the block decks, with bench step's deck and stimulus (20 mV peak from 200 ohms a leg, 1.5 us of the 60 MHz tone, then 1.5 us of the 100 MHz tone, each averaged over its last 0.4 us). Nothing is taken from that run for the fit.

.. list-table:: Block runs of the model bench
   :header-rows: 1

   * - Deck
     - Circuit and stimulus
     - Parameters
   * - benches/phase.sp
     - macro from 200 ohms a leg, AC at 60, 80 and 100 MHz
     - preamp_gain60, preamp_gain100, lattice_lag80_deg, lattice_magnitude60, lattice_magnitude100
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

The fitted values below come from ``signoff sim signoff/ophfsk.toml model --corner typical,slow,fast -j 3``, run on the extracted core and the schematic leaves before the macro's other cells were drawn and resized. They have not been taken again, and neither have the long runs below. Bench model refits every parameter at every run, so the figures of the specification's rows come from the design as drawn, and the datasheet gives them. The defaults of ophfsk_model are the typical corner's fit of that earlier run, with the noise off.

.. list-table:: Model parameters at each corner
   :header-rows: 1

   * - Parameter
     - Meaning
     - Typical
     - Slow
     - Fast
   * - preamp_gain60, preamp_gain100
     - preamplifier gain loaded by the core at 60 and 100 MHz (V/V)
     - 24.72, 19.75
     - 33.72, 26.27
     - 16.48, 13.53
   * - preamp_limit_v
     - second-stage limiting level ahead of the load pole (V)
     - 0.748
     - 0.872
     - 0.627
   * - lattice_lag80_deg
     - lattice lag at 80 MHz after the trim (deg)
     - 89.99
     - 87.89
     - 91.65
   * - lattice_magnitude60, lattice_magnitude100
     - lattice magnitude at 60 and 100 MHz
     - 0.857, 0.778
     - 0.832, 0.738
     - 0.882, 0.817
   * - multiplier_gain_v
     - multiplier output with both ports switched (V)
     - 0.775
     - 0.815
     - 0.717
   * - multiplier_delay_ns
     - delay of the RF path inside the multiplier (ns)
     - 0.071
     - 0.069
     - 0.069
   * - lo_port_v, rf_port_v
     - tanh scales of the quad and the RF pair (V)
     - 0.157, 0.166
     - 0.155, 0.155
     - 0.175, 0.186
   * - load_pole_mhz
     - multiplier load pole (MHz)
     - 11.76
     - 9.64
     - 14.78
   * - filter_pole_mhz
     - RC filter pole (MHz)
     - 14.52
     - 11.67
     - 18.54
   * - slicer_offset_v
     - slicer offset without mismatch (mV)
     - -0.015
     - -0.015
     - 0.015
   * - clk_to_data_ns
     - CLK to DATA (ns)
     - 1.37
     - 1.93
     - 1.22
   * - input_noise_nv_per_rthz
     - input-referred noise density, 60 to 100 MHz (nV/rtHz)
     - 10.02
     - 8.78
     - 11.65

Agreement
---------

.. list-table:: Step at 20 mV, model against the extracted core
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
     - 238.33
     - 236.27
     - 0.86
     - 238.40
     - 0.03
     - 119.42 / 118.13
     - -118.91 / -118.14
   * - slow
     - 268.41
     - 265.77
     - 0.98
     - 268.15
     - 0.10
     - 155.25 / 144.31
     - -113.16 / -121.47
   * - fast
     - 171.86
     - 168.26
     - 2.10
     - 169.89
     - 1.14
     - 84.03 / 81.68
     - -87.83 / -86.58

The figures come from the same run as the parameters, in which each corner took 123 to 131 s of wall time, most of it the transistor step, with the block decks running beside it. The row model_agreement holds the error at the 0.25 ns step within 15% at every corner. The bench also runs the model at 0.5 ns (model_step_coarse_mv, step_error_coarse_pct), the step of the long runs. The step agrees within 2.1% at every corner, but the level of each tone is less exact. At the slow corner the model's output is 8 to 11 mV lower than the transistors' for both tones, which is about 1.4 MHz of centre at that corner's slope of 6.7 mV/MHz.

Noise estimate
--------------

input_noise_nv_per_rthz is the rms mean over 60 to 100 MHz of the input-referred density of a .noise run (deck benches/model_noise.sp, default solver, because KLU breaks .noise). The input is one differential source of 200 ohms a leg, and the output is the preamplifier's differential output, so the figure includes the two source resistors (2.57 nV/rtHz at 27 C), the bias, both preamplifier stages and the core's load on them. The multiplier and the slicer are left out. At balance the multiplier has no small-signal gain, so .noise cannot refer its noise to the input, and the slicer's noise is that of a clocked circuit. The same run checks that the kit's poly resistors make noise. A divider of two res_high_po must give 4kT(R/2), and the bench fails unless the ratio lies between 0.8 and 1.25.

.. list-table:: Input-referred noise from .noise (estimate)
   :header-rows: 1

   * - Corner
     - Density, 60 to 100 MHz (nV/rtHz)
     - Integrated, 50 to 110 MHz (uV rms)
     - res_high_po divider against 4kTR/2
   * - typical
     - 10.02
     - 77.8
     - 1.000
   * - slow
     - 8.78
     - 68.2
     - 1.000
   * - fast
     - 11.65
     - 90.4
     - 1.000

Long runs
---------

The long runs are make targets outside CI. Each first runs the model bench at every corner (``signoff sim signoff/ophfsk.toml model --corner C --out build/model_C``) to get that corner's parameters, and then runs the model in Icarus at a 0.5 ns step, with at most four vvp processes at once. The results are written to doc/model_sweep.csv and doc/model_ber.csv.

Discriminator output against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-sweep`` holds a tone at 20 mV for 1.5 us at each frequency from 50 to 110 MHz in 2.5 MHz steps, with the noise off, and averages the baseband over the last 0.4 us. The run took 329 s, of which 328 s were the three model benches.

.. list-table:: Settled baseband at 20 mV, model (mV)
   :header-rows: 1

   * - Frequency (MHz)
     - Typical
     - Slow
     - Fast
   * - 50
     - 204.53
     - 236.69
     - 150.02
   * - 55
     - 160.52
     - 189.77
     - 114.98
   * - 60
     - 118.94
     - 145.17
     - 82.33
   * - 65
     - 79.93
     - 102.97
     - 52.23
   * - 70
     - 43.55
     - 63.24
     - 24.76
   * - 75
     - 9.85
     - 26.01
     - -0.07
   * - 80
     - -21.18
     - -8.69
     - -22.30
   * - 85
     - -49.55
     - -40.89
     - -42.04
   * - 90
     - -75.33
     - -70.63
     - -59.39
   * - 95
     - -98.60
     - -97.96
     - -74.51
   * - 100
     - -119.46
     - -122.98
     - -87.56
   * - 105
     - -138.01
     - -145.71
     - -98.71
   * - 110
     - -154.39
     - -166.30
     - -108.12

The CSV holds every 2.5 MHz step. The output crosses zero at 76.6, 78.7 and 75.0 MHz at the typical, slow and fast corners, below 80 MHz although the trim puts the lattice's lag within 2.2 degrees of 90 there. The multiplier's RF-path delay adds about 2 degrees at 80 MHz, and the lattice's lag falls by about 0.6 degrees per MHz, so the crossing moves down by about 3 MHz besides each corner's trim residue.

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
     - 3480 (1.7e-01)
     - 4533 (2.3e-01)
     - 5192 (2.6e-01)
   * - 0.3
     - 20,000
     - 1228 (6.1e-02)
     - 1967 (9.8e-02)
     - 2306 (1.2e-01)
   * - 0.4
     - 20,000
     - 325 (1.6e-02)
     - 566 (2.8e-02)
     - 790 (4.0e-02)
   * - 0.5
     - 20,000
     - 66 (3.3e-03)
     - 108 (5.4e-03)
     - 187 (9.4e-03)
   * - 0.6
     - 100,000
     - 39 (3.9e-04)
     - 55 (5.5e-04)
     - 174 (1.7e-03)
   * - 0.8
     - 100,000
     - 0
     - 0
     - 3 (3.0e-05)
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

The noise densities are those of the table above (10.02, 8.78 and 11.65 nV/rtHz). The run took 1437 s, of which 375 s were the three model benches. No error was counted in 100,000 bits at 0.8 mV at the typical and slow corners and at 1.0 mV at the fast corner, which bounds the BER there below 3e-5 at 95% confidence. The slow corner has less noise than the typical one but more errors at the same amplitude. Its baseband poles are the lowest (9.6 and 11.7 MHz), but the cause was not looked into. These limits are those that the input noise estimate alone sets. The slicer's offset with mismatch (2.15 mV at 1 sigma in bench slicer_offset) and its own noise are not in the model.

Limits of the model
-------------------

The model has no mismatch, so the slicer offset and the discriminator's offset of a mismatch sample are not in it. Its noise is the input-referred estimate above, without the multiplier's and the slicer's own noise. Supply and temperature enter only through each corner's fit, and the trim code is the one that the corner's bench chose.
