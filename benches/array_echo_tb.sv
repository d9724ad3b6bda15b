`timescale 1ns / 1ps

module array_echo_tb;

  localparam int  ELEMENTS = 4;
  localparam real FREQUENCY_HZ = 5e6;
  localparam real PEAK_V = 0.05;
  localparam real PI = 3.141592653589793;
  localparam real SPEED_M_S = 1540.0;
  localparam real PITCH_M = SPEED_M_S / FREQUENCY_HZ / 2.0;

  real  vdd = 1.8;
  real  vss = 0.0;
  logic pd = 1;
  logic clk = 0;

  // 20 MHz clock
  always #25 clk = ~clk;

  // element m, at m pitches, hears the plane wave m pitch sin / c sooner than element 0, and every
  // input is delayed by three pitches' travel on top, so that no delay is negative
  for (genvar m = 0; m < ELEMENTS; m++) begin : element
    real  inp;
    real  inn;
    real  outp;
    real  outn;
    real  vt;
    real  arrival_deg;
    real  delay_s;
    int   state;
    logic d1, d2, d3, d4;
    logic ready;
    logic [3:0] codes [8] = '{4'b1000, 4'b1010, 4'b0010, 4'b1110, 4'b1100, 4'b1111, 4'b0011, 4'b1011};

    rotator channel (
      .vdd   (vdd),
      .vss   (vss),
      .inp   (inp),
      .inn   (inn),
      .outp  (outp),
      .outn  (outn),
      .vt    (vt),
      .d1    (d1),
      .d2    (d2),
      .d3    (d3),
      .d4    (d4),
      .pd    (pd),
      .clk   (clk),
      .ready (ready)
    );

    initial begin
      if (!$value$plusargs($sformatf("state%0d=%%d", m), state) || state < 0 || state > 7)
        $fatal(1, "array_echo_tb: give +state%0d=0..7", m);
      if (!$value$plusargs($sformatf("vt%0d=%%f", m), vt)) $fatal(1, "array_echo_tb: give +vt%0d=VOLTS", m);
      {d1, d2, d3, d4} = codes[state];
      if (!$value$plusargs("arrival=%f", arrival_deg)) $fatal(1, "array_echo_tb: give +arrival=DEGREES");
      delay_s = (ELEMENTS - 1 - m * $sin(arrival_deg * PI / 180.0)) * PITCH_M / SPEED_M_S;
    end

    // same quarter-step offset as the single-channel bench
    initial begin
      #0.25;
      forever begin
        inp = 0.55 + PEAK_V * $sin(2 * PI * FREQUENCY_HZ * ($realtime * 1e-9 - delay_s));
        inn = 0.55 - PEAK_V * $sin(2 * PI * FREQUENCY_HZ * ($realtime * 1e-9 - delay_s));
        #0.5;
      end
    end
  end

  // summed outputs
  real total;

  always @* total = element[0].outp - element[0].outn + element[1].outp - element[1].outn
                    + element[2].outp - element[2].outn + element[3].outp - element[3].outn;

  initial begin
    string path;
    int    file;

    if (!$value$plusargs("out=%s", path)) $fatal(1, "array_echo_tb: give +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "array_echo_tb: cannot write %0s", path);
    $fdisplay(file, "time sum echo");

    #100 pd = 0;
    #900.1;
    if (!(element[0].ready && element[1].ready && element[2].ready && element[3].ready))
      $fatal(1, "array_echo_tb: READY low at 1 us");

    // two microseconds to settle, then two cycles
    #2000;
    for (int sample = 0; sample <= 400; sample++) begin
      $fdisplay(file, "%.6e %.9e %.9e", $realtime * 1e-9, total, element[0].inp - element[0].inn);
      #1;
    end
    $fclose(file);
    $finish;
  end

endmodule
