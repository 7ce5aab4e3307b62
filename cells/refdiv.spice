* ============================================================================
* refdiv.spice  Charge-sharing reference for the 4 dB and 8 dB taps
* ============================================================================

.subckt refdiv vin tap4 tap8 sample share vdd vss

* ---- Control buffers -------------------------------------------------------
XMSAP1  smpb sample vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; first stage, light input load
XMSAN1  smpb sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSAP2  smp  smpb vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=2   ; 1 ns edge into four gates
XMSAN2  smp  smpb vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1
XMSHP1  shrb share vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMSHN1  shrb share vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMSHP2  shr  shrb vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1   ; drives two share gates
XMSHN2  shr  shrb vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* ---- Switches --------------------------------------------------------------
XMS8    s8   smp  vin  vss  sg13_lv_nmos w=2u    l=0.13u ng=2   ; 0.2 kohm, tracks vin in 50 ns
XMS4    s4   smp  vin  vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMC8    tap8 smp  vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=2   ; clears tap and preamp input
XMC4    tap4 smp  vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMH8    s8   shr  tap8 vss  sg13_lv_nmos w=1u    l=0.13u ng=1   ; 0.6 kohm, shares within 50 ns
XMH4    s4   shr  tap4 vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* ---- Sampling capacitors of tap8, 66 units ------------------------------------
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
XCS8026 s8   vss  cap_cmim w=10u l=10u
XCS8027 s8   vss  cap_cmim w=10u l=10u
XCS8028 s8   vss  cap_cmim w=10u l=10u
XCS8029 s8   vss  cap_cmim w=10u l=10u
XCS8030 s8   vss  cap_cmim w=10u l=10u
XCS8031 s8   vss  cap_cmim w=10u l=10u
XCS8032 s8   vss  cap_cmim w=10u l=10u
XCS8033 s8   vss  cap_cmim w=10u l=10u
XCS8034 s8   vss  cap_cmim w=10u l=10u
XCS8035 s8   vss  cap_cmim w=10u l=10u
XCS8036 s8   vss  cap_cmim w=10u l=10u
XCS8037 s8   vss  cap_cmim w=10u l=10u
XCS8038 s8   vss  cap_cmim w=10u l=10u
XCS8039 s8   vss  cap_cmim w=10u l=10u
XCS8040 s8   vss  cap_cmim w=10u l=10u
XCS8041 s8   vss  cap_cmim w=10u l=10u
XCS8042 s8   vss  cap_cmim w=10u l=10u
XCS8043 s8   vss  cap_cmim w=10u l=10u
XCS8044 s8   vss  cap_cmim w=10u l=10u
XCS8045 s8   vss  cap_cmim w=10u l=10u
XCS8046 s8   vss  cap_cmim w=10u l=10u
XCS8047 s8   vss  cap_cmim w=10u l=10u
XCS8048 s8   vss  cap_cmim w=10u l=10u
XCS8049 s8   vss  cap_cmim w=10u l=10u
XCS8050 s8   vss  cap_cmim w=10u l=10u
XCS8051 s8   vss  cap_cmim w=10u l=10u
XCS8052 s8   vss  cap_cmim w=10u l=10u
XCS8053 s8   vss  cap_cmim w=10u l=10u
XCS8054 s8   vss  cap_cmim w=10u l=10u
XCS8055 s8   vss  cap_cmim w=10u l=10u
XCS8056 s8   vss  cap_cmim w=10u l=10u
XCS8057 s8   vss  cap_cmim w=10u l=10u
XCS8058 s8   vss  cap_cmim w=10u l=10u
XCS8059 s8   vss  cap_cmim w=10u l=10u
XCS8060 s8   vss  cap_cmim w=10u l=10u
XCS8061 s8   vss  cap_cmim w=10u l=10u
XCS8062 s8   vss  cap_cmim w=10u l=10u
XCS8063 s8   vss  cap_cmim w=10u l=10u
XCS8064 s8   vss  cap_cmim w=10u l=10u
XCS8065 s8   vss  cap_cmim w=10u l=10u
XCS8066 s8   vss  cap_cmim w=10u l=10u

