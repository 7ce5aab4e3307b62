compression deck of the datasheet table tests
* ============================================================================
* p1db_demo.sp  Deck whose core comes through an included cell file
* ============================================================================

.include p1db_demo_top.spice

xdut rfin rfout vdd 0 top
.end
