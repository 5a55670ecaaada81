// Reset test of the sinc3 decimator, outputs known after every reset.
`timescale 1ns / 1ps

module sinc3_reset;

  localparam int AFTER_RELEASE = 750;  // three words, checked at every cycle after each release
  localparam int HELD = 3;             // cycles checked while reset is held
  localparam int RESETS = 3;
  localparam int PLANNED = RESETS * (2 + AFTER_RELEASE) + 2 * HELD;
  localparam int REPORTED = 10;        // checks with unknown bits printed in full

  logic clk = 1'b0;
  logic rst_n;
  logic bs;
  logic signed [24:0] data;
  logic valid;

  int unknown_outputs = 0;
  int checks = 0;
  int reported = 0;
  int seed = 7;

  sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

  always #500 clk = ~clk;

  task automatic check(input string where);
    int unknown = 0;
    for (int i = 0; i < $bits(data); i++) if ($isunknown(data[i])) unknown++;
    if ($isunknown(valid)) unknown++;
    if (unknown > 0 && reported < REPORTED) begin
      $display("%0d unknown output bits %s, %0d ns", unknown, where, $time);
      reported++;
    end
    unknown_outputs += unknown;
    checks++;
  endtask

  // Reset is held for some cycles with BS unknown and the clock running.
  task automatic hold_reset(input string where);
    bs = 1'bx;
    #1 check(where);
    repeat (HELD) begin
      @(negedge clk);
      check("while reset is held");
    end
  endtask

  // BS is known again before reset is released between edges. Outputs are checked after
  // the first rising edge and then at every falling edge, where BS takes a seeded random level.
  task automatic release_and_run(input string where);
    bs = 1'b1;
    #200 rst_n = 1'b1;
    @(posedge clk);
    #1 check("after the first clock");
    repeat (AFTER_RELEASE) begin
      @(negedge clk);
      check(where);
      bs = $random(seed);
    end
  endtask

  initial begin
    // RESET AT START
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    hold_reset("on reset at start");
    release_and_run("after reset at start");

    // RESET MID-RUN
    #137 rst_n = 1'b0;
    hold_reset("on reset mid-run");
    release_and_run("after reset mid-run");

    // SHORT PULSE BETWEEN EDGES
    @(negedge clk);
    #100 rst_n = 1'b0;
    #100 check("on a short reset pulse");
    release_and_run("after a short reset pulse");

    // RESULT
    if (checks != PLANNED) $fatal(1, "%0d checks made, %0d planned", checks, PLANNED);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
