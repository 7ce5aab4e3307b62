* ============================================================================
* inductor2.spice  Lumped model of the kit's inductor2 winding
* ============================================================================
* The kit draws inductor2 but models no inductor. Inductance is the
* current-sheet expression for an octagonal spiral from "Simple Accurate
* Expressions for Planar Spiral Inductances" (Mohan, del Mar Hershenson,
* Boyd, Lee, IEEE JSSC 1999), section II. Series resistance takes the
* TopMetal2 sheet resistance and thickness of the kit's typical interconnect
* (ITF) stack, with the skin-effect thickness of "Physical Modeling of Spiral
* Inductors on Silicon" (Yue, Wong, IEEE Trans. Electron Devices 2000),
* section II. The AC analysis sees the resistance at 6 GHz, the operating
* point the DC resistance. Capacitance is left to the extraction.
* The leads' resistance is counted and their inductance is not. Beyond one
* turn the TopMetal1 crossings are left out. The third terminal is the
* substrate of the kit's LVS device, which the model leaves unconnected.

.subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1

* ---- Kit and constants -------------------------------------------------------
.param mu0     = 1.256637e-6
.param rsheet  = 0.011          $ TopMetal2, ohm/sq
.param thick   = 3.0e-6         $ TopMetal2
.param lead    = 30e-6          $ each lead, drawn by the PCell
.param fq      = 6e9            $ frequency of the AC resistance

* ---- Current-sheet inductance, octagonal coefficients ------------------------
.param c1 = 1.07  c2 = 2.29  c3 = 0.0  c4 = 0.19
.param dout    = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg    = {(d + dout)/2}
.param fill    = {(dout - d)/(dout + d)}
.param lwind   = {mu0*nr_r*nr_r*davg*c1/2*(ln(c2/fill) + c3*fill + c4*fill*fill)}

* ---- Series resistance ---------------------------------------------------------
.param length  = {8*tan(3.14159265/8)*nr_r*davg + 2*lead}
.param rdc     = {rsheet*length/w}
.param delta   = {sqrt(rsheet*thick/(3.14159265*fq*mu0))}
.param teff    = {delta*(1 - exp(-thick/delta))}
.param rac     = {rsheet*thick*length/(w*teff)}

R1 la  mid  r={rdc} ac={rac}
L1 mid lb   {lwind}

.ends inductor2
