<!--
Placeholders

`make datasheet` fills this template from the folders of the last signoff run and
writes the datasheet and its plots beside it. Comments like this one are dropped.
A placeholder is a pair of double braces around words separated by spaces. CONFIG is
a configuration's folder under build/signoff, and RUN is a bench run's folder under
its spec/BENCH/, such as tt or slow_cold_temp_-40.

{{row CONFIG ROW}}                   worst value of a row, its unit, place and netlist
{{row CONFIG ROW FIELD}}             one of value, unit, where, corner, limit, netlist
{{figure CONFIG BENCH RUN NAME}}     a figure that the run printed as NAME = number
{{table CONFIG}}                     the configuration's characteristics table
{{plot KIND CONFIG RUN ...}}         draws a plot of these runs and gives its file name
{{source}}                           the commit that the run folders come from

A value takes a printf format as its last word, such as {{row fentherm startup value %.1f}}.
Rows give four significant digits unless told, and figures come as printed. The plots
are trim_error and trim_ratio (bench trim), model_error (bench model), startup and
loop. A placeholder that cannot be filled stops the generator, which then writes
nothing.
-->
# Fentherm datasheet

Fentherm is a digital-output temperature sensor IP for IHP SG13G2. A subthreshold PTAT current generator and a reference generator, which holds a 0.3 V reference across a resistor of the same rppd unit, each starve an identical five-stage ring oscillator. The PTAT ring runs at twice the PTAT current, so the frequency ratio is about 2.3 at 27 °C and grows with absolute temperature. The controller counts PTAT ring cycles over 128 or 1024 reference cycles. Firmware turns the count into degrees with a two-point trim at 0 and 100 °C.

Every figure below comes from the `signoff run` of each configuration that `make test` makes, in the run of {{source}}, unless it names the model bench. Each is the worst over the corners tt, slow_cold (ss, 1.08 V, -40 °C, wcs passives) and fast_hot (ff, 1.32 V, 125 °C, bcs passives) and over the row's temperatures, unless the row names fewer. The PTAT core runs as its extracted layout in every bench, and the other analog cells as schematics with estimated wire loads. signoff's status column says "on the schematic" for every analog row, because some of its cells are schematics. The rows model_agreement and trim_error_model, and every figure marked model, come from the real-number model, whose parameters are fitted from the same cells at tt. The controller's rows come from its RTL and its routed netlist.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | analog in | 0.3 V reference, which the benches drive through 10 kΩ |
| clk | in | interface clock, 50 MHz at most |
| rst_n | in | asynchronous reset, low active, released in step with each clock domain |
| en | in | a rise starts a conversion, low powers the analog core down and clears data_valid |
| win_sel | in | 0 for a 128-cycle and 1 for a 1024-cycle window, sampled when en rises |
| count[11:0] | out | PTAT ring cycles in the window, held while data_valid is high, 4095 for a failed conversion |
| data_valid | out | high from the end of a conversion until en falls |

Inside the IP the controller drives en_a, the analog enable, and takes clk_ref and clk_ptat from the rings.

## Conversion

1. The host raises en. One clk cycle later en_a rises and the analog core starts.
2. The reference domain leaves reset on its second edge and counts 64 settling cycles, in which the generators settle (start-up, below).
3. The window opens for 128 or 1024 reference cycles. The PTAT counter counts every PTAT edge while the synchronised window is high, and saturates at 4095.
4. Eight reference cycles after the window closes, done crosses into clk. count is loaded, data_valid rises and en_a falls, which powers the analog core down.
5. The result holds until en falls, which clears data_valid. A new conversion starts on the next rise of en.

A stopped reference ring ends the conversion by a watchdog of 2^17 clk cycles, and a count under half the window marks a stopped PTAT ring. Both give 4095, which reads hot.

At tt a 128-cycle conversion took {{figure fentherm conversion tt t_valid_us %.1f}} µs from en to data_valid in the whole-circuit run, {{figure fentherm conversion slow_cold t_valid_us %.1f}} µs at slow_cold and {{figure fentherm conversion fast_hot t_valid_us %.1f}} µs at fast_hot. A 1024-cycle conversion takes 896 reference cycles more.

Firmware reads the temperature as 100 °C times (count - count at 0 °C) / (count at 100 °C - count at 0 °C), with both trim counts taken at the same window. Take both trim counts at the supply at which the part will run. The error after trim given below assumes this, and a reading at another supply moves by up to the supply shift also given below. In the model's 1024-cycle conversions at tt the count is {{figure fentherm model tt count_t0}} at 0 °C and {{figure fentherm model tt count_t100}} at 100 °C.

