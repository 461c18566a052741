# ophfsk

ophfsk is a 10 Mb/s FSK demodulator macro for the body-channel receiver of a wearable sensor chip. It recovers data carried on 60 MHz and 100 MHz tones, on SKY130 1.8 V devices, from 1.6 V to 1.98 V and from -20 C to 85 C. It is a fixed-delay quadrature discriminator: a passive RC lattice all-pass lags the amplified signal by a quarter period at the 80 MHz centre, and a Gilbert multiplier multiplies the lagged signal by the direct one, so the product's mean is positive for the 60 MHz tone and negative for the 100 MHz tone. The discriminator follows the wideband demodulator of Bae et al., "A 0.24-nJ/b Wireless Body-Area-Network Transceiver With Scalable Double-FSK Modulation" (IEEE Journal of Solid-State Circuits, Section IV-C).

```
 INP/INN ─Cc─ stage 1 ─Cc─ stage 2 ──pre──┬──────────────────────── LO ┐
          VCMI         VCMI               └─ lattice all-pass ──ap── RF ┴ Gilbert ─mix─ RC filter ─bb─ slicer ─ DATA ─ logic ─ ERRORS, PASS, CAL_DONE, CODE[3:0]
                                              CODE[3:0] from the logic                                     CLK ┘        CLK, TEST, RST_N, CAL, TRIM[2:0]
 IBIAS ─ bias ─ NBIAS, VCMI to every block
```

A logical 1 is the 100 MHz tone. The all-pass has a 3-bit trim, chosen once per process corner at 1.8 V and 27 C and then held. In a second mode the macro finds its own code: with CAL high and a 74 MHz calibration tone at the input, a trim controller searches four bits (the three trim bits and a half-step bit that only the search uses) on the slicer's decisions, holds the found code while CAL stays high and shows it on CODE[3:0]. With TEST high, a PRBS7 checker counts errors in the sliced bits and raises PASS. A real-number SystemVerilog model of the chain, fitted at each corner to block simulations of the transistors, carries the long bit-error runs. The datasheet (doc/datasheet.rst) gives the pins, operating conditions, every row of the specification and the main curves.

## Results

Every analog block is drawn, and the receive chain is one hard macro, ophfsk_rx: the bias, the preamplifier, the core (the lattice all-pass with its trim array and the Gilbert multiplier, disc_core), the baseband filter and the slicer, placed and strapped in one Magic cell. Every transistor row below is taken on the whole chain as Magic extracts it (capacitance only), wiring between the cells included, which the source column calls the extracted chain. The corners are typical (tt, 1.8 V, 27 C), slow (ss, resistors and MIM high, 1.6 V, -20 C) and fast (ff, resistors and MIM low, 1.98 V, 85 C). signoff's own table (build/signoff/ophfsk/spec/table.md) says "met on the schematic" for the transistor rows because the configuration is of kind models; every cell in those runs is the extracted layout.

