// Self-checking bench of fentherm_ctrl with behavioural ring clocks

module fentherm_ctrl_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int SHORT_WINDOW = 128;
  localparam int LONG_WINDOW = 1024;
  localparam int WATCHDOG_CYCLES = 1 << 17;
  localparam real CLK_PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        en;
  logic        win_sel;
  logic        clk_ref = 1'b0;
  logic        clk_ptat = 1'b0;
  logic        en_a;
  logic [11:0] count;
  logic        data_valid;

  int failures = 0;

  fentherm_ctrl dut (.*);

  // Interface clock
  always #(CLK_PERIOD / 2.0) clk = ~clk;

  // Ring clocks
  // Each ring starts a fixed delay after en_a rises and stops when en_a falls
  // or when a test stops it. Half periods are held in picoseconds, so that
  // the expected ratio is exactly the one simulated.
  longint ref_half = 357_143;
  longint ptat_half = 178_571;
  bit     ref_stopped = 1'b0;
  bit     ptat_stopped = 1'b0;

  always begin
    wait (en_a === 1'b1 && !ref_stopped);
    #37.3;
    while (en_a === 1'b1 && !ref_stopped) begin
      clk_ref = 1'b1;
      #(ref_half / 1000.0);
      clk_ref = 1'b0;
      #(ref_half / 1000.0);
    end
  end

  always begin
    wait (en_a === 1'b1 && !ptat_stopped);
    #11.9;
    while (en_a === 1'b1 && !ptat_stopped) begin
      clk_ptat = 1'b1;
      #(ptat_half / 1000.0);
      clk_ptat = 1'b0;
      #(ptat_half / 1000.0);
    end
  end

  task automatic set_rings(input real ref_mhz, input real ratio);
    ref_half  = longint'(0.5e6 / ref_mhz);
    ptat_half = longint'(0.5e6 / (ref_mhz * ratio));
  endtask

  function automatic real ring_ratio();
    return real'(ref_half) / real'(ptat_half);
  endfunction

  // Event counters
  // These look at the done flag inside the controller, to time data_valid
  // from it and to aim en pulses at its arrival in the clk domain.
  int clk_edges = 0;
  int ref_edges = 0;
  int ref_edges_at_done = -1;
  int clk_edges_at_done = -1;
  int clk_edges_at_valid = -1;
  int clk_edges_at_en_a = -1;
  int clk_edges_at_done_clk = -1;

  always @(posedge clk) clk_edges++;
  always @(posedge clk_ref) ref_edges++;

  always @(posedge en_a) begin
    ref_edges = 0;
    clk_edges_at_en_a = clk_edges;
  end

  always @(posedge dut.done) begin
    ref_edges_at_done = ref_edges;
    clk_edges_at_done = clk_edges;
  end

  always @(posedge dut.done_sync[0]) clk_edges_at_done_clk = clk_edges;
  always @(posedge data_valid) clk_edges_at_valid = clk_edges;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    end
  endtask

  // Conversion
  // Raises en, waits for data_valid, holds en for a while and then drops it.
  // expect_done is cleared for a stopped reference ring, which never ends
  // its window and must be caught by the watchdog.
  task automatic convert(input bit long_window, input bit expect_done, output logic [11:0] value);
    int window;
    int cycles;

    window = long_window ? LONG_WINDOW : SHORT_WINDOW;
    ref_edges_at_done = -1;
    clk_edges_at_done = -1;
    clk_edges_at_valid = -1;

    @(negedge clk);
    win_sel = long_window;
    en = 1'b1;
    @(posedge clk);
    #1;
    check(en_a === 1'b1, "en_a did not rise one clk cycle after en");
    check(data_valid === 1'b0, "data_valid high at the start of a conversion");

    // Conversion in progress
    cycles = 0;
    while (data_valid !== 1'b1 && cycles < WATCHDOG_CYCLES + 16) begin
      @(posedge clk);
      #1;
      cycles++;
      if (data_valid !== 1'b1)
        check(en_a === 1'b1, "en_a fell before data_valid");
    end

    // Result timing
    check(data_valid === 1'b1, "data_valid never rose");
    check(en_a === 1'b0, "en_a still high with data_valid");
    value = count;
    if (expect_done) begin
      check(ref_edges_at_done == window + 74,
            $sformatf("done after %0d reference cycles, expected %0d", ref_edges_at_done, window + 74));
      check(clk_edges_at_valid - clk_edges_at_done == 4,
            $sformatf("data_valid %0d clk cycles after done, expected 4",
                      clk_edges_at_valid - clk_edges_at_done));
    end else begin
      check(ref_edges_at_done == -1, "done rose with the reference ring stopped");
      check(clk_edges_at_valid - clk_edges_at_en_a == WATCHDOG_CYCLES + 1,
            $sformatf("watchdog ended the conversion after %0d clk cycles, expected %0d",
                      clk_edges_at_valid - clk_edges_at_en_a, WATCHDOG_CYCLES + 1));
    end

    // Hold while en stays high
    repeat (40) begin
      @(posedge clk);
      #1;
      check(data_valid === 1'b1 && count === value && en_a === 1'b0,
            "result not held while en stays high");
    end

    // Release
    @(negedge clk);
    en = 1'b0;
    @(posedge clk);
    #1;
    check(data_valid === 1'b0, "data_valid did not fall one clk cycle after en");
    check(en_a === 1'b0, "en_a high after en fell");
    check(count === value, "count changed when en fell");

    // Let the rings stop before the next start
    repeat (100) @(posedge clk);
  endtask

  task automatic check_count(input logic [11:0] value, input bit long_window, input string label);
    real expected;

    expected = (long_window ? LONG_WINDOW : SHORT_WINDOW) * ring_ratio();
    if (expected > 4095.0) expected = 4095.0;
    check(value !== 12'hfff || expected > 4094.0, $sformatf("%s: count 4095 for a running ring", label));
    check(real'(value) >= expected - 1.0 && real'(value) <= expected + 1.0,
          $sformatf("%s: count %0d, expected %0.3f", label, value, expected));
  endtask

  // Counts over both windows
  task automatic count_case(input real ref_mhz, input real ratio);
    logic [11:0] value;

    set_rings(ref_mhz, ratio);
    for (int long_window = 0; long_window < 2; long_window++) begin
      convert(long_window[0], 1'b1, value);
      check_count(value, long_window[0],
                  $sformatf("%0.1f MHz ratio %0.3f window %0d", ref_mhz, ring_ratio(),
                            long_window ? LONG_WINDOW : SHORT_WINDOW));
    end
  endtask

  // Failed conversion
  task automatic failed_case(input bit long_window, input bit expect_done, input string label);
    logic [11:0] value;

    convert(long_window, expect_done, value);
    check(value === 12'hfff, $sformatf("%s: count %0d, expected 4095", label, value));
  endtask

  // en pulse near the arrival of done
  // We pulse en low for one clk cycle at a chosen clk edge relative to the
  // edge at which the first done flop takes done, then check that the
  // conversion started by en's return runs its full window.
  task automatic en_pulse_case(input int offset, input int done_edge);
    logic [11:0] value;
    int start;

    @(negedge clk);
    win_sel = 1'b0;
    en = 1'b1;
    @(posedge clk);
    #1;
    start = clk_edges;
    while (clk_edges < start + done_edge + offset - 1) begin
      @(posedge clk);
      #1;
    end
    @(negedge clk);
    en = 1'b0;
    @(negedge clk);
    en = 1'b1;

    // Restarted conversion
    ref_edges_at_done = -1;
    clk_edges_at_done = -1;
    @(posedge clk);
    #1;
    check(en_a === 1'b1, $sformatf("en pulse at done %+0d: en_a did not return", offset));
    check(data_valid === 1'b0, $sformatf("en pulse at done %+0d: stale data_valid", offset));
    wait (data_valid === 1'b1 || clk_edges > start + 2 * done_edge + 100);
    #1;
    check(data_valid === 1'b1, $sformatf("en pulse at done %+0d: no data_valid", offset));
    check(ref_edges_at_done == SHORT_WINDOW + 74,
          $sformatf("en pulse at done %+0d: done after %0d reference cycles", offset, ref_edges_at_done));
    value = count;
    check_count(value, 1'b0, $sformatf("en pulse at done %+0d", offset));

    @(negedge clk);
    en = 1'b0;
    repeat (100) @(posedge clk);
  endtask

  // Tests
  logic [11:0] value;
  int done_edge;

  initial begin
    rst_n = 1'b0;
    en = 1'b0;
    win_sel = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(en_a === 1'b0 && data_valid === 1'b0 && count === 12'd0, "outputs not idle after reset");

    // Ratio and reference frequency sweep
    count_case(1.4, 1.4);
    count_case(1.4, 2.0);
    count_case(1.4, 2.9);
    count_case(1.4, 2.037);
    count_case(0.8, 1.4);
    count_case(2.5, 3.0);

    // DR13 range and counter saturation
    set_rings(1.4, 3.9);
    convert(1'b1, 1'b1, value);
    check_count(value, 1'b1, "ratio 3.9 window 1024");
    set_rings(1.4, 4.5);
    convert(1'b1, 1'b1, value);
    check(value === 12'hfff, $sformatf("saturation: count %0d, expected 4095", value));

    // Count floor at half the window
    set_rings(1.4, 0.55);
    convert(1'b0, 1'b1, value);
    check_count(value, 1'b0, "ratio 0.55 window 128");
    set_rings(1.4, 0.45);
    failed_case(1'b0, 1'b1, "ratio 0.45 window 128");
    failed_case(1'b1, 1'b1, "ratio 0.45 window 1024");

    // DR11 stopped rings
    set_rings(1.4, 2.0);
    ptat_stopped = 1'b1;
    failed_case(1'b0, 1'b1, "PTAT ring stopped");
    ptat_stopped = 1'b0;
    ref_stopped = 1'b1;
    failed_case(1'b0, 1'b0, "reference ring stopped");
    ref_stopped = 1'b0;

    // Abort in the middle of a conversion
    @(negedge clk);
    en = 1'b1;
    repeat (2000) @(posedge clk);
    @(negedge clk);
    en = 1'b0;
    @(posedge clk);
    #1;
    check(en_a === 1'b0 && data_valid === 1'b0, "abort did not power the analog down");
    repeat (100) @(posedge clk);
    convert(1'b0, 1'b1, value);
    check_count(value, 1'b0, "after abort");

    // DR12 en pulses around the arrival of done
    clk_edges_at_done_clk = -1;
    convert(1'b0, 1'b1, value);
    done_edge = clk_edges_at_done_clk - clk_edges_at_en_a;
    for (int offset = -2; offset <= 4; offset++) en_pulse_case(offset, done_edge);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
