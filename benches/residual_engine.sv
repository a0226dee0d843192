// calcore on predicted comparator signs

`timescale 1ns/1ps

module residual_engine;

  localparam real PERIOD = 10.0;
  localparam int CYCLES = 32;
  localparam int STDIN = 32'h8000_0000;
  localparam int STDOUT = 32'h8000_0001;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bias_ok = 1'b1;
  logic       cmpi = 1'b0;
  logic       cmpq = 1'b0;
  logic       asking = 1'b0;
  logic       locked;
  logic [6:0] codei, codeq;
  realtime    release_time;
  int         rise_cycle = 0;

  always #(PERIOD / 2) clk = ~clk;

  // Shipped wrapper, so that the sign polarity is the one the top level uses
  calcore_cosim engine (
    .pins_in  ({clk, rst_n, bias_ok, cmpi, cmpq}),
    .pins_out ({locked, codei, codeq})
  );

  // Ask the bench for one comparator's output at the codes it sees
  task automatic ask(input string axis, input logic [6:0] i, input logic [6:0] q, output logic sign);
    string line;
    int value;
    $display("decide %s %0d %0d", axis, i, q);
    $fflush(STDOUT);
    if ($fgets(line, STDIN) == 0 || $sscanf(line, "%d", value) != 1 || (value != 0 && value != 1)) begin
      $display("error: no sign for %s at (%0d, %0d)", axis, i, q);
      $fflush(STDOUT);
      $finish(0);
    end
    sign = value[0];
  endtask

  // The I comparator evaluates on the falling edge and the Q comparator on the rising edge.
  // Each reads the codes before its edge, because calcore's own updates land after it.
  always @(negedge clk) begin
    logic sign;
    if (asking) begin
      ask("I", codei, codeq, sign);
      cmpi <= sign;
    end
  end

  always @(posedge clk) begin
    logic sign;
    if (asking) begin
      ask("Q", codei, codeq, sign);
      cmpq <= sign;
    end
  end

  // Note the cycle of LOCKED's first rise
  always @(posedge locked)
    if (asking && rise_cycle == 0)
      rise_cycle = $rtoi(($realtime - release_time) / PERIOD) + 1;

  // Release reset with BIAS_OK high and run the settling row's cycle count
  initial begin
    repeat (2) @(posedge clk);
    #2 rst_n = 1'b1;
    release_time = $realtime;
    asking = 1'b1;
    #(CYCLES * PERIOD);
    asking = 1'b0;
    $display("final %0d %0d locked %0d rose %0d", codei, codeq, locked, rise_cycle);
    $fflush(STDOUT);
    $finish(0);
  end

endmodule