* ---- Sharing capacitors of tap8, 100 units ------------------------------------
XCH8001 tap8 vss  cap_cmim w=10u l=10u
XCH8002 tap8 vss  cap_cmim w=10u l=10u
XCH8003 tap8 vss  cap_cmim w=10u l=10u
XCH8004 tap8 vss  cap_cmim w=10u l=10u
XCH8005 tap8 vss  cap_cmim w=10u l=10u
XCH8006 tap8 vss  cap_cmim w=10u l=10u
XCH8007 tap8 vss  cap_cmim w=10u l=10u
XCH8008 tap8 vss  cap_cmim w=10u l=10u
XCH8009 tap8 vss  cap_cmim w=10u l=10u
XCH8010 tap8 vss  cap_cmim w=10u l=10u
XCH8011 tap8 vss  cap_cmim w=10u l=10u
XCH8012 tap8 vss  cap_cmim w=10u l=10u
XCH8013 tap8 vss  cap_cmim w=10u l=10u
XCH8014 tap8 vss  cap_cmim w=10u l=10u
XCH8015 tap8 vss  cap_cmim w=10u l=10u
XCH8016 tap8 vss  cap_cmim w=10u l=10u
XCH8017 tap8 vss  cap_cmim w=10u l=10u
XCH8018 tap8 vss  cap_cmim w=10u l=10u
XCH8019 tap8 vss  cap_cmim w=10u l=10u
XCH8020 tap8 vss  cap_cmim w=10u l=10u
XCH8021 tap8 vss  cap_cmim w=10u l=10u
XCH8022 tap8 vss  cap_cmim w=10u l=10u
XCH8023 tap8 vss  cap_cmim w=10u l=10u
XCH8024 tap8 vss  cap_cmim w=10u l=10u
XCH8025 tap8 vss  cap_cmim w=10u l=10u
XCH8026 tap8 vss  cap_cmim w=10u l=10u
XCH8027 tap8 vss  cap_cmim w=10u l=10u
XCH8028 tap8 vss  cap_cmim w=10u l=10u
XCH8029 tap8 vss  cap_cmim w=10u l=10u
XCH8030 tap8 vss  cap_cmim w=10u l=10u
XCH8031 tap8 vss  cap_cmim w=10u l=10u
XCH8032 tap8 vss  cap_cmim w=10u l=10u
XCH8033 tap8 vss  cap_cmim w=10u l=10u
XCH8034 tap8 vss  cap_cmim w=10u l=10u
XCH8035 tap8 vss  cap_cmim w=10u l=10u
XCH8036 tap8 vss  cap_cmim w=10u l=10u
XCH8037 tap8 vss  cap_cmim w=10u l=10u
XCH8038 tap8 vss  cap_cmim w=10u l=10u
XCH8039 tap8 vss  cap_cmim w=10u l=10u
XCH8040 tap8 vss  cap_cmim w=10u l=10u
XCH8041 tap8 vss  cap_cmim w=10u l=10u
XCH8042 tap8 vss  cap_cmim w=10u l=10u
XCH8043 tap8 vss  cap_cmim w=10u l=10u
XCH8044 tap8 vss  cap_cmim w=10u l=10u
XCH8045 tap8 vss  cap_cmim w=10u l=10u
XCH8046 tap8 vss  cap_cmim w=10u l=10u
XCH8047 tap8 vss  cap_cmim w=10u l=10u
XCH8048 tap8 vss  cap_cmim w=10u l=10u
XCH8049 tap8 vss  cap_cmim w=10u l=10u
XCH8050 tap8 vss  cap_cmim w=10u l=10u
XCH8051 tap8 vss  cap_cmim w=10u l=10u
XCH8052 tap8 vss  cap_cmim w=10u l=10u
XCH8053 tap8 vss  cap_cmim w=10u l=10u
XCH8054 tap8 vss  cap_cmim w=10u l=10u
XCH8055 tap8 vss  cap_cmim w=10u l=10u
XCH8056 tap8 vss  cap_cmim w=10u l=10u
XCH8057 tap8 vss  cap_cmim w=10u l=10u
XCH8058 tap8 vss  cap_cmim w=10u l=10u
XCH8059 tap8 vss  cap_cmim w=10u l=10u
XCH8060 tap8 vss  cap_cmim w=10u l=10u
XCH8061 tap8 vss  cap_cmim w=10u l=10u
XCH8062 tap8 vss  cap_cmim w=10u l=10u
XCH8063 tap8 vss  cap_cmim w=10u l=10u
XCH8064 tap8 vss  cap_cmim w=10u l=10u
XCH8065 tap8 vss  cap_cmim w=10u l=10u
XCH8066 tap8 vss  cap_cmim w=10u l=10u
XCH8067 tap8 vss  cap_cmim w=10u l=10u
XCH8068 tap8 vss  cap_cmim w=10u l=10u
XCH8069 tap8 vss  cap_cmim w=10u l=10u
XCH8070 tap8 vss  cap_cmim w=10u l=10u
XCH8071 tap8 vss  cap_cmim w=10u l=10u
XCH8072 tap8 vss  cap_cmim w=10u l=10u
XCH8073 tap8 vss  cap_cmim w=10u l=10u
XCH8074 tap8 vss  cap_cmim w=10u l=10u
XCH8075 tap8 vss  cap_cmim w=10u l=10u
XCH8076 tap8 vss  cap_cmim w=10u l=10u
XCH8077 tap8 vss  cap_cmim w=10u l=10u
XCH8078 tap8 vss  cap_cmim w=10u l=10u
XCH8079 tap8 vss  cap_cmim w=10u l=10u
XCH8080 tap8 vss  cap_cmim w=10u l=10u
XCH8081 tap8 vss  cap_cmim w=10u l=10u
XCH8082 tap8 vss  cap_cmim w=10u l=10u
XCH8083 tap8 vss  cap_cmim w=10u l=10u
XCH8084 tap8 vss  cap_cmim w=10u l=10u
XCH8085 tap8 vss  cap_cmim w=10u l=10u
XCH8086 tap8 vss  cap_cmim w=10u l=10u
XCH8087 tap8 vss  cap_cmim w=10u l=10u
XCH8088 tap8 vss  cap_cmim w=10u l=10u
XCH8089 tap8 vss  cap_cmim w=10u l=10u
XCH8090 tap8 vss  cap_cmim w=10u l=10u
XCH8091 tap8 vss  cap_cmim w=10u l=10u
XCH8092 tap8 vss  cap_cmim w=10u l=10u
XCH8093 tap8 vss  cap_cmim w=10u l=10u
XCH8094 tap8 vss  cap_cmim w=10u l=10u
XCH8095 tap8 vss  cap_cmim w=10u l=10u
XCH8096 tap8 vss  cap_cmim w=10u l=10u
XCH8097 tap8 vss  cap_cmim w=10u l=10u
XCH8098 tap8 vss  cap_cmim w=10u l=10u
XCH8099 tap8 vss  cap_cmim w=10u l=10u
XCH8100 tap8 vss  cap_cmim w=10u l=10u