## Electrical characteristics

The whole sensor, with the specification's rows and the project's own. Rows marked as stretch gate nothing.

{{table fentherm}}

The reference frequency with the passives at the other end of their range.

{{table passives}}

The drawn PTAT core alone, on its extracted netlist.

{{table ptat_core}}

## Accuracy

The error after the two-point trim is at most {{row fentherm trim_error}} from the transistors, and {{row fentherm trim_error_model value %.2f}} °C at tt from the model's 1024-cycle conversions.

| corner | error at -40 °C | error at 125 °C |
|---|---|---|
| tt | {{figure fentherm trim tt error_tm40_degc}} °C | {{figure fentherm trim tt error_t125_degc}} °C |
| slow_cold | {{figure fentherm trim slow_cold error_tm40_degc}} °C | {{figure fentherm trim slow_cold error_t125_degc}} °C |
| fast_hot | {{figure fentherm trim fast_hot error_tm40_degc}} °C | {{figure fentherm trim fast_hot error_t125_degc}} °C |

At tt with a 1.08 V supply the error also exceeds 3 °C at -40 °C.

![Error after trim against temperature]({{plot trim_error fentherm tt slow_cold fast_hot}})

Error after the trim at 0 and 100 °C at each corner, from the frequency ratio of the whole analog core in the trim bench (schematic cells, PTAT core extracted).

![Model error after trim against temperature]({{plot model_error fentherm tt}})

Error after the trim at 0 and 100 °C of the model's 1024-cycle conversions every 5 °C at tt, counts included (model).

![Frequency ratio against temperature]({{plot trim_ratio fentherm tt slow_cold fast_hot}})

Frequency ratio of the PTAT ring to the reference ring at each corner, from the trim bench (schematic cells, PTAT core extracted).

The trimmed reading shifts by at most {{row fentherm supply_shift}} at 27 °C as the supply moves over five steps from 1.08 to 1.32 V, and by at most {{row fentherm supply_shift_extremes}} at -40 and 125 °C.

## Error budget

Each term comes from a bench that holds the rest of the circuit ideal, or from the model. The terms are systematic, so they add linearly, but they need not add to the whole, since each is taken on its own.

### Error after trim, within 3 °C

| term | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| the two rings alone, fed with ideal currents in the design ratio | {{figure fentherm ring_sweep tt trim_error_worst_c %.2f}} °C | {{figure fentherm ring_sweep slow_cold trim_error_worst_c %.2f}} °C | {{figure fentherm ring_sweep fast_hot trim_error_worst_c %.2f}} °C | ring_sweep, schematic |
| the generators alone, the ratio of their currents | {{figure fentherm model tt generators_error_degc %.2f}} °C | | | model bench, model |
| generators and rings, settled ratio | {{figure fentherm model tt settled_error_degc %.2f}} °C | | | model bench, model |
| the same with 1024-cycle counts | {{figure fentherm model tt trim_error_degc %.2f}} °C | | | model bench, model |
| the whole analog core | {{figure fentherm trim tt error_degc %.2f}} °C | {{figure fentherm trim slow_cold error_degc %.2f}} °C | {{figure fentherm trim fast_hot error_degc %.2f}} °C | trim, schematic with the PTAT core extracted |

The rings' term is most of the error. Their stages trip at a gate voltage that moves with ln(I), and the two rings run at currents about 2 to 1 apart, so the ratio bends with temperature. Rerun at slow_cold with half the step limit and a tenth of the tolerance, the trim, supply and ring figures moved by at most 0.06 °C, and the rings' supply shift by 0.016% (Simulation cost and numerics, section Numerical error).

### Supply shift, at most 1.5 °C

