* ============================================================================
* ring_bias_triode.spice            tail bias and replica load control
* ============================================================================

.subckt ring_bias_triode VCTRL EN ENB VBN VBP VDD VSS

* enable inverter
XM1  ENB  EN    VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XM2  ENB  EN    VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 m=1

* control voltage to tail current
XM3  HB   ENB   VDD  VDD sg13_lv_pmos w=16u  l=0.13u ng=8 m=1
XM4  P1   VCTRL VSS  VSS sg13_lv_nmos w=4u   l=0.13u ng=2 m=1
XM5  P1   P1    HB   VDD sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XM6  VBN  P1    HB   VDD sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XM7  VBN  VBN   VSS  VSS sg13_lv_nmos w=4u   l=0.13u ng=2 m=1

* low-level reference, two thirds of VDD
XM8  REF  REF   HB   VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XM9  MID  MID   REF  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XM10 VSS  VSS   MID  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1

* replica half cell
XM11 REP  VBP   VDD  VDD sg13_lv_pmos w=8u   l=0.13u ng=4 m=1
XM12 REP  EN    RT   VSS sg13_lv_nmos w=8u   l=0.13u ng=4 m=1
XM13 RT   VBN   VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4 m=1

* load control amplifier
XM14 OA   REP   OT   VSS sg13_lv_nmos w=4u   l=0.13u ng=2 m=1
XM15 VBP  REF   OT   VSS sg13_lv_nmos w=4u   l=0.13u ng=2 m=1
XM16 OA   OA    HB   VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XM17 VBP  OA    HB   VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XM18 OT   EN    VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 m=1

* off-state clamps
XM19 VBN  ENB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM20 VBP  EN    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

.ends ring_bias_triode
