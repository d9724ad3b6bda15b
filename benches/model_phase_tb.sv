`timescale 1ns / 1ps

module model_phase_tb;

  localparam real FREQUENCY_HZ = 5e6;
  localparam real PEAK_V = 0.05;
  localparam real PI = 3.141592653589793;

  real  vdd = 1.8;
  real  vss = 0.0;
  real  inp;
  real  inn;
  real  outp;
  real  outn;
  real  vt;
  logic d1, d2, d3, d4;
  logic pd = 1;
  logic clk = 0;
  logic ready;

  rotator dut (.*);

  // 20 MHz clock
  always #25 clk = ~clk;

  // echo, 200 mVpp differential about 0.55 V
  // it moves a quarter step off the model's step and is written out a tenth of a nanosecond
  // after it, so that the model never reads it in the same time slot as it changes
  initial begin
    #0.25;
    forever begin
      inp = 0.55 + PEAK_V * $sin(2 * PI * FREQUENCY_HZ * $realtime * 1e-9);
      inn = 0.55 - PEAK_V * $sin(2 * PI * FREQUENCY_HZ * $realtime * 1e-9);
      #0.5;
    end
  end

  // states 0 to 7, one a microsecond from 1 us, last cycle of each written out
  logic [3:0] codes [8] = '{4'b1000, 4'b1010, 4'b0010, 4'b1110, 4'b1100, 4'b1111, 4'b0011, 4'b1011};

  initial begin
    string path;
    int    file;

    if (!$value$plusargs("vt=%f", vt)) $fatal(1, "model_phase_tb: give +vt=VOLTS");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_phase_tb: give +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_phase_tb: cannot write %0s", path);
    $fdisplay(file, "state time out src");

    {d1, d2, d3, d4} = codes[0];
    #100 pd = 0;
    #900.1;
    if (!ready) $fatal(1, "model_phase_tb: READY low at 1 us");

    for (int state = 0; state < 8; state++) begin
      {d1, d2, d3, d4} = codes[state];
      #800;
      for (int sample = 0; sample <= 200; sample++) begin
        $fdisplay(file, "%0d %.6e %.9e %.9e", state, $realtime * 1e-9, outp - outn, inp - inn);
        #1;
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
