* ============================================================================
* netlist_no_core.spice  Leaf cells of the model bench without the core
* ============================================================================

.subckt pad0p25 a b
.ends pad0p25

.subckt pad0p5 a b
.ends pad0p5

.subckt pad1 a b
.ends pad1

.subckt pad2 a b
.ends pad2

.subckt pad4 a b
.ends pad4

.subckt pad8 a b
.ends pad8

.subckt ind0p25 a b
.ends ind0p25

.subckt refdiv a b
.ends refdiv

.subckt mux a b
.ends mux

.subckt preamp a b
.ends preamp

.subckt latch a b
.ends latch

