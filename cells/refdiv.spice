* ============================================================================
* refdiv.spice  Charge-sharing reference for the 4 dB and 8 dB taps
* ============================================================================

.subckt refdiv vin tap4 tap8 sample share vdd vss

* ---- Sample buffers --------------------------------------------------------
XMSAP1  smpb   sample vdd    vdd  sg13_lv_pmos w=1u     l=0.13u ng=1        ; first stage, light input load
XMSAN1  smpb   sample vss    vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1
XMSAP2  smp    smpb   vdd    vdd  sg13_lv_pmos w=4u     l=0.13u ng=2        ; 1 ns edge into the sampling gates
XMSAN2  smp    smpb   vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=1

* ---- Share buffers ---------------------------------------------------------
XMSHP1  shrb   share  vdd    vdd  sg13_lv_pmos w=1u     l=0.13u ng=1
XMSHN1  shrb   share  vss    vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1
XMSHP2  shr1   shrb   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMSHN2  shr1   shrb   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMSHP3  shr2   shr1   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMSHN3  shr2   shr1   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMSHP4  shr    shr2   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1        ; port phase delay and idle reset
XMSHN4  shr    shr2   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMSGP1  shg    shr2   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1        ; shg = NAND(shr2, idleb), closes the share gates
XMSGP2  shg    idleb  vdd    vdd  sg13_lv_pmos w=2u     l=0.13u ng=1        ; after clear and iso open, or while idle
XMSGN1  shg    shr2   sg1    vss  sg13_lv_nmos w=2u     l=0.13u ng=1
XMSGN2  sg1    idleb  vss    vss  sg13_lv_nmos w=2u     l=0.13u ng=1

* ---- Idle detect -----------------------------------------------------------
* The sampling capacitors have no DC path while sample and share are low. Once
* both have been low for about 150 ns, three times the gap between sampling
* and sharing in a decision, the share gates close onto the cleared sharing
* capacitors and hold s8 and s4 at vss. Sample or share resets the delay at
* once.
XMIDP1  id1    sample vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1        ; idl = NOR(sample, share)
XMIDP2  idl    share  id1    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMIDN1  idl    sample vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMIDN2  idl    share  vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XRIDL   idl    idd    vss       rppd         w=0.5u  l=291.6u b=0               ; 150 kohm
XCIDL   idd    vss    cap_cmim  w=30u l=30u                                     ; 1.35 pF, 200 ns
XMIRS   idd    sample vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1        ; fast reset while sampling
XMIRH   idd    share  vss    vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1        ; and while sharing
XMIIP   idleb  idd    vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMIIN   idleb  idd    vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1

* ---- Port phases -----------------------------------------------------------
* late rises about 40 ns after share. Until then the ports follow vin
* (early), and from then on they join the shared capacitors (iso). iso is low
* while share is low, so the sharing capacitors clear without the port, and
* it rises only once the vin switches have opened.
XRDLY   shr  dly  vss       rppd         w=0.5u  l=194.3u b=0               ; 100 kohm
XCDLY   dly  vss  cap_cmim  w=20u l=20u                                     ; 0.6 pF, 60 ns
XMDLR   dly    shrb   vss    vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1        ; fast reset while share is low
XMLTP1  ltb    dly    vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMLTN1  ltb    dly    vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMLTP2  late   ltb    vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMLTN2  late   ltb    vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMERP1  er1    shrb   vdd    vdd  sg13_lv_pmos w=1u     l=0.13u ng=1        ; early = NOR(shrb, late), buffered
XMERP2  er     late   er1    vdd  sg13_lv_pmos w=1u     l=0.13u ng=1
XMERN1  er     shrb   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMERN2  er     late   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMEBP   erb    er     vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMEBN   erb    er     vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMEDP   early  erb    vdd    vdd  sg13_lv_pmos w=0.6u   l=0.5u  ng=1        ; slow edge, see below
XMEDN   early  erb    vss    vss  sg13_lv_nmos w=0.3u   l=0.5u  ng=1
XMEXP   earlyb early  vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMEXN   earlyb early  vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMIP1   isob   share  vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1        ; isob = NAND(share, late, earlyb)
XMIP2   isob   late   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMIP3   isob   earlyb vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMIN1   isob   share  in1    vss  sg13_lv_nmos w=0.9u   l=0.13u ng=1
XMIN2   in1    late   in2    vss  sg13_lv_nmos w=0.9u   l=0.13u ng=1
XMIN3   in2    earlyb vss    vss  sg13_lv_nmos w=0.9u   l=0.13u ng=1
XMIBP   iso    isob   vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u ng=1
XMIBN   iso    isob   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1

