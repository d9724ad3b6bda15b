`timescale 1ns / 1ps

module model_vt_step_tb;

  localparam real FREQUENCY_HZ = 5e6;
  localparam real PEAK_V = 0.05;
  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = 2000.0;
  localparam real AFTER_NS = 5000.0;

  real  vdd = 1.8;
  real  vss = 0.0;
  real  inp;
  real  inn;
  real  outp;
  real  outn;
  real  vt;
  logic d1 = 1;
  logic d2 = 0;
  logic d3 = 0;
  logic d4 = 0;
  logic pd = 1;
  logic clk = 0;
  logic ready;

  rotator dut (.*);

  always #25 clk = ~clk;

  // echo off the model's step, as in the model bench
  initial begin
    #0.25;
    forever begin
      inp = 0.55 + PEAK_V * $sin(2 * PI * FREQUENCY_HZ * $realtime * 1e-9);
      inn = 0.55 - PEAK_V * $sin(2 * PI * FREQUENCY_HZ * $realtime * 1e-9);
      #0.5;
    end
  end

  real first;
  real second;

  // state 1000 at the first VT, then a step to the second, off the model's step
  initial begin
    #(STEP_NS + 0.25);
    vt = second;
  end

  initial begin
    string path;
    int    file;

    if (!$value$plusargs("from=%f", first)) $fatal(1, "model_vt_step_tb: give +from=VOLTS");
    if (!$value$plusargs("to=%f", second)) $fatal(1, "model_vt_step_tb: give +to=VOLTS");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_vt_step_tb: give +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_vt_step_tb: cannot write %0s", path);
    $fdisplay(file, "time vt gate out src");

    vt = first;
    #100 pd = 0;
    #1400.1;
    if (!ready) $fatal(1, "model_vt_step_tb: READY low at 1.5 us");

    repeat (int'(STEP_NS + AFTER_NS) - 1500) begin
      $fdisplay(file, "%.6e %.9e %.9e %.9e %.9e", $realtime * 1e-9, vt, dut.vt_gate, outp - outn, inp - inn);
      #1;
    end
    $fclose(file);
    $finish;
  end

endmodule
