<!-- Test template. {{row nothing here}} is dropped with this comment. -->
# Test sheet

The error after trim is at most {{row fentherm trim_error}}, at {{row fentherm trim_error corner}} on the {{row fentherm trim_error netlist}} netlist, against {{row fentherm trim_error limit}}.

Start-up takes {{row fentherm startup value %.1f}} {{row fentherm startup unit}} at {{row fentherm startup where}}. The spread is {{row fentherm spread value}} at {{row fentherm spread where}}.

At slow_cold the error at 125 °C is {{figure fentherm trim slow_cold error_t125_degc}} °C and the ratio at -40 °C is {{figure fentherm trim slow_cold ratio_tm40 %.3f}}. At tt the unity gain is {{figure fentherm loop tt unity_gain_hz %.0f}} Hz, and post.log gives {{figure fentherm startup tt_temp_125 settle_us}} us.

{{table fentherm}}

![error]({{plot trim_error fentherm tt slow_cold fast_hot}})
![ratio]({{plot trim_ratio fentherm tt slow_cold fast_hot}})
![startup]({{plot startup fentherm tt_temp_-40 tt_temp_125}})
![loop]({{plot loop fentherm tt fast_hot}})
