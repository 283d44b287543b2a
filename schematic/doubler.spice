* ============================================================================
* doubler.spice                     XNOR and XOR of the buffered phases
* ============================================================================

* Each output is driven by two transmission-gate multiplexers, one selected
* by I and one by Q, so that every edge of either phase reaches the output
* through one select path and one data path, and all four phases see the
* same load.
.subckt doubler I IB Q QB XNOR XOR VDD VSS

* XNOR, selected by I: Q when I is high, QB when low
XM1  XNOR I    Q    VSS sg13_lv_nmos w=3u    l=0.13u ng=2  m=1
XM2  XNOR IB   Q    VDD sg13_lv_pmos w=6u    l=0.13u ng=3  m=1
XM3  XNOR IB   QB   VSS sg13_lv_nmos w=3u    l=0.13u ng=2  m=1
XM4  XNOR I    QB   VDD sg13_lv_pmos w=6u    l=0.13u ng=3  m=1

* XNOR, selected by Q: I when Q is high, IB when low
XM5  XNOR Q    I    VSS sg13_lv_nmos w=3u    l=0.13u ng=2  m=1
XM6  XNOR QB   I    VDD sg13_lv_pmos w=6u    l=0.13u ng=3  m=1
XM7  XNOR QB   IB   VSS sg13_lv_nmos w=3u    l=0.13u ng=2  m=1
XM8  XNOR Q    IB   VDD sg13_lv_pmos w=6u    l=0.13u ng=3  m=1

* XOR, selected by I: QB when I is high, Q when low
XM9  XOR  I    QB   VSS sg13_lv_nmos w=3u    l=0.13u ng=2  m=1
XM10 XOR  IB   QB   VDD sg13_lv_pmos w=6u    l=0.13u ng=3  m=1
XM11 XOR  IB   Q    VSS sg13_lv_nmos w=3u    l=0.13u ng=2  m=1
XM12 XOR  I    Q    VDD sg13_lv_pmos w=6u    l=0.13u ng=3  m=1

* XOR, selected by Q: IB when Q is high, I when low
XM13 XOR  Q    IB   VSS sg13_lv_nmos w=3u    l=0.13u ng=2  m=1
XM14 XOR  QB   IB   VDD sg13_lv_pmos w=6u    l=0.13u ng=3  m=1
XM15 XOR  QB   I    VSS sg13_lv_nmos w=3u    l=0.13u ng=2  m=1
XM16 XOR  Q    I    VDD sg13_lv_pmos w=6u    l=0.13u ng=3  m=1

.ends doubler