| figure | limit | typical | slow | fast | source | run |
|---|---|---|---|---|---|---|
| bit errors, 64-bit PRBS7 at 10 mV | 0 | 0 | 0 | 0 | extracted chain | A, bench prbs |
| eye at the slicer, 10 mV input (mV) | | 70.9 | 72.2 | 41.4 | extracted chain | A, bench prbs |
| test-mode PASS after the clean stream | 1 | 1 | 1 | 1 | extracted chain | A, bench prbs |
| test-mode PASS after the corrupted stream | 0 | 0 | 0 | 0 | extracted chain | A, bench corrupt |
| test-mode PASS with the input held at 60 MHz | 0 | 0 | 0 | 0 | extracted chain | A, bench corrupt (flag_held) |
| discriminator step at 20 mV (mV) | at least 100 | 245.3 | 277.1 | 187.1 | extracted chain | A, bench step |
| all-pass lag at 80 MHz after the trim (deg) | 82 to 98 | 91.0 | 89.1 | 92.7 | extracted chain | A, bench phase; B, bench lattice |
| trim code chosen at 1.8 V, 27 C | | 3 | 1 | 6 | extracted chain | A, bench phase; B, bench lattice |
| supply current over the PRBS run (mA) | under 1.2 (typical) | 0.780 | 0.761 | 0.793 | extracted chain | A, bench prbs |
| offset at the slow corner, mean -/+ 3 sigma (MHz) | within -5 and 5 | | -1.54 to 1.84 | | extracted chain | A, bench offset, 40 samples |
| lattice lag at 80 MHz after the self-calibrated search (deg), a row of the project | 86 to 94 | 91.0 | 89.1 | 90.0 | extracted chain with the logic | A, bench cal |
| code found by the search, half bit last | | 6 | 2 | 11 | extracted chain with the logic | A, bench cal |
| bit errors, 64-bit PRBS7 at 10 mV with the found code, a row of the project | 0 | 0 | 0 | 0 | extracted chain with the logic | A, bench cal |
| CLK cycles from CAL to CAL_DONE, a row of the project | at most 32 | 31 | 31 | 31 | extracted chain with the logic | A, bench cal |
| supply current 10 us after IBIAS and CLK stop (uA), a row of the project | at most 5 | 0.276 | 0.239 | 0.593 | extracted chain | A, bench standby |
| DATA held through standby, a row of the project | held | held | held | held | extracted chain | A, bench standby |
| wake time to the first of 32 error-free bits at 10 mV (us), a row of the project | at most 2.5 | 0.6 | 0.7 | 0.6 | extracted chain | A, bench wake |
| the same with 6 mV at the slicer on every bit (us) | | 0.8 | 0.9 | 0.8 | extracted chain | A, bench wake |
| code found with CAL 0.73 us after a wake, against the settled chain's, a row of the project | equal | | 2, 2 | 11, 11 | extracted chain with the logic | A, bench cal_wake |
| wrong decisions on each tone held at 10 mV, row of the receive chain | 0 | 0 | 0 | 0 | extracted chain | F, bench rx |
| bit errors, 64-bit PRBS7 at 5 mV (stretch), without mismatch | 0 | 0 | 0 | 0 | extracted chain | A, bench prbs_5mv |
| eye at the slicer, 5 mV input (mV) | | 22.6 | 30.6 | 11.2 | extracted chain | A, bench prbs_5mv |
| supply current (stretch, mA) | under 0.8 (typical) | 0.780 | | | extracted chain | A, bench prbs |
| preamplifier gain at 60 / 80 / 100 MHz, loaded by the core (V/V) | 14 at 80 MHz (architecture budget) | 27.1 / 25.0 / 23.2 | 37.4 / 34.2 / 31.5 | 18.4 / 17.1 / 16.0 | extracted chain | A, bench phase |
| lattice magnitude at 60 / 100 MHz | 0.75 (architecture budget) | 0.851 / 0.767 | 0.825 / 0.726 | 0.876 / 0.806 | extracted chain | A, bench phase |
| LO swing at 20 mV, 60 / 100 MHz tone (mV peak differential) | 250 (architecture budget) | 457 / 400 | 583 / 511 | 331 / 290 | extracted chain | A, bench step |
| LO swing at 10 mV, 60 / 100 MHz tone (mV peak differential) | 120 (architecture budget) | 259 / 223 | 351 / 299 | 179 / 156 | extracted chain | C, bench tones |
| 2f ripple at the slicer, share of half the step (%) | 12 (architecture budget) | 5.93 | 5.27 | 7.41 | extracted chain | A, bench step |
| baseband -3 dB of the fitted poles (MHz) | 5 to 10 (architecture budget) | 6.8 | 5.5 | 8.6 | fit to the extracted cells | A, bench model |
| real-number model against transistors, step at 20 mV (%) | within 15 | 0.45 | 0.53 | 2.03 | model against the extracted chain | A, bench model |
| step of the real-number model at 20 mV (mV), a row of the project | at least 100 | 246.4 | 278.6 | 183.3 | model | A, bench model |
| input-referred noise density, 60 to 100 MHz (nV/rtHz, estimate) | | 7.5 | 6.6 | 8.7 | .noise, extracted chain | A, bench model |
| spread of the two tones at the slicer at 10 mV (%) | 10 (design review R5) | 6.1 | 15.6 | 3.8 | extracted chain | C, bench tones |
| slicer input offset behind the filter, 1 sigma over 16 samples (mV) | 2 (architecture budget) | 1.8 / 1.3 | | | schematic / extracted slicer and filter | D, bench slicer_offset |
| multiplier tail node, operating point (V) | 0.28 at slow (architecture budget) | | 0.216 | | schematic | E, bench headroom |
| failed checks of the logic's testbench, of 239 | 0 | 0 | | | logic RTL with the model at each corner's fit | A, bench logic |
| output bits unknown after reset | 0 | 0 | | | logic RTL | A, bench logic |
| routing violations of the logic | 0 | 0 | | | stock OpenROAD flow, sky130hd | A, bench flow |
| setup / hold slack, slow Liberty corner, 5% derate (ns) | at least 0 | 41.53 / 0.581 | | | stock OpenROAD flow | A, bench flow |
| setup / hold slack, fast Liberty corner, 5% derate (ns) | at least 0 | 44.17 / 0.176 | | | stock OpenROAD flow | A, bench flow |

