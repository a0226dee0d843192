// Calibration engine

// Set INVERT_I or INVERT_Q where a high comparator output must lower that code.
module calcore #(
  parameter bit INVERT_I = 1'b0,
  parameter bit INVERT_Q = 1'b0
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       BIAS_OK,
  input  logic       CMPI,
  input  logic       CMPQ,
  output logic [6:0] CODEI,
  output logic [6:0] CODEQ,
  output logic       LOCKED
);

  logic [1:0] reset_sync;
  logic [1:0] bias_sync;
  logic       reset_n;
  logic       run;
  logic       hold_i;
  logic       hold_q;
  logic       moved_i;
  logic       moved_q;
  logic       both_rise;
  logic       both_fall;

  // Synchronise reset release
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Synchronise BIAS_OK too, because the bias cell raises it with no relation to CLK
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) bias_sync <= 2'b00;
    else        bias_sync <= {bias_sync[0], BIAS_OK};

  assign run = reset_n & bias_sync[1];

  // I axis on the rising edge, Q axis on the falling edge
  calaxis #(.INVERT(INVERT_I)) axis_i (
    .clock       (CLK),
    .reset_n     (reset_n),
    .run         (run),
    .decision    (CMPI),
    .other_moved (moved_q),
    .code        (CODEI),
    .hold        (hold_i),
    .moved       (moved_i)
  );

  calaxis #(.INVERT(INVERT_Q)) axis_q (
    .clock       (~CLK),
    .reset_n     (reset_n),
    .run         (run),
    .decision    (CMPQ),
    .other_moved (moved_i),
    .code        (CODEQ),
    .hold        (hold_q),
    .moved       (moved_q)
  );

  // Confirm both holds on a rising and a falling edge before LOCKED, because a hold taken on
  // one edge can drop on the next one once the other axis's last move reaches its comparator
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) both_rise <= 1'b0;
    else          both_rise <= run & hold_i & hold_q;

  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) both_fall <= 1'b0;
    else          both_fall <= run & hold_i & hold_q;

  assign LOCKED = run & hold_i & hold_q & both_rise & both_fall;

endmodule

module calaxis #(
  parameter bit INVERT = 1'b0
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       run,
  input  logic       decision,
  input  logic       other_moved,
  output logic [6:0] code,
  output logic       hold,
  output logic       moved
);

  localparam logic [6:0] CENTRE = 7'd64;
  localparam logic [3:0] TRACKING = 4'd13;
  localparam logic [3:0] RECHECK_CYCLES = 4'd8;

  logic [3:0] stage;
  logic [3:0] age;
  logic       unit_move;
  logic       last_up;
  logic       up;
  logic       reverse;
  logic       tracking;
  logic       released;
  logic       stay;
  logic [5:0] step;
  logic [7:0] raised;
  logic [7:0] lowered;
  logic [6:0] next_code;
  logic       blocked;

  assign up = decision ^ INVERT;
  assign reverse = up != last_up;
  assign tracking = stage == TRACKING;

  // Use thirteen search steps, not eleven, because 30 degrees of axis angle plus 20 of AM-to-PM
  // can spoil the first decisions and the shorter list then misses 28 cycles.
  always_comb
    case (stage)
      4'd0:    step = 6'd32;
      4'd1:    step = 6'd26;
      4'd2:    step = 6'd21;
      4'd3:    step = 6'd17;
      4'd4:    step = 6'd13;
      4'd5:    step = 6'd10;
      4'd6:    step = 6'd8;
      4'd7:    step = 6'd6;
      4'd8:    step = 6'd4;
      4'd9:    step = 6'd3;
      4'd10:   step = 6'd2;
      default: step = 6'd1;
    endcase

  // Saturate at both ends
  assign raised  = {1'b0, code} + {2'b00, step};
  assign lowered = {1'b0, code} - {2'b00, step};
  assign next_code = up ? (raised[7] ? 7'd127 : raised[6:0])
                        : (lowered[7] ? 7'd0 : lowered[6:0]);
  assign blocked = next_code == code;

  // A hold can go stale while the other axis still moves, because the axis angle couples the
  // two decisions. Until RECHECK_CYCLES tracking cycles have passed, a move of the other axis
  // releases the hold. After that only a sign change does, so the pair cannot circle forever.
  assign released = hold && other_moved && age != RECHECK_CYCLES;

  // Hold after a reversal that follows a one-code move, or at an end in tracking
  assign stay = (hold && !released) ? !reverse
                                    : (unit_move && reverse) || (blocked && tracking);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      code      <= CENTRE;
      stage     <= 4'd0;
      age       <= 4'd0;
      unit_move <= 1'b0;
      last_up   <= 1'b0;
      hold      <= 1'b0;
      moved     <= 1'b0;
    end else if (!run) begin
      code      <= CENTRE;
      stage     <= 4'd0;
      age       <= 4'd0;
      unit_move <= 1'b0;
      last_up   <= 1'b0;
      hold      <= 1'b0;
      moved     <= 1'b0;
    end else begin
      last_up <= up;
      if (tracking && age != RECHECK_CYCLES) age <= age + 4'd1;

      if (stay) begin
        hold      <= 1'b1;
        unit_move <= 1'b0;
        moved     <= 1'b0;
      end else begin
        code      <= next_code;
        hold      <= 1'b0;
        unit_move <= !blocked && step == 6'd1;
        moved     <= !blocked;
        if (!tracking) stage <= stage + 4'd1;
      end
    end

endmodule
