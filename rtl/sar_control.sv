// SAR conversion controller
`timescale 1ns / 1ps

module sar_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        slow_sample,
    input  logic        decision,
    output logic        phi_z,
    output logic        phi_s,
    output logic        phi_c,
    output logic        phi_ser,
    output logic        comp_en,
    output logic        trim_en,
    output logic [11:0] dac1,
    output logic [11:0] dac2,
    output logic [7:0]  data,
    output logic        done
);

  localparam logic [5:0] StartupClocks = 6'd50;
  localparam logic [2:0] SlowSampleClocks = 3'd7;

  // Plate bits, most significant first: m4 m2 m1 mt a4 a2 a1 s8 s4 s2 s1 sd
  localparam logic [11:0] Dac1Hold = 12'b0000_1111_1111;
  localparam int unsigned MArray = 11;
  localparam int unsigned AArray = 7;
  localparam logic [4:0] FineStart = 5'd15;

  typedef enum logic [1:0] {
    Zero,
    Sample,
    Convert
  } phase_t;

  phase_t            phase, phase_next;
  logic        [5:0] startup_count;
  logic        [2:0] sample_left, sample_left_next;
  logic        [2:0] step, step_next;
  logic        [6:0] decisions, decisions_next;
  logic        [4:0] fine, fine_next;
  logic        [2:0] split_mask;
  logic       [11:0] dac1_next;
  logic        [7:0] data_next;
  logic              done_next;
  logic        [1:0] split_index;
  logic        [6:0] decisions_shifted;
  logic        [2:0] dac1_msb, dac1_main;

  // Selects read outside the process, which Icarus can't narrow inside always_comb
  assign split_index       = step[1:0];
  assign decisions_shifted = {decisions[5:0], decision};
  assign dac1_msb          = dac1[MArray-:3];
  assign dac1_main         = dac1[AArray-:3];

  // Sequence the phases
  always_comb begin
    phase_next       = phase;
    sample_left_next = sample_left;
    step_next        = step;
    decisions_next   = decisions;
    fine_next        = fine;
    dac1_next        = dac1;
    data_next        = data;
    done_next        = 1'b0;
    split_mask       = 3'b100 >> split_index;

    case (phase)
      Zero: begin
        if (en && startup_count == StartupClocks) begin
          phase_next       = Sample;
          sample_left_next = slow_sample ? SlowSampleClocks : 3'd0;
        end
      end

      Sample: begin
        if (sample_left == 3'd0) begin
          phase_next = Convert;
          step_next  = 3'd0;
          fine_next  = FineStart;
          dac1_next  = Dac1Hold;
        end else begin
          sample_left_next = sample_left - 3'd1;
        end
      end

      Convert: begin
        decisions_next = decisions_shifted;
        step_next      = step + 3'd1;

        if (step == 3'd7) begin
          phase_next = Zero;
          data_next  = {decisions, decision};
          done_next  = 1'b1;
        end else if (step < 3'd3) begin
          // Split step: raise an m-array cap or drop the matching a-array cap
          if (decision) dac1_next[MArray-:3] = dac1_msb | split_mask;
          else dac1_next[AArray-:3] = dac1_main & ~split_mask;
        end else begin
          // Fine step: DAC1's {mt, s8..s1} is the binary code of 15 + f
          if (decision) fine_next = fine + (5'd8 >> (step - 3'd3));
          else fine_next = fine - (5'd8 >> (step - 3'd3));
          {dac1_next[8], dac1_next[4:1]} = fine_next;
        end
      end

      default: phase_next = Zero;
    endcase

    // Drop to zero at once when disabled
    if (!en) begin
      phase_next = Zero;
      done_next  = 1'b0;
      data_next  = data;
    end
  end

  // Register the state and every output
  // The release of rst_n can land near a clock edge. Only startup_count[0]
  // changes at the first edge after it, so a late release costs one clock of
  // waiting and never leaves the state inconsistent.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= Zero;
      startup_count <= '0;
      sample_left   <= '0;
      step          <= '0;
      decisions     <= '0;
      fine          <= FineStart;
      phi_z         <= 1'b1;
      phi_s         <= 1'b0;
      phi_c         <= 1'b1;
      phi_ser       <= 1'b1;
      comp_en       <= 1'b0;
      trim_en       <= 1'b0;
      dac1          <= '0;
      dac2          <= '0;
      data          <= '0;
      done          <= 1'b0;
    end else begin
      if (startup_count != StartupClocks) startup_count <= startup_count + 6'd1;
      phase       <= phase_next;
      sample_left <= sample_left_next;
      step        <= step_next;
      decisions   <= decisions_next;
      fine        <= fine_next;
      data        <= data_next;
      done        <= done_next;

      phi_z       <= phase_next == Zero;
      phi_s       <= phase_next == Sample;
      phi_c       <= phase_next != Sample;
      phi_ser     <= phase_next != Convert;
      comp_en     <= phase_next == Convert;
      trim_en     <= phase_next == Convert;

      // DAC2 is the complement of DAC1 outside zero, and both are empty in zero
      case (phase_next)
        Zero: begin
          dac1 <= '0;
          dac2 <= '0;
        end
        Sample: begin
          dac1 <= '0;
          dac2 <= '1;
        end
        default: begin
          dac1 <= dac1_next;
          dac2 <= ~dac1_next;
        end
      endcase
    end
  end

endmodule
