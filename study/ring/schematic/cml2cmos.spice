* ============================================================================
* cml2cmos.spice                    CML to CMOS converter, first stage
* ============================================================================

.subckt cml2cmos INP INN OUT EN VDD VSS

* input pair and tail switch
XM1  X    INN  CT   VSS sg13_lv_nmos w=2u   l=0.13u ng=2 m=1
XM2  Y    INP  CT   VSS sg13_lv_nmos w=2u   l=0.13u ng=2 m=1
XM3  CT   EN   VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=2 m=1

* mirror load
XM4  X    X    VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=2 m=1
XM5  Y    X    VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=2 m=1

* off-state pull-up
XM6  Y    EN   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* output inverter
XM7  OUT  Y    VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=2 m=1
XM8  OUT  Y    VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 m=1

.ends cml2cmos
