* pad: extraction test case, a wiring capacitor without its value
.subckt pad a b en vdd vss
CW0 a b 4f
CW1 a vss
.ends pad
