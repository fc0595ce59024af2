// sar_control wrapper for d_cosim
`timescale 1ns / 1ps

// ngspice gives the first node of a bridge vector to the most significant bit
// of the first port. The outputs are split in two ports because the Icarus
// shim of d_cosim carries at most 32 bits a port. In the netlist they still
// form one output vector, {phases, plates}.
module sar_control_cosim (
    input  logic [4:0]  pins_in,
    output logic [14:0] phases,
    output logic [23:0] plates
);

  logic        clk, rst_n, en, slow_sample, decision;
  logic        phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en, done;
  logic [11:0] dac1, dac2;
  logic [7:0]  data;

  assign {clk, rst_n, en, slow_sample, decision} = pins_in;

  sar_control control (.*);

  assign phases = {data, done, phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en};
  assign plates = {dac1, dac2};

endmodule