Runs:

- A: `signoff run signoff/ophfsk.toml` in the clean-clone CI run named below (every bench at the three corners, the offset bench on 40 fixed-seed mismatch samples at the slow corner, each of which finds the trim code and the centre without mismatch in its own run, and the logic and flow benches once). Bench cal runs the search with the logic in d_cosim on a 74 MHz tone, then the checker's sequence and the 64-bit PRBS at 10 mV with the found code. Benches standby, wake and cal_wake stop and restart IBIAS (and CLK in standby) inside one transient each, never from a DC operating point with CLK held low, and each bench fails when ngspice reports that its operating point failed.
- B: `signoff run signoff/disc_core.toml`, the core alone driven from resistors equal to the preamplifier's second-stage loads and loaded by the baseband filter. It chooses the same codes as bench phase in run A.
- C: `signoff sim signoff/ophfsk.toml tones --corner typical,slow,fast -j 3` on the extracted chain, a design-time bench that holds each tone at 10 mV for 1.2 us, compares the settled slicer inputs and gives the LO swing at 10 mV.
- D: `signoff sim signoff/ophfsk.toml slicer_offset --corner typical --samples 16`, first on the slicer and filter schematics before they were drawn, then on the drawn cells. The extraction splits the input pair into its six fingers a device, each with its own mismatch draw, so the drawn figure averages over more draws and may read low.
- E: `signoff sim signoff/ophfsk.toml headroom --corner slow --schematic`, a design-time operating point that probes the multiplier inside the core.
- F: `signoff run signoff/ophfsk_rx.toml` in the same CI run: DRC, LVS, extraction and the LEF of the drawn receive chain, and its own row on the whole extracted chain.

The eye is the smallest slicer input at the decision instants over the 71 compared bits, signed so that a right decision is positive.

The offset bench finds, in each sample, the input frequency at which the slicer's decision changes while the input sweeps from 75.2 MHz to 81.2 MHz in 0.4 MHz steps, one step a bit, after 0.5 us at the first frequency. That frequency is where the discriminator output crosses the slicer's own threshold, so its shift from the same corner without mismatch is the combined discriminator and slicer offset divided by the output slope (about 7 mV/MHz at the slow corner, printed by the bench). The centre without mismatch lies at 78.2 MHz, and a sample whose decision does not change inside the window fails.

The runs outside CI at the crossings of the corners (slow transistors with typical or low passives, fast transistors with high passives, fast and hot at 1.6 V) are recorded in the Crossings document, and the PRBS runs with mismatch at the slow and fast corners (`make mismatch`) in Design failures, section "Mismatch at 5 mV".

The model bench fits the model's parameters at each corner to block runs of the transistors (the loaded preamplifier's gain and limiting, the lattice's lag and magnitude, the core's DC transfer and tone conversion, the baseband poles, the slicer's offset and delay, and the input noise from .noise), runs the model on the step stimulus in Icarus, and runs the same step on the transistors in the same command. Its equations and long runs are in the Real-number model reference. The model's noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

The 2f ripple is the sine-equivalent peak of the slicer input over the last 0.4 us of each tone, against half the settled step there. The baseband -3 dB frequency is that of the two poles (multiplier load and filter) that bench model fits to an AC run of the core and filter.

