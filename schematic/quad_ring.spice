* ============================================================================
* quad_ring.spice                   two-stage quadrature ring
* ============================================================================

* Stage 1 is placed with its output ports exchanged, so its clamps hold Q high
* and QB low while stage 0 holds I low and IB high. Stage 1 agrees with that
* state and stage 0 does not, so stage 0 flips first at every enable.
.subckt quad_ring I IB Q QB VBN VBP EN ENB VDD VSS

X0 QB Q  I  IB VBN VBP EN ENB VDD VSS ring_stage
X1 IB I  QB Q  VBN VBP EN ENB VDD VSS ring_stage

.ends quad_ring
