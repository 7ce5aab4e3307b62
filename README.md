# lilstep

lilstep is a 7-bit digital step attenuator for IHP SG13G2, with 0.25 dB steps to 31.75 dB from DC to 6 GHz, for one element path of a phased-array transceiver. Eight switched Pi pads sit between two 0.4 nH bond wires, with four 0.25 nH series inductors between pad groups that make the line a low-pass ladder. Every shunt arm returns to a 30 um vss rail of TopMetal1 and TopMetal2 that runs along the pads, through a via farm beside its switch, and the rail has vss pins at both ends of the core beside RFIN and RFOUT. The 16 dB bit is split into two 8 dB pads, p16a and p16b, placed apart with p4 and p8 between them. At start-up a sequencer trims the three 8 dB pads and the 4 dB pad against a charge-sharing capacitive reference, with a two-stage preamplifier and a StrongARM latch as the comparator, and then adds a fixed RF code correction to each.

```
 RFIN -bond- p0.25 - p0.5 - L - p1 - p2 - L - p16a - p4 - L - p8 - L - p16b -bond- RFOUT
                                                                               |
                                    refdiv (cmim) -> mux -> preamp -> latch -> sequencer
```

## 1. Results

All figures below come from one CI run, `bash .ci/run` with an empty HOME on a clean clone of commit d559fe3 on 2026-12-24 (8 cores, 1257 s in all), whose `signoff run` ended in SIGNOFF PASS for signoff/lilstep.toml and SIGNOFF OPEN for signoff/core.toml (its LVS rows, below). The core is drawn (layout/core.py), and every RF bench simulates it extracted whole: schematic devices and the series inductors' lumped model, with the wiring capacitance of a Magic run and the drawn resistance of the line, the series straps and every shunt arm's return computed from the GDS (`make extracted`). Each shunt switch's source returns to the core's vss pins through 0.35 to 0.48 ohm, and the line holds 4.5 ohm from rfin to rfout. refdiv, mux, preamp and latch are schematic, with estimated wire loads. The mismatch bench trim_mc takes the pads and inductor extracted alone, each with its own drawn resistance. ss_cold is 1.08 V and -40 C, ss_hot 1.08 V and 85 C, ff_hot 1.32 V and 85 C.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Insertion loss, reference state, 6 GHz (dB) | at most 8 | extracted core | 4.84 | 5.15 | 5.55 | 4.81 |
| Error of the 4 dB state, 0.5 to 6 GHz (dB) | at most 0.6 | extracted core | 0.28 | 0.27 | 0.11 | 0.32 |
| Error of the 8 dB state (dB) | at most 0.8 | extracted core | 0.15 | 0.28 | 0.22 | 0.40 |
| Error of the 16 dB state (dB) | at most 1.2 | extracted core | 0.34 | 0.60 | 0.49 | 0.76 |
| Error of the 31.75 dB state (dB) | at most 1.9875 | extracted core | 0.67 | 0.72 | 0.66 | 1.45 |
| Input return loss, 0.5 to 6 GHz (dB) | at most -10 | extracted core | -11.94 | -11.30 | -10.71 | -12.02 |
| Output return loss, 0.5 to 6 GHz (dB) | at most -10 | extracted core | -10.60 | -10.84 | -10.77 | -10.74 |
| Calibration cycles at 10 MHz | at most 200 | extracted core | 131 | 131 | 131 | 131 |
| Pad error after the whole-circuit calibration (dB) | at most 0.1 | extracted core | 0.028 | 0.021 | 0.011 | 0.025 |
| Input 1 dB compression, 2 GHz (dBm) | at least 0 | extracted core | 12.3 | 13.3 | 11.9 | 10.7 |
| Supply current during calibration (uA) | at most 600 | extracted core | 89 | | | |
| Model against the extracted core, 16 dB state, 6 GHz (dB) | at most 0.25 | model | 0.017 | 0.017 | 0.017 | 0.016 |
| Comparator noise at the preamp input, estimate from .noise (uV rms) | at most 150 | schematic | 102 | 89 | 109 | 115 |
| Preamplifier settled ahead of the first strobe (ns) | at least 250 | schematic | 720 | 553 | 600 | 834 |
| Series inductor Q at 6 GHz | at least 10 | extracted inductor | 10.2 | 10.2 | 10.2 | 10.2 |
| Core alone, insertion loss at 6 GHz (dB) | at most 8 | extracted core | 4.78 | 5.07 | 5.47 | 4.76 |
| Phase error at 6 GHz, stretch (deg) | at most 5 | extracted core | 4.61 | 4.36 | 3.22 | 3.38 |
| Error of the 16 dB state at 8 GHz, stretch (dB) | at most 1.2 | extracted core | 0.47 | 0.23 | 0.26 | 0.98 |

