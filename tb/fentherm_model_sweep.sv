// Temperature sweep of 1024-cycle conversions, controller on the real-number model
//
// The model's parameters come from model_fit.svh, which the model bench writes from
// its block runs. The bench prints the count at each temperature with the model's
// settled ratios, as "name = number" lines for scripts/model.tcl.

`timescale 1ns / 1fs

module fentherm_model_sweep;

  localparam real CLK_PERIOD = 20.0;
  localparam int  WATCHDOG_CYCLES = 1 << 17;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        win_sel = 1'b1;
  logic        clk_ref;
  logic        clk_ptat;
  logic        en_a;
  logic [11:0] count;
  logic        data_valid;
  real         temperature = 27.0;

  fentherm_ctrl controller (.*);

  fentherm_model #(
`include "model_fit.svh"
  ) model (
      .temperature(temperature),
      .en_a(en_a),
      .clk_ref(clk_ref),
      .clk_ptat(clk_ptat)
  );

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  // One conversion; a conversion that never ends fails the bench
  task automatic convert(output logic [11:0] value);
    int cycles;

    @(negedge clk);
    en = 1'b1;
    cycles = 0;
    while (data_valid !== 1'b1) begin
      @(posedge clk);
      cycles++;
      if (cycles > WATCHDOG_CYCLES + 16) begin
        $display("model sweep: no data_valid at %0.1f C", temperature);
        $fatal(1);
      end
    end
    value = count;
    @(negedge clk);
    en = 1'b0;
    repeat (100) @(posedge clk);
  endtask

  logic [11:0] value;

  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // Settled ratios at the temperatures of the transistor runs
    $display("model_ratio_tm40 = %.6f", model.frequency_ratio(-40.0));
    $display("model_ratio_t27 = %.6f", model.frequency_ratio(27.0));
    $display("model_ratio_t125 = %.6f", model.frequency_ratio(125.0));

    // Conversions from -40 to 125 C
    for (int celsius = -40; celsius <= 125; celsius += 5) begin
      temperature = celsius;
      convert(value);
      if (value === 12'hfff || $isunknown(value)) begin
        $display("model sweep: failed conversion at %0d C", celsius);
        $fatal(1);
      end
      if (celsius < 0) $write("count_tm%0d", -celsius);
      else $write("count_t%0d", celsius);
      $display(" = %0d", value);

      // settled ratios, of the rings and of the currents alone
      if (celsius < 0) $write("ratio_tm%0d", -celsius);
      else $write("ratio_t%0d", celsius);
      $display(" = %.7f", model.frequency_ratio(temperature));
      if (celsius < 0) $write("current_ratio_tm%0d", -celsius);
      else $write("current_ratio_t%0d", celsius);
      $display(" = %.7f", model.ptat_current(temperature) / model.reference_current(temperature));
    end
    $finish(0);
  end

endmodule
