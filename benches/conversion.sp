* Fentherm conversion: analog core and controller, one 128-cycle window

.include analog_core.inc
.param vref = 0.3

* interface clock, 20 MHz
* It is a digital oscillator, so its edges set no analog breakpoints, which a
* pulse source would set at every clk edge.
vclock_control clock_control 0 0.5
aclock clock_control d_clk clock
.model clock d_osc(cntl_array = [0 1] freq_array = [20e6 20e6] duty_cycle = 0.5
+ init_phase = 0 rise_delay = 100p fall_delay = 100p)

* pins
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
ven en_pin 0 pwl(0 0 1u 0 1.001u {vdd})
vwin win_sel 0 0

* controller
abridge_in [rst_n en_pin win_sel clk_ref_in clk_ptat_in]
+ [d_rst_n d_en d_win_sel d_clk_ref d_clk_ptat] bridge_in
acontroller [d_clk d_rst_n d_en d_win_sel d_clk_ref d_clk_ptat]
+ [d_en_a d_data_valid d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] controller
* en_a reaches the analog core through the enable driver's resistance in analog_core.inc
abridge_out [d_en_a d_data_valid] [en_drive data_valid] bridge_out

* XSPICE bridges default to 1 ns delays, so they are set here.
.model bridge_in adc_bridge(in_low = 0.4 in_high = 0.8 rise_delay = 100p fall_delay = 100p)
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0.6 input_load = 1f
+ t_rise = 1n t_fall = 1n)
.model controller d_cosim(simulation = "$ROOT/build/cosim/fentherm_cosim.so" delay = 100p)

.options noinit

* The count is judged against the ratio of this same run, so the conversion runs
* at a relative tolerance of 1e-3 to keep within its CPU budget.
.options reltol=1e-3

.control
save clk_ref_in clk_ptat_in data_valid

* The run stops once data_valid is up, at 0.9 V, which lies below every corner's
* supply. Its length allows for a reference ring at 0.8 MHz, the slowest that the
* specification accepts, through 64 settling, 128 window and 8 tail cycles, so a
* slower ring fails here with no count.
stop when v(data_valid) > 0.9
tran 10n 270u 0 5n
rusage all

* The count stays in the digital domain and is read from the controller's last
* event on each bit, since it is loaded a clk cycle before data_valid rises.
meas tran t_valid when v(data_valid) = 0.6 rise = 1
let t_valid_us = t_valid * 1e6
echo t_valid_us = $&t_valid_us
eprint d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3
+ d_count2 d_count1 d_count0 > count.txt

set wr_singlescale
* The clocks are taken where the controller sees them, after the load inverters.
wrdata clocks.txt clk_ref_in clk_ptat_in data_valid
.endc

.end
