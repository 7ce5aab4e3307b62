* pad: extraction test case, wiring by net class
.subckt pad a b en vdd vss
CW0 a b 4f
CW1 a vss 2f
CW2 b vss 1f
CW3 ma vss 0.5f
CW4 a ka3 0.25f
CW5 nb0a vss 0.125f
CW6 g0 g1 3f
CW7 g4 vss 1.5f
CW8 gs a 0.75f
CW9 gp vss 0.375f
CW10 en vdd 6f
CW11 pw vss 8f
.ends pad
