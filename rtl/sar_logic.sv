// SAR control logic

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       sample,
    output logic       clk_cmp,
    output logic       low_noise,
    output logic       phi1,
    output logic       phi2,
    output logic       reset,
    output logic       residue_off,
    output logic [8:0] up_p,
    output logic [8:0] dn_p,
    output logic [8:0] up_n,
    output logic [8:0] dn_n,
    output logic [8:0] dout,
    output logic       dvalid
);

  logic       reset_meta;
  logic       reset_n;
  logic       test_meta;
  logic       test_sync;
  logic       test_mode;
  logic [3:0] cycle;
  logic [3:0] next_cycle;

  logic       sample_rise;
  logic       low_noise_rise;
  logic       phi1_rise;
  logic       phi2_rise;
  logic       plate_enable;

  logic       sample_fall;
  logic       low_noise_fall;
  logic       phi1_fall;
  logic       phi2_fall;
  logic       compare_enable;
  logic [8:0] plate_down;
  logic [8:0] plate_up;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // Synchronise test
  // Clear on rst_n rather than reset_n, so test is already known when the
  // first frame starts.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end

  // Count cycles of the frame
  // Reset leaves the counter in cycle 15, so cycle 0 starts on the third
  // rising edge after rst_n rises.
  assign next_cycle = cycle + 4'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cycle <= 4'd15;
    else          cycle <= next_cycle;

  // Rising-edge phase flops
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test_mode      <= 1'b0;
      reset          <= 1'b1;
      sample_rise    <= 1'b0;
      low_noise_rise <= 1'b0;
      phi1_rise      <= 1'b0;
      phi2_rise      <= 1'b0;
      plate_enable   <= 1'b0;
      dout           <= 9'd0;
      dvalid         <= 1'b0;
    end else begin
      if (next_cycle == 4'd0) begin
        test_mode <= test_sync;
        reset     <= test_sync;
      end

      sample_rise    <= next_cycle <= 4'd2;
      low_noise_rise <= !test_mode && (next_cycle == 4'd10 || next_cycle == 4'd11);
      phi1_rise      <= !test_mode && next_cycle == 4'd13;
      phi2_rise      <= !test_mode && next_cycle == 4'd14;
      plate_enable   <= next_cycle != 4'd15;

      if (next_cycle == 4'd12) dout <= plate_down;
      dvalid <= next_cycle == 4'd12;
    end

  // Falling-edge phase flops
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      sample_fall    <= 1'b0;
      low_noise_fall <= 1'b0;
      phi1_fall      <= 1'b0;
      phi2_fall      <= 1'b0;
      compare_enable <= 1'b0;
    end else begin
      sample_fall    <= cycle == 4'd15 || cycle <= 4'd1;
      low_noise_fall <= cycle == 4'd10 || cycle == 4'd11;
      phi1_fall      <= cycle == 4'd12;
      phi2_fall      <= cycle == 4'd13;
      compare_enable <= cycle >= 4'd2 && cycle <= 4'd10;
    end

  // Latch decisions and switch plates
  // A comparator that has not decided (cmp_p equal to cmp_n) counts as 0.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      plate_down <= 9'd0;
      plate_up   <= 9'd0;
    end else if (cycle == 4'd15) begin
      plate_down <= 9'd0;
      plate_up   <= 9'd0;
    end else begin
      for (int k = 0; k < 9; k++)
        if (cycle == 4'(11 - k)) begin
          if (cmp_p && !cmp_n) begin
            plate_down[k] <= 1'b1;
            plate_up[k]   <= 1'b0;
          end else begin
            plate_down[k] <= 1'b0;
            plate_up[k]   <= 1'b1;
          end
        end
    end

  // Combine edge pairs
  // Each output is the AND of a rising-edge and a falling-edge flop whose
  // transitions are half a cycle apart, so only one input moves at a time and
  // the gate cannot glitch.
  assign sample      = sample_rise & sample_fall;
  assign low_noise   = low_noise_rise & low_noise_fall;
  assign phi1        = phi1_rise & phi1_fall;
  assign phi2        = phi2_rise & phi2_fall;
  assign residue_off = test_mode;

  // Gate the comparator clock
  // compare_enable changes only on the falling edge, while clk is low.
  assign clk_cmp = clk & compare_enable;

  // Drive plates
  assign dn_p = plate_down & {9{plate_enable}};
  assign up_n = plate_down & {9{plate_enable}};
  assign up_p = plate_up & {9{plate_enable}};
  assign dn_n = plate_up & {9{plate_enable}};

endmodule
