* ============================================================================
* tgate_unit.spice                  unit transmission gate of the DCA banks
* ============================================================================

.subckt tgate_unit A B C CB VDD VSS

XMN  A  C   B  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP  A  CB  B  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

.ends tgate_unit
