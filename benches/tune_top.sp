* tune_top: top of the tuning range on the carrier's extraction

* ============================================================================
* tune_top.sp                       carrier at the top of VCTRL
* ============================================================================

Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 0.2n 0 0.22n {vdd})
Vctrl vctrl 0 0.3

Xdut vdd 0 en vctrl lp ln carrier

* banks and pad as capacitance on the leg outputs
Clp lp 0 150f
Cln ln 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)

* VCTRL at VDD and the three grid points of the tune sweep below it
let top = 0.3 + 0.05 * floor((supply - 0.3) / 0.05 + 1e-6)
let second = top - 0.05
let third = top - 0.10
set at_vdd = "$&supply"
set at_top = "$&top"
set at_second = "$&second"
set at_third = "$&third"
set k = 0
foreach vc $at_vdd $at_top $at_second $at_third
  alter @Vctrl[dc] = $vc
  tran 2p 9n 0 5p
  wrdata top_$k v(xdut.gp) v(xdut.gn) v(xdut.i) v(xdut.ib) v(vctrl) v(vdd) i(vdd)
  destroy all
  let next = $k + 1
  set k = "$&next"
end
quit
.endc

.end
