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
* section II. A parallel R-L branch in series with the DC resistance makes
* the resistance follow frequency. Capacitance is left to the extraction.
* The leads' resistance is counted and their inductance is not. Beyond one
* turn the TopMetal1 crossings are left out. The third terminal is the
* substrate of the kit's LVS device, which the model leaves unconnected.

.subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1

* ---- Kit and constants -------------------------------------------------------
.param mu0     = 1.256637e-6
.param pi      = 3.14159265
.param rsheet  = 0.011          $ TopMetal2, ohm/sq
.param thick   = 3.0e-6         $ TopMetal2
.param lead    = 30e-6          $ each lead, drawn by the PCell
.param fq      = 6e9            $ frequency of the current-sheet inductance

* One R-L branch rises as f^2 and then levels off, so it follows the skin
* expression's sqrt(f) from 0.5 to 8 GHz only to about 15 %. The upper fit
* point is 6 GHz, where Q is specified (a fit at 2 and 8 GHz adds 7.5 % there
* and takes Q below 10), and 1.25 GHz balances the error over the band
* (+14 % near 2.7 GHz, -18 % at 0.5 GHz, -9 % at 8 GHz).
.param flow    = 1.25e9         $ lower fit point
.param fhigh   = 6e9            $ upper fit point

* ---- Current-sheet inductance, octagonal coefficients ------------------------
.param c1 = 1.07  c2 = 2.29  c3 = 0.0  c4 = 0.19
.param dout    = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg    = {(d + dout)/2}
.param fill    = {(dout - d)/(dout + d)}
.param lwind   = {mu0*nr_r*nr_r*davg*c1/2*(ln(c2/fill) + c3*fill + c4*fill*fill)}

* ---- Series resistance ---------------------------------------------------------
.param length  = {8*tan(pi/8)*nr_r*davg + 2*lead}
.param rdc     = {rsheet*length/w}
.param dlow    = {sqrt(rsheet*thick/(pi*flow*mu0))}
.param dhigh   = {sqrt(rsheet*thick/(pi*fhigh*mu0))}
.param rlow    = {rsheet*thick*length/(w*dlow*(1 - exp(-thick/dlow)))}
.param rhigh   = {rsheet*thick*length/(w*dhigh*(1 - exp(-thick/dhigh)))}

* ---- Skin branch, real part at both fit points --------------------------------
* The branch adds R x^2/(1 + x^2) with x = 2 pi f tau and tau = L/R. The
* ratio of its excess at the two points gives tau, and either point then R.
.param wlow    = {2*pi*flow}
.param whigh   = {2*pi*fhigh}
.param rise    = {(rhigh - rdc)/(rlow - rdc)}
.param tau     = {sqrt((whigh*whigh/(wlow*wlow) - rise)/(whigh*whigh*(rise - 1)))}
.param rbranch = {(rlow - rdc)*(1 + 1/(wlow*wlow*tau*tau))}
.param lbranch = {rbranch*tau}
.param lseries = {lwind - lbranch/(1 + (2*pi*fq*tau)**2)}

* Below its corner the branch's inductor adds to the winding's, so the
* 0.25 nH winding reads 0.30 nH at 0.5 GHz.

R1 la  m1   {rdc}
R2 m1  m2   {rbranch}
L2 m1  m2   {lbranch}
L1 m2  lb   {lseries}

.ends inductor2