Rows not met and architecture budgets not met are listed in `signoff/pending`, which CI prints.

## Drawn cells

Each cell is drawn by a short Magic Tcl script with the kit's device generators and hand placement, and no router: layout/bias.tcl, layout/preamp.tcl, layout/bbfilter.tcl, layout/slicer.tcl, and layout/disc_core.tcl, which places layout/allpass.tcl and layout/gilbert.tcl. The scripts share the drawing helpers of layout/draw.tcl. Each cell has a configuration of its own (signoff/NAME.toml, kind analog, the three corners of the macro), which judges DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen, and rows of its own on the cell alone on its extracted netlist.

| cell | size (um) | area (um2) | wiring capacitance (fF) | own rows: typical / slow / fast | run |
|---|---|---|---|---|---|
| bias | 47.1 x 21.0 | 1,000 | 132 | tail mirror 283.0 / 281.7 / 284.7 uA (255 to 310), VCMI 0.999 / 1.039 / 0.939 V (0.88 to 1.10) | `signoff run signoff/bias.toml` |
| preamp | 160.8 x 55.7 | 8,958 | 681 | gain at 80 MHz into the core 25.7 / 33.9 / 18.5 V/V (14 to 42) | `signoff run signoff/preamp.toml` |
| disc_core | 170.3 x 62.1 | 10,576 | 553 | lattice lag at 80 MHz 91.0 / 89.1 / 92.7 deg (82 to 98) | `signoff run signoff/disc_core.toml` |
| bbfilter | 37.9 x 51.8 | 1,983 | 88 | -3 dB 8.43 / 6.82 / 10.67 MHz (6 to 12) | `signoff run signoff/bbfilter.toml` |
| slicer | 9.7 x 34.0 | 331 | 71 | wrong decisions of 16 at +-1 mV 0 / 0 / 0 (0), CLK to DATA 2.46 / 3.57 / 2.04 ns (at most 5) | `signoff run signoff/slicer.toml` |
| ophfsk_rx, the five cells above with their straps | 419.4 x 102.4 | 42,966 | 1,778 | wrong decisions on a 60 MHz and a 100 MHz tone held at 10 mV, 0 / 0 / 0 (0) | `signoff run signoff/ophfsk_rx.toml` |

Every cell has no DRC violation in either deck and matches its schematic in LVS. Areas and wiring capacitances are signoff's figures (CELL.area_um2, CELL.wiring_fF); the area includes the implants' overhang. The pictures are generated by `layout/plot_layout.py` from the GDS that `make layout` writes (`make picture`).

![ophfsk_rx layout](doc/ophfsk_rx_layout.png)

