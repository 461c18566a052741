# ophfsk

ophfsk is a 10 Mb/s FSK demodulator macro for the body-channel receiver of a wearable sensor chip. It recovers data carried on 60 MHz and 100 MHz tones, on SKY130 1.8 V devices, from 1.6 V to 1.98 V and from -20 C to 85 C. It is a fixed-delay quadrature discriminator: a passive RC lattice all-pass lags the amplified signal by a quarter period at the 80 MHz centre, and a Gilbert multiplier multiplies the lagged signal by the direct one, so the product's mean is positive for the 60 MHz tone and negative for the 100 MHz tone. The discriminator follows the wideband demodulator of Bae et al., "A 0.24-nJ/b Wireless Body-Area-Network Transceiver With Scalable Double-FSK Modulation" (IEEE Journal of Solid-State Circuits, Section IV-C).

```
 INP/INN ─Cc─ stage 1 ─Cc─ stage 2 ──pre──┬──────────────────────── LO ┐
          VCMI         VCMI               └─ lattice all-pass ──ap── RF ┴ Gilbert ─mix─ RC filter ─bb─ slicer ─ DATA ─ checker ─ ERRORS, PASS
                                              TRIM[2:0]                                                    CLK ┘          CLK, TEST, RST_N
 IBIAS ─ bias ─ NBIAS, VCMI to every block
```

A logical 1 is the 100 MHz tone. The all-pass has a 3-bit trim, chosen once per process corner at 1.8 V and 27 C and then held. With TEST high, a PRBS7 checker counts errors in the sliced bits and raises PASS. A real-number SystemVerilog model of the chain, fitted at each corner to block simulations of the transistors, carries the long bit-error runs. The datasheet (doc/datasheet.rst) gives the pins, operating conditions, every row of the specification and the main curves.

## Results

The lattice all-pass with its trim array and the Gilbert multiplier are drawn as one core, disc_core, and every transistor row below is taken on that core as Magic extracts it (capacitance only), with the bias, preamplifier, filter and slicer as xschem schematics with junction areas. The corners are typical (tt, 1.8 V, 27 C), slow (ss, resistors and MIM high, 1.6 V, -20 C) and fast (ff, resistors and MIM low, 1.98 V, 85 C). The source column says whether a figure comes from the extracted core or from the schematic alone. signoff's own table (build/signoff/ophfsk/spec/table.md) marks the rows of run A as met on the schematic, because the bias, preamplifier, filter and slicer are not drawn.

