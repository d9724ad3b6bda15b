`timescale 1ns / 1ps

module logic_tb;

  localparam real FREQUENCY_HZ = 5e6;
  localparam real PEAK_V = 0.05;
  localparam real PI = 3.141592653589793;
  localparam real HALF_PERIOD_NS = 25.0;
  localparam real LIMIT_DEG = 22.5;
  localparam real MUTED_RATIO = 1e-4;
  localparam real LIVE_RATIO = 0.1;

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

  // 20 MHz clock, every edge on the 25 ns grid, stopped at its present level by clock_running
  bit clock_running = 1;

  always #HALF_PERIOD_NS if (clock_running) clk = ~clk;

  // echo, 200 mVpp differential about 0.55 V
  // it moves a quarter step off the model's step, so that the model never reads it in the time slot it changes
  initial begin
    #0.25;
    forever begin
      inp = 0.55 + PEAK_V * $sin(2 * PI * FREQUENCY_HZ * $realtime * 1e-9);
      inn = 0.55 - PEAK_V * $sin(2 * PI * FREQUENCY_HZ * $realtime * 1e-9);
      #0.5;
    end
  end

  int ready_changes = 0;

  always @(ready) ready_changes++;

  // counters
  int checks = 0;
  int failures = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("miss: %0s at %0.1f ns", what, $realtime);
    end
  endtask

  task automatic levels(input string where, input logic en_expected, input logic rst_expected,
                        input logic ready_expected);
    check({dut.en_path, dut.rst, ready} === {en_expected, rst_expected, ready_expected},
          $sformatf("%0s: en_path rst ready %b%b%b, %b%b%b expected", where, dut.en_path, dut.rst, ready,
                    en_expected, rst_expected, ready_expected));
  endtask

  task automatic cleared(input string where);
    levels(where, 0, 1, 0);
  endtask

  task automatic powered_down(input string where);
    cleared(where);
    check(outp == vss && outn == vss,
          $sformatf("%0s: outp %g V, outn %g V, both at vss expected", where, outp, outn));
  endtask

  // levels 1 ns after each rising clk edge, numbered from the cause of the count
  task automatic count_edges(input string where, input int first, input int last, input int en_edge,
                             input int rst_edge, input int ready_edge);
    for (int edge_count = first; edge_count <= last; edge_count++) begin
      @(posedge clk);
      #1;
      levels($sformatf("%0s, edge %0d", where, edge_count), edge_count >= en_edge, edge_count < rst_edge,
             edge_count >= ready_edge);
      if (edge_count < rst_edge)
        check(outp - outn == 0.0, $sformatf("%0s, edge %0d: output %g V while rst is high", where, edge_count,
                                            outp - outn));
    end
  endtask

  // called at ref_ok's rise, which must lie clear of the clk edges that are counted from it
  task automatic count_wakeup(input string where, input int last);
    real offset;
    offset = $realtime - HALF_PERIOD_NS * $floor($realtime / HALF_PERIOD_NS);
    check(offset > 2.0 && offset < HALF_PERIOD_NS - 2.0,
          $sformatf("%0s: ref_ok rose %0.1f ns off the clk grid, too near an edge to count from", where, offset));
    cleared({where, ", ref_ok rising"});
    count_edges(where, 1, last, 4, 6, 10);
  endtask

  // release pd so that ref_ok rises halfway between two points of the clk grid
  real release_time;

  task automatic release_pd();
    real delay;
    real rise;
    delay = dut.ref_ok_delay_s * 1e9;
    rise = HALF_PERIOD_NS * $ceil(($realtime + delay + 1.0) / HALF_PERIOD_NS) + HALF_PERIOD_NS / 2;
    #(rise - delay - $realtime);
    pd = 0;
    release_time = $realtime;
  endtask

  // on to the next point halfway between two clk grid points
  task automatic off_grid();
    #(1.5 * HALF_PERIOD_NS - ($realtime - HALF_PERIOD_NS * $floor($realtime / HALF_PERIOD_NS)));
  endtask

  task automatic stop_clock(input logic level);
    if (level) @(posedge clk);
    else       @(negedge clk);
    clock_running = 0;
  endtask

  task automatic start_clock();
    off_grid();
    clock_running = 1;
  endtask

  // output and echo over one echo cycle
  localparam int POINTS = 400;
  real sample_time [POINTS];
  real sample_output [POINTS];
  real sample_echo [POINTS];

  // samples 0.1 ns after the model's steps, never in the time slot of one
  task automatic record();
    #(0.5 * $ceil($realtime / 0.5) + 0.1 - $realtime);
    for (int index = 0; index < POINTS; index++) begin
      sample_time[index] = $realtime * 1e-9;
      sample_output[index] = outp - outn;
      sample_echo[index] = inp - inn;
      #(1e9 / FREQUENCY_HZ / POINTS);
    end
  endtask

  function automatic real determinant(input real a, b, c, d, e, f, g, h, i);
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g);
  endfunction

  // least squares of a cos(w t) + b sin(w t) + c, as A cos(w t + phase) + c; echo picks the recorded signal
  real fit_amplitude;
  real fit_phase_deg;

  task automatic fit(input bit echo);
    real cc, cs, c1, ss, s1, n;
    real yc, ys, y1;
    real omega, cosine, sine, value, whole, a, b;
    cc = 0; cs = 0; c1 = 0; ss = 0; s1 = 0; n = 0; yc = 0; ys = 0; y1 = 0;
    omega = 2 * PI * FREQUENCY_HZ;
    for (int index = 0; index < POINTS; index++) begin
      cosine = $cos(omega * sample_time[index]);
      sine = $sin(omega * sample_time[index]);
      value = echo ? sample_echo[index] : sample_output[index];
      cc += cosine * cosine;
      cs += cosine * sine;
      c1 += cosine;
      ss += sine * sine;
      s1 += sine;
      n += 1;
      yc += value * cosine;
      ys += value * sine;
      y1 += value;
    end
    whole = determinant(cc, cs, c1, cs, ss, s1, c1, s1, n);
    a = determinant(yc, cs, c1, ys, ss, s1, y1, s1, n) / whole;
    b = determinant(cc, yc, c1, cs, ys, s1, c1, y1, n) / whole;
    fit_amplitude = $hypot(a, b);
    fit_phase_deg = $atan2(-b, a) * 180.0 / PI;
  endtask

  function automatic real wrap(input real degrees);
    real wrapped;
    wrapped = degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
    return wrapped == -180.0 ? 180.0 : wrapped;
  endfunction

  // output phase against the echo and output amplitude over the echo's, for the code in hand after settling
  real state_phase;
  real state_gain;

  task automatic measure_state(input logic [3:0] code);
    real echo_amplitude;
    real echo_phase;
    {d1, d2, d3, d4} = code;
    #1000;
    record();
    fit(1);
    echo_amplitude = fit_amplitude;
    echo_phase = fit_phase_deg;
    fit(0);
    state_gain = fit_amplitude / echo_amplitude;
    state_phase = wrap(fit_phase_deg - echo_phase);
  endtask

  logic [3:0] codes [8] = '{4'b1000, 4'b1010, 4'b0010, 4'b1110, 4'b1100, 4'b1111, 4'b0011, 4'b1011};
  logic [3:0] muted [2] = '{4'b0000, 4'b0101};
  logic [7:0] illegal [3] = '{8'b0000_0101, 8'b1000_0000, 8'b0110_0000};
  logic [7:0] forced_steps;

  initial begin
    real reference_phase;
    real step_miss;
    real pulse_end;
    int  changes;

    if (!$value$plusargs("vt=%f", vt)) $fatal(1, "logic_tb: give +vt=VOLTS");
    {d1, d2, d3, d4} = codes[0];

    // powered down from the start
    #300;
    check(outp == vss && outn == vss, $sformatf("pd high from start: outp %g V, outn %g V, both at vss expected",
                                                outp, outn));
    cleared("pd high from start");

    // wake-up
    release_pd();
    @(posedge clk);
    #1 cleared("pd released, reference not up");
    @(posedge dut.ref_ok);
    count_wakeup("wake-up", 10);

    // clk stopped low, then high, while ready
    changes = ready_changes;
    stop_clock(0);
    repeat (6) #500 levels("clk stopped low", 1, 0, 1);
    start_clock();
    #1000 levels("clk restarted after low", 1, 0, 1);
    stop_clock(1);
    repeat (6) #500 levels("clk stopped high", 1, 0, 1);
    start_clock();
    #1000 levels("clk restarted after high", 1, 0, 1);
    check(ready_changes == changes, $sformatf("ready changed %0d times while clk stopped and restarted",
                                              ready_changes - changes));

    // illegal timeline codes
    foreach (illegal[index]) begin
      @(posedge clk);
      #10;
      forced_steps = illegal[index];
      force dut.sequencer.steps = forced_steps;
      #0.1 cleared($sformatf("steps forced to %b", forced_steps));
      #5 release dut.sequencer.steps;
      #0.1 cleared($sformatf("steps released at %b", forced_steps));
      @(posedge clk);
      #1;
      check(dut.sequencer.steps === 8'b0, $sformatf("steps %b on the edge after %b, zero expected",
                                                   dut.sequencer.steps, forced_steps));
      cleared($sformatf("edge after %b", forced_steps));
      count_edges($sformatf("count after %b", forced_steps), 1, 8, 2, 4, 8);
    end

    // ref_ok lost and recovered while pd stays low
    off_grid();
    force dut.ref_ok = 0;
    #0.1 cleared("ref_ok lost");
    repeat (4) #250 cleared("ref_ok still lost");
    off_grid();
    force dut.ref_ok = 1;
    count_wakeup("ref_ok recovered", 10);
    // a released variable keeps its forced level, which the model's own ref_ok also holds here
    release dut.ref_ok;
    #100 levels("ref_ok released", 1, 0, 1);

    // pd while ready
    off_grid();
    pd = 1;
    #0.1 powered_down("pd while ready");
    check(dut.ref_ok === 0, "ref_ok still high with pd asserted");
    repeat (4) #250 powered_down("pd held");
    check(dut.sequencer.sync === 2'b0 && dut.sequencer.steps === 8'b0,
          $sformatf("sync %b, steps %b with pd held, both zero expected", dut.sequencer.sync, dut.sequencer.steps));

    // reference glitches after the release: an 8 ns pulse at once, and one across a clk edge
    release_pd();
    #0.5 force dut.ref_ok = 1;
    #8 force dut.ref_ok = 0;
    release dut.ref_ok;
    @(negedge clk);
    #(HALF_PERIOD_NS - 4.0) force dut.ref_ok = 1;
    #6 check(dut.sequencer.sync === 2'b01, $sformatf("sync %b in the ref_ok glitch across a clk edge, 01 expected",
                                                    dut.sequencer.sync));
    #2 force dut.ref_ok = 0;
    release dut.ref_ok;
    pulse_end = $realtime;
    #1 cleared("after the ref_ok glitches");
    check(dut.ref_ok === 0, "ref_ok high after its glitches");
    @(posedge dut.ref_ok);
    check(pulse_end < release_time + dut.ref_ok_delay_s * 1e9 - HALF_PERIOD_NS,
          $sformatf("ref_ok glitches end %0.1f ns after pd release, too near its rise", pulse_end - release_time));
    check($realtime - release_time > dut.ref_ok_delay_s * 1e9 - 1.0,
          $sformatf("ref_ok rose %0.1f ns after pd release, before its delay", $realtime - release_time));
    count_wakeup("wake-up after glitches", 5);

    // pd between the 5th and 6th edge
    #10 pd = 1;
    #0.1 powered_down("pd mid-count");
    repeat (4) #250 powered_down("pd held after mid-count");
    release_pd();
    @(posedge dut.ref_ok);
    count_wakeup("wake-up after mid-count pd", 10);

    // clk stopped low, then high, during the count
    off_grid();
    pd = 1;
    #500;
    release_pd();
    @(posedge dut.ref_ok);
    count_wakeup("wake-up with clk stops", 4);
    stop_clock(0);
    repeat (4) #500 levels("clk stopped low after edge 4", 1, 1, 0);
    start_clock();
    count_edges("wake-up with clk stops", 5, 7, 4, 6, 10);
    stop_clock(1);
    #1 repeat (4) #500 levels("clk stopped high after edge 8", 1, 0, 0);
    start_clock();
    count_edges("wake-up with clk stops", 9, 10, 4, 6, 10);

    // every state at the given vt
    for (int state = 0; state < 8; state++) begin
      measure_state(codes[state]);
      if (state == 0) reference_phase = state_phase;
      $display("state %b: phase %0.2f deg from state 1000, gain %0.3f", codes[state],
               wrap(state_phase - reference_phase), state_gain);
      check(state_gain > LIVE_RATIO, $sformatf("state %b: gain %g, the output is dead", codes[state], state_gain));
      step_miss = wrap(state_phase - reference_phase - 45.0 * state);
      check(step_miss <= LIMIT_DEG && step_miss >= -LIMIT_DEG,
            $sformatf("state %b: %0.1f deg from state 1000, %0.1f expected", codes[state],
                      wrap(state_phase - reference_phase), wrap(45.0 * state)));
    end
    foreach (muted[index]) begin
      measure_state(muted[index]);
      $display("muted code %b: gain %0.3g", muted[index], state_gain);
      check(state_gain < MUTED_RATIO, $sformatf("muted code %b: gain %g", muted[index], state_gain));
    end

    $display("logic checks %0d", checks);
    $display("logic failures %0d", failures);
    $finish;
  end

endmodule
