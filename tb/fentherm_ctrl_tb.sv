// Self-checking bench of fentherm_ctrl with behavioural ring clocks and on the
// real-number model of the analog core

module fentherm_ctrl_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int SHORT_WINDOW = 128;
  localparam int LONG_WINDOW = 1024;
  localparam int WATCHDOG_CYCLES = 1 << 17;
  localparam real CLK_PERIOD = 20.0;

  // Reference edges after the rise of en_a
  // The reference domain leaves reset on its second edge, counts 64 settling
  // cycles and raises window on edge 66. done follows eight edges after the
  // window closes.
  localparam int RESET_CYCLES = 2;
  localparam int SETTLING_CYCLES = 64;
  localparam int TAIL_CYCLES = 8;
  localparam int OPEN_EDGE = RESET_CYCLES + SETTLING_CYCLES;

  localparam int SHORT_FLOOR = 64;
  localparam int LONG_FLOOR = 512;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        en;
  logic        win_sel;
  logic        clk_ref;
  logic        clk_ptat;
  logic        en_a;
  logic [11:0] count;
  logic        data_valid;

  int failures = 0;

  fentherm_ctrl dut (.*);

  // Ring clocks from the stimulus below or from the model
  logic stimulus_ref = 1'b0;
  logic stimulus_ptat = 1'b0;
  logic model_ref;
  logic model_ptat;
  bit   use_model = 1'b0;
  real  temperature = 27.0;

  fentherm_model model (
      .temperature(temperature),
      .en_a(en_a && use_model),
      .clk_ref(model_ref),
      .clk_ptat(model_ptat)
  );

  assign clk_ref  = use_model ? model_ref : stimulus_ref;
  assign clk_ptat = use_model ? model_ptat : stimulus_ptat;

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
      stimulus_ref = 1'b1;
      #(ref_half / 1000.0);
      stimulus_ref = 1'b0;
      #(ref_half / 1000.0);
    end
  end

  always begin
    wait (en_a === 1'b1 && !ptat_stopped);
    #11.9;
    while (en_a === 1'b1 && !ptat_stopped) begin
      stimulus_ptat = 1'b1;
      #(ptat_half / 1000.0);
      stimulus_ptat = 1'b0;
      #(ptat_half / 1000.0);
    end
  end

  task automatic set_rings(input real ref_mhz, input real ratio);
    ref_half  = longint'(0.5e6 / ref_mhz);
    ptat_half = longint'(0.5e6 / (ref_mhz * ratio));
  endtask

  function automatic real ring_ratio();
    if (use_model) return model.frequency_ratio(temperature);
    return real'(ref_half) / real'(ptat_half);
  endfunction

  function automatic int window_cycles(input bit long_window);
    return long_window ? LONG_WINDOW : SHORT_WINDOW;
  endfunction

  function automatic int done_edge_number(input bit long_window);
    return OPEN_EDGE + window_cycles(long_window) + TAIL_CYCLES;
  endfunction

  // Ring edge times of the running conversion
  // The PTAT counter counts the PTAT edges after the reference edge that
  // raises window, up to and including the one at the edge that drops it,
  // because both window edges pass the same two synchroniser flops. We keep
  // every edge time, so each case can predict its count exactly.
  realtime ref_times[$];
  realtime ptat_times[$];

  always @(posedge clk_ref) ref_times.push_back($realtime);
  always @(posedge clk_ptat) ptat_times.push_back($realtime);

  function automatic int window_count(input bit long_window);
    realtime open;
    realtime close;
    int edges;

    if (ref_times.size() < OPEN_EDGE + window_cycles(long_window)) return -1;
    open  = ref_times[OPEN_EDGE-1];
    close = ref_times[OPEN_EDGE-1+window_cycles(long_window)];
    edges = 0;
    foreach (ptat_times[i]) if (ptat_times[i] > open && ptat_times[i] <= close) edges++;
    return edges;
  endfunction

  // Count that the controller must give for the running conversion
  function automatic int expected_count(input bit long_window);
    int edges;

    edges = window_count(long_window);
    if (edges < (long_window ? LONG_FLOOR : SHORT_FLOOR)) return 4095;
    if (edges > 4095) return 4095;
    return edges;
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
    ref_times.delete();
    ptat_times.delete();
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
  // its window and must be caught by the watchdog. A flip_cycle of zero or
  // more inverts win_sel that many clk cycles after the edge that starts the
  // conversion, and the window must keep the length sampled at the start.
  task automatic convert(input bit long_window, input bit expect_done, input int flip_cycle,
                         output logic [11:0] value);
    int cycles;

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
    if (flip_cycle == 0) win_sel = !long_window;
    while (data_valid !== 1'b1 && cycles < WATCHDOG_CYCLES + 16) begin
      @(posedge clk);
      #1;
      cycles++;
      if (cycles == flip_cycle) win_sel = !long_window;
      if (data_valid !== 1'b1)
        check(en_a === 1'b1, "en_a fell before data_valid");
    end

    // Result timing
    check(data_valid === 1'b1, "data_valid never rose");
    check(en_a === 1'b0, "en_a still high with data_valid");
    value = count;
    if (expect_done) begin
      check(ref_edges_at_done == done_edge_number(long_window),
            $sformatf("done after %0d reference cycles, expected %0d", ref_edges_at_done,
                      done_edge_number(long_window)));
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

  // Count checks
  // The count must equal the PTAT edges inside the window exactly, and that
  // edge count must lie within one of the ratio times the window, which
  // checks the edge numbers that this bench assumes.
  task automatic check_count(input logic [11:0] value, input bit long_window, input string label);
    real nominal;
    int edges;
    int expected;

    nominal = window_cycles(long_window) * ring_ratio();
    edges = window_count(long_window);
    expected = expected_count(long_window);
    check(edges >= 0, $sformatf("%s: the reference ring ended before the window", label));
    check(real'(edges) >= nominal - 1.0 && real'(edges) <= nominal + 1.0,
          $sformatf("%s: %0d PTAT edges in the window, ratio times window %0.3f", label, edges, nominal));
    check(value === 12'(expected),
          $sformatf("%s: count %0d, expected %0d from %0d PTAT edges", label, value, expected, edges));
  endtask

  // Counts over both windows
  task automatic count_case(input real ref_mhz, input real ratio);
    logic [11:0] value;

    set_rings(ref_mhz, ratio);
    for (int long_window = 0; long_window < 2; long_window++) begin
      convert(long_window[0], 1'b1, -1, value);
      check_count(value, long_window[0],
                  $sformatf("%0.1f MHz ratio %0.3f window %0d", ref_mhz, ring_ratio(),
                            window_cycles(long_window[0])));
    end
  endtask

  // Counts over both windows on the model at one temperature
  task automatic model_case(input real celsius);
    logic [11:0] value;

    temperature = celsius;
    use_model = 1'b1;
    for (int long_window = 0; long_window < 2; long_window++) begin
      convert(long_window[0], 1'b1, -1, value);
      check_count(value, long_window[0],
                  $sformatf("model at %0.0f C ratio %0.4f window %0d", celsius, ring_ratio(),
                            window_cycles(long_window[0])));
    end
    use_model = 1'b0;
  endtask

  // Failed conversion
  task automatic failed_case(input bit long_window, input bit expect_done, input string label);
    logic [11:0] value;

    convert(long_window, expect_done, -1, value);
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
    check(ref_edges_at_done == done_edge_number(1'b0),
          $sformatf("en pulse at done %+0d: done after %0d reference cycles", offset, ref_edges_at_done));
    value = count;
    check_count(value, 1'b0, $sformatf("en pulse at done %+0d", offset));

    @(negedge clk);
    en = 1'b0;
    repeat (100) @(posedge clk);
  endtask

  // Count at the floor
  // Half periods are given in picoseconds, so that the window holds exactly
  // the PTAT edges that the case is about.
  task automatic floor_case(input longint ref_ps, input longint ptat_ps, input bit long_window,
                            input int edges);
    logic [11:0] value;
    string label;

    ref_half  = ref_ps;
    ptat_half = ptat_ps;
    label = $sformatf("%0d PTAT edges in window %0d", edges, window_cycles(long_window));
    convert(long_window, 1'b1, -1, value);
    check(window_count(long_window) == edges,
          $sformatf("%s: the bench saw %0d edges", label, window_count(long_window)));
    check(value === (edges < (long_window ? LONG_FLOOR : SHORT_FLOOR) ? 12'hfff : 12'(edges)),
          $sformatf("%s: count %0d", label, value));
    check_count(value, long_window, label);
  endtask

  // win_sel changed during a conversion
  task automatic win_sel_case(input bit long_window, input int flip_cycle);
    logic [11:0] value;

    convert(long_window, 1'b1, flip_cycle, value);
    check_count(value, long_window,
                $sformatf("win_sel inverted %0d clk cycles into window %0d", flip_cycle,
                          window_cycles(long_window)));
  endtask

  // Reset with en high
  // rst_n is asserted while the window is open, or while the controller is
  // idle, and en stays high through the release. A high en at the release is
  // not a rise, so no conversion may start until en falls and rises again,
  // and that conversion must run its full sequence.
  task automatic reset_case(input bit in_window, input bit long_window);
    logic [11:0] value;
    string label;
    int started;

    @(negedge clk);
    win_sel = long_window;
    if (in_window) begin
      label = $sformatf("reset inside window %0d", window_cycles(long_window));
      en = 1'b1;
      wait (ref_edges == OPEN_EDGE + 40);
      #3;
      check(dut.window === 1'b1, $sformatf("%s: window not open", label));
      rst_n = 1'b0;
    end else begin
      label = "reset while idle";
      rst_n = 1'b0;
      repeat (2) @(negedge clk);
      en = 1'b1;
    end
    #1;
    check(en_a === 1'b0 && data_valid === 1'b0 && count === 12'd0,
          $sformatf("%s: outputs not cleared", label));
    repeat (4) @(posedge clk);
    #1;
    check(dut.ptat_count === 12'd0 && dut.ref_cycles === 11'd0 && dut.window === 1'b0,
          $sformatf("%s: ring domains not cleared", label));
    @(negedge clk);
    rst_n = 1'b1;

    // en still high after the release
    started = 0;
    repeat (2000) begin
      @(posedge clk);
      #1;
      if (en_a !== 1'b0 || data_valid !== 1'b0) started++;
    end
    check(started == 0,
          $sformatf("%s: a conversion started without a rise of en (%0d clk cycles active)", label, started));
    @(negedge clk);
    en = 1'b0;
    repeat (4) @(posedge clk);

    convert(long_window, 1'b1, -1, value);
    check_count(value, long_window, $sformatf("%s, next conversion", label));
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

    // The analog core's model at both ends of the range and at 27 C
    model_case(-40.0);
    model_case(27.0);
    model_case(125.0);

    // Range and counter saturation
    set_rings(1.4, 3.9);
    convert(1'b1, 1'b1, -1, value);
    check_count(value, 1'b1, "ratio 3.9 window 1024");
    set_rings(1.4, 4.5);
    convert(1'b1, 1'b1, -1, value);
    check(value === 12'hfff, $sformatf("saturation: count %0d, expected 4095", value));
    check_count(value, 1'b1, "ratio 4.5 window 1024");

    // Count floor at half the window
    set_rings(1.4, 0.55);
    convert(1'b0, 1'b1, -1, value);
    check_count(value, 1'b0, "ratio 0.55 window 128");
    set_rings(1.4, 0.45);
    failed_case(1'b0, 1'b1, "ratio 0.45 window 128");
    failed_case(1'b1, 1'b1, "ratio 0.45 window 1024");
    floor_case(357_143, 714_286, 1'b0, 64);
    floor_case(357_143, 722_000, 1'b0, 63);
    floor_case(357_143, 713_000, 1'b1, 513);
    floor_case(357_143, 714_286, 1'b1, 512);
    floor_case(357_143, 715_400, 1'b1, 511);

    // win_sel inverted after the start, in both directions
    set_rings(1.4, 2.037);
    win_sel_case(1'b0, 0);
    win_sel_case(1'b1, 0);
    win_sel_case(1'b0, 4000);
    win_sel_case(1'b1, 4000);

    // Stopped rings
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
    convert(1'b0, 1'b1, -1, value);
    check_count(value, 1'b0, "after abort");

    // Reset with en held high
    set_rings(1.4, 2.037);
    reset_case(1'b1, 1'b0);
    reset_case(1'b1, 1'b1);
    reset_case(1'b0, 1'b0);

    // en pulses around the arrival of done
    clk_edges_at_done_clk = -1;
    convert(1'b0, 1'b1, -1, value);
    done_edge = clk_edges_at_done_clk - clk_edges_at_en_a;
    for (int offset = -2; offset <= 4; offset++) en_pulse_case(offset, done_edge);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
