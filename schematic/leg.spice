* ============================================================================
* leg.spice                         half-bridge leg of the DCA
* ============================================================================

.subckt leg G OUT VDD VSS

XM1  OUT  G    VDD  VDD sg13_lv_pmos w=64u   l=0.13u ng=32 m=1
XM2  OUT  G    VSS  VSS sg13_lv_nmos w=32u   l=0.13u ng=16 m=1

.ends leg
