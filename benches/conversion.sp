* Fentherm conversion: analog core and controller, one 128-cycle window

.include ../netlist/ref_gen.spice
.include ../netlist/fentherm_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref = 0.3

* supply and bench reference, each through a source resistance
vsupply supply 0 {vdd}
rsupply supply vdd 2
vreference reference 0 {vref}
rreference reference vref_in 10k

* interface clock and pins, 20 MHz with 1 ns edges
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vwin win_sel 0 0

* analog core
xdut vdd 0 vref_in en_a_in clk_ref clk_ptat fentherm_analog

* controller inputs are standard cells, as on the chip
xbuf_ref clk_ref_buf clk_ref vdd 0 sg13g2_buf_1
xbuf_ptat clk_ptat_buf clk_ptat vdd 0 sg13g2_buf_1

* controller
abridge_in [clk rst_n en win_sel clk_ref_buf clk_ptat_buf]
+ [d_clk d_rst_n d_en d_win_sel d_clk_ref d_clk_ptat] bridge_in
acontroller [d_clk d_rst_n d_en d_win_sel d_clk_ref d_clk_ptat]
+ [d_en_a d_data_valid d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] controller
abridge_out [d_en_a d_data_valid d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [en_a data_valid count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0] bridge_out
* en_a reaches the analog core through the output resistance of a small driver
ren_a en_a en_a_in 2k

* XSPICE bridges default to 1 ns delays, so they are set here.
.model bridge_in adc_bridge(in_low = 0.4 in_high = 0.8 rise_delay = 100p fall_delay = 100p)
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0.6 input_load = 1f
+ t_rise = 1n t_fall = 1n)
.model controller d_cosim(simulation = "$ROOT/build/cosim/fentherm_cosim.so" delay = 100p)

* The 1 ns step limit keeps the kit's models from stopping with a timestep too
* small on the ring edges. This run also needs SPARSE with a pivot threshold of
* 1e-2, because it stops at 6.4 us with KLU (doc/failures/ring-timestep.md).
.options noinit sparse pivrel=1e-2

.control
save clk_ref clk_ptat data_valid en_a count0 count1 count2 count3 count4 count5 count6
+ count7 count8 count9 count10 count11
tran 10n 215u 0 1n

* count, read half a microsecond after data_valid rises
meas tran t_valid when v(data_valid) = 0.6 rise = 1
let t_read = t_valid + 0.5u
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran level find v(count$bit) at = $&t_read
  if level > 0.6
    let count = count + weight
  end
  let weight = 2 * weight
end
echo count = $&count
let t_valid_us = t_valid * 1e6
echo t_valid_us = $&t_valid_us

* ring outputs for the post script
set wr_singlescale
wrdata clocks.txt clk_ref clk_ptat data_valid
.endc

.end
