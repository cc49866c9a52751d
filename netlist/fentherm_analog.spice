* Fentherm analog core: both generators, their ring biases and rings

.subckt fentherm_analog vdd vss vref en clk_ref clk_ptat

* generators
xptat vdd vss en bp bpc iptat ptat_core
xref vdd vss en vref bp bpc iref ref_gen

* PTAT ring at twice the PTAT current, so the ratio is about 2 at 27 C
xbias_ptat vdd vss en iptat bpp bnp ring_bias
xring_ptat vdd vss en bpp bnp clk_ptat ring5

* reference ring
xbias_ref vdd vss en iref bpr bnr ring_bias
xring_ref vdd vss en bpr bnr clk_ref ring5

* estimated wire loads between the blocks
xwbp bp vss cparasitic C=10f
xwbpc bpc vss cparasitic C=10f
xwip iptat vss cparasitic C=8f
xwir iref vss cparasitic C=8f
xwcr clk_ref vss cparasitic C=10f
xwcp clk_ptat vss cparasitic C=10f

.ends fentherm_analog
