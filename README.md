# lilstep

lilstep is a 7-bit digital step attenuator for IHP SG13G2, with 0.25 dB steps to 31.75 dB from DC to 6 GHz, for one element path of a phased-array transceiver. Eight switched Pi pads sit between two 0.4 nH bond wires. The 16 dB bit is split into two 8 dB pads, p16a and p16b, placed apart with p4 and p8 between them. At start-up a sequencer trims the three 8 dB pads and the 4 dB pad against a charge-sharing capacitive reference, with a two-stage preamplifier and a StrongARM latch as the comparator.

```
 RFIN -bond- p0.25 - p0.5 - p1 - p2 - p16a - p4 - p8 - p16b -bond- RFOUT
                                                                 |
                      refdiv (cmim) -> mux -> preamp -> latch -> sequencer
```

## 1. Results

All figures below come from one CI run, `bash .ci/run` with an empty HOME on a clean clone of commit 5ec0743 on 2026-12-23 (8 cores, 815 s in all). The core is drawn (layout/core.py), and every RF bench simulates it extracted whole (schematic devices with the wiring capacitance of a Magic run, `make extracted`). refdiv, mux, preamp and latch are schematic, with no wiring estimate. The mismatch bench trim_mc takes the pads extracted alone. ss_cold is 1.08 V and -40 C, ss_hot 1.08 V and 85 C, ff_hot 1.32 V and 85 C. A figure marked with * misses its limit and stands in signoff/pending.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Insertion loss, reference state, 6 GHz (dB) | at most 8 | extracted core | 4.98 | 5.31 | 5.76 | 4.90 |
| Error of the 4 dB state, 0.5 to 6 GHz (dB) | at most 0.6 | extracted core | 0.72* | 0.63* | 0.74* | 0.83* |
| Error of the 8 dB state (dB) | at most 0.8 | extracted core | 0.69 | 0.56 | 0.69 | 0.83* |
| Error of the 16 dB state (dB) | at most 1.2 | extracted core | 1.10 | 0.77 | 0.92 | 1.33* |
| Error of the 31.75 dB state (dB) | at most 1.9875 | extracted core | 1.92 | 1.46 | 2.01* | 2.38* |
| Input return loss, 0.5 to 6 GHz (dB) | at most -10 | extracted core | -9.54* | -9.84* | -9.76* | -9.39* |
| Output return loss, 0.5 to 6 GHz (dB) | at most -10 | extracted core | -7.31* | -7.55* | -7.70* | -7.41* |
| Calibration cycles at 10 MHz | at most 200 | extracted core | 127 | 127 | 127 | 127 |
| Pad error after the whole-circuit calibration (dB) | at most 0.1 | extracted core | 0.017 | 0.021 | 0.022 | 0.026 |
| Input 1 dB compression, 2 GHz (dBm) | at least 0 | extracted core | 12.4 | 13.2 | 11.8 | 10.8 |
| Supply current during calibration (uA) | at most 600 | extracted core | 89 | | | |
| Model against the extracted core, 16 dB state, 6 GHz (dB) | at most 0.25 | model | 0.0061 | 0.0064 | 0.0065 | 0.0057 |
| Comparator noise at the preamp input, estimate from .noise (uV rms) | at most 150 | schematic | 105 | 91 | 111 | 118 |
| Core alone, insertion loss at 6 GHz (dB) | at most 8 | extracted core | 4.90 | 5.23 | 5.65 | 4.82 |
| Phase error at 6 GHz, stretch (deg) | at most 5 | extracted core | 33.6* | 35.6* | 37.8* | 33.1* |
| Error of the 16 dB state at 8 GHz, stretch (dB) | at most 1.2 | extracted core | 1.75* | 1.42* | 1.64* | 2.01* |

At tt over 40 mismatch samples, the 16 dB state's DC error after trim is -0.079 to +0.071 dB (three sigma about the mean, limit 0.15 dB), +0.025 to +0.348 dB before trim, and the comparator offset is -1.42 to +1.31 mV (limit 2.5 mV). The sequencer's bench and reset test report no failure. Through the stock OpenROAD flow (flow/run.py), the routed sequencer has 27.6 ns of setup slack and 0.133 ns of hold slack over the slow and fast corners with a 5% derate, no routing violation, 348 standard cells and 12365 um² of core. The trim codes of every search stay inside 1 to 30 at every corner (11 to 27). The rows of the project's own (trim codes, trim steps and range, taps, decision threshold, preamplifier gain, comparator noise) are in signoff/lilstep.toml.

The model (lilstep/model.py, bench `model`) cascades each extracted pad, simulated alone at the corner, with the bond wires and the rfout load for all 128 states, and adds rppd mismatch, trim resolution and comparator noise as standard deviations. Its worst amplitude error over 0.5 to 6 GHz is 1.18 dB before trim and 1.74 dB after trim at tt (1.43 and 2.17 dB at ff_hot, 2.79 and 1.87 dB at ss_hot), with an RMS over the 128 states of 1.16 dB after trim at tt. The trim at the calibration level returns codes below the middle code at tt and ff_hot, which lowers every trimmed pad's attenuation, so there the RF error after trim is larger than at code 16. Its mismatch sigma of the 16 dB state before trim, from the kit's rppd matching alone, is 0.047 dB, against 0.054 dB (a sixth of the three-sigma span) from trim_mc, which also varies the switches. The comparator noise is an estimate from .noise of the preamplifier with the latch as its load, because ngspice has no periodic noise analysis, and the latch's own noise is left out (design notes, section 16). The datasheet, doc/datasheet.rst, gives every row at every corner from this run with the model's curves.

The drawn pads put 228 fF of wiring on the RF nets, against the 63 fF that the schematic was sized with, and the return loss and step errors above miss because of it (design notes, section 13). On the schematic with those estimates (CI run of commit 781a569) every binding row was met, with an output return loss of -10.5 dB at ss_hot.

The X-band variant, with series-inductance compensation in each pad, is not built.

signoff's LVS cannot read an isolbox, which every pad holds, so `make extracted` matches every other device of the pads and the core in its place, as signoff/pending says. DRC of the six pads and the core is clean. The crossings of process, supply and passives are recorded in doc/crossings.rst.

![core layout](doc/core_layout.png)

## 2. Set-up

Two commands set up a fresh machine and run the project:

    make calibrate    # packages, sequencer image, drawn core and its extraction, then the whole-circuit calibration at tt
    make test         # packages, sequencer image, then the tests

`.ci/run` installs what is missing, calls `make test`, builds the drawn core (`make gds extracted`) and then runs `signoff run` on each configuration in signoff/: lilstep.toml for the whole circuit and core.toml for the drawn core. Outside CI, `make crossings` runs the shortest benches at the crossings, `make flow` runs the sequencer's flow alone, `make datasheet` redraws the datasheet's curves from the model at tt, and `make datasheet-tables` writes its tables from the values.csv files of a signoff run.

## 3. Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic, KLayout's Python module in $PYTHON_EXE, OpenROAD-flow-scripts with Yosys and OpenROAD in $FLOW_HOME, the SG13G2 kit under $PDK_ROOT, the Python packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest), and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Every open item stands in signoff/pending, which CI prints.

The design notes under doc/ keep each design failure with its cause and fix, and the design review keeps each finding with the run that covers it.
