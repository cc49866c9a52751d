// Reset test of fentherm_ctrl: every output bit must be known after reset

module fentherm_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  logic        clk;
  logic        rst_n;
  logic        en;
  logic        win_sel;
  logic        clk_ref;
  logic        clk_ptat;
  logic        en_a;
  logic [11:0] count;
  logic        data_valid;

  logic [13:0] outputs;
  logic [13:0] unknown;
  bit          clock_running;

  fentherm_ctrl dut (.*);

  assign outputs = {en_a, data_valid, count};

  // Checkpoint
  task automatic sample();
    for (int i = 0; i < 14; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  // Clocks
  always begin
    wait (clock_running);
    #10 clk = 1'b1;
    #10 clk = 1'b0;
  end

  always begin
    wait (clock_running);
    #357 clk_ref = 1'b1;
    #357 clk_ref = 1'b0;
  end

  always begin
    wait (clock_running);
    #179 clk_ptat = 1'b1;
    #179 clk_ptat = 1'b0;
  end

  initial begin
    unknown = '0;

    // Reset with no clock and all inputs at 0
    // rst_n starts at X, so its fall to 0 is an edge that the flops see.
    #1 rst_n = 1'b0;
    {clk, en, win_sel, clk_ref, clk_ptat} = '0;
    #100 sample();

    // Reset with all inputs at X
    {clk, en, win_sel, clk_ref, clk_ptat} = 'x;
    #100 sample();
    clk_ref  = 1'b0;
    clk_ptat = 1'b0;
    clk      = 1'b0;
    clock_running = 1'b1;
    #1000 sample();

    // Release with idle inputs
    en      = 1'b0;
    win_sel = 1'b0;
    #200 sample();
    @(negedge clk) rst_n = 1'b1;
    repeat (16) begin
      @(posedge clk);
      #1 sample();
    end

    // Reset asserted again while the clock runs
    @(negedge clk) rst_n = 1'b0;
    #3 sample();
    @(negedge clk) rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 sample();
    end

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