| figure | limit | typical | slow | fast | source | run |
|---|---|---|---|---|---|---|
| bit errors, 64-bit PRBS7 at 10 mV | 0 | 0 | 0 | 0 | extracted core | A, bench prbs |
| eye at the slicer, 10 mV input (mV) | | 60.9 | 67.5 | 31.3 | extracted core | A, bench prbs |
| test-mode PASS after the clean stream | 1 | 1 | 1 | 1 | extracted core | A, bench prbs |
| test-mode PASS after the corrupted stream | 0 | 0 | 0 | 0 | extracted core | A, bench corrupt |
| test-mode PASS with the input held at 60 MHz | 0 | 0 | 0 | 0 | extracted core | A, bench corrupt (flag_held) |
| discriminator step at 20 mV (mV) | at least 100 | 238.3 | 268.4 | 171.9 | extracted core | A, bench step |
| all-pass lag at 80 MHz after the trim (deg) | 82 to 98 | 90.0 | 87.9 | 91.7 | extracted core | A, bench phase; B, bench lattice |
| trim code chosen at 1.8 V, 27 C | | 3 | 1 | 6 | extracted core | A, bench phase; B, bench lattice |
| supply current over the PRBS run (mA) | under 1.2 (typical) | 0.687 | 0.663 | 0.694 | extracted core | A, bench prbs |
| offset at the slow corner, mean -/+ 3 sigma (MHz) | within -5 and 5 | | -0.96 to 0.92 | | extracted core | A, bench offset, 40 samples |
| bit errors, 64-bit PRBS7 at 5 mV (stretch) | 0 | 0 | 0 | 0 | extracted core | A, bench prbs_5mv |
| eye at the slicer, 5 mV input (mV) | | 17.8 | 25.0 | 8.1 | extracted core | A, bench prbs_5mv |
| supply current (stretch, mA) | under 0.8 (typical) | 0.687 | | | extracted core | A, bench prbs |
| preamplifier gain at 80 MHz, loaded by the core (V/V) | | 22.0 | 29.7 | 14.9 | extracted core | A, bench phase |
| lattice magnitude at 60 / 100 MHz | 0.75 (architecture budget) | 0.857 / 0.778 | 0.832 / 0.738 | 0.882 / 0.817 | extracted core | A, bench phase |
| LO swing at 20 mV, 60 / 100 MHz tone (mV peak differential) | 250 (architecture budget) | 429 / 356 | 550 / 458 | 302 / 252 | extracted core | A, bench step |
| LO swing at 10 mV, 60 / 100 MHz tone (mV peak differential) | 120 (architecture budget) | 239 / 193 | 320 / 255 | 161 / 133 | extracted core | A, bench step |
| quad offset check, 1 mV on one quad device, shift over I_T R_L/(pi A_LO) | 0.7 to 1.3 | 1.13 | | | schematic | C, bench quadvos |
| trim bit capacitance at 80 MHz, bits 0, 1, 2 (fF) | | 10.96, 21.92, 43.85 | 13.23, 26.46, 52.93 | | schematic | D, bench bitcap |
| slicer input offset behind the filter, 1 sigma over 16 samples (mV) | 2 (architecture budget) | 2.15 | | | schematic | E, bench slicer_offset |
| 2f ripple at the slicer, share of half the step (%) | 12 (architecture budget) | 7.56 | 6.02 | 10.14 | extracted core | A, bench step |
| real-number model against transistors, step at 20 mV (%) | within 15 | 0.86 | 0.98 | 2.10 | model against extracted core | A, bench model |
| step of the real-number model at 20 mV (mV), a row of the project | at least 100 | 236.3 | 265.8 | 168.3 | model | A, bench model |
| baseband -3 dB of the fitted poles (MHz) | 5 to 10 (architecture budget) | 8.3 | 6.8 | 10.6 | fit to the extracted core | A, bench model |
| input-referred noise density, 60 to 100 MHz (nV/rtHz, estimate) | | 10.0 | 8.8 | 11.7 | .noise, extracted core and schematics | A, bench model |
| failed checks of the checker's testbench, of 146 | 0 | 0 | | | checker RTL with the model | A, bench logic |
| output bits unknown after reset | 0 | 0 | | | checker RTL | A, bench logic |
| routing violations of the checker | 0 | 0 | | | stock OpenROAD flow, sky130hd | A, bench flow |
| setup / hold slack, slow Liberty corner, 5% derate (ns) | at least 0 | 41.49 / 0.833 | | | stock OpenROAD flow | A, bench flow |
| setup / hold slack, fast Liberty corner, 5% derate (ns) | at least 0 | 44.20 / 0.258 | | | stock OpenROAD flow | A, bench flow |

Runs:

- A: `signoff run signoff/ophfsk.toml` (every bench at the three corners, the offset bench on 40 fixed-seed mismatch samples at the slow corner, each of which finds the trim code and the centre without mismatch in its own run, and the logic and flow benches once).
- B: `signoff run signoff/disc_core.toml`, the core alone driven from resistors equal to the preamplifier's second-stage loads and loaded by the baseband filter. It chooses the same codes and gives the same lags as bench phase in run A.
- C: `signoff sim signoff/ophfsk.toml quadvos --corner typical --schematic` (code 4 on the schematic core, LO swing 393 mV).
- D: `signoff sim signoff/ophfsk.toml bitcap --corner typical,slow --schematic`, the lattice cell alone. At the slow corner the bits measure 13.23, 26.46 and 52.93 fF at 1.8 V and 27 C and 13.23, 26.45 and 52.91 fF at 1.6 V and -20 C, with omega R_on C at most 0.036.
- E: `signoff sim signoff/ophfsk.toml slicer_offset --corner typical --samples 16`, run before the core was drawn. The slicer and filter have not changed since.