* ---- Sampling capacitors of tap4, 105 units -----------------------------------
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
XCS4052 s4   vss  cap_cmim w=10u l=10u
XCS4053 s4   vss  cap_cmim w=10u l=10u
XCS4054 s4   vss  cap_cmim w=10u l=10u
XCS4055 s4   vss  cap_cmim w=10u l=10u
XCS4056 s4   vss  cap_cmim w=10u l=10u
XCS4057 s4   vss  cap_cmim w=10u l=10u
XCS4058 s4   vss  cap_cmim w=10u l=10u
XCS4059 s4   vss  cap_cmim w=10u l=10u
XCS4060 s4   vss  cap_cmim w=10u l=10u
XCS4061 s4   vss  cap_cmim w=10u l=10u
XCS4062 s4   vss  cap_cmim w=10u l=10u
XCS4063 s4   vss  cap_cmim w=10u l=10u
XCS4064 s4   vss  cap_cmim w=10u l=10u
XCS4065 s4   vss  cap_cmim w=10u l=10u
XCS4066 s4   vss  cap_cmim w=10u l=10u
XCS4067 s4   vss  cap_cmim w=10u l=10u
XCS4068 s4   vss  cap_cmim w=10u l=10u
XCS4069 s4   vss  cap_cmim w=10u l=10u
XCS4070 s4   vss  cap_cmim w=10u l=10u
XCS4071 s4   vss  cap_cmim w=10u l=10u
XCS4072 s4   vss  cap_cmim w=10u l=10u
XCS4073 s4   vss  cap_cmim w=10u l=10u
XCS4074 s4   vss  cap_cmim w=10u l=10u
XCS4075 s4   vss  cap_cmim w=10u l=10u
XCS4076 s4   vss  cap_cmim w=10u l=10u
XCS4077 s4   vss  cap_cmim w=10u l=10u
XCS4078 s4   vss  cap_cmim w=10u l=10u
XCS4079 s4   vss  cap_cmim w=10u l=10u
XCS4080 s4   vss  cap_cmim w=10u l=10u
XCS4081 s4   vss  cap_cmim w=10u l=10u
XCS4082 s4   vss  cap_cmim w=10u l=10u
XCS4083 s4   vss  cap_cmim w=10u l=10u
XCS4084 s4   vss  cap_cmim w=10u l=10u
XCS4085 s4   vss  cap_cmim w=10u l=10u
XCS4086 s4   vss  cap_cmim w=10u l=10u
XCS4087 s4   vss  cap_cmim w=10u l=10u
XCS4088 s4   vss  cap_cmim w=10u l=10u
XCS4089 s4   vss  cap_cmim w=10u l=10u
XCS4090 s4   vss  cap_cmim w=10u l=10u
XCS4091 s4   vss  cap_cmim w=10u l=10u
XCS4092 s4   vss  cap_cmim w=10u l=10u
XCS4093 s4   vss  cap_cmim w=10u l=10u
XCS4094 s4   vss  cap_cmim w=10u l=10u
XCS4095 s4   vss  cap_cmim w=10u l=10u
XCS4096 s4   vss  cap_cmim w=10u l=10u
XCS4097 s4   vss  cap_cmim w=10u l=10u
XCS4098 s4   vss  cap_cmim w=10u l=10u
XCS4099 s4   vss  cap_cmim w=10u l=10u
XCS4100 s4   vss  cap_cmim w=10u l=10u
XCS4101 s4   vss  cap_cmim w=10u l=10u
XCS4102 s4   vss  cap_cmim w=10u l=10u
XCS4103 s4   vss  cap_cmim w=10u l=10u
XCS4104 s4   vss  cap_cmim w=10u l=10u
XCS4105 s4   vss  cap_cmim w=10u l=10u

