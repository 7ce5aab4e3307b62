# lilstep

lilstep is a 7-bit digital step attenuator for IHP SG13G2, with 0.25 dB steps to 31.75 dB from DC to 6 GHz, for one element path of a phased-array transceiver. Its three 8 dB pads and its 4 dB pad are trimmed at start-up against an on-chip capacitive reference. The 16 dB bit is split into two 8 dB pads, p16a and p16b, placed apart with p4 and p8 between them.

```
 RFIN -bond- p0.25 - p0.5 - p1 - p2 - p16a - p4 - p8 - p16b -bond- RFOUT
                                                                 |
                      refdiv (cmim) -> mux -> preamp -> latch -> sequencer
```

## Status

This is a first cut. The cells are in cells/, the sequencer in rtl/, the benches in benches/. No row is signed off yet, and every open item stands in signoff/pending. No figure is given here yet, because no sign-off run has produced one. Hand runs of benches/rf.py on an earlier revision of the trimmed pads, with capacitor stand-ins for refdiv and mux, missed the output return loss limit at every corner; they do not describe the committed netlists.

## Set-up

    python3 -m pip install scikit-rf scipy numpy pytest matplotlib && make -f mk/logic.mk cosim && signoff sim signoff/lilstep.toml calibrate --corner tt
    bash .ci/run

The first runs the whole-circuit calibration at the typical corner. The second runs the tests and the sign-off, as CI does.

## Tools

The project needs ngspice with XSPICE d_cosim, Icarus Verilog, Yosys, the SG13G2 kit under $PDK_ROOT and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off.
