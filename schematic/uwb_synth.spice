* ============================================================================
* uwb_synth.spice                   pulse synthesizer, top level
* ============================================================================

.subckt uwb_synth VDD VSS EN VCTRL CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUTP OUTN

XCARRIER VDD VSS EN VCTRL LP LN carrier

XBUF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+    C0 C1 C2 C3 C4 C5 C6 C7 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 VDD VSS code_buffers

XDCA C0 C1 C2 C3 C4 C5 C6 C7 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 LP LN OUTP OUTN VDD VSS dca8

.ends uwb_synth
