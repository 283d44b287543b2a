* leak: gated-off supply power, whole synthesizer and each block

* ============================================================================
* leak.sp                           off-state power, code 0 and first code
* ============================================================================

* The whole block is read with the code at 0 and again at code 255, every
* bank unit closed, EN still low. Below it every block is
* repeated on a supply of its own, with its inputs where the other blocks
* hold them while EN is low, so that each block's share can be read.
Vdd   vdd   0 {vdd}
Ven   en    0 0
Vctrl vctrl 0 {vdd}
Vc7   code7 0 0
Vc6   code6 0 0
Vc5   code5 0 0
Vc4   code4 0 0
Vc3   code3 0 0
Vc2   code2 0 0
Vc1   code1 0 0
Vc0   code0 0 0
Xdut vdd 0 en vctrl code7 code6 code5 code4 code3 code2 code1 code0 outp outn uwb_synth

* 2 x 50 ohm load and pads
RLP   outp  mid   50
RLN   mid   outn  50
CPP   outp  0     150f
CPN   outn  0     150f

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

* code buffers and banks at code 0, the banks between resting legs and the load
Vcode vcode 0 {vdd}
Xcbl  0 0 0 0 c0_c c1_c c2_c c7_c cb0_c cb1_c cb2_c cb7_c vcode 0 code_buffers_left
Xcbr  0 0 0 0 c3_c c4_c c5_c c6_c cb3_c cb4_c cb5_c cb6_c vcode 0 code_buffers_right

Vdca  vdca  0 {vdd}
Xdca  0 0 0 0 0 0 0 0 vdca vdca vdca vdca vdca vdca vdca vdca 0 0 op_d on_d vdca 0 dca8
RDP   op_d  mid_d 50
RDN   mid_d on_d  50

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
let leak_code_uw = abs(v(vcode) * i(vcode)) * 1e6
let leak_banks_uw = abs(v(vdca) * i(vdca)) * 1e6
let leak_blocks_uw = leak_bias_uw + leak_ring_uw + leak_buffers_uw + leak_doubler_uw + leak_chains_uw + leak_legs_uw + leak_code_uw + leak_banks_uw
print leakage_uw leak_bias_uw leak_ring_uw leak_buffers_uw leak_doubler_uw leak_chains_uw leak_legs_uw leak_code_uw leak_banks_uw leak_blocks_uw
print v(xdut.xcarrier_gp) v(xdut.xcarrier_gn) v(xdut.lp) v(xdut.ln)

* every bank unit closed, the worst code to be armed with
let supply = v(vdd)
set supply = "$&supply"
foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
  alter $source dc = $supply
end
op
let leakage_armed_uw = abs(v(vdd) * i(vdd)) * 1e6
let load_armed_ua = abs(v(outp) - v(outn)) / 100 * 1e6
print leakage_armed_uw load_armed_ua
quit
.endc

.end
