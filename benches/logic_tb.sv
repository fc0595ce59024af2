// Logic bench around the real-number model
`timescale 1ns / 1ps

module logic_tb;

  localparam real Vdd = 1.2;
  localparam real Lsb = 2.0 * Vdd / 256.0;
  localparam int StartupClocks = 50;
  localparam int StartupEdges = StartupClocks + 1;
  localparam int FastClocks = 10;
  localparam int SlowClocks = 17;
  localparam int WaitClocks = 40;
  localparam int ClockLimit = 30000;
  localparam logic [11:0] Dac1Hold = 12'b0000_1111_1111;

  typedef enum {
    None,
    Zero,
    Sample,
    Convert
  } phase_t;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic slow_sample = 1'b0;
  logic [4:0] trim = '0;
  logic [7:0] data;
  logic done;
  real vin = 0.0;

  dhasar_model dut (
      .clk,
      .rst_n,
      .en,
      .slow_sample,
      .trim,
      .vin,
      .data,
      .done
  );

  wire phi_z = dut.control.phi_z;
  wire phi_s = dut.control.phi_s;
  wire phi_c = dut.control.phi_c;
  wire phi_ser = dut.control.phi_ser;
  wire comp_en = dut.control.comp_en;
  wire trim_en = dut.control.trim_en;
  wire [11:0] dac1 = dut.control.dac1;
  wire [11:0] dac2 = dut.control.dac2;

  always #50 clk = ~clk;

  int clocks = 0;
  int failures = 0;
  int conversions = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL clock %0d: %s", clocks, message);
  endtask

  // Stop a run that hangs
  // Every wait below gives up after WaitClocks, so even a controller that never samples ends
  // under this limit, and the limit catches only a wait that was left unbounded.
  always @(posedge clk) begin
    clocks++;
    if (clocks > ClockLimit) $fatal(1, "logic_tb: not finished after %0d clocks", ClockLimit);
  end

  // Latch each conversion's input when the series switch opens, as the model samples then
  int intended = 0;
  int sampled = 0;

  task automatic set_input(input int code);
    intended = code;
    vin = (code + 0.5) * Lsb;
  endtask

  always @(negedge phi_ser) sampled = intended;

  // Predict the phases from the inputs at each rising edge
  phase_t expected_phase = None;
  int startup_count = 0;
  int phase_left = 0;
  bit expected_done = 1'b0;
  bit conversion_slow = 1'b0;
  bit uninterrupted = 1'b0;
  logic [7:0] expected_data = '0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      expected_phase = Zero;
      startup_count = 0;
      expected_done = 1'b0;
      expected_data = '0;
      uninterrupted = 1'b0;
    end else begin
      expected_done = 1'b0;
      case (expected_phase)
        Zero:
          if (en && startup_count == StartupClocks) begin
            expected_phase = Sample;
            conversion_slow = slow_sample;
            phase_left = slow_sample ? 8 : 1;
          end
        Sample: begin
          phase_left--;
          if (phase_left == 0) begin
            expected_phase = Convert;
            phase_left = 8;
          end
        end
        Convert: begin
          phase_left--;
          if (phase_left == 0) begin
            expected_phase = Zero;
            expected_done = 1'b1;
          end
        end
        default: ;
      endcase
      if (!en) begin
        expected_phase = Zero;
        expected_done = 1'b0;
        uninterrupted = 1'b0;
      end
      if (startup_count < StartupClocks) startup_count++;
    end
  end

  // Classify the outputs by phi_z, phi_s and comp_en
  function automatic phase_t observed_phase();
    if (phi_z === 1'b1) return Zero;
    if (phi_s === 1'b1) return Sample;
    if (comp_en === 1'b1) return Convert;
    return None;
  endfunction

  // Bit-by-bit test, because $isunknown of a concatenation is unreliable in Icarus
  function automatic bit outputs_known();
    logic [38:0] outputs = {phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en, dac1, dac2, data, done};
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  // Check every output in the middle of each clock
  bit checking = 1'b0;
  phase_t previous_phase = None;
  bit previous_done = 1'b0;
  int last_done_clock = 0;
  int done_spacing = 0;

  always @(negedge clk) begin
    phase_t phase;
    phase = observed_phase();

    if (checking) begin
      if (!outputs_known()) fail("unknown controller output");

      // sequence
      if (phase != expected_phase) fail($sformatf("%s phase, expected %s", phase.name(), expected_phase.name()));

      // rules between the phases
      if (phi_z === 1'b1 && phi_s === 1'b1) fail("phi_z and phi_s high together");
      if (phi_ser !== (phase != Convert)) fail($sformatf("phi_ser %b in the %s phase", phi_ser, phase.name()));
      if (phi_c !== (phase != Sample)) fail($sformatf("phi_c %b in the %s phase", phi_c, phase.name()));
      if (comp_en !== (phase == Convert)) fail($sformatf("comp_en %b in the %s phase", comp_en, phase.name()));
      if (trim_en !== (phase == Convert)) fail($sformatf("trim_en %b in the %s phase", trim_en, phase.name()));
      if ((phase == Zero || phase == Sample) && dac1 !== 12'h000)
        fail($sformatf("dac1 %h in the %s phase", dac1, phase.name()));
      if (phase == Zero && dac2 !== 12'h000) fail($sformatf("dac2 %h in the zero phase", dac2));
      if (phase == Sample && dac2 !== 12'hfff) fail($sformatf("dac2 %h in the sample phase", dac2));
      if (phase == Convert && dac2 !== ~dac1) fail($sformatf("dac2 %h is not the complement of dac1 %h", dac2, dac1));
      if (phase == Convert && previous_phase == Sample && dac1 !== Dac1Hold)
        fail($sformatf("hold pattern dac1 %h, expected %h", dac1, Dac1Hold));

      // DONE and DATA
      if (done !== expected_done) fail($sformatf("DONE %b, expected %b", done, expected_done));
      if (done === 1'b1 && previous_done) fail("DONE longer than one clock");
      if (done === 1'b1) begin
        conversions++;
        done_spacing = clocks - last_done_clock;
        if (uninterrupted && done_spacing != (conversion_slow ? SlowClocks : FastClocks))
          fail($sformatf("DONE %0d clocks after the last, expected %0d", done_spacing,
                         conversion_slow ? SlowClocks : FastClocks));
        if (data !== 8'(sampled)) fail($sformatf("code %0d read as %0d", sampled, data));
        expected_data = data;
        last_done_clock = clocks;
        uninterrupted = 1'b1;
      end else if (data !== expected_data) begin
        fail($sformatf("DATA moved from %0d to %0d without DONE", expected_data, data));
        expected_data = data;
      end
    end

    previous_phase = phase;
    previous_done = done === 1'b1;
  end

  // Wait for the next DONE, just after the middle of its clock
  task automatic wait_done();
    int waited = 0;
    do begin
      @(negedge clk);
      #1;
      waited++;
    end while (done !== 1'b1 && waited < WaitClocks);
    if (done !== 1'b1) fail($sformatf("no DONE within %0d clocks", WaitClocks));
  endtask

  // Wait for the first clock of the next sampling phase
  task automatic wait_sampling();
    int waited = 0;
    bit was_sampling, started;
    do begin
      was_sampling = phi_s === 1'b1;
      @(negedge clk);
      waited++;
      started = phi_s === 1'b1 && !was_sampling;
    end while (!started && waited < WaitClocks);
    if (!started) fail($sformatf("no sampling started within %0d clocks", WaitClocks));
  endtask

  // Wait for the first bit clock of the running conversion
  task automatic wait_bit_cycles();
    int waited = 0;
    bit was_converting, started;
    do begin
      was_converting = comp_en === 1'b1;
      @(negedge clk);
      waited++;
      started = comp_en === 1'b1 && !was_converting;
    end while (!started && waited < WaitClocks);
    if (!started) fail($sformatf("no bit cycles started within %0d clocks", WaitClocks));
  endtask

  // Convert one code centre in the next conversion
  task automatic convert(input int code);
    wait_sampling();
    set_input(code);
    wait_done();
  endtask

  // Count the edges to the first sample, from a falling edge with RST_N high
  task automatic startup_and_convert(input int code);
    int edges = 0;
    while (phi_s !== 1'b1 && edges < StartupEdges + 10) begin
      @(negedge clk);
      edges++;
    end
    if (edges != StartupEdges)
      fail($sformatf("first sample %0d edges after reset, expected %0d", edges, StartupEdges));
    set_input(code);
    wait_done();
  endtask

  task automatic release_and_convert(input int code);
    @(negedge clk);
    rst_n = 1'b1;
    startup_and_convert(code);
  endtask

  // Compare every output with its reset value
  task automatic check_reset_values(input string when);
    if ({phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en} !== 6'b101100)
      fail($sformatf("%s: phases %b, expected 101100", when, {phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en}));
    if (dac1 !== 12'h000 || dac2 !== 12'h000) fail($sformatf("%s: dac1 %h dac2 %h, expected 000", when, dac1, dac2));
    if (data !== 8'h00 || done !== 1'b0) fail($sformatf("%s: DATA %h DONE %b, expected 00 and 0", when, data, done));
  endtask

  int codes[14] = '{0, 1, 2, 37, 63, 64, 127, 128, 129, 191, 200, 253, 254, 255};
  int done_count;

  initial begin
    // Reset with the clock running
    $display("logic_tb: reset and startup wait");
    set_input(0);
    #10 rst_n = 1'b0;
    #1 check_reset_values("power-up reset");
    checking = 1'b1;
    en = 1'b1;
    repeat (3) @(negedge clk);
    release_and_convert(0);

    // Every code at 1 MS/s
    $display("logic_tb: every code at 1 MS/s");
    for (int code = 0; code < 256; code++) begin
      convert(code);
      if (code % 64 == 63) $display("logic_tb: codes up to %0d converted, %0d failures so far", code, failures);
    end

    // Spread of codes at 588.2 kS/s
    $display("logic_tb: %0d codes at 588.2 kS/s", $size(codes));
    slow_sample = 1'b1;
    foreach (codes[i]) convert(codes[i]);

    // Constant input at both rates
    $display("logic_tb: constant input, 20 conversions at 1 MS/s and 10 at 588.2 kS/s");
    slow_sample = 1'b0;
    convert(77);
    done_count = 0;
    repeat (20 * FastClocks) begin
      @(negedge clk);
      #1;
      if (done === 1'b1) done_count++;
    end
    if (done_count != 20) fail($sformatf("%0d DONE pulses in 20 conversions at 1 MS/s", done_count));
    slow_sample = 1'b1;
    convert(77);
    done_count = 0;
    repeat (10 * SlowClocks) begin
      @(negedge clk);
      #1;
      if (done === 1'b1) done_count++;
    end
    if (done_count != 10) fail($sformatf("%0d DONE pulses in 10 conversions at 588.2 kS/s", done_count));

    // SLOW_SAMPLE changed inside sampling
    $display("logic_tb: SLOW_SAMPLE changed during sampling");
    slow_sample = 1'b0;
    convert(150);
    wait_sampling();
    slow_sample = 1'b1;
    wait_done();
    if (done_spacing != FastClocks)
      fail($sformatf("conversion took %0d clocks after the change to slow", done_spacing));
    convert(151);
    if (done_spacing != SlowClocks)
      fail($sformatf("slow sampling not taken at the next conversion (%0d clocks)", done_spacing));
    wait_sampling();
    repeat (3) @(negedge clk);
    slow_sample = 1'b0;
    wait_done();
    if (done_spacing != SlowClocks)
      fail($sformatf("conversion took %0d clocks after the change to fast", done_spacing));
    convert(152);
    if (done_spacing != FastClocks)
      fail($sformatf("fast sampling not taken at the next conversion (%0d clocks)", done_spacing));

    // SLOW_SAMPLE changed inside the bit cycles
    $display("logic_tb: SLOW_SAMPLE changed during the bit cycles");
    wait_sampling();
    set_input(153);
    wait_bit_cycles();
    repeat (3) @(negedge clk);
    slow_sample = 1'b1;
    wait_done();
    if (done_spacing != FastClocks)
      fail($sformatf("conversion took %0d clocks after the change to slow", done_spacing));
    convert(154);
    if (done_spacing != SlowClocks)
      fail($sformatf("slow sampling not taken at the next conversion (%0d clocks)", done_spacing));
    wait_sampling();
    set_input(155);
    wait_bit_cycles();
    repeat (5) @(negedge clk);
    slow_sample = 1'b0;
    wait_done();
    if (done_spacing != SlowClocks)
      fail($sformatf("conversion took %0d clocks after the change to fast", done_spacing));
    convert(156);
    if (done_spacing != FastClocks)
      fail($sformatf("fast sampling not taken at the next conversion (%0d clocks)", done_spacing));

    // EN dropped inside the bit cycles
    $display("logic_tb: EN dropped during the bit cycles");
    wait_sampling();
    set_input(99);
    wait_bit_cycles();
    repeat (3) @(negedge clk);
    en = 1'b0;
    done_count = 0;
    repeat (15) begin
      @(negedge clk);
      #1;
      if (done === 1'b1) done_count++;
    end
    if (done_count != 0) fail("DONE while EN is low");
    if (data !== 8'd156) fail($sformatf("DATA %0d while EN is low, expected the last result 156", data));
    en = 1'b1;
    convert(98);
    convert(97);

    // EN dropped inside slow sampling
    $display("logic_tb: EN dropped during slow sampling");
    slow_sample = 1'b1;
    convert(10);
    wait_sampling();
    set_input(11);
    repeat (3) @(negedge clk);
    en = 1'b0;
    done_count = 0;
    repeat (10) begin
      @(negedge clk);
      #1;
      if (done === 1'b1) done_count++;
    end
    if (done_count != 0) fail("DONE while EN is low");
    if (data !== 8'd10) fail($sformatf("DATA %0d while EN is low, expected the last result 10", data));
    en = 1'b1;
    convert(12);
    convert(245);

    // EN low for one clock inside the bit cycles
    $display("logic_tb: EN low for one clock");
    slow_sample = 1'b0;
    wait_sampling();
    set_input(60);
    wait_bit_cycles();
    repeat (2) @(negedge clk);
    en = 1'b0;
    @(negedge clk);
    en = 1'b1;
    convert(61);
    convert(62);

    // RST_N asserted inside the bit cycles
    $display("logic_tb: RST_N asserted during the bit cycles");
    wait_sampling();
    set_input(180);
    wait_bit_cycles();
    #180 rst_n = 1'b0;
    #1 check_reset_values("reset during the bit cycles");
    repeat (4) @(negedge clk);
    #1 check_reset_values("reset held with the clock running");
    release_and_convert(181);
    convert(5);
    convert(128);
    convert(250);

    // RST_N pulse inside slow sampling
    $display("logic_tb: RST_N pulse shorter than a clock during slow sampling");
    slow_sample = 1'b1;
    wait_sampling();
    set_input(40);
    repeat (2) @(posedge clk);
    #20 rst_n = 1'b0;
    #1 check_reset_values("reset pulse during sampling");
    #10 rst_n = 1'b1;
    @(negedge clk);
    #1 check_reset_values("clock after a reset pulse");
    startup_and_convert(41);
    convert(250);

    $display("logic_tb: %0d conversions checked in %0d clocks", conversions, clocks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
