* ============================================================================
* delay_cell.spice                  CML delay cell, symmetric loads
* ============================================================================

.subckt delay_cell INP INN OUTP OUTN VBN VBP EN ENB VDD VSS

* input pair
XM1  OUTN INP  TAIL VSS sg13_lv_nmos w=12u  l=0.13u ng=6  m=1
XM2  OUTP INN  TAIL VSS sg13_lv_nmos w=12u  l=0.13u ng=6  m=1

* tail
XM3  TAIL VBN  VSS  VSS sg13_lv_nmos w=12u  l=0.13u ng=6  m=1

* enable header
XM4  TOP  ENB  VDD  VDD sg13_lv_pmos w=24u  l=0.13u ng=12 m=1

* symmetric loads
* The diode is kept a quarter of the biased device to avoid loading the node
* with its gate; the pair of them still holds the low level at VBP.
XM5  OUTN OUTN TOP  VDD sg13_lv_pmos w=2u   l=0.13u ng=1  m=1
XM6  OUTN VBP  TOP  VDD sg13_lv_pmos w=8u   l=0.13u ng=4  m=1
XM7  OUTP OUTP TOP  VDD sg13_lv_pmos w=2u   l=0.13u ng=1  m=1
XM8  OUTP VBP  TOP  VDD sg13_lv_pmos w=8u   l=0.13u ng=4  m=1

* off-state clamps, sized to restore the start state within 1 ns
XM9  OUTP ENB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  m=1
XM10 OUTN EN   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1  m=1
XM11 TOP  ENB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  m=1

.ends delay_cell
