* ============================================================================
* p1db_demo_top.spice  Level above the core for the deck tests
* ============================================================================

.subckt top rfin rfout vdd vss
xcore rfin rfout
+     vdd vss core
xpre  rfout vss vdd vss preamp
.ends top
