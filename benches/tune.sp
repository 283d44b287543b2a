* tune: carrier against VCTRL at the leg gates

* ============================================================================
* tune.sp                           carrier frequency against control voltage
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
set limit = "$&supply"

* Each point runs to its start plus 14 carrier periods of the point before
* it, or 9 below 1.67 GHz. VCTRL rises, so the point before is the slower
* one, and a 50 mV step never lifts a point below 1.67 GHz past 2.5 GHz,
* where 8 periods are needed instead of 4. The measures fail at a point that
* does not run, which keeps the last window.
let level = 0.9 * supply
set level = "$&level"
set stop = 9e-9
foreach vc 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
  if $vc < $limit + 1e-6
    alter @Vctrl[dc] = $vc
    tran 2p $stop 0 5p
    wrdata tune_$vc v(xdut.gp) v(xdut.gn) v(xdut.i) v(xdut.ib) v(vctrl) v(vdd) i(vdd)
    let vd = v(xdut.gp) - v(xdut.gn)
    let t_on = -1
    let t_rise = -1
    let t_fall = -1
    meas tran t_on when vd=$level rise=1
    meas tran t_rise when vd=0 rise=last
    meas tran t_fall when vd=0 fall=last
    if t_on > 0
      if t_rise > t_on
        if t_fall > t_on
          let half = abs(t_rise - t_fall)
          let periods = 14
          if half > 0.3e-9
            let periods = 9
          end
          let next = 0.2e-9 + 1.3 * t_on + 2 * periods * half
          set stop = "$&next"
        end
      end
    end
    echo "# window $vc V: $stop s"
    destroy all
  end
end
quit
.endc

.end