The eye is the smallest slicer input at the decision instants over the 71 compared bits, signed so that a right decision is positive.

The offset bench finds, in each sample, the input frequency at which the slicer's decision changes while the input sweeps from 72 MHz to 88 MHz in 0.4 MHz steps, one step a bit. That frequency is where the discriminator output crosses the slicer's own threshold, so its shift from the same corner without mismatch is the combined discriminator and slicer offset divided by the output slope (about 6.6 mV/MHz at the slow corner, printed by the bench).

The runs outside CI at the crossings of the corners (slow transistors with typical or low passives, fast transistors with high passives, fast and hot at 1.6 V) are recorded in doc/crossings.rst. Every row holds there.

The model bench fits the model's parameters at each corner to block runs of the transistors (the loaded preamplifier's gain and limiting, the lattice's lag and magnitude, the core's DC transfer and tone conversion, the baseband poles, the slicer's offset and delay, and the input noise from .noise), runs the model on the step stimulus in Icarus, and runs the same step on the transistors in the same command. Its equations, fitted values and long runs are in doc/model.rst. The model's noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. With that estimate alone, the model counts no error in 1e5 bits at 0.8 mV at the typical and slow corners and at 1.0 mV at the fast corner (`make model-ber`).

The 2f ripple is the sine-equivalent peak of the slicer input over the last 0.4 us of each tone, against half the settled step there. The baseband -3 dB frequency is that of the two poles (multiplier load and filter) that bench model fits to an AC run of the core and filter.

Rows not met and architecture budgets not met are listed in `signoff/pending`, which CI prints.

## Drawn core

![disc_core layout](doc/disc_core_layout.png)

