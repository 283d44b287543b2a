* ============================================================================
* phase_buffer.spice                three-inverter buffer of one phase
* ============================================================================

.subckt phase_buffer IN OUT VDD VSS

XM1  B1   IN   VDD  VDD sg13_lv_pmos w=7.2u  l=0.13u ng=4  m=1
XM2  B1   IN   VSS  VSS sg13_lv_nmos w=3u    l=0.13u ng=2  m=1
XM3  B2   B1   VDD  VDD sg13_lv_pmos w=9.6u  l=0.13u ng=4  m=1
XM4  B2   B1   VSS  VSS sg13_lv_nmos w=4u    l=0.13u ng=2  m=1
XM5  OUT  B2   VDD  VDD sg13_lv_pmos w=24u   l=0.13u ng=12 m=1
XM6  OUT  B2   VSS  VSS sg13_lv_nmos w=10u   l=0.13u ng=5  m=1

.ends phase_buffer
