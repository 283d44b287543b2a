* ============================================================================
* carrier.spice                     ring, doubler, chains and legs
* ============================================================================

* Each phase buffer inverts, so the buffer fed by IB carries the phase of I.
.subckt carrier VDD VSS EN VCTRL LP LN

XBIAS VCTRL EN ENB VBN VBP VDD VSS carrier_bias
XRING I IB Q QB VBN VBP EN ENB VDD VSS quad_ring

XBI   IB  BI  VDD VSS phase_buffer
XBIB  I   BIB VDD VSS phase_buffer
XBQ   QB  BQ  VDD VSS phase_buffer
XBQB  Q   BQB VDD VSS phase_buffer

XDBL  BI BIB BQ BQB DP DN VDD VSS doubler

XCHP  DP GP EN VDD VSS chain
XCHN  DN GN EN VDD VSS chain
XLEGP GP LP VDD VSS leg
XLEGN GN LN VDD VSS leg

.ends carrier