The picture is generated by `layout/plot_layout.py` from the GDS that `make layout` writes (`make picture`). The lattice stands on the left, with its two series arms, the MIM array (the four fixed units in common centroid on the middle row, each bit's units beside its own switch, a ring of dummy units on VSS) and the trim switches above and below it. The multiplier stands on the right, with the quad in common centroid over two rows, the RF pair and tail below it, the loads above and the two load MIMs on the right. The lattice outputs run straight to the RF pair with a VSS shield between them, and the direct signal reaches the quad over the top of the lattice.

| item | value |
|---|---|
| core area (um2) | 10,259 (165.2 x 62.1 um) |
| DRC (KLayout deck and Magic's full rules) | no violation |
| LVS | 45 devices and 10 ports match |
| wiring capacitance, all nets (fF) | 510 |
| APP / APN, total (fF) | 19.8 / 19.9 |
| APP / APN to VSS (fF) | 8.0 / 8.2 |
| APP to APN (fF) | 1.5 |
| switch nodes of bits 0, 1, 2 on either side (fF) | 3.5, 5.3, 9.5 |

The figures come from `signoff run signoff/disc_core.toml` (run B), and the capacitances are sums over the extracted netlist it writes (build/signoff/disc_core/netlists/disc_core.spice). Magic's extraction adds the MIM cells' own plate-to-plate capacitance beside each MIM device (0.6 fF for a 2 x 2.4 um unit and 1.3 fF for a 3.4 um square unit, each extracted alone, and 109 fF between the multiplier's outputs across the two 1.1 pF load MIMs), which may count part of the model's own edge term twice. The design is sized on the extraction as it stands, so the figures above err on the heavy side.

## Set-up

The tools are those of the `chip` machine: ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Magic, netgen and KLayout, the SKY130 PDK in `$PDK_ROOT`, Python 3 with pytest (and KLayout's Python module for the layout picture), and `signoff`. `signoff` is the project's sign-off tool and must be installed to run the checks; only a run whose last line is SIGNOFF PASS is signed off.

```
make demo        # the PRBS bench at the typical corner
make logic       # the checker's testbench around the model and its reset test
make flow        # the checker through the stock OpenROAD flow
make model-ber   # bit errors against amplitude on the model, outside CI
make model-sweep # discriminator output against frequency on the model, outside CI
make plots       # the datasheet's curves (needs matplotlib), outside CI
make crossings   # the shortest benches at the crossings of the corners, outside CI
bash .ci/run     # the tests as CI runs them: build, unit tests, signoff run on each configuration, open items
```

`make check` is the test command that `.ci/run` calls after installing what it needs. It runs the configurations in signoff/ at the same time, each into its own log, and prints the logs in turn. CI prints its own wall time at the end. Before the model, logic and flow benches were added, a clean clone with an empty HOME took 1283 s and 1503 s on 8 cores. With them, `signoff run signoff/ophfsk.toml` alone took about 27 minutes on 8 cores (run A), most of it in the 40 offset samples. `make sim BENCH=step CORNER=slow` runs one bench at one corner. `make layout` draws the core into build/layout/disc_core.gds, and `make picture` renders it to doc/disc_core_layout.png.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: bias, preamp, allpass, gilbert, bbfilter, slicer (schematics and symbols) |
| spice/ | disc_core.spice (all-pass and multiplier), ophfsk.spice (the macro, with the checker through d_cosim) |
| layout/ | the drawn core in Magic Tcl: allpass.tcl and gilbert.tcl (one cell each), disc_core.tcl (the top level), and plot_layout.py for the picture |
| rtl/ | ophfsk_check.sv, the PRBS7 checker |
| tb/ | the checker's testbench around the model, its reset test, and run.sh (bench logic) |
| flow/ | the checker's ORFS configuration, SDC and run.sh (bench flow) |
| model/ | the real-number model, its FSK source, the fit, the model bench, its testbenches and the long runs |
| benches/ | ngspice decks, the bench driver and its measurements |
| tests/ | unit tests of the measurements and the model's fit, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | configurations of the macro (kind models) and of the drawn core (kind analog), the locked limits and the list of open items |
| crossings/ | the configuration and script of the crossing runs |
| doc/ | datasheet, model reference, design review, design failures, crossing runs, the long runs' CSV files, and the curves with their generator plots.py |

The netlists, the layout, the compiled checker and every run are written under build/, which is not committed.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| preamp_load_length | the second-stage loads drawn 1.85 um long instead of 18.5 um | row step (signoff/ophfsk.toml) |
| trim_switch_bypass | the source strap of each trim switch drawn from the device centre, which ties bit 2's units to the input | row phase_lag (signoff/disc_core.toml) |
| trim_pins_swapped | the TRIM1 and TRIM0 pin stubs of the core swapped | LVS (signoff/disc_core.toml) |

| preamp_tail_width | the preamplifier's second-stage tail drawn 6 um wide instead of 60 um | row model_step (signoff/ophfsk.toml); the fitted limit falls from 0.75 V to 0.057 V and the model's step to 12 mV at typical |
| checker_pass_recovers | PASS from 48 clean compares in a row, without the sticky error | row logic_bench (signoff/ophfsk.toml) |

Each is a patch in tests/faults/ that signoff applies to a copy of the project. The effect of preamp_tail_width on the fit comes from `signoff sim signoff/ophfsk.toml model --corner typical,fast` on a patched copy (limit 0.057 and 0.052 V, model step 12.0 and 5.5 mV, transistor step 8.5 and 3.9 mV at typical and fast).
