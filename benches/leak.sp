* leak: gated-off supply power, whole carrier and each block

* ============================================================================
* leak.sp                           off-state power, code 0 and first code
* ============================================================================

* The whole cell is read with the banks open (code 0) and with a bank
* stand-in closed (first code applied, EN still low). Below it every block is
* repeated on a supply of its own, with its inputs where the other blocks
* hold them while EN is low, so that each block's share can be read.
Vdd   vdd   0 {vdd}
Ven   en    0 0
Vctrl vctrl 0 {vdd}
Xdut vdd 0 en vctrl lp ln carrier

* load behind the banks; RBP and RBN open at code 0
RBP   lp    outp 1e12
RBN   ln    outn 1e12
RL    outp  outn 100
CPP   outp  0    150f
CPN   outn  0    150f

* blocks alone
Vbias vbias 0 {vdd}
Xbias vctrl en enb_b vbn_b vbp_b vbias 0 carrier_bias

Vring vring 0 {vdd}
Xring i_r ib_r q_r qb_r 0 vring en vring vring 0 quad_ring

Vbuf  vbuf  0 {vdd}
Xbi   vbuf  bi_b  vbuf 0 phase_buffer
Xbib  0     bib_b vbuf 0 phase_buffer
Xbq   0     bq_b  vbuf 0 phase_buffer
Xbqb  vbuf  bqb_b vbuf 0 phase_buffer

Vdbl  vdbl  0 {vdd}
Xdbl  0 vdbl vdbl 0 dp_d dn_d vdbl 0 doubler

Vchn  vchn  0 {vdd}
Xchp  0    gp_c en vchn 0 chain
Xchn  vchn gn_c en vchn 0 chain

Vleg  vleg  0 {vdd}
Xlegp vleg lp_l vleg 0 leg
Xlegn vleg ln_l vleg 0 leg

.control
set num_threads=1
op
let leakage_uw = abs(v(vdd) * i(vdd)) * 1e6
let leak_bias_uw = abs(v(vbias) * i(vbias)) * 1e6
let leak_ring_uw = abs(v(vring) * i(vring)) * 1e6
let leak_buffers_uw = abs(v(vbuf) * i(vbuf)) * 1e6
let leak_doubler_uw = abs(v(vdbl) * i(vdbl)) * 1e6
let leak_chains_uw = abs(v(vchn) * i(vchn)) * 1e6
let leak_legs_uw = abs(v(vleg) * i(vleg)) * 1e6
let leak_blocks_uw = leak_bias_uw + leak_ring_uw + leak_buffers_uw + leak_doubler_uw + leak_chains_uw + leak_legs_uw
print leakage_uw leak_bias_uw leak_ring_uw leak_buffers_uw leak_doubler_uw leak_chains_uw leak_legs_uw leak_blocks_uw
print v(xdut.gp) v(xdut.gn) v(lp) v(ln)

* first code applied, banks closed
alter RBP 500
alter RBN 500
op
let leakage_armed_uw = abs(v(vdd) * i(vdd)) * 1e6
let load_armed_ua = abs(v(outp) - v(outn)) / 100 * 1e6
print leakage_armed_uw load_armed_ua
quit
.endc

.end
