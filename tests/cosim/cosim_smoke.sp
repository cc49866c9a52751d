* fentherm_ctrl in d_cosim, one 128-cycle conversion on ideal clocks

* Run from the repository root after make cosim. Pulse sources stand in for the
* rings at a known ratio of 2.037, so the count must be 260 or 261.

.param vdd = 1.2
.param ratio = 2.037
.param tref = {1 / 1.4e6}
.param tptat = {tref / ratio}

* Stimulus
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vref clk_ref 0 pulse(0 {vdd} 13n 2n 2n {tref / 2 - 2n} {tref})
vptat clk_ptat 0 pulse(0 {vdd} 41n 2n 2n {tptat / 2 - 2n} {tptat})
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
ven en 0 pwl(0 0 2u 0 2.001u {vdd})
vwin win_sel 0 0

* Controller
abridge_in [clk rst_n en win_sel clk_ref clk_ptat]
+ [d_clk d_rst_n d_en d_win_sel d_clk_ref d_clk_ptat] bridge_in
acontroller [d_clk d_rst_n d_en d_win_sel d_clk_ref d_clk_ptat]
+ [d_en_a d_data_valid d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] controller
abridge_out [d_en_a d_data_valid d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [en_a data_valid count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0] bridge_out

* Bridge and output delays are set here, because XSPICE defaults them to 1 ns.
.model bridge_in adc_bridge(in_low = 0.4 in_high = 0.8 rise_delay = 100p fall_delay = 100p)
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0.6 input_load = 1f
+ t_rise = 100p t_fall = 100p)
.model controller d_cosim(simulation = "build/cosim/fentherm_cosim.so" delay = 100p)

.options noinit

.control
set num_threads = 1
save data_valid en_a count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11
tran 10n 195u

* Read the count
let t_valid = -1
meas tran t_valid when v(data_valid) = 0.6 rise = 1
if t_valid < 0
  echo data_valid never rose
  quit 1
end
let t_read = t_valid + 0.5u
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let level = -1
  meas tran level find v(count$bit) at = $&t_read
  if level < 0
    echo count bit $bit not read
    quit 1
  end
  if level > 0.6
    let count = count + weight
  end
  let weight = 2 * weight
end

let ratio = 2.037
let expected = 128 * ratio
echo count = $&count
echo expected = $&expected
echo ratio = $&ratio
echo t_valid = $&t_valid
quit 0
.endc

.end
