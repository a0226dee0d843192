// calcore testbench

`timescale 1ns/1ps

module calcore_tb;

  localparam real PERIOD = 10.0;
  localparam real PI = 3.14159265358979;
  localparam int BUDGET = 28;
  localparam int RUN_CYCLES = 64;
  localparam real RADIUS = 56.0;
  localparam real COUPLER_SHIFT = 6.5;
  localparam real ERROR_LIMIT = 2.0;

  // Quantization budget in codes at the largest step
  localparam real QUANTIZATION_CODES = 0.0085 / 0.006;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       bias_ok = 1'b0;
  logic       cmpi = 1'b0;
  logic       cmpq = 1'b0;
  logic [6:0] codei, codeq, codei_inverted, codeq_inverted;
  logic       locked, locked_inverted;

  // Sign model of the analog path
  real target_i = 64.0;
  real target_q = 64.0;
  real axis_deg = 0.0;
  real ampm_deg = 0.0;

  int  passed = 0;
  int  failed = 0;
  int  unknown = 0;
  int  mismatched = 0;
  bit  watching = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  calcore #(.INVERT_I(1'b0), .INVERT_Q(1'b0)) dut (
    .CLK(clk), .RST_N(rst_n), .BIAS_OK(bias_ok), .CMPI(cmpi), .CMPQ(cmpq),
    .CODEI(codei), .CODEQ(codeq), .LOCKED(locked)
  );

  // Mirror instance with both polarities flipped at design
  calcore #(.INVERT_I(1'b1), .INVERT_Q(1'b1)) dut_inverted (
    .CLK(clk), .RST_N(rst_n), .BIAS_OK(bias_ok), .CMPI(~cmpi), .CMPQ(~cmpq),
    .CODEI(codei_inverted), .CODEQ(codeq_inverted), .LOCKED(locked_inverted)
  );

  // Rotate the error by the axis angle, plus AM-to-PM that grows linearly to its full value at
  // the uncancelled level (the circle radius), which is harsher than a square law.
  function automatic bit decide(input bit q_axis);
    real error_i, error_q, magnitude, angle, seen_i, seen_q;
    error_i = target_i - real'(codei);
    error_q = target_q - real'(codeq);
    magnitude = $sqrt(error_i * error_i + error_q * error_q);
    angle = (axis_deg + ampm_deg * (magnitude > RADIUS ? 1.0 : magnitude / RADIUS)) * PI / 180.0;
    seen_i = error_i * $cos(angle) - error_q * $sin(angle);
    seen_q = error_i * $sin(angle) + error_q * $cos(angle);
    return q_axis ? seen_q > 0.0 : seen_i > 0.0;
  endfunction

  // Decide I on the falling edge and Q on the rising edge, from the codes before the edge
  always @(negedge clk) cmpi <= #0.5 decide(1'b0);
  always @(posedge clk) cmpq <= #0.5 decide(1'b1);

  // Watch for unknown outputs and a polarity mismatch
  // Icarus 13 keeps $isunknown of a concatenation stuck at 1 after one X, so a reduction XOR is used.
  always @(posedge clk or negedge clk)
    if (watching) begin
      #1;
      if ((^{codei, codeq, locked}) === 1'bx) unknown++;
      if ({codei, codeq, locked} !== {codei_inverted, codeq_inverted, locked_inverted}) mismatched++;
    end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("  FAIL %s", what);
    end
  endtask

  function automatic real clamp(input real value);
    return value < 0.0 ? 0.0 : value > 127.0 ? 127.0 : value;
  endfunction

  function automatic real distance(input logic [6:0] code, input real target);
    real d;
    d = real'(code) - clamp(target);
    return d < 0.0 ? -d : d;
  endfunction

  // Run one calibration from reset and measure it
  task automatic calibrate(
    input  real ti,
    input  real tq,
    output int  settle,
    output bit  wrapped,
    output bit  held
  );
    logic [6:0] last_i, last_q;
    int unsettled;

    target_i = ti;
    target_q = tq;
    rst_n = 1'b0;
    bias_ok = 1'b1;
    repeat (2) @(posedge clk);
    #2 rst_n = 1'b1;

    last_i = codei;
    last_q = codeq;
    unsettled = 0;
    wrapped = 1'b0;
    for (int n = 1; n <= RUN_CYCLES; n++) begin
      @(posedge clk) #1;
      if (!locked || codei != last_i || codeq != last_q) unsettled = n;
      if (codei > last_i + 32 || last_i > codei + 32) wrapped = 1'b1;
      last_i = codei;
      last_q = codeq;

      @(negedge clk) #1;
      if (codei != last_i || codeq != last_q) unsettled = n;
      if (codeq > last_q + 32 || last_q > codeq + 32) wrapped = 1'b1;
      last_i = codei;
      last_q = codeq;
    end

    settle = unsettled + 1;
    held = locked && settle <= RUN_CYCLES - 16;
  endtask

  // Sweep the antenna phase around a circle of targets
  task automatic sweep(input string label, input real centre_i, input real axis, input real ampm);
    int settle, worst, worst_phase, on_time, beyond_budget;
    bit wrapped, held;
    real code_error, worst_error, radial;

    axis_deg = axis;
    ampm_deg = ampm;
    worst = 0;
    worst_phase = 0;
    on_time = 0;
    worst_error = 0.0;
    beyond_budget = 0;
    for (int phase = 0; phase < 360; phase++) begin
      calibrate(centre_i + RADIUS * $cos(phase * PI / 180.0), 64.0 + RADIUS * $sin(phase * PI / 180.0),
                settle, wrapped, held);
      code_error = distance(codei, target_i) > distance(codeq, target_q) ? distance(codei, target_i)
                                                                     : distance(codeq, target_q);
      if (code_error > worst_error) worst_error = code_error;
      radial = $sqrt(distance(codei, target_i) ** 2 + distance(codeq, target_q) ** 2);
      if (radial > QUANTIZATION_CODES) beyond_budget++;
      if (settle > worst) begin
        worst = settle;
        worst_phase = phase;
      end
      if (held && settle <= BUDGET) on_time++;
      check(held && settle <= BUDGET && code_error <= ERROR_LIMIT && !wrapped,
            $sformatf("%s phase %0d: settle %0d cycles, codes (%0d,%0d), target (%.1f,%.1f)",
                      label, phase, settle, codei, codeq, target_i, target_q));
    end
    $display("%s: %0d of 360 phases settle and hold within %0d cycles, worst %0d cycles at %0d deg",
             label, on_time, BUDGET, worst, worst_phase);
    $display("  worst code error %.2f on one axis, %0d phases end more than %.2f codes from the target",
             worst_error, beyond_budget, QUANTIZATION_CODES);
  endtask

  int  settle;
  bit  wrapped, held;
  bit  stayed;
  bit  moved_i, moved_q;
  logic [6:0] first_i, first_q;

  initial begin
    // Assert reset from a cold start
    $display("reset: outputs known from the first edge");
    #3 rst_n = 1'b0;
    watching = 1'b1;
    repeat (4) @(posedge clk);
    #1 check(codei == 7'd64 && codeq == 7'd64 && locked == 1'b0, "reset: codes not at (64,64) or LOCKED high");

    // Hold a comparator input a fraction of a code off
    $display("R1: held comparator input");
    axis_deg = 0.0;
    ampm_deg = 0.0;
    calibrate(70.4, 57.7, settle, wrapped, held);
    $display("  target (70.4,57.7): codes (%0d,%0d), locked %b, settle %0d cycles", codei, codeq, locked, settle);
    check(held && (codei == 70 || codei == 71) && (codeq == 57 || codeq == 58), "R1: I axis does not stop and lock");
    calibrate(57.7, 70.4, settle, wrapped, held);
    $display("  target (57.7,70.4): codes (%0d,%0d), locked %b, settle %0d cycles", codei, codeq, locked, settle);
    check(held && (codeq == 70 || codeq == 71) && (codei == 57 || codei == 58), "R1: Q axis does not stop and lock");
    axis_deg = 30.0;
    calibrate(70.4, 57.7, settle, wrapped, held);
    $display("  target (70.4,57.7) at 30 deg: codes (%0d,%0d), locked %b, settle %0d cycles", codei, codeq, locked, settle);
    check(held && distance(codei, 70.4) <= ERROR_LIMIT && distance(codeq, 57.7) <= ERROR_LIMIT,
          "R1: rotated axes do not stop and lock");

    // Sweep the antenna phase at the worst axis angles
    $display("R2: 360 antenna phases, radius %.0f codes", RADIUS);
    sweep("R2 +30 deg, +20 deg AM-PM", 64.0, 30.0, 20.0);
    sweep("R2 -30 deg, -20 deg AM-PM", 64.0, -30.0, -20.0);
    sweep("R2 +30 deg, -20 deg AM-PM", 64.0, 30.0, -20.0);
    sweep("R2 -30 deg, +20 deg AM-PM", 64.0, -30.0, 20.0);
    sweep("R2 +30 deg, +20 deg AM-PM, coupler leakage on I", 64.0 + COUPLER_SHIFT, 30.0, 20.0);

    // Push targets past both ends of the code range
    $display("R5: targets beyond the code range");
    axis_deg = 0.0;
    ampm_deg = 0.0;
    calibrate(140.0, 40.3, settle, wrapped, held);
    $display("  target (140,40.3): codes (%0d,%0d), locked %b", codei, codeq, locked);
    check(codei == 7'd127 && !wrapped, "R5: I code above 127 wraps or stops short");
    check(held, "R5: no lock with I saturated high");
    calibrate(-12.0, 90.6, settle, wrapped, held);
    $display("  target (-12,90.6): codes (%0d,%0d), locked %b", codei, codeq, locked);
    check(codei == 7'd0 && !wrapped, "R5: I code below 0 wraps or stops short");
    calibrate(33.2, 135.0, settle, wrapped, held);
    $display("  target (33.2,135): codes (%0d,%0d), locked %b", codei, codeq, locked);
    check(codeq == 7'd127 && !wrapped, "R5: Q code above 127 wraps or stops short");
    calibrate(150.0, -20.0, settle, wrapped, held);
    $display("  target (150,-20): codes (%0d,%0d), locked %b", codei, codeq, locked);
    check(codei == 7'd127 && codeq == 7'd0 && !wrapped, "R5: corner target wraps or stops short");
    check(held, "R5: no lock with both axes saturated");

    // Release reset early and raise BIAS_OK late
    $display("R9: early RST_N, late BIAS_OK");
    target_i = 30.2;
    target_q = 99.1;
    rst_n = 1'b0;
    bias_ok = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    stayed = 1'b1;
    repeat (40) begin
      @(posedge clk or negedge clk) #1;
      if (codei != 7'd64 || codeq != 7'd64 || locked) stayed = 1'b0;
    end
    check(stayed, "R9: codes leave (64,64) or LOCKED rises before BIAS_OK");
    #2.7 bias_ok = 1'b1;
    moved_i = 1'b0;
    moved_q = 1'b0;
    repeat (12) begin
      @(posedge clk or negedge clk) #1;
      if (!moved_i && codei != 7'd64) begin
        moved_i = 1'b1;
        first_i = codei;
      end
      if (!moved_q && codeq != 7'd64) begin
        moved_q = 1'b1;
        first_q = codeq;
      end
    end
    $display("  first moves after BIAS_OK: I to %0d, Q to %0d", first_i, first_q);
    check(moved_i && first_i == 7'd32 && moved_q && first_q == 7'd96, "R9: search does not start from (64,64)");

    // Raise BIAS_OK first and release reset late
    $display("R9: BIAS_OK first, late RST_N");
    rst_n = 1'b0;
    #1 check(codei == 7'd64 && codeq == 7'd64 && !locked, "R9: reset does not clear the codes at once");
    repeat (30) @(posedge clk);
    #4.1 rst_n = 1'b1;
    @(posedge clk) #1;
    check(codei == 7'd64 && codeq == 7'd64, "R9: codes move before the reset synchroniser");
    repeat (40) @(posedge clk);
    $display("  codes (%0d,%0d), locked %b", codei, codeq, locked);
    check(locked && distance(codei, target_i) <= ERROR_LIMIT && distance(codeq, target_q) <= ERROR_LIMIT,
          "R9: no lock after a late reset release");

    // Drop BIAS_OK while locked
    $display("R9: BIAS_OK lost while locked");
    #3.3 bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    #1 check(codei == 7'd64 && codeq == 7'd64 && !locked, "R9: codes not back at (64,64) after BIAS_OK falls");

    // Sum up
    check(unknown == 0, $sformatf("%0d unknown outputs", unknown));
    check(mismatched == 0, $sformatf("inverted instance differs at %0d edges", mismatched));
    $display("%0d unknown outputs", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "calcore testbench failed");
    $finish;
  end

endmodule
