// Reset test of the controller
`timescale 1ns / 1ps

module reset_tb;

  localparam int Outputs = 39;

  logic clk, rst_n, en, slow_sample, decision;
  logic phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en, done;
  logic [11:0] dac1, dac2;
  logic [7:0] data;

  sar_control dut (.*);

  logic [Outputs-1:0] unknown_seen = '0;
  int looks = 0;
  int seed = 7;

  // Name of output bit i, most significant first as in the concatenation below
  function automatic string output_name(input int i);
    string names[6] = '{"phi_z", "phi_s", "phi_c", "phi_ser", "comp_en", "trim_en"};
    int from_top = Outputs - 1 - i;
    if (from_top < 6) return names[from_top];
    if (from_top < 18) return $sformatf("dac1[%0d]", 17 - from_top);
    if (from_top < 30) return $sformatf("dac2[%0d]", 29 - from_top);
    if (from_top < 38) return $sformatf("data[%0d]", 37 - from_top);
    return "done";
  endfunction

  // Record every output bit that is X or Z, each compared on its own for Icarus
  task automatic look(input string when);
    logic [Outputs-1:0] outputs = {phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en, dac1, dac2, data, done};
    string names = "";
    looks++;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown_seen[i]) names = {names, " ", output_name(i)};
        unknown_seen[i] = 1'b1;
      end
    if (names != "") $display("UNKNOWN %s:%s", when, names);
  endtask

  // Draw 0, 1 or X
  function automatic logic random_level();
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic scramble_inputs();
    en = random_level();
    slow_sample = random_level();
    decision = random_level();
  endtask

  initial begin
    // Assert reset with every other input unknown
    $display("reset_tb: reset with the clock and every input unknown");
    #10 rst_n = 1'b0;
    #1 look("reset, inputs unknown");

    // Toggle the clock and the inputs through X while reset is held
    $display("reset_tb: clock and inputs toggling through X during reset");
    repeat (40) begin
      #20 clk = random_level();
      scramble_inputs();
      #1 look("reset, inputs toggling");
    end
    repeat (20) begin
      #50 clk = 1'b0;
      scramble_inputs();
      #1 look("reset, clock falling");
      #50 clk = 1'b1;
      #1 look("reset, clock rising");
    end

    // Release with EN low, which must hold every output known
    $display("reset_tb: released with EN low and the other inputs toggling");
    #20 rst_n = 1'b1;
    en = 1'b0;
    repeat (60) begin
      #50 clk = 1'b0;
      slow_sample = random_level();
      decision = random_level();
      #1 look("released, EN low");
      #50 clk = 1'b1;
      #1 look("released, EN low");
    end

    // Convert on an unknown comparator, then reset in the middle
    $display("reset_tb: reset asserted while converting with an unknown decision");
    en = 1'b1;
    slow_sample = 1'b0;
    decision = 1'bx;
    repeat (75) begin
      #50 clk = 1'b0;
      #50 clk = 1'b1;
    end
    #20 rst_n = 1'b0;
    #1 look("reset during a conversion");
    repeat (20) begin
      #50 clk = ~clk;
      scramble_inputs();
      #1 look("reset after a conversion, inputs toggling");
    end

    $display("reset_tb: %0d looks at the outputs", looks);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
