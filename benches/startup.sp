* startup: enable to full swing at the leg gates, three pulses

* ============================================================================
* startup.sp                        enable-to-carrier time, repeated pulses
* ============================================================================

* Three 5 ns pulses: EN rises at 1 ns, again after a 1 ns gap and again
* after a 10 ns gap. The later starts show whether the off-state clamps
* restore the first state.
Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 1n 0 1.02n {vdd} 6n {vdd} 6.02n 0 7n 0 7.02n {vdd} 12n {vdd} 12.02n 0 22n 0 22.02n {vdd} 27n {vdd} 27.02n 0)
Vctrl vctrl 0 0.7

Xdut vdd 0 en vctrl lp ln carrier

* banks and pad as capacitance on the leg outputs
Clp lp 0 150f
Cln ln 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 27.5n 0 5p
wrdata startup.txt v(xdut.gp) v(xdut.gn) v(xdut.i) v(xdut.ib) v(en) v(vdd)
quit
.endc

.end
