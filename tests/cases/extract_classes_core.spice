* core: extraction test case, two pads on the line
.subckt pad a b en vdd vss
.ends pad
.subckt core rfin rfout en1 en2 vdd vss
X1   rfin n4    en1 vdd vss pad
X16A n4   n5    en2 vdd vss pad
X2   n5   rfout en1 vdd vss pad
.ends core
