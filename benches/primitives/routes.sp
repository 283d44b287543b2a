* routes: each primitive drawn by the PCell route and the own route, one operating point

* ============================================================================
* routes.sp                         both drawing routes at one operating point
* ============================================================================

* Each pair of cells is biased alike from sources of its own, and the spread
* is the own route's current against the PCell route's, in percent.
Vdd   vdd  0 {vdd}
Vlow  low  0 {vdd/2 - 0.05}

* NMOS, gate and drain at VDD
Vnp   dnp  0 {vdd}
Vno   dno  0 {vdd}
Xnp   dnp  vdd 0 0 mos_n_pcell
Xno   dno  vdd 0 0 mos_n_own

* NMOS at the kit's least width, and a narrow finger only the own route draws
Vlp   dlp  0 {vdd}
Vlo   dlo  0 {vdd}
Vla   dla  0 {vdd}
Xlp   dlp  vdd 0 0 mos_least_pcell
Xlo   dlo  vdd 0 0 mos_least_own
Xla   dla  vdd 0 0 mos_narrow_own

* NMOS with via stacks to Metal5
Vsp   dsp  0 {vdd}
Vso   dso  0 {vdd}
Xsp   dsp  vdd 0 0 mos_vias_pcell
Xso   dso  vdd 0 0 mos_vias_own

* PMOS, gate and drain at VSS
Vpp   spp  0 {vdd}
Vpo   spo  0 {vdd}
Xpp   0    0 spp spp mos_p_pcell
Xpo   0    0 spo spo mos_p_own

* transmission gate passing 50 mV at mid-rail, both devices on
Vtp   atp  0 {vdd/2}
Vto   ato  0 {vdd/2}
Xtp   atp  low vdd 0 vdd 0 tgate_pcell
Xto   ato  low vdd 0 vdd 0 tgate_own

* matched pairs, both devices on with their drains at the far rail
Vpap  dap  0 {vdd}
Vpbp  dbp  0 {vdd}
Vpao  dao  0 {vdd}
Vpbo  dbo  0 {vdd}
Xpap  dap dbp vdd vdd 0 0 pair_n_pcell
Xpao  dao dbo vdd vdd 0 0 pair_n_own
Vqap  qap  0 0
Vqbp  qbp  0 0
Vqao  qao  0 0
Vqbo  qbo  0 0
Xqp   qap qbp 0 0 vdd vdd pair_p_pcell
Xqo   qao qbo 0 0 vdd vdd pair_p_own

* delay cell driving OUTP low, held at mid-rail, full bias
Vdcp  odp  0 {vdd/2}
Vdco  odo  0 {vdd/2}
Xdcp  vdd 0 odp oqp vdd 0 vdd 0 vdd 0 delay_cell_pcell
Xdco  vdd 0 odo oqo vdd 0 vdd 0 vdd 0 delay_cell_own

.control
set num_threads=1
op
let spread_n_pct     = 100 * abs(i(vno) / i(vnp) - 1)
let spread_least_pct = 100 * abs(i(vlo) / i(vlp) - 1)
let spread_vias_pct  = 100 * abs(i(vso) / i(vsp) - 1)
let spread_p_pct     = 100 * abs(i(vpo) / i(vpp) - 1)
let spread_tgate_pct = 100 * abs(i(vto) / i(vtp) - 1)
let spread_pair_n_pct = 100 * abs(i(vpao) / i(vpap) - 1)
let spread_pair_p_pct = 100 * abs(i(vqbo) / i(vqbp) - 1)
let spread_delay_pct = 100 * abs(i(vdco) / i(vdcp) - 1)
let pair_offset_pct  = 100 * abs(i(vpbp) / i(vpap) - 1)
let pair_p_offset_pct = 100 * abs(i(vqap) / i(vqbp) - 1)
let tgate_r_kohm     = 0.05 / abs(i(vtp)) / 1000
let narrow_ratio     = i(vla) / i(vlo)
print spread_n_pct spread_least_pct spread_vias_pct spread_p_pct spread_tgate_pct
print spread_pair_n_pct spread_pair_p_pct spread_delay_pct pair_offset_pct pair_p_offset_pct
print tgate_r_kohm narrow_ratio
quit
.endc

.end