| term | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| the two rings' ratio from 1.08 to 1.32 V, ideal currents | {{figure fentherm ring_sweep tt supply_shift_pct %.2f}}% | {{figure fentherm ring_sweep slow_cold supply_shift_pct %.2f}}% | {{figure fentherm ring_sweep fast_hot supply_shift_pct %.2f}}% | ring_sweep, schematic |
| the whole core's ratio at 1.08 V, 27 °C | {{figure fentherm supply tt_temp_27 ratio_t27_1v08}} | {{figure fentherm supply slow_cold_temp_27 ratio_t27_1v08}} | {{figure fentherm supply fast_hot_temp_27 ratio_t27_1v08}} | supply |
| the whole core's ratio at 1.32 V, 27 °C | {{figure fentherm supply tt_temp_27 ratio_t27_1v32}} | {{figure fentherm supply slow_cold_temp_27 ratio_t27_1v32}} | {{figure fentherm supply fast_hot_temp_27 ratio_t27_1v32}} | supply |
| trim gain, °C per unit of ratio | {{figure fentherm supply tt_temp_27 gain_degc_per_ratio}} | {{figure fentherm supply slow_cold_temp_27 gain_degc_per_ratio}} | {{figure fentherm supply fast_hot_temp_27 gain_degc_per_ratio}} | supply |
| shift of the trimmed reading over five supplies, 27 °C | {{figure fentherm supply tt_temp_27 shift_degc %.2f}} °C | {{figure fentherm supply slow_cold_temp_27 shift_degc %.2f}} °C | {{figure fentherm supply fast_hot_temp_27 shift_degc %.2f}} °C | supply, schematic with the PTAT core extracted |
| the two rings' ratio from 1.08 to 1.32 V at -40 °C, ideal currents | {{figure fentherm ring_sweep tt supply_shift_cold_pct %.2f}}% | {{figure fentherm ring_sweep slow_cold supply_shift_cold_pct %.2f}}% | {{figure fentherm ring_sweep fast_hot supply_shift_cold_pct %.2f}}% | ring_sweep, schematic |
| the two rings' ratio from 1.08 to 1.32 V at 125 °C, ideal currents | {{figure fentherm ring_sweep tt supply_shift_hot_pct %.2f}}% | {{figure fentherm ring_sweep slow_cold supply_shift_hot_pct %.2f}}% | {{figure fentherm ring_sweep fast_hot supply_shift_hot_pct %.2f}}% | ring_sweep, schematic |
| shift of the trimmed reading over five supplies, -40 °C | {{figure fentherm supply tt_temp_27 shift_cold_degc %.2f}} °C | {{figure fentherm supply slow_cold_temp_27 shift_cold_degc %.2f}} °C | {{figure fentherm supply fast_hot_temp_27 shift_cold_degc %.2f}} °C | supply, schematic with the PTAT core extracted |
| shift of the trimmed reading over five supplies, 125 °C | {{figure fentherm supply tt_temp_27 shift_hot_degc %.2f}} °C | {{figure fentherm supply slow_cold_temp_27 shift_hot_degc %.2f}} °C | {{figure fentherm supply fast_hot_temp_27 shift_hot_degc %.2f}} °C | supply, schematic with the PTAT core extracted |

### Reference frequency, 0.8 to 2.5 MHz

| term | -40 °C | 27 °C | 125 °C | run |
|---|---|---|---|---|
| tt | {{figure fentherm fref tt_temp_-40 freq_mhz %.3f}} MHz | {{figure fentherm fref tt_temp_27 freq_mhz %.3f}} MHz | {{figure fentherm fref tt_temp_125 freq_mhz %.3f}} MHz | fref |
| slow_cold | {{figure fentherm fref slow_cold_temp_-40 freq_mhz %.3f}} MHz | {{figure fentherm fref slow_cold_temp_27 freq_mhz %.3f}} MHz | {{figure fentherm fref slow_cold_temp_125 freq_mhz %.3f}} MHz | fref |
| fast_hot | {{figure fentherm fref fast_hot_temp_-40 freq_mhz %.3f}} MHz | {{figure fentherm fref fast_hot_temp_27 freq_mhz %.3f}} MHz | {{figure fentherm fref fast_hot_temp_125 freq_mhz %.3f}} MHz | fref |
| ff, 1.32 V, wcs passives | {{figure passives fref fast_wcs_temp_-40 freq_mhz %.3f}} MHz | {{figure passives fref fast_wcs_temp_27 freq_mhz %.3f}} MHz | {{figure passives fref fast_wcs_temp_125 freq_mhz %.3f}} MHz | fref, passives |
| ss, 1.08 V, bcs passives | {{figure passives fref slow_bcs_temp_-40 freq_mhz %.3f}} MHz | {{figure passives fref slow_bcs_temp_27 freq_mhz %.3f}} MHz | {{figure passives fref slow_bcs_temp_125 freq_mhz %.3f}} MHz | fref, passives |

The frequency is the reference current over the charge of a stage, so the resistor and the MIM capacitor's spread move it most. The last two rows take them at the ends that move it furthest.

### Start-up, at most 50 µs

