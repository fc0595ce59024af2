// Controller activity at 1 MS/s
`timescale 1ns / 1ps

module flow_activity_tb;

  localparam real Period = 100.0;
  localparam int ResetClocks = 4;
  localparam int ConversionClocks = 10;
  localparam int Conversions = 100;
  localparam int FirstDoneClocks = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic slow_sample = 1'b0;
  logic decision = 1'b0;
  logic phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en, done;
  logic [11:0] dac1, dac2;
  logic [7:0] data;

  logic [15:0] lfsr = 16'hace1;
  string vcd_file;
  int done_count = 0;

  sar_control dut (.*);

  always #(Period / 2) clk = ~clk;

  // Decide 5 ns after CLK falls, as the comparator does, from a 16-bit LFSR
  always @(negedge clk) begin
    if (comp_en) begin
      decision <= #5 lfsr[15];
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    end
  end

  always @(posedge clk) if (done) done_count++;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "flow_activity.vcd";
    $timeformat(-9, 0, " ns", 0);

    // Release reset between edges and convert continuously at 1 MS/s
    repeat (ResetClocks) @(posedge clk);
    #10;
    rst_n = 1'b1;
    en = 1'b1;

    // Start recording just after the edge that ends a conversion
    fork
      @(posedge done);
      begin
        repeat (FirstDoneClocks) @(posedge clk);
        $display("flow_activity_tb: no conversion ended within %0d clocks", FirstDoneClocks);
        $fatal(1);
      end
    join_any
    disable fork;
    #1;
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    done_count = 0;

    // Record whole conversions and check that each one ended
    #(Conversions * ConversionClocks * Period);
    $dumpflush;
    if (done_count != Conversions) begin
      $display("flow_activity_tb: %0d conversions ended, expected %0d", done_count, Conversions);
      $fatal(1);
    end
    $display("flow_activity_tb: recorded %0d conversions from %0t to %0t", Conversions,
             $time - Conversions * ConversionClocks * Period, $time);
    $finish;
  end

endmodule
