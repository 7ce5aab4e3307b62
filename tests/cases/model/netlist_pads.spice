* ============================================================================
* netlist_pads.spice  Pad ports for the model bench's deck tests
* ============================================================================

.subckt pad1 a b en vdd vss
.ends pad1

.subckt pad8 a b en t0 t1 t2 t3 t4
+ vdd vss
.ends pad8

.subckt pad2 b a en vdd vss
.ends pad2
