# ophfsk

ophfsk is a 10 Mb/s FSK demodulator macro for the body-channel receiver of a wearable sensor chip. It recovers data carried on 60 MHz and 100 MHz tones, on SKY130 1.8 V devices, from 1.6 V to 1.98 V and from -20 C to 85 C. It is a fixed-delay quadrature discriminator: a passive RC lattice all-pass lags the amplified signal by a quarter period at the 80 MHz centre, and a Gilbert multiplier multiplies the lagged signal by the direct one, so the product's mean is positive for the 60 MHz tone and negative for the 100 MHz tone. The discriminator follows the wideband demodulator of Bae et al., "A 0.24-nJ/b Wireless Body-Area-Network Transceiver With Scalable Double-FSK Modulation" (IEEE Journal of Solid-State Circuits, Section IV-C).

```
 INP/INN ─Cc─ stage 1 ─Cc─ stage 2 ──pre──┬──────────────────────── LO ┐
          VCMI         VCMI               └─ lattice all-pass ──ap── RF ┴ Gilbert ─mix─ RC filter ─bb─ slicer ─ DATA ─ checker ─ ERRORS, PASS
                                              TRIM[2:0]                                                    CLK ┘          CLK, TEST, RST_N
 IBIAS ─ bias ─ NBIAS, VCMI to every block
```

A logical 1 is the 100 MHz tone. The all-pass has a 3-bit trim, chosen once per process corner at 1.8 V and 27 C and then held. With TEST high, a PRBS7 checker counts errors in the sliced bits and raises PASS.

## Results

All figures are from the transistor schematics (xschem netlists with junction areas and estimated wire loads); no block is drawn yet. Each comes from `signoff run signoff/ophfsk.toml` or from `signoff sim signoff/ophfsk.toml BENCH --corner CORNER`, configuration `signoff/ophfsk.toml`, which prints the same figures. The corners are typical (tt, 1.8 V, 27 C), slow (ss, resistors and MIM high, 1.6 V, -20 C) and fast (ff, resistors and MIM low, 1.98 V, 85 C).

| figure | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| bit errors, 64-bit PRBS7 at 10 mV | 0 | 0 | 0 | 0 | A, bench prbs |
| test-mode PASS after the clean stream | 1 | 1 | 1 | 1 | A, bench prbs |
| test-mode PASS after the corrupted stream | 0 | 0 | 0 | 0 | A, bench corrupt |
| test-mode PASS with the input held at 60 MHz | 0 | 0 | 0 | 0 | A, bench corrupt (flag_held) |
| discriminator step at 20 mV (mV) | at least 100 | 239.3 | 273.1 | 161.6 | A, bench step |
| all-pass lag at 80 MHz after the trim (deg) | 82 to 98 | 92.37 | 88.71 | 93.09 | A, bench phase |
| trim code chosen at 1.8 V, 27 C | | 3 | 0 | 7 | A, bench phase |
| supply current over the PRBS run (mA) | under 1.2 (typical) | 0.688 | 0.676 | 0.691 | A, bench prbs |
| offset at the slow corner, mean -/+ 3 sigma (MHz) | within -5 and 5 | | -1.62 to 1.86 | | A, bench offset, 40 samples |
| bit errors, 64-bit PRBS7 at 5 mV (stretch) | 0 | 0 | 0 | 0 | A, bench prbs_5mv |
| supply current (stretch, mA) | under 0.8 (typical) | 0.688 | | | A, bench prbs |
| preamplifier gain at 80 MHz, loaded by the core (V/V) | | 21.4 | 29.1 | 14.4 | A, bench phase |
| LO swing at 20 mV, 60 / 100 MHz tone (mV peak differential) | | 410 / 348 | 530 / 450 | 288 / 246 | A, bench step |
| quad offset check, 1 mV on one quad device, shift over I_T R_L/(pi A_LO) | 0.7 to 1.3 | 1.15 | | | B, bench quadvos |
| trim bit capacitance at 80 MHz, bits 0, 1, 2 (fF) | | 9.24, 18.5, 37.0 | 11.23, 22.46, 44.92 | | C, bench bitcap |
| slicer input offset behind the filter, 1 sigma over 16 samples (mV) | 2 (architecture budget) | 2.15 | | | D, bench slicer_offset |
| real-number model against transistors (%) | within 15 | not built | | | listed in signoff/pending |
| logic bench, reset test, flow | | not built | | | listed in signoff/pending |

Runs, all with configuration `signoff/ophfsk.toml` on the schematics:

- A: `signoff run signoff/ophfsk.toml` (every bench at the three corners, and the offset bench on 40 fixed-seed mismatch samples at the slow corner, each of which finds the trim code and the centre without mismatch in its own run).
- B: `signoff sim signoff/ophfsk.toml quadvos --corner typical`.
- C: `signoff sim signoff/ophfsk.toml bitcap --corner typical` and `--corner slow`. At the slow corner the bits measure 11.23, 22.47 and 44.94 fF at 1.8 V and 27 C and 11.23, 22.46 and 44.92 fF at 1.6 V and -20 C, with omega R_on C at most 0.032.
- D: `signoff sim signoff/ophfsk.toml slicer_offset --corner typical --samples 16`. The slicer misses the architecture's 2 mV budget, while the offset row itself is met.

The offset bench finds, in each sample, the input frequency at which the slicer's decision changes while the input sweeps from 72 MHz to 88 MHz in 0.4 MHz steps, one step a bit. That frequency is where the discriminator output crosses the slicer's own threshold, so its shift from the same corner without mismatch is the combined discriminator and slicer offset divided by the output slope (6.7 mV/MHz at the slow corner, printed by the bench).

Rows not met, architecture budgets not met, and every part of the specification not built yet are listed in `signoff/pending`, which CI prints.

## Set-up

The tools are those of the `chip` machine: ngspice 45 with d_cosim and Icarus Verilog 13, xschem, the SKY130 PDK in `$PDK_ROOT`, Python 3 with pytest, and `signoff`. `signoff` is the project's sign-off tool and must be installed to run the checks; only a run whose last line is SIGNOFF PASS is signed off.

```
make demo      # the PRBS bench at the typical corner
bash .ci/run   # the tests as CI runs them: build, unit tests, signoff run on each configuration, open items
```

`make check` is the test command that `.ci/run` calls after installing what it needs. `make sim BENCH=step CORNER=slow` runs one bench at one corner.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: bias, preamp, allpass, gilbert, bbfilter, slicer (schematics and symbols) |
| spice/ | disc_core.spice (all-pass and multiplier), ophfsk.spice (the macro, with the checker through d_cosim) |
| rtl/ | ophfsk_check.sv, the PRBS7 checker |
| benches/ | ngspice decks, the bench driver and its measurements |
| tests/ | unit tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | configuration, the locked limits and the list of open items |
| doc/ | design review and design failures |

The netlists, the compiled checker and every run are written under build/, which is not committed.