* ---- Sampling, clearing and sharing ----------------------------------------
* The sampling time constants are under 5.5 ns at ss_hot, so the 48 ns phase
* settles from the last tap to 1e-4. The sharing capacitors clear for the
* whole cycle that share is low, through switches half as wide as a clear on
* the sample pulse would need, which halves their charge on the tap. The
* unit counts below absorb the charge that is left, about 0.015 dB.
XMS8    s8     smp    vin    vss  sg13_lv_nmos w=1.5u   l=0.13u ng=2
XMS4    s4     smp    vin    vss  sg13_lv_nmos w=2.5u   l=0.13u ng=2
XMC8    h8     shrb   vss    vss  sg13_lv_nmos w=1u     l=0.13u ng=1
XMC4    h4     shrb   vss    vss  sg13_lv_nmos w=0.75u  l=0.13u ng=1
XMH8    s8     shg    h8     vss  sg13_lv_nmos w=1u     l=0.13u ng=1
XMH4    s4     shg    h4     vss  sg13_lv_nmos w=1u     l=0.13u ng=1

* ---- Ports -----------------------------------------------------------------
* The mux and the preamp gate behind a port hold about 0.4 pF, and their
* charge moves with corner and with the other preamp input. The port follows
* vin until both preamp inputs sit at the pad level, and then joins the
* shared capacitors. The tap moves toward vin by the port's share of the
* capacitance, which never changes the sign of vin - tap.
XMI8    h8     iso    tap8   vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1
XMI4    h4     iso    tap4   vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1
* early falls over about half a nanosecond: with a 0.1 ns edge the kit's MOS
* model stopped on 'timestep too small' at vin as these switches opened.
XMV     vt     early  vin    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1        ; the one switch on vin
XMV8    tap8   early  vt     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1
XMV4    tap4   early  vt     vss  sg13_lv_nmos w=0.5u   l=0.13u ng=1

* The ports and vt are held at vss while share is low, so no node of the
* cell floats at the operating point.
XMQ8    tap8   shrb   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMQ4    tap4   shrb   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1
XMQV    vt     shrb   vss    vss  sg13_lv_nmos w=0.3u   l=0.13u ng=1

* ---- Sampling capacitors of tap8, 25 units -----------------------------------
XCS8001 s8   vss  cap_cmim w=10u l=10u
XCS8002 s8   vss  cap_cmim w=10u l=10u
XCS8003 s8   vss  cap_cmim w=10u l=10u
XCS8004 s8   vss  cap_cmim w=10u l=10u
XCS8005 s8   vss  cap_cmim w=10u l=10u
XCS8006 s8   vss  cap_cmim w=10u l=10u
XCS8007 s8   vss  cap_cmim w=10u l=10u
XCS8008 s8   vss  cap_cmim w=10u l=10u
XCS8009 s8   vss  cap_cmim w=10u l=10u
XCS8010 s8   vss  cap_cmim w=10u l=10u
XCS8011 s8   vss  cap_cmim w=10u l=10u
XCS8012 s8   vss  cap_cmim w=10u l=10u
XCS8013 s8   vss  cap_cmim w=10u l=10u
XCS8014 s8   vss  cap_cmim w=10u l=10u
XCS8015 s8   vss  cap_cmim w=10u l=10u
XCS8016 s8   vss  cap_cmim w=10u l=10u
XCS8017 s8   vss  cap_cmim w=10u l=10u
XCS8018 s8   vss  cap_cmim w=10u l=10u
XCS8019 s8   vss  cap_cmim w=10u l=10u
XCS8020 s8   vss  cap_cmim w=10u l=10u
XCS8021 s8   vss  cap_cmim w=10u l=10u
XCS8022 s8   vss  cap_cmim w=10u l=10u
XCS8023 s8   vss  cap_cmim w=10u l=10u
XCS8024 s8   vss  cap_cmim w=10u l=10u
XCS8025 s8   vss  cap_cmim w=10u l=10u

