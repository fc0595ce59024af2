// sar_control testbench with an ideal comparator
`timescale 1ns / 1ps

module sar_control_tb;

  localparam real Period = 100.0;
  localparam int ConvertClocks = 8;
  localparam logic [11:0] Dac1Hold = 12'b0000_1111_1111;
  localparam logic [11:0] Dac2Hold = 12'b1111_0000_0000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic slow_sample = 1'b0;
  logic decision = 1'b0;
  logic phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en, done;
  logic [11:0] dac1, dac2;
  logic [7:0] data;

  sar_control dut (.*);

  real vdd = 1.2;
  real vin = 0.0;
  real vin_held = 0.0;
  int errors = 0;
  bit clock_running = 1'b0;

  always #(Period / 2) if (clock_running) clk = ~clk;

  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("ERROR at %0t: %s", $time, message);
  endtask

  // Weight of a plate pattern at the top plate, in Cu/16
  function automatic int plate_weight(input logic [11:0] plates);
    int weights[12] = '{1, 1, 2, 4, 8, 16, 32, 64, 16, 16, 32, 64};
    plate_weight = 0;
    for (int i = 0; i < 12; i++) if (plates[i]) plate_weight += weights[i];
  endfunction

  // Ideal comparator on the charge-domain top-plate difference
  // T2 - T1 = g*(VIN - VDD + (W2 - W1)/256*VDD), with g = 1 here.
  function automatic real top_difference();
    return vin_held - vdd + real'(plate_weight(dac2) - plate_weight(dac1)) / 256.0 * vdd;
  endfunction

  always @(negedge phi_s) vin_held = vin;
  always @(negedge clk) if (comp_en) decision <= top_difference() > 0.0;

  function automatic logic [7:0] ideal_code(input real v);
    real lsb = 2.0 * vdd / 256.0;
    int code = $floor(v / lsb);
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return 8'(code);
  endfunction

  // Output check on every clock, just after the rising edge
  typedef enum {
    Unknown,
    Zero,
    Sample,
    Convert
  } phase_t;

  localparam int StartupEdges = 51;

  phase_t phase = Unknown;
  phase_t last_phase = Unknown;
  int run_length = 0;
  int ended_length = 0;
  int sample_target = 0;
  int clocks_since_done = 0;
  int done_count = 0;
  int done_spacing = 0;
  logic [11:0] dac1_previous = '0;
  logic en_at_edge, slow_at_edge, reset_at_edge;
  bit expect_done;

  function automatic phase_t classify();
    logic [5:0] phases = {phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en};
    if (phases == 6'b101100 && dac1 == 12'h000 && dac2 == 12'h000) return Zero;
    if (phases == 6'b010100 && dac1 == 12'h000 && dac2 == 12'hFFF) return Sample;
    if (phases == 6'b001011) return Convert;
    return Unknown;
  endfunction

  // A reset pulse between two edges counts as reset at the next edge
  bit reset_since_edge = 1'b0;
  always @(negedge rst_n) reset_since_edge = 1'b1;

  always @(posedge clk) begin
    en_at_edge       = en;
    slow_at_edge     = slow_sample;
    reset_at_edge    = !rst_n || reset_since_edge;
    reset_since_edge = 1'b0;
    #1;
    last_phase = phase;
    phase = classify();
    clocks_since_done++;
    expect_done = 1'b0;

    if (phase == Unknown)
      fail($sformatf("illegal output pattern phases=%b dac1=%h dac2=%h",
                     {phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en}, dac1, dac2));
    if ((reset_at_edge || !en_at_edge) && phase != Zero) fail("not in zero while reset or disabled");

    if (phase == last_phase) run_length++;
    else begin
      ended_length = run_length;
      run_length = 1;
    end

    // Phase order and length
    case ({last_phase, phase})
      {Zero, Sample}: sample_target = slow_at_edge ? 8 : 1;
      {Sample, Sample}:
        if (run_length > sample_target) fail($sformatf("sample longer than %0d clocks", sample_target));
      {Sample, Convert}: begin
        if (ended_length != sample_target)
          fail($sformatf("sampled %0d clocks, expected %0d", ended_length, sample_target));
        if (dac1 != Dac1Hold || dac2 != Dac2Hold)
          fail($sformatf("hold pattern dac1=%h dac2=%h", dac1, dac2));
      end
      {Convert, Convert}: begin
        if (run_length > ConvertClocks) fail("more than eight bit clocks");
        if ((dac1_previous[11:9] & ~dac1[11:9]) != 0) fail("m-array cap switched back");
        if ((~dac1_previous[7:5] & dac1[7:5]) != 0) fail("a-array cap switched back");
      end
      {Convert, Zero}:
        if (en_at_edge && !reset_at_edge) begin
          expect_done = 1'b1;
          if (ended_length != ConvertClocks)
            fail($sformatf("convert ended after %0d clocks", ended_length));
        end
      {Zero, Convert}, {Convert, Sample}: fail("phase skipped");
      default: ;
    endcase

    // Common mode and DAC2 complement through the bit clocks
    if (phase == Convert) begin
      if (plate_weight(dac1) + plate_weight(dac2) != 256)
        fail($sformatf("common mode moved: W1 + W2 = %0d", plate_weight(dac1) + plate_weight(dac2)));
      if (dac2 !== ~dac1) fail("DAC2 is not the complement of DAC1");
      if (dac1[0] !== 1'b1) fail("sd moved");
    end

    // Data and done
    if (done !== expect_done) fail($sformatf("done=%b, expected %b", done, expect_done));
    if (done === 1'b1) begin
      done_count++;
      done_spacing = clocks_since_done;
      clocks_since_done = 0;
      if (data !== ideal_code(vin_held))
        fail($sformatf("vin=%.5f V gave code %0d, expected %0d", vin_held, data, ideal_code(vin_held)));
    end

    dac1_previous = dac1;
  end

  // Any unknown output
  // Each bit is compared on its own because $isunknown of a concatenation is
  // unreliable in Icarus.
  function automatic bit outputs_known();
    logic [38:0] outputs = {phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en, dac1, dac2, data, done};
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  // Wait for the next done, giving up after two slow conversions
  task automatic wait_done();
    int clocks = 0;
    do begin
      @(posedge clk);
      #3;
      clocks++;
    end while (done !== 1'b1 && clocks < 40);
    if (done !== 1'b1) begin
      fail("no done within 40 clocks");
      $display("%0d errors", errors);
      $fatal(1, "FAIL");
    end
  endtask

  // Convert one input and return the code with the spacing to the last done
  // The conversion running when vin changes has already sampled, so the
  // second done belongs to the new input.
  task automatic convert(input real v, output logic [7:0] code, output int spacing);
    vin = v;
    wait_done();
    wait_done();
    code = data;
    spacing = done_spacing;
  endtask

  // Sweep every code at its centre and at both sides of each threshold
  task automatic sweep(input bit slow, input int expected_spacing);
    logic [7:0] code;
    int spacing;
    real lsb;
    int misses = 0;
    lsb = 2.0 * vdd / 256.0;
    slow_sample = slow;
    convert(0.5 * lsb, code, spacing);
    for (int k = 0; k < 256; k++) begin
      convert((k + 0.5) * lsb, code, spacing);
      if (code != k) misses++;
      if (spacing != expected_spacing)
        fail($sformatf("code %0d: conversion took %0d clocks, expected %0d", k, spacing,
                       expected_spacing));
      if (k > 0) begin
        convert((k + 0.02) * lsb, code, spacing);
        if (code != k) misses++;
        convert((k - 0.02) * lsb, code, spacing);
        if (code != k - 1) misses++;
      end
      if (k % 64 == 63) $display("  codes up to %0d done, %0d misses", k, misses);
    end
    if (misses != 0) fail($sformatf("%0d wrong codes in the sweep", misses));
  endtask

  // Stop a run that hangs on a missing phase
  initial begin
    #(Period * 100000);
    fail("watchdog expired");
    $fatal(1, "FAIL");
  end

  initial begin
    logic [7:0] code;
    int spacing;
    int first_sample_edge;
    int done_before;

    $timeformat(-9, 0, " ns", 0);

    // Reset with the clock stopped
    $display("reset: outputs known with the clock stopped");
    #(Period * 0.3);
    rst_n = 1'b0;
    #1;
    if (!outputs_known()) fail("unknown output right after reset");
    if (classify() != Zero) fail("reset state is not zero");

    // Reset with the clock running and en high
    $display("reset: outputs known with the clock running");
    clock_running = 1'b1;
    en = 1'b1;
    repeat (5) begin
      @(posedge clk);
      #1;
      if (!outputs_known()) fail("unknown output during reset");
    end

    // Startup wait
    $display("startup: first sample 51 edges after rst_n rises");
    @(negedge clk);
    rst_n = 1'b1;
    first_sample_edge = 0;
    for (int edge_count = 1; edge_count <= 60 && first_sample_edge == 0; edge_count++) begin
      @(posedge clk);
      #1;
      if (phi_s) first_sample_edge = edge_count;
    end
    if (first_sample_edge != StartupEdges)
      fail($sformatf("first sample at edge %0d, expected %0d", first_sample_edge, StartupEdges));

    // Every code at 1 MS/s
    $display("sweep at 1 MS/s (10 clocks a conversion)");
    sweep(1'b0, 10);

    // Every code at 588.2 kS/s
    $display("sweep at 588.2 kS/s (17 clocks a conversion)");
    sweep(1'b1, 17);

    // Constant input gives done on every conversion
    $display("constant input at the centre of code 128");
    slow_sample = 1'b0;
    convert(128.5 * 2.0 * vdd / 256.0, code, spacing);
    done_before = done_count;
    repeat (100 * 10) @(posedge clk);
    #3;
    if (done_count - done_before != 100)
      fail($sformatf("%0d done pulses in 100 conversions", done_count - done_before));
    if (data != 8'd128) fail($sformatf("constant input read %0d", data));

    // Mode change inside a conversion
    $display("slow_sample changed during sampling and conversion");
    vin = 200.5 * 2.0 * vdd / 256.0;
    @(posedge phi_s);
    @(negedge clk);
    slow_sample = 1'b1;
    wait_done();
    if (done_spacing != 10) fail("mode change inside a conversion took effect early");
    wait_done();
    if (done_spacing != 17) fail("slow sampling not taken at the next conversion");
    @(posedge phi_s);
    @(negedge clk);
    slow_sample = 1'b0;
    wait_done();
    if (done_spacing != 17) fail("mode change during slow sampling took effect early");
    wait_done();
    if (done_spacing != 10) fail("fast sampling not taken at the next conversion");
    if (data != 8'd200) fail($sformatf("code 200 read %0d after mode changes", data));

    // Disable inside a conversion
    $display("en dropped during a conversion");
    @(posedge comp_en);
    repeat (3) @(negedge clk);
    done_before = done_count;
    en = 1'b0;
    repeat (20) @(posedge clk);
    #3;
    if (done_count != done_before) fail("done while disabled");
    @(negedge clk);
    en = 1'b1;
    vin = 37.5 * 2.0 * vdd / 256.0;
    wait_done();
    if (data != 8'd37) fail($sformatf("code 37 read %0d after enable", data));

    // Reset in the middle of a conversion
    $display("reset during a conversion");
    @(posedge comp_en);
    #(Period * 2.3);
    rst_n = 1'b0;
    #1;
    if (!outputs_known() || classify() != Zero) fail("reset did not force zero");
    if (data !== 8'd0 || done !== 1'b0) fail("reset did not clear data and done");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (StartupEdges - 1) @(posedge clk);
    #1;
    if (phi_s) fail("sampling before the startup wait ended");
    @(posedge clk);
    #1;
    if (!phi_s) fail("no sampling after the startup wait");

    $display("%0d conversions checked, %0d errors", done_count, errors);
    if (errors != 0) $fatal(1, "FAIL");
    $display("PASS");
    $finish;
  end

endmodule
