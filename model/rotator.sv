`timescale 1ns / 1ps

module rotator (
  input  real  vdd,
  input  real  vss,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  real  vt,
  input  logic d1,
  input  logic d2,
  input  logic d3,
  input  logic d4,
  input  logic pd,
  input  logic clk,
  output logic ready
);

  // parameters from the block runs
  real source_resistance_ohm;
  real lattice_resistor_ohm;
  real lattice_capacitor_f;
  real follower_gain;
  real follower_output_resistance_ohm;
  real follower_output_capacitance_f;
  real quadrature_i_resistor_ohm;
  real quadrature_i_capacitance_f;
  real quadrature_q_capacitor_f;
  real quadrature_q_resistor_ohm;
  real quadrature_q_capacitance_f;
  real quadrature_tap_resistor_ohm;
  real unit_transconductance_s;
  real unit_bandwidth_hz;
  real unit_input_capacitance_f;
  real transimpedance_ohm;
  real transimpedance_natural_hz;
  real transimpedance_q;
  real output_common_mode_v;
  real ref_ok_delay_s;
  real step_s;

  localparam int MAX_POINTS = 512;
  real triode_vt [MAX_POINTS];
  real triode_conductance [MAX_POINTS];
  int  triode_points;

  localparam int REQUIRED = 21;
  bit  found [REQUIRED];
  bit  loaded = 0;

  function automatic void take(input string name, input real value);
    if (name == "source_resistance_ohm") begin source_resistance_ohm = value; found[0] = 1; end
    else if (name == "lattice_resistor_ohm") begin lattice_resistor_ohm = value; found[1] = 1; end
    else if (name == "lattice_capacitor_f") begin lattice_capacitor_f = value; found[2] = 1; end
    else if (name == "follower_gain") begin follower_gain = value; found[3] = 1; end
    else if (name == "follower_output_resistance_ohm") begin follower_output_resistance_ohm = value; found[4] = 1; end
    else if (name == "follower_output_capacitance_f") begin follower_output_capacitance_f = value; found[5] = 1; end
    else if (name == "quadrature_i_resistor_ohm") begin quadrature_i_resistor_ohm = value; found[6] = 1; end
    else if (name == "quadrature_i_capacitance_f") begin quadrature_i_capacitance_f = value; found[7] = 1; end
    else if (name == "quadrature_q_capacitor_f") begin quadrature_q_capacitor_f = value; found[8] = 1; end
    else if (name == "quadrature_q_resistor_ohm") begin quadrature_q_resistor_ohm = value; found[9] = 1; end
    else if (name == "quadrature_q_capacitance_f") begin quadrature_q_capacitance_f = value; found[10] = 1; end
    else if (name == "quadrature_tap_resistor_ohm") begin quadrature_tap_resistor_ohm = value; found[11] = 1; end
    else if (name == "unit_transconductance_s") begin unit_transconductance_s = value; found[12] = 1; end
    else if (name == "unit_bandwidth_hz") begin unit_bandwidth_hz = value; found[13] = 1; end
    else if (name == "unit_input_capacitance_f") begin unit_input_capacitance_f = value; found[14] = 1; end
    else if (name == "transimpedance_ohm") begin transimpedance_ohm = value; found[15] = 1; end
    else if (name == "transimpedance_natural_hz") begin transimpedance_natural_hz = value; found[16] = 1; end
    else if (name == "transimpedance_q") begin transimpedance_q = value; found[20] = 1; end
    else if (name == "output_common_mode_v") begin output_common_mode_v = value; found[17] = 1; end
    else if (name == "ref_ok_delay_s") begin ref_ok_delay_s = value; found[18] = 1; end
    else if (name == "step_s") begin step_s = value; found[19] = 1; end
    else $fatal(1, "rotator: unknown parameter %0s", name);
  endfunction

  // parameter file
  initial begin
    string path;
    string line;
    string name;
    real   first;
    real   second;
    int    file;
    int    fields;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "rotator: no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rotator: cannot read %0s", path);

    triode_points = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f %f", name, first, second);
      if (name == "triode_conductance_s") begin
        if (fields != 3) $fatal(1, "rotator: bad line %0s", line);
        if (triode_points == MAX_POINTS) $fatal(1, "rotator: more than %0d triode points", MAX_POINTS);
        if (triode_points > 0 && first <= triode_vt[triode_points - 1]) $fatal(1, "rotator: triode points out of order");
        triode_vt[triode_points] = first;
        triode_conductance[triode_points] = second;
        triode_points++;
      end else begin
        if (fields != 2) $fatal(1, "rotator: bad line %0s", line);
        take(name, first);
      end
    end
    $fclose(file);

    foreach (found[index]) if (!found[index]) $fatal(1, "rotator: parameter %0d missing from %0s", index, path);
    if (triode_points < 2) $fatal(1, "rotator: no triode table in %0s", path);
    prepare();
    loaded = 1;
  end

  // triode conductance at vt, linear between the table's points
  function automatic real triode_at(input real tuning);
    int index;
    if (tuning <= triode_vt[0]) return triode_conductance[0];
    if (tuning >= triode_vt[triode_points - 1]) return triode_conductance[triode_points - 1];
    index = 1;
    while (triode_vt[index] < tuning) index++;
    return triode_conductance[index - 1] + (triode_conductance[index] - triode_conductance[index - 1])
           * (tuning - triode_vt[index - 1]) / (triode_vt[index] - triode_vt[index - 1]);
  endfunction

  // follower and rc-cr nodes: C dv/dt = -G v + b u, trapezoidal
  // nodes 0 follower output, 1 i, 2 q; differential voltages on half-circuit elements
  real capacitance [3][3];
  real conductance [3][3];
  real sum [3][3];
  real forward [3][3];
  real backward [3][3];
  real drive [3];

  function automatic void prepare();
    real gate_load;
    real output_g;
    real i_g;
    real q_g;
    real tap_g;
    real determinant;

    // seven unit gates on each of i and q
    gate_load = 7 * unit_input_capacitance_f;
    output_g = 1.0 / follower_output_resistance_ohm;
    i_g = 1.0 / quadrature_i_resistor_ohm;
    q_g = 1.0 / quadrature_q_resistor_ohm;
    tap_g = 1.0 / quadrature_tap_resistor_ohm;

    for (int row = 0; row < 3; row++)
      for (int column = 0; column < 3; column++) begin
        capacitance[row][column] = 0.0;
        conductance[row][column] = 0.0;
      end
    capacitance[0][0] = follower_output_capacitance_f + quadrature_q_capacitor_f;
    capacitance[0][2] = -quadrature_q_capacitor_f;
    capacitance[2][0] = -quadrature_q_capacitor_f;
    capacitance[1][1] = quadrature_i_capacitance_f + gate_load;
    capacitance[2][2] = quadrature_q_capacitor_f + quadrature_q_capacitance_f + gate_load;
    conductance[0][0] = output_g + i_g + tap_g;
    conductance[0][1] = -i_g;
    conductance[1][0] = -i_g;
    conductance[1][1] = i_g;
    conductance[2][2] = q_g;
    drive[0] = follower_gain * output_g;
    drive[1] = 0.0;
    drive[2] = 0.0;

    for (int row = 0; row < 3; row++)
      for (int column = 0; column < 3; column++) begin
        sum[row][column] = 2.0 * capacitance[row][column] / step_s + conductance[row][column];
        backward[row][column] = 2.0 * capacitance[row][column] / step_s - conductance[row][column];
      end

    // inverse by cofactors
    determinant = sum[0][0] * (sum[1][1] * sum[2][2] - sum[1][2] * sum[2][1])
                - sum[0][1] * (sum[1][0] * sum[2][2] - sum[1][2] * sum[2][0])
                + sum[0][2] * (sum[1][0] * sum[2][1] - sum[1][1] * sum[2][0]);
    forward[0][0] =  (sum[1][1] * sum[2][2] - sum[1][2] * sum[2][1]) / determinant;
    forward[0][1] = -(sum[0][1] * sum[2][2] - sum[0][2] * sum[2][1]) / determinant;
    forward[0][2] =  (sum[0][1] * sum[1][2] - sum[0][2] * sum[1][1]) / determinant;
    forward[1][0] = -(sum[1][0] * sum[2][2] - sum[1][2] * sum[2][0]) / determinant;
    forward[1][1] =  (sum[0][0] * sum[2][2] - sum[0][2] * sum[2][0]) / determinant;
    forward[1][2] = -(sum[0][0] * sum[1][2] - sum[0][2] * sum[1][0]) / determinant;
    forward[2][0] =  (sum[1][0] * sum[2][1] - sum[1][1] * sum[2][0]) / determinant;
    forward[2][1] = -(sum[0][0] * sum[2][1] - sum[0][1] * sum[2][0]) / determinant;
    forward[2][2] =  (sum[0][0] * sum[1][1] - sum[0][1] * sum[1][0]) / determinant;
  endfunction

  // power-up
  // pd and ref_ok are unknown inside until the first step, so that the sequencer's clear sees a
  // falling edge as it does on a supply ramp, and its flip-flops never keep their unknown start
  logic pd_core;
  logic ref_ok;

  initial begin
    wait (loaded);
    #(step_s * 1e9);
    forever begin
      pd_core = pd;
      @(pd);
    end
  end

  // reference
  initial begin
    real waited;
    wait (loaded);
    #(step_s * 1e9);
    ref_ok = 0;
    forever begin
      wait (!pd);
      waited = 0.0;
      while (!pd && waited < ref_ok_delay_s) begin
        #(step_s * 1e9);
        waited += step_s;
      end
      if (!pd) begin
        ref_ok = 1;
        wait (pd);
      end
      ref_ok = 0;
    end
  end

  // sequencer as built
  logic en_path;
  logic rst;

  sequencer sequencer (
    .clk     (clk),
    .pd      (pd_core),
    .ref_ok  (ref_ok),
    .en_path (en_path),
    .rst     (rst),
    .ready   (ready)
  );

  // unit weights of the state
  real weight_i;
  real weight_q;

  always @* begin
    weight_i = 0.0;
    weight_q = 0.0;
    if (en_path) begin
      if (d1) weight_i = d3 ? 5.0 : 7.0;
      if (d3) weight_q = d1 ? 5.0 : 7.0;
      if (d2) weight_i = -weight_i;
      if (d4) weight_q = -weight_q;
    end
  end

  // path state
  real echo_last = 0.0;
  real lattice_out = 0.0;
  real nodes [3];
  real unit_current = 0.0;
  real unit_last = 0.0;
  real output_voltage = 0.0;
  real output_last = 0.0;
  real current_last [2];

  function automatic real first_order(input real previous, input real value, input real value_last,
                                      input real bandwidth_hz);
    real pole;
    pole = 3.141592653589793 * bandwidth_hz * step_s;
    return (previous * (1.0 - pole) + pole * (value + value_last)) / (1.0 + pole);
  endfunction

  always begin
    real echo;
    real arm;
    real zero_tau;
    real pole_tau;
    real warp;
    real lattice_next;
    real right [3];
    real current;
    real next_output;

    wait (loaded);
    #(step_s * 1e9);
    echo = inp - inn;

    if (pd || !ref_ok) begin
      echo_last = echo;
      lattice_out = 0.0;
      for (int row = 0; row < 3; row++) nodes[row] = 0.0;
      unit_current = 0.0;
      unit_last = 0.0;
      output_voltage = 0.0;
      output_last = 0.0;
      current_last[0] = 0.0;
      current_last[1] = 0.0;
    end else begin
      // lattice: H = (1 - s C Ra) / (1 + s C (Ra + 2 Rs)), Ra poly in parallel with the triode
      arm = 1.0 / (1.0 / lattice_resistor_ohm + triode_at(vt));
      zero_tau = lattice_capacitor_f * arm;
      pole_tau = lattice_capacitor_f * (arm + 2.0 * source_resistance_ohm);
      warp = 2.0 / step_s;
      lattice_next = ((1.0 - warp * zero_tau) * echo + (1.0 + warp * zero_tau) * echo_last
                      - (1.0 - warp * pole_tau) * lattice_out) / (1.0 + warp * pole_tau);

      // follower into the rc-cr network
      for (int row = 0; row < 3; row++) begin
        right[row] = drive[row] * (lattice_next + lattice_out);
        for (int column = 0; column < 3; column++) right[row] += backward[row][column] * nodes[column];
      end
      for (int row = 0; row < 3; row++) begin
        nodes[row] = 0.0;
        for (int column = 0; column < 3; column++) nodes[row] += forward[row][column] * right[column];
      end
      echo_last = echo;
      lattice_out = lattice_next;

      // units into the summing nodes, then the closed-loop transimpedance
      current = unit_transconductance_s * (weight_i * nodes[1] + weight_q * nodes[2]);
      unit_current = first_order(unit_current, current, unit_last, unit_bandwidth_hz);
      unit_last = current;
      // Z = R / (1 + s / (w0 Q) + s^2 / w0^2), bilinear
      if (rst) begin
        output_voltage = 0.0;
        output_last = 0.0;
      end else begin
        warp = 1.0 / (3.141592653589793 * transimpedance_natural_hz * step_s);
        next_output = (transimpedance_ohm * (unit_current + 2.0 * current_last[0] + current_last[1])
                       - (2.0 - 2.0 * warp * warp) * output_voltage
                       - (1.0 - warp / transimpedance_q + warp * warp) * output_last)
                      / (1.0 + warp / transimpedance_q + warp * warp);
        output_last = output_voltage;
        output_voltage = next_output;
      end
      current_last[1] = current_last[0];
      current_last[0] = unit_current;
    end
  end

  // outputs
  always @* begin
    if (pd) begin
      outp = vss;
      outn = vss;
    end else begin
      outp = vss + output_common_mode_v + output_voltage / 2.0;
      outn = vss + output_common_mode_v - output_voltage / 2.0;
    end
  end

endmodule
