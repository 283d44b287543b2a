* fft: ngspice spectrum of the pulse in pulse.inc

* ============================================================================
* fft.sp                            ngspice spectrum of a played pulse
* ============================================================================

.include pulse.inc
Rload in 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The record holds 65536 samples of 100/65536 ns, exactly 100 ns. A power
* of two keeps the fft from zero padding, which would move its bins off the
* 10 MHz grid of the periodogram.
tran 1.52587890625p 99.99847412109375n
linearize v(in)

* rectangular window, the default is hanning
set specwindow=none
fft v(in)
wrdata spectrum.txt mag(v(in))
.endc

.end