At tt over 40 mismatch samples, the 16 dB state's DC error after trim is -0.082 to +0.082 dB (three sigma about the mean, limit 0.15 dB), +0.23 to +0.57 dB before trim, and the comparator offset is -1.69 to +1.74 mV (limit 2.5 mV). The sequencer's bench and reset test report no failure. Through the stock OpenROAD flow (flow/run.py), the routed sequencer has 27.8 ns of setup slack and 0.140 ns of hold slack over the slow and fast corners with a 5% derate, no routing violation, 422 standard cells and 14005 um² of core. The whole-circuit calibration's searches end at codes 10 to 24 over the corners. The rf bench's own DC search ends at 9 to 23, and its RF codes, less the corrections of 2, 1, 1 and 5 codes for p16a, p16b, p8 and p4, run from 6 to 21. The rows of the project's own (trim codes, trim steps and range, taps, decision threshold, preamplifier gain and power-up, inductor Q, comparator noise) are in signoff/lilstep.toml.

The model (lilstep/model.py, bench `model`) cascades each extracted pad and the extracted inductor, each simulated alone at the corner, with the bond wires and the rfout load for all 128 states, and adds rppd mismatch, trim resolution and comparator noise as standard deviations. It also cascades the line drawn in the core cell between the cells (1.36 ohm, `build/extracted/core.links`) as series two-ports. At tt its worst amplitude error over 0.5 to 6 GHz after trim is 0.43 dB (1.18 dB before trim), with an RMS over the 128 states of 0.28 dB, and its worst phase error at 6 GHz over all 128 states is 6.8 degrees, above the 4.6 degrees of the four states that the stretch row names. It reads better than the extracted core, whose 31.75 dB state alone reaches 0.67 dB at tt. The comparator noise is an estimate from .noise of the preamplifier with the latch as its load, because ngspice has no periodic noise analysis, and the latch's own noise is left out (design notes, section 16). The datasheet, doc/datasheet.rst, gives every row and the model's own figures at every corner from this run, with the model's curves.

The RF rows are met by the series inductors, by the trimmed pads' wiring cut by class, by a capacitor across each trimmed shunt arm's fixed resistor that keeps the attenuating pads' phase and attenuation flat with frequency, and by RF corrections centred over the four corners (design notes, sections 17 to 20). The sign-off extraction takes capacitance from Magic, as the specification requires, and adds the drawn resistance, which signoff accepts as resistors; it refuses inductors. `make line-inductance`, run outside CI on commit bb2705a (before the drawn ground and its resistance), adds the drawn line's own inductance (1.00 nH over 814 um, by Grover's formulas) and reruns the rf bench on the pads' own extractions. Return loss then falls to -10.34 and -10.41 dB at tt, -9.41 and -9.48 dB at ss_hot and -10.42 and -10.50 dB at ff_hot (input and output), so at ss_hot the estimate misses -10 dB. Every error row stays within its limit with it (31.75 dB state: 0.50, 0.61 and 0.63 dB at tt, ss_hot and ff_hot), the phase error is 6.0, 3.7 and 4.3 degrees, and the insertion loss grows by 0.19 to 0.26 dB (design notes, section 21).

The X-band variant, with series-inductance compensation in each pad, is not built.

signoff's LVS matches the inductor cell. It cannot read an isolbox, which every pad holds, so `make extracted` matches every other device of the pads and the core in its place, as signoff/pending says. DRC of the six pads, the inductor and the core is clean. The crossings of process, supply and passives are recorded in doc/crossings.rst from a run on commit 940d9a7, before the core's drawn vss return and drawn resistance. The shipped core has not been run at the crossings. On 940d9a7 every binding row was met at every crossing, while the phase error (a stretch row) reached 9.1 degrees at ss_hot with the capacitors at their high corner, and the trim range, a row held at tt only, fell to 1.24 dB.

![core layout](doc/core_layout.png)

## 2. Set-up

Two commands set up a fresh machine and run the project:

    make calibrate    # packages, sequencer image, drawn core and its extraction, then the whole-circuit calibration at tt
    make test         # packages, sequencer image, then the tests

`.ci/run` installs what is missing, calls `make test`, builds the drawn core (`make gds extracted`) and then runs `signoff run` on each configuration in signoff/: lilstep.toml for the whole circuit and core.toml for the drawn core. Outside CI, `make crossings` runs the shortest benches at the crossings, `make line-inductance` reruns the rf bench with the line's own inductance at tt, ss_hot and ff_hot, `make flow` runs the sequencer's flow alone, `make datasheet` redraws the datasheet's curves from the model at tt, and `make datasheet-tables` writes its tables from the values.csv files of a signoff run.

## 3. Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic, KLayout's Python module in $PYTHON_EXE, OpenROAD-flow-scripts with Yosys and OpenROAD in $FLOW_HOME, the SG13G2 kit under $PDK_ROOT, the Python packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, klayout), and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Every open item stands in signoff/pending, which CI prints.

The design notes under doc/ keep each design failure with its cause and fix, and the design review keeps each finding with the run that covers it.