* ---- Sharing capacitors of tap4, 62 units -------------------------------------
XCH4001 tap4 vss  cap_cmim w=10u l=10u
XCH4002 tap4 vss  cap_cmim w=10u l=10u
XCH4003 tap4 vss  cap_cmim w=10u l=10u
XCH4004 tap4 vss  cap_cmim w=10u l=10u
XCH4005 tap4 vss  cap_cmim w=10u l=10u
XCH4006 tap4 vss  cap_cmim w=10u l=10u
XCH4007 tap4 vss  cap_cmim w=10u l=10u
XCH4008 tap4 vss  cap_cmim w=10u l=10u
XCH4009 tap4 vss  cap_cmim w=10u l=10u
XCH4010 tap4 vss  cap_cmim w=10u l=10u
XCH4011 tap4 vss  cap_cmim w=10u l=10u
XCH4012 tap4 vss  cap_cmim w=10u l=10u
XCH4013 tap4 vss  cap_cmim w=10u l=10u
XCH4014 tap4 vss  cap_cmim w=10u l=10u
XCH4015 tap4 vss  cap_cmim w=10u l=10u
XCH4016 tap4 vss  cap_cmim w=10u l=10u
XCH4017 tap4 vss  cap_cmim w=10u l=10u
XCH4018 tap4 vss  cap_cmim w=10u l=10u
XCH4019 tap4 vss  cap_cmim w=10u l=10u
XCH4020 tap4 vss  cap_cmim w=10u l=10u
XCH4021 tap4 vss  cap_cmim w=10u l=10u
XCH4022 tap4 vss  cap_cmim w=10u l=10u
XCH4023 tap4 vss  cap_cmim w=10u l=10u
XCH4024 tap4 vss  cap_cmim w=10u l=10u
XCH4025 tap4 vss  cap_cmim w=10u l=10u
XCH4026 tap4 vss  cap_cmim w=10u l=10u
XCH4027 tap4 vss  cap_cmim w=10u l=10u
XCH4028 tap4 vss  cap_cmim w=10u l=10u
XCH4029 tap4 vss  cap_cmim w=10u l=10u
XCH4030 tap4 vss  cap_cmim w=10u l=10u
XCH4031 tap4 vss  cap_cmim w=10u l=10u
XCH4032 tap4 vss  cap_cmim w=10u l=10u
XCH4033 tap4 vss  cap_cmim w=10u l=10u
XCH4034 tap4 vss  cap_cmim w=10u l=10u
XCH4035 tap4 vss  cap_cmim w=10u l=10u
XCH4036 tap4 vss  cap_cmim w=10u l=10u
XCH4037 tap4 vss  cap_cmim w=10u l=10u
XCH4038 tap4 vss  cap_cmim w=10u l=10u
XCH4039 tap4 vss  cap_cmim w=10u l=10u
XCH4040 tap4 vss  cap_cmim w=10u l=10u
XCH4041 tap4 vss  cap_cmim w=10u l=10u
XCH4042 tap4 vss  cap_cmim w=10u l=10u
XCH4043 tap4 vss  cap_cmim w=10u l=10u
XCH4044 tap4 vss  cap_cmim w=10u l=10u
XCH4045 tap4 vss  cap_cmim w=10u l=10u
XCH4046 tap4 vss  cap_cmim w=10u l=10u
XCH4047 tap4 vss  cap_cmim w=10u l=10u
XCH4048 tap4 vss  cap_cmim w=10u l=10u
XCH4049 tap4 vss  cap_cmim w=10u l=10u
XCH4050 tap4 vss  cap_cmim w=10u l=10u
XCH4051 tap4 vss  cap_cmim w=10u l=10u
XCH4052 tap4 vss  cap_cmim w=10u l=10u
XCH4053 tap4 vss  cap_cmim w=10u l=10u
XCH4054 tap4 vss  cap_cmim w=10u l=10u
XCH4055 tap4 vss  cap_cmim w=10u l=10u
XCH4056 tap4 vss  cap_cmim w=10u l=10u
XCH4057 tap4 vss  cap_cmim w=10u l=10u
XCH4058 tap4 vss  cap_cmim w=10u l=10u
XCH4059 tap4 vss  cap_cmim w=10u l=10u
XCH4060 tap4 vss  cap_cmim w=10u l=10u
XCH4061 tap4 vss  cap_cmim w=10u l=10u
XCH4062 tap4 vss  cap_cmim w=10u l=10u

* ---- Estimated parasitics -------------------------------------------------
* Top plates carry 0.5 fF a unit with their straps. Bottom plates sit on vss,
* so their capacitance to the substrate shares no charge. The tap wires run
* to the mux.
CPS8    s8   vss  38.0f
CPH8    tap8 vss  60.0f
CPS4    s4   vss  57.5f
CPH4    tap4 vss  41.0f

.ends refdiv
