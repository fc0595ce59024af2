// dhasar real-number model, whole converter
`timescale 1ns / 1ps

module dhasar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       slow_sample,
    input  logic [4:0] trim,
    input  real        vin,
    output logic [7:0] data,
    output logic       done
);

  logic phi_z, phi_s, phi_c, phi_ser, comp_en, trim_en, decision;
  logic [11:0] dac1, dac2;

  sar_control control (
      .clk,
      .rst_n,
      .en,
      .slow_sample,
      .decision,
      .phi_z,
      .phi_s,
      .phi_c,
      .phi_ser,
      .comp_en,
      .trim_en,
      .dac1,
      .dac2,
      .data,
      .done
  );

  dhasar_analog_model analog (
      .clk,
      .vin,
      .phi_z,
      .phi_s,
      .phi_ser,
      .comp_en,
      .trim_en,
      .dac1,
      .dac2,
      .trim,
      .decision
  );

endmodule
