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

RESULTS_TABLE

Rows not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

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