* ---- Sharing capacitors of tap8, 38 units ------------------------------------
XCH8001 h8   vss  cap_cmim w=10u l=10u
XCH8002 h8   vss  cap_cmim w=10u l=10u
XCH8003 h8   vss  cap_cmim w=10u l=10u
XCH8004 h8   vss  cap_cmim w=10u l=10u
XCH8005 h8   vss  cap_cmim w=10u l=10u
XCH8006 h8   vss  cap_cmim w=10u l=10u
XCH8007 h8   vss  cap_cmim w=10u l=10u
XCH8008 h8   vss  cap_cmim w=10u l=10u
XCH8009 h8   vss  cap_cmim w=10u l=10u
XCH8010 h8   vss  cap_cmim w=10u l=10u
XCH8011 h8   vss  cap_cmim w=10u l=10u
XCH8012 h8   vss  cap_cmim w=10u l=10u
XCH8013 h8   vss  cap_cmim w=10u l=10u
XCH8014 h8   vss  cap_cmim w=10u l=10u
XCH8015 h8   vss  cap_cmim w=10u l=10u
XCH8016 h8   vss  cap_cmim w=10u l=10u
XCH8017 h8   vss  cap_cmim w=10u l=10u
XCH8018 h8   vss  cap_cmim w=10u l=10u
XCH8019 h8   vss  cap_cmim w=10u l=10u
XCH8020 h8   vss  cap_cmim w=10u l=10u
XCH8021 h8   vss  cap_cmim w=10u l=10u
XCH8022 h8   vss  cap_cmim w=10u l=10u
XCH8023 h8   vss  cap_cmim w=10u l=10u
XCH8024 h8   vss  cap_cmim w=10u l=10u
XCH8025 h8   vss  cap_cmim w=10u l=10u
XCH8026 h8   vss  cap_cmim w=10u l=10u
XCH8027 h8   vss  cap_cmim w=10u l=10u
XCH8028 h8   vss  cap_cmim w=10u l=10u
XCH8029 h8   vss  cap_cmim w=10u l=10u
XCH8030 h8   vss  cap_cmim w=10u l=10u
XCH8031 h8   vss  cap_cmim w=10u l=10u
XCH8032 h8   vss  cap_cmim w=10u l=10u
XCH8033 h8   vss  cap_cmim w=10u l=10u
XCH8034 h8   vss  cap_cmim w=10u l=10u
XCH8035 h8   vss  cap_cmim w=10u l=10u
XCH8036 h8   vss  cap_cmim w=10u l=10u
XCH8037 h8   vss  cap_cmim w=10u l=10u
XCH8038 h8   vss  cap_cmim w=10u l=10u

* ---- Sampling capacitors of tap4, 51 units -----------------------------------
XCS4001 s4   vss  cap_cmim w=10u l=10u
XCS4002 s4   vss  cap_cmim w=10u l=10u
XCS4003 s4   vss  cap_cmim w=10u l=10u
XCS4004 s4   vss  cap_cmim w=10u l=10u
XCS4005 s4   vss  cap_cmim w=10u l=10u
XCS4006 s4   vss  cap_cmim w=10u l=10u
XCS4007 s4   vss  cap_cmim w=10u l=10u
XCS4008 s4   vss  cap_cmim w=10u l=10u
XCS4009 s4   vss  cap_cmim w=10u l=10u
XCS4010 s4   vss  cap_cmim w=10u l=10u
XCS4011 s4   vss  cap_cmim w=10u l=10u
XCS4012 s4   vss  cap_cmim w=10u l=10u
XCS4013 s4   vss  cap_cmim w=10u l=10u
XCS4014 s4   vss  cap_cmim w=10u l=10u
XCS4015 s4   vss  cap_cmim w=10u l=10u
XCS4016 s4   vss  cap_cmim w=10u l=10u
XCS4017 s4   vss  cap_cmim w=10u l=10u
XCS4018 s4   vss  cap_cmim w=10u l=10u
XCS4019 s4   vss  cap_cmim w=10u l=10u
XCS4020 s4   vss  cap_cmim w=10u l=10u
XCS4021 s4   vss  cap_cmim w=10u l=10u
XCS4022 s4   vss  cap_cmim w=10u l=10u
XCS4023 s4   vss  cap_cmim w=10u l=10u
XCS4024 s4   vss  cap_cmim w=10u l=10u
XCS4025 s4   vss  cap_cmim w=10u l=10u
XCS4026 s4   vss  cap_cmim w=10u l=10u
XCS4027 s4   vss  cap_cmim w=10u l=10u
XCS4028 s4   vss  cap_cmim w=10u l=10u
XCS4029 s4   vss  cap_cmim w=10u l=10u
XCS4030 s4   vss  cap_cmim w=10u l=10u
XCS4031 s4   vss  cap_cmim w=10u l=10u
XCS4032 s4   vss  cap_cmim w=10u l=10u
XCS4033 s4   vss  cap_cmim w=10u l=10u
XCS4034 s4   vss  cap_cmim w=10u l=10u
XCS4035 s4   vss  cap_cmim w=10u l=10u
XCS4036 s4   vss  cap_cmim w=10u l=10u
XCS4037 s4   vss  cap_cmim w=10u l=10u
XCS4038 s4   vss  cap_cmim w=10u l=10u
XCS4039 s4   vss  cap_cmim w=10u l=10u
XCS4040 s4   vss  cap_cmim w=10u l=10u
XCS4041 s4   vss  cap_cmim w=10u l=10u
XCS4042 s4   vss  cap_cmim w=10u l=10u
XCS4043 s4   vss  cap_cmim w=10u l=10u
XCS4044 s4   vss  cap_cmim w=10u l=10u
XCS4045 s4   vss  cap_cmim w=10u l=10u
XCS4046 s4   vss  cap_cmim w=10u l=10u
XCS4047 s4   vss  cap_cmim w=10u l=10u
XCS4048 s4   vss  cap_cmim w=10u l=10u
XCS4049 s4   vss  cap_cmim w=10u l=10u
XCS4050 s4   vss  cap_cmim w=10u l=10u
XCS4051 s4   vss  cap_cmim w=10u l=10u

