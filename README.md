# lilstep

lilstep is a 7-bit digital step attenuator for IHP SG13G2, with 0.25 dB steps to 31.75 dB from DC to 6 GHz, for one element path of a phased-array transceiver. Eight switched Pi pads sit between two 0.4 nH bond wires. The 16 dB bit is split into two 8 dB pads, p16a and p16b, placed apart with p4 and p8 between them. At start-up a sequencer trims the three 8 dB pads and the 4 dB pad against a charge-sharing capacitive reference, with a preamplifier and a StrongARM latch as the comparator.

```
 RFIN -bond- p0.25 - p0.5 - p1 - p2 - p16a - p4 - p8 - p16b -bond- RFOUT
                                                                 |
                      refdiv (cmim) -> mux -> preamp -> latch -> sequencer
```

## 1. Results

All figures below come from one CI run, `bash .ci/run` on a clean clone of commit 781a569 on 2026-12-22 (8 cores, 626 s in all). Each is a schematic figure with the estimated wire loads, since the core is not drawn yet. The worst corner is taken over tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C).

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Insertion loss, reference state, 6 GHz | at most 8 dB | 3.51 dB | 4.17 dB (ss_hot) | met |
| Error of the 4 dB state, 0.5 to 6 GHz | at most 0.6 dB | 0.31 dB | 0.40 dB (ff_hot) | met |
| Error of the 8 dB state | at most 0.8 dB | 0.28 dB | 0.35 dB (ff_hot) | met |
| Error of the 16 dB state | at most 1.2 dB | 0.37 dB | 0.77 dB (ss_cold) | met |
| Error of the 31.75 dB state | at most 1.9875 dB | 0.71 dB | 1.25 dB (ss_cold) | met |
| Input return loss, 0.5 to 6 GHz | at most -10 dB | -13.1 dB | -11.5 dB (ss_hot) | met |
| Output return loss, 0.5 to 6 GHz | at most -10 dB | -10.9 dB | -10.5 dB (ss_hot) | met |
| DC error of the 16 dB state after trim, 3 sigma of 40 samples | within 0.15 dB | -0.088 to +0.106 dB | | met |
| Calibration cycles at 10 MHz | at most 200 | 127 | 127 | met |
| Pad error after the whole-circuit calibration | at most 0.1 dB | 0.023 dB | 0.025 dB (ff_hot) | met |
| Input 1 dB compression, 2 GHz | at least 0 dBm | 12.1 dBm | 10.4 dBm (ff_hot) | met |
| Supply current during calibration | at most 600 uA | 63 uA | | met |
| Phase error at 6 GHz (stretch) | within 5 deg | 25.6 deg | 28.6 deg (ss_hot) | missed |
| Error of the 16 dB state at 8 GHz (stretch) | within 1.2 dB | 0.74 dB | 0.90 dB (ff_hot) | met |
| Comparator offset, 3 sigma of 40 samples | within 2.5 mV | -2.48 to +2.89 mV | | missed |
| Model agreement, sequencer slack and routing | | | | not built |

The supply current covers the analog blocks from reset release to done. The sequencer runs as RTL in the simulation, so its own current is not included. The whole-circuit calibration transient runs on one thread. It took 6.1 to 6.5 minutes a corner in single-bench runs with four simulations side by side, and 7.6 to 7.8 minutes a corner in the CI run, with all eight cores busy, against a budget of 7 minutes. The rows of the project's own (trim codes, trim steps and range, taps, decision threshold, preamplifier gain) are in signoff/lilstep.toml, and every open item is in signoff/pending.

## 2. Set-up

Two commands set up a fresh machine and run the project:

    make calibrate    # packages, sequencer image, then the whole-circuit calibration at tt
    make test         # packages, sequencer image, then the tests

`.ci/run` installs what is missing, calls `make test` and then runs `signoff run` on each configuration in signoff/.

## 3. Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, the SG13G2 kit under $PDK_ROOT, the Python packages of requirements.txt, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Every open item stands in signoff/pending, which CI prints.

The design notes under doc/ keep each design failure with its cause and fix, and the design review keeps each finding with the run that covers it.
