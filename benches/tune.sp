* tune: ring frequency against VCTRL, measured at the converter outputs

* ============================================================================
* tune.sp                           frequency against control voltage
* ============================================================================

Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 1n 0 1.02n {vdd})
Vctrl vctrl 0 0.3

Xdut vdd 0 en vctrl ckp ckn uwb_synth

* first chain stage, about 3 fF per output
Cckp ckp 0 3f
Cckn ckn 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set limit = "$&supply"

* 0.3 V to the corner's VDD in 50 mV steps
foreach vc 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
  if $vc < $limit + 1e-6
    alter @Vctrl[dc] = $vc
    tran 2p 5n 0 5p
    wrdata tune_$vc v(ckp) v(ckn) v(vctrl) v(en) v(vdd)
    destroy
  end
end
quit
.endc

.end
