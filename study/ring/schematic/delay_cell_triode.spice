* ============================================================================
* delay_cell_triode.spice           CML delay cell, triode PMOS loads
* ============================================================================

.subckt delay_cell_triode INP INN OUTP OUTN VBN VBP EN ENB VDD VSS

* input pair
XM1  OUTN INP  TAIL VSS sg13_lv_nmos w=8u   l=0.13u ng=4 m=1
XM2  OUTP INN  TAIL VSS sg13_lv_nmos w=8u   l=0.13u ng=4 m=1

* tail
XM3  TAIL VBN  VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4 m=1

* triode loads
* The bias block lifts VBP to VDD with EN low, so the loads need no header.
XM4  OUTN VBP  VDD  VDD sg13_lv_pmos w=8u   l=0.13u ng=4 m=1
XM5  OUTP VBP  VDD  VDD sg13_lv_pmos w=8u   l=0.13u ng=4 m=1

* off-state clamps
XM6  OUTP ENB  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7  OUTN EN   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

.ends delay_cell_triode