The receive chain, ophfsk_rx, is one Magic cell from layout/ophfsk_rx.tcl, which sources the five cell scripts, places each cell from the outlines and pins of its neighbours and draws the straps between them by hand. The signal runs west to east on one axis (preamplifier, core, filter, slicer turned a quarter turn), with the bias cell under the east end of the preamplifier, INP and INN on the west edge, CLK, DATA and the trim bits on the east edge, and the supply rails on metal5 along the north and south edges. Its LEF (Magic's `lef write`) is written beside the GDS. The datasheet gives its pin map. The extracted capacitance of the nets between the cells, with what the top's straps add to the cells' own wiring on the same net, replaces the estimated wire loads that the chain carried before it was drawn:

| net | whole chain (fF) | in the cells' own extractions (fF) | added by the straps (fF) | estimate replaced (fF) |
|---|---|---|---|---|
| PREP / PREN | 84.46 / 82.87 | 83.72 / 82.06 | 0.74 / 0.81 | 40 / 40 |
| MIXP / MIXN | 145.67 / 146.22 | 144.98 / 145.10 | 0.69 / 1.12 | 15 / 15 |
| BBP / BBN | 52.38 / 52.03 | 49.94 / 49.44 | 2.44 / 2.59 | 15 / 15 |
| NBIAS | 138.43 | 123.84 | 14.59 | 60 |
| VCMI | 83.05 | 79.25 | 3.80 | 20 |

Each figure is the sum of every extracted capacitor on the net, to ground and to other nets, from `signoff extract signoff/ophfsk_rx.toml` and `signoff extract signoff/CELL.toml` for each cell. The two sides of each pair differ by 1.9% (PREP/PREN, all of it inside the core, see signoff/pending), 0.4% (MIX) and 0.7% (BB). The straps add little because each cell's pins face its neighbour's, so most of each net's capacitance is the cells' own wiring, which their extractions already carried beside the estimates.

![preamp layout](doc/preamp_layout.png)

The preamplifier runs from the input MIMs on the left through stage 1, the interstage MIMs and the second-stage loads to stage 2 on the right, mirrored about its horizontal axis with INP on top. Each stage's pair is in common centroid over two rows with dummies at the row ends and its tail split in two beyond the rows, and each stage's loads are interdigitated between two dummy strips. OUTP and OUTN leave on metal4 at the right edge, which faces the core. On the extracted netlist that `signoff run signoff/preamp.toml` writes (build/signoff/preamp/netlists/preamp.spice), the two sides of OUTP/OUTN, O1P/O1N and G2P/G2N differ by less than 0.3% in total capacitance. The drawn cell gives 5 to 8% less gain at 80 MHz than its schematic (`signoff sim signoff/preamp.toml preamp_block --corner typical,slow,fast`, with and without `--schematic`), and about 21 fF a side of that load is the interstage MIMs' bottom plates on the second stage's gates.

![disc_core layout](doc/disc_core_layout.png)

The lattice stands on the left of the core, with its two series arms, the MIM array (the four fixed units in common centroid on the middle row, each bit's units beside its own switch, the half-step bit's unit and its balance unit mirrored at the end of the two bit rows, a ring of dummy units on VSS) and the trim switches above and below it. The multiplier stands on the right, with the quad in common centroid over two rows, the RF pair and tail below it, the loads above and the two load MIMs on the right. The lattice outputs run straight to the RF pair with a VSS shield between them, and the direct signal reaches the quad over the top of the lattice. Magic's extraction adds the MIM cells' own plate-to-plate capacitance beside each MIM device (0.6 fF for a 2 x 2.4 um unit and 1.3 fF for a 3.4 um square unit), which may count part of the model's own edge term twice. The core is sized on the extraction as it stands.

![slicer layout](doc/slicer_layout.png) ![bbfilter layout](doc/bbfilter_layout.png) ![bias layout](doc/bias_layout.png)

The slicer's input pair sits in common centroid over two rows at the bottom, with the latch's cross-coupled pairs mirrored about the vertical axis above it, and CLK and the buffered clock run down that axis. The filter's two arms are interdigitated between dummy strips on the left and its two MIMs are mirrored on the right. In the bias cell the NBIAS diode and the VCMI replica's pfet pair each stand in one row with dummies, under the two MIMs.

## Set-up

The tools are those of the `chip` machine: ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Magic, netgen and KLayout, the SKY130 PDK in `$PDK_ROOT`, Python 3 with pytest (and KLayout's Python module for the layout picture), and `signoff`. `signoff` is the project's sign-off tool and must be installed to run the checks; only a run whose last line is SIGNOFF PASS is signed off.

```
make demo        # the PRBS bench at the typical corner
make logic       # the logic's testbench around the model at each corner's fit, and its reset test
make flow        # the logic (checker and trim controller) through the stock OpenROAD flow
make layout      # every cell and the receive chain (GDS and LEF) into build/layout
make model-ber   # bit errors against amplitude on the model, outside CI
make model-sweep # discriminator output against frequency on the model, outside CI
make model-fits  # each corner's fit of the model into model/fits, outside CI
make model-cal   # 1000 trim searches a corner on the model with its noise estimate, outside CI
make mismatch    # prbs and prbs_5mv on 16 mismatch samples at the slow and fast corners, outside CI
make plots       # the datasheet's curves (needs matplotlib), outside CI
make crossings   # the shortest benches and the calibration at the crossings of the corners, outside CI (BENCHES="phase cal" for some)
bash .ci/run     # the tests as CI runs them: build, unit tests, signoff run on each configuration, open items
```

`make check` is the test command that `.ci/run` calls after installing what it needs. It runs the configurations in signoff/ at the same time, each into its own log, and prints the logs in turn. CI prints its own wall time at the end. The run that made the figures above (run A) was `bash .ci/run` on a clean clone of commit ce429d8 with an empty HOME, under `/usr/bin/time -v` on 8 cores: 1269 s of wall time and 8,886 s of CPU (148.1 core-minutes), with the receive chain drawn as one macro, its own configuration and the three power-down benches. The spec check of signoff/ophfsk.toml took 1120 s and its faults 123 s. Clean-clone runs of the two commits before it took 1158 and 1260 s, and the same benches took up to 25% longer from one run to the next, so the 20-minute target is met only on a fast run of this host and stays listed in signoff/pending. A clean-clone run of commit 4bdf975, which changed documents alone, took 381 s of wall time and 2,548 s of CPU (42.5 core-minutes) on 8 cores, with the same figures, on a host that ran the same work about 3.5 times faster per core. `make sim BENCH=step CORNER=slow` runs one bench at one corner, and `make picture` renders every cell's layout into doc/.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: bias, preamp, allpass, gilbert, bbfilter, slicer (schematics and symbols) |
| spice/ | disc_core.spice (all-pass and multiplier, the drawn core), ophfsk_rx.spice (the receive chain, drawn as one macro), ophfsk.spice (the macro with its logic through d_cosim) |
| layout/ | one Magic Tcl script a cell (bias, preamp, bbfilter, slicer, disc_core with allpass and gilbert, and ophfsk_rx, which sources the others), the shared helpers draw.tcl, and plot_layout.py for the pictures |
| rtl/ | ophfsk_check.sv (the PRBS7 checker), ophfsk_trim.sv (the trim controller) and ophfsk_logic.sv, which holds both |
| tb/ | the logic's testbench around the model, its reset test, and run.sh (bench logic) |
| flow/ | the logic's ORFS configuration, SDC and run.sh (bench flow) |
| model/ | the real-number model, its FSK source, the fit, the model bench, each corner's fit (fits/, generated), its testbenches and the long runs |
| benches/ | ngspice decks, the bench driver and its measurements, and each cell's own deck |
| tests/ | unit tests of the measurements and the model's fit, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | configurations of the macro (kind models), of the drawn receive chain and of each drawn cell (kind analog), the locked limits and the list of open items |
| crossings/ | the configuration and script of the crossing runs |
| doc/ | datasheet, model reference, design review, design failures, crossing runs, the long runs' CSV files, the curves with their generator plots.py, and the layout pictures |

The netlists, the layout, the compiled logic and every run are written under build/, which is not committed.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| preamp_load_length | the second-stage loads drawn 1.85 um long instead of 18.5 um, in the schematic and the layout script | row step (signoff/ophfsk.toml); row gain80 (signoff/preamp.toml) |
| preamp_tail_width | the second-stage tail drawn 6 um wide instead of 60 um (fingers of 0.5 um), in the schematic and the layout script | row model_step (signoff/ophfsk.toml); row gain80 (signoff/preamp.toml) |
| checker_pass_recovers | PASS from 48 clean compares in a row, without the sticky error | row logic_bench (signoff/ophfsk.toml) |
| trim_vote_short | the decision that ends each step of the trim search left out of the vote | row logic_bench (signoff/ophfsk.toml) |
| trim_switch_bypass | the source strap of each trim switch drawn from the device centre, which ties bit 2's units to the input | row phase_lag (signoff/disc_core.toml) |
| trim_pins_swapped | the TRIM1 and TRIM0 pin stubs of the core swapped | LVS (signoff/disc_core.toml) |
| bbfilter_outputs_swapped | the filter's OUTP and OUTN labels drawn on each other's output track | LVS (signoff/bbfilter.toml) |
| rx_nbias_shield_short | the south VSS shield of the receive chain's NBIAS run drawn in one piece, through the riser that feeds NBIAS from the bias cell | LVS (signoff/ophfsk_rx.toml) |

Each is a patch in tests/faults/ that signoff applies to a copy of the project. A circuit fault in a drawn cell carries the same slip in its schematic and its layout script, so that LVS still matches and the extracted cell carries the slip into every row.
