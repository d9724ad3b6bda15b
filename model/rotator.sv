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
  real lattice_capacitor_f;
  real follower_input_conductance_s;
  real follower_input_capacitance_f;
  real follower_reverse_conductance_s;
  real follower_reverse_capacitance_f;
  real follower_forward_conductance_s;
  real follower_forward_capacitance_f;
  real follower_output_conductance_s;
  real follower_output_capacitance_f;
  real quadrature_i_resistor_ohm;
  real quadrature_i_capacitance_f;
  real quadrature_q_capacitor_f;
  real quadrature_q_resistor_ohm;
  real quadrature_q_capacitance_f;
  real quadrature_tap_resistor_ohm;
  real unit_transconductance_s;
  real unit_bandwidth_hz;
  real unit_input_conductance_s;
  real unit_input_capacitance_f;
  real unit_muted_input_conductance_s;
  real unit_muted_input_capacitance_f;
  real transimpedance_axis_ohm;
  real transimpedance_axis_natural_hz;
  real transimpedance_axis_q;
  real transimpedance_diagonal_ohm;
  real transimpedance_diagonal_natural_hz;
  real transimpedance_diagonal_q;
  real output_common_mode_v;
  real ref_ok_delay_s;
  real step_s;

  // lattice table: arm, input-port shunt, output-port shunt and gate time constant against vt
  localparam int MAX_POINTS = 512;
  real table_vt [MAX_POINTS];
  real table_arm_g [MAX_POINTS];
  real table_arm_c [MAX_POINTS];
  real table_input_g [MAX_POINTS];
  real table_input_c [MAX_POINTS];
  real table_output_g [MAX_POINTS];
  real table_output_c [MAX_POINTS];
  real table_gate_lag [MAX_POINTS];
  int  table_points;

  localparam int REQUIRED = 31;
  bit  found [REQUIRED];
  bit  loaded = 0;

  function automatic void take(input string name, input real value);
    int index;
    index = -1;
    if (name == "source_resistance_ohm") begin source_resistance_ohm = value; index = 0; end
    else if (name == "lattice_capacitor_f") begin lattice_capacitor_f = value; index = 1; end
    else if (name == "follower_input_conductance_s") begin follower_input_conductance_s = value; index = 2; end
    else if (name == "follower_input_capacitance_f") begin follower_input_capacitance_f = value; index = 3; end
    else if (name == "follower_reverse_conductance_s") begin follower_reverse_conductance_s = value; index = 4; end
    else if (name == "follower_reverse_capacitance_f") begin follower_reverse_capacitance_f = value; index = 5; end
    else if (name == "follower_forward_conductance_s") begin follower_forward_conductance_s = value; index = 6; end
    else if (name == "follower_forward_capacitance_f") begin follower_forward_capacitance_f = value; index = 7; end
    else if (name == "follower_output_conductance_s") begin follower_output_conductance_s = value; index = 8; end
    else if (name == "follower_output_capacitance_f") begin follower_output_capacitance_f = value; index = 9; end
    else if (name == "quadrature_i_resistor_ohm") begin quadrature_i_resistor_ohm = value; index = 10; end
    else if (name == "quadrature_i_capacitance_f") begin quadrature_i_capacitance_f = value; index = 11; end
    else if (name == "quadrature_q_capacitor_f") begin quadrature_q_capacitor_f = value; index = 12; end
    else if (name == "quadrature_q_resistor_ohm") begin quadrature_q_resistor_ohm = value; index = 13; end
    else if (name == "quadrature_q_capacitance_f") begin quadrature_q_capacitance_f = value; index = 14; end
    else if (name == "quadrature_tap_resistor_ohm") begin quadrature_tap_resistor_ohm = value; index = 15; end
    else if (name == "unit_transconductance_s") begin unit_transconductance_s = value; index = 16; end
    else if (name == "unit_bandwidth_hz") begin unit_bandwidth_hz = value; index = 17; end
    else if (name == "unit_input_conductance_s") begin unit_input_conductance_s = value; index = 18; end
    else if (name == "unit_input_capacitance_f") begin unit_input_capacitance_f = value; index = 19; end
    else if (name == "unit_muted_input_conductance_s") begin unit_muted_input_conductance_s = value; index = 20; end
    else if (name == "unit_muted_input_capacitance_f") begin unit_muted_input_capacitance_f = value; index = 21; end
    else if (name == "transimpedance_axis_ohm") begin transimpedance_axis_ohm = value; index = 22; end
    else if (name == "transimpedance_axis_natural_hz") begin transimpedance_axis_natural_hz = value; index = 23; end
    else if (name == "transimpedance_axis_q") begin transimpedance_axis_q = value; index = 24; end
    else if (name == "transimpedance_diagonal_ohm") begin transimpedance_diagonal_ohm = value; index = 25; end
    else if (name == "transimpedance_diagonal_natural_hz") begin transimpedance_diagonal_natural_hz = value; index = 26; end
    else if (name == "transimpedance_diagonal_q") begin transimpedance_diagonal_q = value; index = 27; end
    else if (name == "output_common_mode_v") begin output_common_mode_v = value; index = 28; end
    else if (name == "ref_ok_delay_s") begin ref_ok_delay_s = value; index = 29; end
    else if (name == "step_s") begin step_s = value; index = 30; end
    else $fatal(1, "rotator: unknown parameter %0s", name);
    found[index] = 1;
  endfunction

  // parameter file
  initial begin
    string path;
    string line;
    string name;
    real   values [8];
    int    file;
    int    fields;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "rotator: no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rotator: cannot read %0s", path);

    table_points = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f", name, values[0], values[1], values[2], values[3],
                       values[4], values[5], values[6], values[7]);
      if (name == "lattice_point") begin
        if (fields != 9) $fatal(1, "rotator: bad line %0s", line);
        if (values[7] <= 0.0) $fatal(1, "rotator: gate time constant not positive in %0s", line);
        if (table_points == MAX_POINTS) $fatal(1, "rotator: more than %0d lattice points", MAX_POINTS);
        if (table_points > 0 && values[0] <= table_vt[table_points - 1])
          $fatal(1, "rotator: lattice points out of order");
        table_vt[table_points] = values[0];
        table_arm_g[table_points] = values[1];
        table_arm_c[table_points] = values[2];
        table_input_g[table_points] = values[3];
        table_input_c[table_points] = values[4];
        table_output_g[table_points] = values[5];
        table_output_c[table_points] = values[6];
        table_gate_lag[table_points] = values[7];
        table_points++;
      end else begin
        if (fields != 2) $fatal(1, "rotator: bad line %0s", line);
        take(name, values[0]);
      end
    end
    $fclose(file);

    foreach (found[index]) if (!found[index]) $fatal(1, "rotator: parameter %0d missing from %0s", index, path);
    if (table_points < 2) $fatal(1, "rotator: no lattice table in %0s", path);
    loaded = 1;
  end

  // lattice elements at vt, linear between the table's points
  real arm_g;
  real arm_c;
  real input_g;
  real input_c;
  real output_g;
  real output_c;
  int  table_index = 1;

  function automatic void lattice_at(input real tuning);
    real share;
    int  low;
    if (tuning <= table_vt[0]) low = 0;
    else if (tuning >= table_vt[table_points - 1]) low = table_points - 2;
    else begin
      while (table_index > 1 && table_vt[table_index - 1] > tuning) table_index--;
      while (table_index < table_points - 1 && table_vt[table_index] < tuning) table_index++;
      low = table_index - 1;
    end
    share = (tuning - table_vt[low]) / (table_vt[low + 1] - table_vt[low]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    arm_g = table_arm_g[low] + share * (table_arm_g[low + 1] - table_arm_g[low]);
    arm_c = table_arm_c[low] + share * (table_arm_c[low + 1] - table_arm_c[low]);
    input_g = table_input_g[low] + share * (table_input_g[low + 1] - table_input_g[low]);
    input_c = table_input_c[low] + share * (table_input_c[low + 1] - table_input_c[low]);
    output_g = table_output_g[low] + share * (table_output_g[low + 1] - table_output_g[low]);
    output_c = table_output_c[low] + share * (table_output_c[low + 1] - table_output_c[low]);
  endfunction

  // gate time constant at the gate's own level
  int gate_index = 1;

  function automatic real gate_lag_at(input real level);
    if (level <= table_vt[0]) return table_gate_lag[0];
    if (level >= table_vt[table_points - 1]) return table_gate_lag[table_points - 1];
    while (gate_index > 1 && table_vt[gate_index - 1] > level) gate_index--;
    while (gate_index < table_points - 1 && table_vt[gate_index] < level) gate_index++;
    return table_gate_lag[gate_index - 1] + (table_gate_lag[gate_index] - table_gate_lag[gate_index - 1])
           * (level - table_vt[gate_index - 1]) / (table_vt[gate_index] - table_vt[gate_index - 1]);
  endfunction

  // echo path as nodal equations C dv/dt + G v = b u, trapezoidal
  // nodes 0 lattice input, 1 lattice output, 2 follower output, 3 i, 4 q; differential voltages on
  // half-circuit admittances, so a cross arm enters with the opposite sign of a straight one
  localparam int NODES = 5;
  real capacitance [NODES][NODES];
  real conductance [NODES][NODES];
  real sum [NODES][NODES];
  real forward [NODES][NODES];
  real backward [NODES][NODES];
  real drive [NODES];
  real prepared_vt;
  real prepared_weight_i;
  real prepared_weight_q;
  bit  prepared = 0;
  real transimpedance_ohm;
  real transimpedance_natural_hz;
  real transimpedance_q;

  function automatic void invert();
    real work [NODES][2 * NODES];
    real pivot;
    real factor;
    real held;
    int  best;
    for (int row = 0; row < NODES; row++)
      for (int column = 0; column < 2 * NODES; column++)
        work[row][column] = column < NODES ? sum[row][column] : (column - NODES == row ? 1.0 : 0.0);
    for (int column = 0; column < NODES; column++) begin
      best = column;
      for (int row = column + 1; row < NODES; row++)
        if ((work[row][column] < 0 ? -work[row][column] : work[row][column])
            > (work[best][column] < 0 ? -work[best][column] : work[best][column])) best = row;
      if (work[best][column] == 0.0) $fatal(1, "rotator: singular path equations");
      for (int k = 0; k < 2 * NODES; k++) begin
        held = work[column][k];
        work[column][k] = work[best][k];
        work[best][k] = held;
      end
      pivot = work[column][column];
      for (int k = 0; k < 2 * NODES; k++) work[column][k] /= pivot;
      for (int row = 0; row < NODES; row++)
        if (row != column) begin
          factor = work[row][column];
          for (int k = 0; k < 2 * NODES; k++) work[row][k] -= factor * work[column][k];
        end
    end
    for (int row = 0; row < NODES; row++)
      for (int column = 0; column < NODES; column++) forward[row][column] = work[row][NODES + column];
  endfunction

  function automatic void prepare(input real tuning, input real units_i, input real units_q);
    real source_g;
    real i_g;
    real q_g;
    real tap_g;
    real gate_i_g;
    real gate_i_c;
    real gate_q_g;
    real gate_q_c;

    lattice_at(tuning);
    source_g = 2.0 / source_resistance_ohm;
    i_g = 1.0 / quadrature_i_resistor_ohm;
    q_g = 1.0 / quadrature_q_resistor_ohm;
    tap_g = 1.0 / quadrature_tap_resistor_ohm;

    // enabled and muted unit gates on i and q
    gate_i_g = units_i * unit_input_conductance_s + (7.0 - units_i) * unit_muted_input_conductance_s;
    gate_i_c = units_i * unit_input_capacitance_f + (7.0 - units_i) * unit_muted_input_capacitance_f;
    gate_q_g = units_q * unit_input_conductance_s + (7.0 - units_q) * unit_muted_input_conductance_s;
    gate_q_c = units_q * unit_input_capacitance_f + (7.0 - units_q) * unit_muted_input_capacitance_f;

    for (int row = 0; row < NODES; row++) begin
      drive[row] = 0.0;
      for (int column = 0; column < NODES; column++) begin
        capacitance[row][column] = 0.0;
        conductance[row][column] = 0.0;
      end
    end

    // source and lattice
    drive[0] = source_g;
    conductance[0][0] = source_g + arm_g + input_g;
    capacitance[0][0] = arm_c + lattice_capacitor_f + input_c;
    conductance[1][1] = arm_g + output_g;
    capacitance[1][1] = arm_c + lattice_capacitor_f + output_c;
    conductance[0][1] = -arm_g;
    capacitance[0][1] = lattice_capacitor_f - arm_c;
    conductance[1][0] = -arm_g;
    capacitance[1][0] = lattice_capacitor_f - arm_c;

    // follower
    conductance[1][1] += follower_input_conductance_s;
    capacitance[1][1] += follower_input_capacitance_f;
    conductance[1][2] = follower_reverse_conductance_s;
    capacitance[1][2] = follower_reverse_capacitance_f;
    conductance[2][1] = follower_forward_conductance_s;
    capacitance[2][1] = follower_forward_capacitance_f;
    conductance[2][2] = follower_output_conductance_s + i_g + tap_g;
    capacitance[2][2] = follower_output_capacitance_f + quadrature_q_capacitor_f;

    // rc-cr network with the unit gates
    conductance[2][3] = -i_g;
    conductance[3][2] = -i_g;
    conductance[3][3] = i_g + gate_i_g;
    capacitance[3][3] = quadrature_i_capacitance_f + gate_i_c;
    capacitance[2][4] = -quadrature_q_capacitor_f;
    capacitance[4][2] = -quadrature_q_capacitor_f;
    conductance[4][4] = q_g + gate_q_g;
    capacitance[4][4] = quadrature_q_capacitor_f + quadrature_q_capacitance_f + gate_q_c;

    for (int row = 0; row < NODES; row++)
      for (int column = 0; column < NODES; column++) begin
        sum[row][column] = 2.0 * capacitance[row][column] / step_s + conductance[row][column];
        backward[row][column] = 2.0 * capacitance[row][column] / step_s - conductance[row][column];
      end
    invert();

    // transimpedance as the state loads the summing nodes
    if (units_i != 0.0 && units_q != 0.0) begin
      transimpedance_ohm = transimpedance_diagonal_ohm;
      transimpedance_natural_hz = transimpedance_diagonal_natural_hz;
      transimpedance_q = transimpedance_diagonal_q;
    end else begin
      transimpedance_ohm = transimpedance_axis_ohm;
      transimpedance_natural_hz = transimpedance_axis_natural_hz;
      transimpedance_q = transimpedance_axis_q;
    end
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
  real vt_gate;
  bit  vt_started = 0;
  real nodes [NODES];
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
    real warp;
    real right [NODES];
    real current;
    real next_output;
    real units_i;
    real units_q;
    real moved;

    wait (loaded);
    #(step_s * 1e9);
    echo = inp - inn;

    // shunt gates behind their feed resistors, settled at the first step
    // The time constant follows the gate's level, because the channel adds to the gate's capacitance
    // above threshold. A gate within 1 uV of vt takes vt exactly, so that the refits stop.
    if (!vt_started) begin
      vt_gate = vt;
      vt_started = 1;
    end else if (vt_gate != vt) begin
      vt_gate += (1.0 - $exp(-step_s / gate_lag_at(vt_gate))) * (vt - vt_gate);
      if ((vt - vt_gate) < 1e-6 && (vt - vt_gate) > -1e-6) vt_gate = vt;
    end

    units_i = weight_i < 0 ? -weight_i : weight_i;
    units_q = weight_q < 0 ? -weight_q : weight_q;

    // refit after each 0.1 mV of the gates (0.025 degrees at mid VT) and once more where they stop
    moved = vt_gate - prepared_vt;
    if (!prepared || units_i != prepared_weight_i || units_q != prepared_weight_q || moved > 1e-4 || moved < -1e-4
        || (vt_gate == vt && prepared_vt != vt)) begin
      prepare(vt_gate, units_i, units_q);
      prepared_vt = vt_gate;
      prepared_weight_i = units_i;
      prepared_weight_q = units_q;
      prepared = 1;
    end

    if (pd || !ref_ok) begin
      echo_last = echo;
      for (int row = 0; row < NODES; row++) nodes[row] = 0.0;
      unit_current = 0.0;
      unit_last = 0.0;
      output_voltage = 0.0;
      output_last = 0.0;
      current_last[0] = 0.0;
      current_last[1] = 0.0;
    end else begin
      // source, lattice, follower and rc-cr network
      for (int row = 0; row < NODES; row++) begin
        right[row] = drive[row] * (echo + echo_last);
        for (int column = 0; column < NODES; column++) right[row] += backward[row][column] * nodes[column];
      end
      for (int row = 0; row < NODES; row++) begin
        nodes[row] = 0.0;
        for (int column = 0; column < NODES; column++) nodes[row] += forward[row][column] * right[column];
      end
      echo_last = echo;

      // units into the summing nodes, then the closed-loop transimpedance
      current = unit_transconductance_s * (weight_i * nodes[3] + weight_q * nodes[4]);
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