* ---- Sharing capacitors of tap4, 30 units ------------------------------------
XCH4001 h4   vss  cap_cmim w=10u l=10u
XCH4002 h4   vss  cap_cmim w=10u l=10u
XCH4003 h4   vss  cap_cmim w=10u l=10u
XCH4004 h4   vss  cap_cmim w=10u l=10u
XCH4005 h4   vss  cap_cmim w=10u l=10u
XCH4006 h4   vss  cap_cmim w=10u l=10u
XCH4007 h4   vss  cap_cmim w=10u l=10u
XCH4008 h4   vss  cap_cmim w=10u l=10u
XCH4009 h4   vss  cap_cmim w=10u l=10u
XCH4010 h4   vss  cap_cmim w=10u l=10u
XCH4011 h4   vss  cap_cmim w=10u l=10u
XCH4012 h4   vss  cap_cmim w=10u l=10u
XCH4013 h4   vss  cap_cmim w=10u l=10u
XCH4014 h4   vss  cap_cmim w=10u l=10u
XCH4015 h4   vss  cap_cmim w=10u l=10u
XCH4016 h4   vss  cap_cmim w=10u l=10u
XCH4017 h4   vss  cap_cmim w=10u l=10u
XCH4018 h4   vss  cap_cmim w=10u l=10u
XCH4019 h4   vss  cap_cmim w=10u l=10u
XCH4020 h4   vss  cap_cmim w=10u l=10u
XCH4021 h4   vss  cap_cmim w=10u l=10u
XCH4022 h4   vss  cap_cmim w=10u l=10u
XCH4023 h4   vss  cap_cmim w=10u l=10u
XCH4024 h4   vss  cap_cmim w=10u l=10u
XCH4025 h4   vss  cap_cmim w=10u l=10u
XCH4026 h4   vss  cap_cmim w=10u l=10u
XCH4027 h4   vss  cap_cmim w=10u l=10u
XCH4028 h4   vss  cap_cmim w=10u l=10u
XCH4029 h4   vss  cap_cmim w=10u l=10u
XCH4030 h4   vss  cap_cmim w=10u l=10u

* ---- Estimated parasitics -------------------------------------------------
* Top plates carry 0.5 fF a unit with their straps, and each array 5 fF of
* wire to its switches. Bottom plates sit on vss, so their capacitance to the
* substrate shares no charge. The port wires run to the mux.
CPS8    s8   vss  17.5f
CPH8    h8   vss  24.0f
CPS4    s4   vss  30.5f
CPH4    h4   vss  20.0f
CPT8    tap8 vss  10.0f
CPT4    tap4 vss  10.0f

.ends refdiv
