* startup: enable to full converter swing, two pulses

* ============================================================================
* startup.sp                        enable-to-swing time, repeated pulse
* ============================================================================

* EN rises at 1 ns, falls at 4 ns and rises again at 5 ns; the second start
* shows whether the off-state clamps restore the same initial state.
Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 1n 0 1.02n {vdd} 4n {vdd} 4.02n 0 5n 0 5.02n {vdd})
Vctrl vctrl 0 {0.75*vdd}

Xdut vdd 0 en vctrl ckp ckn uwb_synth

* first chain stage, about 3 fF per output
Cckp ckp 0 3f
Cckn ckn 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 8n 0 5p
wrdata startup.txt v(ckp) v(ckn) v(en) v(vdd)
quit
.endc

.end
