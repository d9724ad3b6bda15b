`timescale 1ns / 1ps

module reset_tb;

  logic clk = 0;
  logic pd;
  logic ref_ok;
  logic en_path;
  logic rst;
  logic ready;

  int checks = 0;
  int failures = 0;
  int unknowns = 0;

  sequencer dut (
    .clk     (clk),
    .pd      (pd),
    .ref_ok  (ref_ok),
    .en_path (en_path),
    .rst     (rst),
    .ready   (ready)
  );

  // 20 MHz clock
  always #25 clk = ~clk;

  // an unknown output counts as unknown, a known one against its expected level
  task automatic sample(input string where, input logic [2:0] expected);
    logic [2:0] seen;
    seen = {en_path, rst, ready};
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      checks++;
      if (seen[bit_index] === 1'bx || seen[bit_index] === 1'bz) begin
        unknowns++;
        $display("unknown: %0s, en_path rst ready %b at %0t", where, seen, $time);
      end else if (seen[bit_index] !== expected[bit_index]) begin
        failures++;
        $display("miss: %0s, en_path rst ready %b, %b expected at %0t", where, seen, expected, $time);
      end
    end
  endtask

  localparam logic [2:0] CLEARED = 3'b010;
  localparam logic [2:0] AWAKE = 3'b101;

  initial begin
    // pd and ref_ok are driven after time zero and before the first clk edge. The RTL clear acts on an
    // edge of clear_n, which a level held from time zero never gives, and an unknown clk edge would be
    // resolved optimistically.
    #1;
    pd = 1;
    ref_ok = 0;

    // power-down
    #10 sample("pd asserted", CLEARED);
    #100 sample("pd high, first edges", CLEARED);
    #200 sample("pd high, clock running", CLEARED);
    #200 sample("pd high, later", CLEARED);

    // released, reference not yet up
    #100 pd = 0;
    #10 sample("pd released", CLEARED);
    #60 sample("pd released, one edge", CLEARED);
    #75 sample("pd released, before ref_ok", CLEARED);
    #5 ref_ok = 1;

    // count runs out
    #600 sample("awake", AWAKE);
    #200 sample("awake, later", AWAKE);

    // cleared again from a known state
    pd = 1;
    ref_ok = 0;
    #10 sample("pd asserted again", CLEARED);

    $display("reset checks %0d", checks);
    $display("reset failures %0d", failures);
    $display("unknown_outputs %0d", unknowns);
    $finish;
  end

endmodule
