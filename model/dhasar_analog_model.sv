// dhasar analog part, real-number model
`timescale 1ns / 1ps

module dhasar_analog_model (
    input  logic        clk,
    input  real         vin,
    input  logic        phi_z,
    input  logic        phi_s,
    input  logic        phi_ser,
    input  logic        comp_en,
    input  logic        trim_en,
    input  logic [11:0] dac1,
    input  logic [11:0] dac2,
    input  logic [4:0]  trim,
    output logic        decision
);

  localparam real Boltzmann = 1.380649e-23;
  localparam int unsigned Plates = 12;
  localparam int unsigned BridgePlates = 5;  // s8 s4 s2 s1 sd on B, bits 4 to 0
  localparam int unsigned Keys = 6 + 2 * (Plates + 3);

  // Block parameters, one file a corner and sample
  real vdd, temp_c, offset_v, trim_step_v, noise_v;
  real cap[2][Plates];  // plate capacitors by bit, m4 is bit 11 and sd is bit 0
  real cc[2], cp[2], cb[2];  // coupling, top-plate and bridge parasitics
  integer seed;
  longint unsigned draw_state = 0;

  // Node totals with every plate, and each node with the other floating
  real total_top[2], total_bridge[2], top_node[2], bridge_node[2], determinant[2];

  // Stored charge on each top plate and bridge node
  real q_top[2], q_bridge[2];
  logic [11:0] dac2_sampling;

  // Place each key in one slot: the scalars, then per DAC its plates by bit, Cc, Cp and Cb
  // Keys are cut by hand because %d in $sscanf reads an underscore as part of a number.
  function automatic integer slot_of(string key);
    string scalars[6] = '{"vdd", "temp_c", "seed", "offset_v", "trim_step_v", "noise_v"};
    string kinds[3] = '{"cc", "cp", "cb"};
    string side, number;
    for (int index = 0; index < 6; index++) if (key == scalars[index]) return index;
    if (key.len() == 3) begin
      side = key.substr(2, 2);
      for (int kind = 0; kind < 3; kind++)
        if (key.substr(0, 1) == kinds[kind] && (side == "1" || side == "2"))
          return 6 + (side.atoi() - 1) * (Plates + 3) + Plates + kind;
    end
    if (key.len() >= 4 && key.len() <= 5 && key.substr(0, 0) == "c" && key.substr(2, 2) == "_") begin
      side = key.substr(1, 1);
      number = key.substr(3, key.len() - 1);
      if ((side == "1" || side == "2") && number.atoi() < Plates && $sformatf("%0d", number.atoi()) == number)
        return 6 + (side.atoi() - 1) * (Plates + 3) + number.atoi();
    end
    return -1;
  endfunction

  task automatic store(integer slot, real value);
    integer dac, index;
    case (slot)
      0: vdd = value;
      1: temp_c = value;
      2: seed = $rtoi(value);
      3: offset_v = value;
      4: trim_step_v = value;
      5: noise_v = value;
      default: begin
        dac = (slot - 6) / (Plates + 3);
        index = (slot - 6) % (Plates + 3);
        if (index < Plates) cap[dac][index] = value;
        else if (index == Plates) cc[dac] = value;
        else if (index == Plates + 1) cp[dac] = value;
        else cb[dac] = value;
      end
    endcase
  endtask

  // Read the parameter file named by +dhasar_params
  initial begin : read_parameters
    string path, key;
    real value;
    integer file, fields, slot, count;
    bit seen[Keys];

    if (!$value$plusargs("dhasar_params=%s", path)) $fatal(1, "model: no +dhasar_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %f\n", key, value);
      if (fields != 2) $fatal(1, "model: unread line in %s after %s", path, key);
      slot = slot_of(key);
      if (slot < 0) $fatal(1, "model: unknown parameter %s", key);
      if (seen[slot]) $fatal(1, "model: %s given twice", key);
      seen[slot] = 1;
      store(slot, value);
      count++;
    end
    $fclose(file);
    if (count != Keys) $fatal(1, "model: %0d of %0d parameters in %s", count, Keys, path);
    set_totals();
  end

  // Draw a uniform value in (0, 1]
  // The generator is written out as xorshift64, because $random draws differently in the two
  // simulators that run this model, Icarus and the compiled one.
  function automatic real uniform();
    if (draw_state == 0) draw_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    draw_state ^= draw_state << 13;
    draw_state ^= draw_state >> 7;
    draw_state ^= draw_state << 17;
    return (real'(draw_state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Draw a standard normal value
  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // Sum C and C*V over the plates on T (bits 11 to 5) or on B (bits 4 to 0)
  function automatic real plate_sum(int dac, bit bridge, logic [11:0] level, real input_level, bit follow_input);
    real sum = 0.0;
    for (int bit_index = 0; bit_index < Plates; bit_index++) begin
      if ((bit_index < BridgePlates) == bridge) begin
        if (follow_input) sum += cap[dac][bit_index] * input_level;
        else sum += cap[dac][bit_index] * (level[bit_index] ? vdd : 0.0);
      end
    end
    return sum;
  endfunction

  // Node totals, fixed once the parameters are read
  task automatic set_totals();
    for (int dac = 0; dac < 2; dac++) begin
      total_top[dac] = plate_sum(dac, 0, '1, 1.0, 1) + cp[dac] + cc[dac];
      total_bridge[dac] = plate_sum(dac, 1, '1, 1.0, 1) + cb[dac] + cc[dac];
      determinant[dac] = total_top[dac] * total_bridge[dac] - cc[dac] ** 2;

      // each node with the other floating
      top_node[dac] = determinant[dac] / total_bridge[dac];
      bridge_node[dac] = determinant[dac] / total_top[dac];
    end
  endtask

  // Solve T from the node charges:
  //   q_top    = C_T * V_T - Cc * V_B - sum(C_i * V_i) over the plates on T
  //   q_bridge = C_B * V_B - Cc * V_T - sum(C_j * V_j) over the plates on B
  function automatic real top_voltage(int dac, logic [11:0] level);
    real drive_top, drive_bridge;
    drive_top = q_top[dac] + plate_sum(dac, 0, level, 0.0, 0);
    drive_bridge = q_bridge[dac] + plate_sum(dac, 1, level, 0.0, 0);
    return (total_bridge[dac] * drive_top + cc[dac] * drive_bridge) / determinant[dac];
  endfunction

  // Empty every capacitor in zero
  always @(posedge phi_z) begin
    q_top = '{0.0, 0.0};
    q_bridge = '{0.0, 0.0};
  end

  // Freeze the bridge nodes with their kT/C when the zero switches open
  always @(negedge phi_z) begin
    for (int dac = 0; dac < 2; dac++)
      q_bridge[dac] = $sqrt(Boltzmann * (temp_c + 273.15) * bridge_node[dac]) * gaussian();
  end

  // Keep DAC2's sampling levels, which change on the edge that ends sampling
  always @(phi_s, dac2) if (phi_s) dac2_sampling = dac2;

  // Sample when the series switch opens
  // T1 and T2 are one node with no net charge, DAC1's plates sit at VIN and DAC2's at their
  // sampling levels, and each bridge node keeps its own charge.
  always @(negedge phi_ser) begin
    real top_sum, weight_sum, joined, bridge_voltage;
    real drive_top[2], drive_bridge[2];

    drive_top[0] = plate_sum(0, 0, '0, vin, 1);
    drive_bridge[0] = q_bridge[0] + plate_sum(0, 1, '0, vin, 1);
    drive_top[1] = plate_sum(1, 0, dac2_sampling, 0.0, 0);
    drive_bridge[1] = q_bridge[1] + plate_sum(1, 1, dac2_sampling, 0.0, 0);

    top_sum = 0.0;
    weight_sum = 0.0;
    for (int dac = 0; dac < 2; dac++) begin
      top_sum += drive_top[dac] + cc[dac] * drive_bridge[dac] / total_bridge[dac];
      weight_sum += top_node[dac];
    end
    joined = top_sum / weight_sum;

    for (int dac = 0; dac < 2; dac++) begin
      bridge_voltage = (drive_bridge[dac] + cc[dac] * joined) / total_bridge[dac];
      q_top[dac] = total_top[dac] * joined - cc[dac] * bridge_voltage - drive_top[dac];
      q_top[dac] += $sqrt(Boltzmann * (temp_c + 273.15) * top_node[dac]) * gaussian();
    end
  end

  // Decide while CLK is low
  // TRIM[4] high raises INP (T2) at hold, which moves the offset down one step a count.
  always @(negedge clk) begin
    if (comp_en) begin
      real difference, offset;
      difference = top_voltage(1, dac2) - top_voltage(0, dac1);
      offset = offset_v;
      if (trim_en) offset -= (trim[4] ? 1.0 : -1.0) * trim[3:0] * trim_step_v;
      decision <= difference - offset + noise_v * gaussian() > 0.0;
    end
  end

  initial decision = 1'b0;

endmodule
