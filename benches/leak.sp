* leak: gated-off supply current, whole cell and each block

* ============================================================================
* leak.sp                           off-state current of every block
* ============================================================================

* The blocks are repeated on supplies of their own, with their inputs held
* where the other blocks hold them when EN is low, so that each block's
* share can be read.
Vdd   vdd   0 {vdd}
Ven   en    0 0
Vctrl vctrl 0 {vdd}
Xdut vdd 0 en vctrl ckp ckn uwb_synth

* bias block alone
Vbias vbias 0 {vdd}
Xbias vctrl en enb_b vbn_b vbp_b vbias 0 ring_bias

* ring alone, bias outputs at their clamped levels
Vring vring 0 {vdd}
Xring 0 vring en vring outp_r outn_r vring 0 ring

* both converters alone, inputs at the ring's clamped outputs
Vconv vconv 0 {vdd}
Xconvp 0 vconv ckp_c en vconv 0 cml2cmos
Xconvn vconv 0 ckn_c en vconv 0 cml2cmos

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 20n
wrdata leak.txt i(vdd) i(vbias) i(vring) i(vconv) v(vdd)
quit
.endc

.end
