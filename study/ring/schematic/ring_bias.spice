* ============================================================================
* ring_bias.spice                   tail and load bias of the ring
* ============================================================================

.subckt ring_bias VCTRL EN ENB VBN VBP VDD VSS

* enable inverter
XM1  ENB  EN    VDD  VDD sg13_lv_pmos w=8u   l=0.13u ng=4  m=1
XM2  ENB  EN    VSS  VSS sg13_lv_nmos w=4u   l=0.13u ng=2  m=1

* control voltage to current, tail at three times the mirror
XM3  HB   ENB   VDD  VDD sg13_lv_pmos w=16u  l=0.13u ng=8  m=1
XM4  P1   VCTRL VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4  m=1
XM5  P1   P1    HB   VDD sg13_lv_pmos w=8u   l=0.13u ng=4  m=1
XM6  VBN  P1    HB   VDD sg13_lv_pmos w=8u   l=0.13u ng=4  m=1
XM7  VBN  VBN   VSS  VSS sg13_lv_nmos w=4u   l=0.13u ng=2  m=1

* load replica at half scale
XM8  TOPR ENB   VDD  VDD sg13_lv_pmos w=12u  l=0.13u ng=6  m=1
XM9  VBP  VBP   TOPR VDD sg13_lv_pmos w=5u   l=0.13u ng=5  m=1
XM10 VBP  VBN   VSS  VSS sg13_lv_nmos w=6u   l=0.13u ng=3  m=1

* off-state clamps, sized to restore the start state within 1 ns
XM11 VBN  ENB   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1  m=1
XM12 VBP  EN    VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2  m=1
XM13 TOPR ENB   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  m=1
XM14 HB   ENB   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  m=1

.ends ring_bias
