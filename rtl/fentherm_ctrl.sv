// Conversion controller of the temperature sensor. A rise of en powers the
// analog core up through en_a, and the reference ring then counts 64 settling
// cycles and holds a window open for 128 or 1024 of its cycles, while the PTAT
// ring counts its own cycles inside that window. The result crosses into the
// clk domain as held data with data_valid, and a stopped ring reads 4095.

module fentherm_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        win_sel,
    input  logic        clk_ref,
    input  logic        clk_ptat,
    output logic        en_a,
    output logic [11:0] count,
    output logic        data_valid
);

  // Reference cycle numbers, counted from the release of the reference reset
  localparam logic [10:0] WINDOW_OPEN = 11'd63;
  localparam logic [10:0] SHORT_CLOSE = 11'd191;
  localparam logic [10:0] LONG_CLOSE = 11'd1087;
  localparam logic [10:0] TAIL_CYCLES = 11'd8;

  localparam logic [11:0] SHORT_FLOOR = 12'd64;
  localparam logic [11:0] LONG_FLOOR = 12'd512;
  localparam logic [11:0] FAILED = 12'hfff;

  typedef enum logic [1:0] {
    IDLE,
    CONVERT,
    FINISH,
    VALID
  } state_t;

  state_t      state;
  logic        en_last;
  logic        win_long;
  logic [16:0] watchdog;
  logic [2:0]  done_sync;

  // clk reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Ring domain reset synchronisers
  // en_a is a register output, so it can clear the ring domains asynchronously
  // without glitches. It also covers rst_n, which clears en_a at once.
  logic [1:0] ref_reset_sync;
  logic [1:0] ptat_reset_sync;
  logic       ref_reset_n;
  logic       ptat_reset_n;

  always_ff @(posedge clk_ref or negedge en_a)
    if (!en_a) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_ptat or negedge en_a)
    if (!en_a) ptat_reset_sync <= '0;
    else ptat_reset_sync <= {ptat_reset_sync[0], 1'b1};

  assign ref_reset_n  = ref_reset_sync[1];
  assign ptat_reset_n = ptat_reset_sync[1];

  // Reference domain sequence
  // win_long is loaded in the clk cycle in which en_a rises and holds through
  // the conversion. This domain leaves reset two reference cycles later, so
  // win_long is static here and needs no synchroniser.
  logic [10:0] ref_cycles;
  logic [10:0] window_close;
  logic [10:0] done_cycle;
  logic        window;
  logic        done;

  assign window_close = win_long ? LONG_CLOSE : SHORT_CLOSE;
  assign done_cycle   = window_close + TAIL_CYCLES;

  always_ff @(posedge clk_ref or negedge ref_reset_n)
    if (!ref_reset_n) begin
      ref_cycles <= '0;
      window     <= 1'b0;
      done       <= 1'b0;
    end else if (!done) begin
      ref_cycles <= ref_cycles + 1'b1;
      if (ref_cycles == WINDOW_OPEN) window <= 1'b1;
      if (ref_cycles == window_close) window <= 1'b0;
      if (ref_cycles == done_cycle) done <= 1'b1;
    end

  // Window synchroniser
  logic [1:0] window_sync;

  always_ff @(posedge clk_ptat or negedge ptat_reset_n)
    if (!ptat_reset_n) window_sync <= '0;
    else window_sync <= {window_sync[0], window};

  // Saturating PTAT counter
  logic [11:0] ptat_count;

  always_ff @(posedge clk_ptat or negedge ptat_reset_n)
    if (!ptat_reset_n) ptat_count <= '0;
    else if (window_sync[1] && ptat_count != FAILED) ptat_count <= ptat_count + 1'b1;

  // Done synchroniser
  // The flops are cleared while en_a is low and only a rise is taken, so a
  // done left over from an aborted conversion cannot end the next one. We
  // decode en_a from the state here, because en_a itself is an asynchronous
  // reset and should not also feed synchronous logic.
  logic analog_on;
  logic done_rise;

  assign analog_on = state == CONVERT || state == FINISH;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) done_sync <= '0;
    else if (!analog_on) done_sync <= '0;
    else done_sync <= {done_sync[1:0], done};

  assign done_rise = done_sync[1] && !done_sync[2];

  // Result
  // ptat_count has been still for eight reference cycles when done arrives,
  // so it is read here as static data.
  logic [11:0] floor;
  logic [11:0] result;

  assign floor  = win_long ? LONG_FLOOR : SHORT_FLOOR;
  assign result = ptat_count < floor ? FAILED : ptat_count;

  // Conversion sequence
  // count is loaded one cycle before en_a falls, so that the reset of the PTAT
  // domain never races the load. en_last leaves reset high, so an en held high
  // through the release is not taken as a rise and starts nothing.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state      <= IDLE;
      en_last    <= 1'b1;
      en_a       <= 1'b0;
      data_valid <= 1'b0;
      win_long   <= 1'b0;
      watchdog   <= '0;
      count      <= '0;
    end else begin
      en_last <= en;

      case (state)
        IDLE:
        if (en && !en_last) begin
          state    <= CONVERT;
          en_a     <= 1'b1;
          win_long <= win_sel;
          watchdog <= '0;
        end

        CONVERT: begin
          watchdog <= watchdog + 1'b1;
          if (!en) begin
            state <= IDLE;
            en_a  <= 1'b0;
          end else if (done_rise) begin
            state <= FINISH;
            count <= result;
          end else if (&watchdog) begin
            state <= FINISH;
            count <= FAILED;
          end
        end

        FINISH: begin
          en_a <= 1'b0;
          if (!en) begin
            state <= IDLE;
          end else begin
            state      <= VALID;
            data_valid <= 1'b1;
          end
        end

        VALID:
        if (!en) begin
          state      <= IDLE;
          data_valid <= 1'b0;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
