* Fentherm untrimmed spread: the frequency ratio at 27 C under mismatch

.include analog_core.inc
.param vref = 0.3

ven en_drive 0 {vdd}

* The samples differ by far more than the numerical error of a relative
* tolerance of 1e-3, which every sample shares, so this bench runs at 1e-3.
.options reltol=1e-3

* Start from the settled operating point, as in the fref bench
.ic v(xdut.xring_ref.x1)=0 v(xdut.xring_ptat.x1)=0

.control
save clk_ref clk_ptat
tran 10n 8u 0 5n
set wr_singlescale
wrdata clocks.txt clk_ref clk_ptat
.endc

.end
