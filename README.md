# lilstep

lilstep is a 7-bit digital step attenuator for IHP SG13G2, with 0.25 dB steps to 31.75 dB from DC to 6 GHz, for one element path of a phased-array transceiver. Eight switched Pi pads sit between two 0.4 nH bond wires. The 16 dB bit is split into two 8 dB pads, p16a and p16b, placed apart with p4 and p8 between them. At start-up a sequencer trims the three 8 dB pads and the 4 dB pad against a charge-sharing capacitive reference, with a two-stage preamplifier and a StrongARM latch as the comparator.

```
 RFIN -bond- p0.25 - p0.5 - p1 - p2 - p16a - p4 - p8 - p16b -bond- RFOUT
                                                                 |
                      refdiv (cmim) -> mux -> preamp -> latch -> sequencer
```

## 1. Results

All figures below come from one CI run, `bash .ci/run` with an empty HOME on a clean clone of commit c0c8d15 on 2026-12-22 (8 cores, 891 s in all). The eight pads are drawn (layout/core.py) and every bench that holds them simulates their extracted netlists (schematic devices with the wiring capacitance of a Magic run, `make extracted`). refdiv, mux, preamp and latch are schematic, with no wiring estimate. ss_cold is 1.08 V and -40 C, ss_hot 1.08 V and 85 C, ff_hot 1.32 V and 85 C. A figure marked with * misses its limit and stands in signoff/pending.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Insertion loss, reference state, 6 GHz (dB) | at most 8 | extracted pads | 4.99 | 5.32 | 5.77 | 4.91 |
| Error of the 4 dB state, 0.5 to 6 GHz (dB) | at most 0.6 | extracted pads | 0.73* | 0.64* | 0.74* | 0.83* |
| Error of the 8 dB state (dB) | at most 0.8 | extracted pads | 0.70 | 0.56 | 0.69 | 0.83* |
| Error of the 16 dB state (dB) | at most 1.2 | extracted pads | 1.10 | 0.77 | 0.93 | 1.33* |
| Error of the 31.75 dB state (dB) | at most 1.9875 | extracted pads | 1.93 | 1.47 | 2.02* | 2.39* |
| Input return loss, 0.5 to 6 GHz (dB) | at most -10 | extracted pads | -9.51* | -9.81* | -9.74* | -9.36* |
| Output return loss, 0.5 to 6 GHz (dB) | at most -10 | extracted pads | -7.30* | -7.54* | -7.69* | -7.40* |
| Calibration cycles at 10 MHz | at most 200 | extracted pads | 127 | 127 | 127 | 127 |
| Pad error after the whole-circuit calibration (dB) | at most 0.1 | extracted pads | 0.017 | 0.021 | 0.022 | 0.026 |
| Input 1 dB compression, 2 GHz (dBm) | at least 0 | extracted pads | 12.4 | 13.2 | 11.8 | 10.8 |
| Supply current during calibration (uA) | at most 600 | extracted pads | 89 | | | |
| Core alone, insertion loss at 6 GHz (dB) | at most 8 | extracted core | 4.90 | 5.23 | 5.65 | 4.82 |
| Phase error at 6 GHz, stretch (deg) | at most 5 | extracted pads | 33.6* | 35.6* | 37.8* | 33.1* |
| Error of the 16 dB state at 8 GHz, stretch (dB) | at most 1.2 | extracted pads | 1.76* | 1.42* | 1.64* | 2.01* |

At tt over 40 mismatch samples, the 16 dB state's DC error after trim is -0.079 to +0.071 dB (three sigma about the mean, limit 0.15 dB), and the comparator offset is -1.42 to +1.31 mV (limit 2.5 mV). The sequencer's bench and reset test report no failure. Model agreement and the sequencer's slack and routing are not built yet. The trim codes of every search stay inside 1 to 30 at every corner (11 to 27). The rows of the project's own (trim codes, trim steps and range, taps, decision threshold, preamplifier gain) are in signoff/lilstep.toml.

The drawn pads put 228 fF of wiring on the RF nets, against the 63 fF that the schematic was sized with, and the return loss and step errors above miss because of it (doc/design_notes.rst, section 13). On the schematic with those estimates (CI run of commit 781a569) every binding row was met, with an output return loss of -10.5 dB at ss_hot.

signoff's LVS cannot read an isolbox, which every pad holds, so `make extracted` matches every other device of the pads and the core in its place, as signoff/pending says. DRC of the six pads and the core is clean. The crossings of process, supply and passives are recorded in doc/crossings.rst. The whole-circuit calibration transient runs on one thread and took 9.4 to 10.1 minutes a corner in this CI run, with all eight cores busy.

![core layout](doc/core_layout.png)

## 2. Set-up

Two commands set up a fresh machine and run the project:

    make calibrate    # packages, sequencer image, drawn core and its extraction, then the whole-circuit calibration at tt
    make test         # packages, sequencer image, then the tests

`.ci/run` installs what is missing, calls `make test`, builds the drawn core (`make gds extracted`) and then runs `signoff run` on each configuration in signoff/: lilstep.toml for the whole circuit and core.toml for the drawn core. `make crossings` runs the shortest benches at the crossings, outside CI.

## 3. Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic, KLayout's Python module in $PYTHON_EXE, the SG13G2 kit under $PDK_ROOT, the Python packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest), and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Every open item stands in signoff/pending, which CI prints.

The design notes under doc/ keep each design failure with its cause and fix, and the design review keeps each finding with the run that covers it.