| corner | -40 °C | 125 °C | run |
|---|---|---|---|
| tt | {{figure fentherm startup tt_temp_-40 settle_us}} µs | {{figure fentherm startup tt_temp_125 settle_us}} µs | startup |
| slow_cold | {{figure fentherm startup slow_cold_temp_-40 settle_us}} µs | {{figure fentherm startup slow_cold_temp_125 settle_us}} µs | startup |
| fast_hot | {{figure fentherm startup fast_hot_temp_-40 settle_us}} µs | {{figure fentherm startup fast_hot_temp_125 settle_us}} µs | startup |

Each figure is the later of the two generators' settling times from the rise of enable, after a 10 µs supply ramp, with the rings running (schematic cells, PTAT core extracted).

![Start-up currents]({{plot startup fentherm tt_temp_-40 tt_temp_125}})

Generator currents at tt from the start-up bench (schematic cells, PTAT core extracted). Enable rises at 12 µs.

### Reference loop, phase margin at least 55°

| corner | phase margin | DC loop gain | unity gain | run |
|---|---|---|---|---|
| tt | {{figure fentherm loop tt phase_margin_deg %.1f}}° | {{figure fentherm loop tt dc_loop_gain_db %.1f}} dB | {{figure fentherm loop tt unity_gain_khz %.0f}} kHz | loop |
| slow_cold | {{figure fentherm loop slow_cold phase_margin_deg %.1f}}° | {{figure fentherm loop slow_cold dc_loop_gain_db %.1f}} dB | {{figure fentherm loop slow_cold unity_gain_khz %.0f}} kHz | loop |
| fast_hot | {{figure fentherm loop fast_hot phase_margin_deg %.1f}}° | {{figure fentherm loop fast_hot dc_loop_gain_db %.1f}} dB | {{figure fentherm loop fast_hot unity_gain_khz %.0f}} kHz | loop |

![Loop gain and phase]({{plot loop fentherm tt slow_cold fast_hot}})

Loop gain and phase of the reference generator's loop, broken at the top of R_R, from the loop bench (schematic cells, PTAT core extracted).

### Analog power, at most 20 µW

The whole analog core draws {{row fentherm analog_power}} while converting, both rings running. The benches measure the total only, not each block's share.

### Conversion, within 1 count

| corner | count | 128 times the measured ratio | difference | run |
|---|---|---|---|---|
| tt | {{figure fentherm conversion tt count}} | {{figure fentherm conversion tt expected_count}} | {{figure fentherm conversion tt count_error}} | conversion |
| slow_cold | {{figure fentherm conversion slow_cold count}} | {{figure fentherm conversion slow_cold expected_count}} | {{figure fentherm conversion slow_cold count_error}} | conversion |
| fast_hot | {{figure fentherm conversion fast_hot count}} | {{figure fentherm conversion fast_hot expected_count}} | {{figure fentherm conversion fast_hot count_error}} | conversion |

The whole circuit runs with the controller in ngspice's d_cosim, and the count is held against 128 times the ratio measured on the ring outputs over the last 32 reference cycles of the window (schematic cells, PTAT core extracted).

### Model agreement, within 1%

| temperature | transistors | model | difference |
|---|---|---|---|
| -40 °C | {{figure fentherm model tt transistor_ratio_tm40}} | {{figure fentherm model tt model_ratio_tm40}} | {{figure fentherm model tt difference_tm40_pct %.2f}}% |
| 27 °C | {{figure fentherm model tt transistor_ratio_t27}} | {{figure fentherm model tt model_ratio_t27}} | {{figure fentherm model tt difference_t27_pct %.2f}}% |
| 125 °C | {{figure fentherm model tt transistor_ratio_t125}} | {{figure fentherm model tt model_ratio_t125}} | {{figure fentherm model tt difference_t125_pct %.2f}}% |

The model's generator equations keep their design unit counts and copy gains. Against its own block runs the PTAT current is within {{figure fentherm model tt ptat_equation_pct %.2f}}% of its equation and the reference current within {{figure fentherm model tt reference_equation_pct %.2f}}%, and the ring's fitted period within {{figure fentherm model tt ring_fit_pct %.2f}}%.

## Controller

fentherm_ctrl goes through OpenROAD's stock flow on sg13g2_stdcell, with its three clocks at 20, 400 and 100 ns, and is timed at the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) corners with a 5% derate.

| figure | value |
|---|---|
| routing and antenna violations | {{figure fentherm flow tt violations}} |
| worst setup slack | {{figure fentherm flow tt setup_slack_ns}} ns |
| worst hold slack | {{figure fentherm flow tt hold_slack_ns}} ns |

![Routed controller](fentherm_ctrl_layout.png)

## Layout

The PTAT core is drawn and passes the kit's DRC and LVS. The other analog cells are schematics.

![PTAT core layout](ptat_core_layout.png)
