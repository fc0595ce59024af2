// Model testbench: converts a stimulus and writes the codes
`timescale 1ns / 1ps

module model_tb;

  localparam real Pi = 3.14159265358979;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, slow_sample = 1'b0;
  logic [4:0] trim;
  logic [7:0] data;
  logic done;
  real vin = 0.0;

  string stimulus, codes_path, inputs_path;
  integer conversions, started = 0, finished = 0, clocks = 0, codes_file, trim_code;
  real low_v, high_v, centre_v, amplitude_v, cycles;
  real list_vin[$];
  integer list_slow[$];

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

  always #50 clk = ~clk;

  // Input of conversion n, held from the start of its sampling
  function automatic real input_of(integer n);
    if (stimulus == "ramp") return low_v + (high_v - low_v) * n / conversions;
    if (stimulus == "sine") return centre_v + amplitude_v * $sin(2.0 * Pi * cycles * n / conversions);
    return list_vin[n];
  endfunction

  // Read the stimulus
  initial begin
    integer file, fields, slow;
    real value;

    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_tb: no +stimulus");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: no +codes");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "model_tb: no +trim");
    trim = trim_code[4:0];
    if (stimulus == "ramp") begin
      if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_tb: no +conversions");
      if (!$value$plusargs("low_v=%f", low_v) || !$value$plusargs("high_v=%f", high_v))
        $fatal(1, "model_tb: a ramp needs +low_v and +high_v");
    end else if (stimulus == "sine") begin
      if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_tb: no +conversions");
      if (!$value$plusargs("cycles=%f", cycles) || !$value$plusargs("centre_v=%f", centre_v)
          || !$value$plusargs("amplitude_v=%f", amplitude_v))
        $fatal(1, "model_tb: a sine needs +cycles, +centre_v and +amplitude_v");
    end else if (stimulus == "list") begin
      if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_tb: no +inputs");
      file = $fopen(inputs_path, "r");
      if (file == 0) $fatal(1, "model_tb: cannot open %s", inputs_path);
      while (!$feof(file)) begin
        fields = $fscanf(file, "%f %d\n", value, slow);
        if (fields != 2) $fatal(1, "model_tb: unread line in %s", inputs_path);
        list_vin.push_back(value);
        list_slow.push_back(slow);
      end
      $fclose(file);
      conversions = list_vin.size();
      slow_sample = list_slow[0] != 0;
    end else $fatal(1, "model_tb: unknown stimulus %s", stimulus);
    if (conversions < 1) $fatal(1, "model_tb: no conversions");

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model_tb: cannot write %s", codes_path);

    // Release reset and convert
    #130 rst_n = 1'b1;
    en = 1'b1;
  end

  // Set each conversion's input as its sampling starts, and the next one's mode
  always @(posedge dut.control.phi_s) begin
    vin = input_of(started);
    if (stimulus == "list" && started + 1 < conversions) slow_sample = list_slow[started+1] != 0;
    started++;
  end

  // Write every code
  always @(posedge clk) begin
    clocks++;
    if (done) begin
      $fdisplay(codes_file, "%0d", data);
      finished++;
      if (finished == conversions) begin
        $fclose(codes_file);
        $display("model_tb: %0d conversions", finished);
        $finish;
      end
    end
    if (clocks > 20 * conversions + 200) $fatal(1, "model_tb: %0d of %0d conversions after %0d clocks", finished, conversions, clocks);
  end

endmodule
