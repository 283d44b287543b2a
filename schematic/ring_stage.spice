* ============================================================================
* ring_stage.spice                  starved latched stage of the ring
* ============================================================================

* Inverters, latch and starving devices are 1.5 times the sizes of the
* schematic study. The drawn ring carries about 32 fF of extracted wire on
* each node, and at the study's sizes f_high fell to 3.7 GHz at ss_hot.
.subckt ring_stage INP INN OUTP OUTN VBN VBP EN ENB VDD VSS

* main inverters
XM1  OUTP INP  HM1  VDD sg13_lv_pmos w=13.5u l=0.13u ng=5  m=1
XM2  OUTP INP  LM1  VSS sg13_lv_nmos w=6.75u l=0.13u ng=3  m=1
XM3  OUTN INN  HM2  VDD sg13_lv_pmos w=13.5u l=0.13u ng=5  m=1
XM4  OUTN INN  LM2  VSS sg13_lv_nmos w=6.75u l=0.13u ng=3  m=1

* latch
XM5  OUTP OUTN HL1  VDD sg13_lv_pmos w=8.76u l=0.13u ng=3  m=1
XM6  OUTP OUTN LL1  VSS sg13_lv_nmos w=4.34u l=0.13u ng=2  m=1
XM7  OUTN OUTP HL2  VDD sg13_lv_pmos w=8.76u l=0.13u ng=3  m=1
XM8  OUTN OUTP LL2  VSS sg13_lv_nmos w=4.34u l=0.13u ng=2  m=1

* starving heads
* Fully on at the top of VCTRL they set the highest frequency. It must stay
* below the speed of the chains at every corner, or the sweep shows failing
* points between good ones.
XM9  HM1  VBP  VDD  VDD sg13_lv_pmos w=63u   l=0.13u ng=6  m=1
XM10 HM2  VBP  VDD  VDD sg13_lv_pmos w=63u   l=0.13u ng=6  m=1
XM11 HL1  VBP  VDD  VDD sg13_lv_pmos w=42u   l=0.13u ng=4  m=1
XM12 HL2  VBP  VDD  VDD sg13_lv_pmos w=42u   l=0.13u ng=4  m=1

* starving tails
XM13 LM1  VBN  VSS  VSS sg13_lv_nmos w=31.5u l=0.13u ng=3  m=1
XM14 LM2  VBN  VSS  VSS sg13_lv_nmos w=31.5u l=0.13u ng=3  m=1
XM15 LL1  VBN  VSS  VSS sg13_lv_nmos w=21u   l=0.13u ng=2  m=1
XM16 LL2  VBN  VSS  VSS sg13_lv_nmos w=21u   l=0.13u ng=2  m=1

* off-state clamps: OUTP low and OUTN high
XM17 OUTP ENB  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1  m=1
XM18 OUTN EN   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1  m=1

* Every starving rail is clamped to the level of the output it serves, so
* no rail floats and none can drive a current with EN low. The output clamps
* set those levels in both stages, whichever way the inputs sit.
XM19 HM1  ENB  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1  m=1
XM20 LM1  ENB  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1  m=1
XM21 HL1  ENB  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1  m=1
XM22 LL1  ENB  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1  m=1
XM23 HM2  EN   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  m=1
XM24 LM2  EN   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  m=1
XM25 HL2  EN   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  m=1
XM26 LL2  EN   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  m=1

.ends ring_stage
