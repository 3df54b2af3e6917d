// Counts the ones of the modulator's bitstream over a 256- or 1024-clock window.
`timescale 1ns / 1ps

module sugrel_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,      // sampled on the rising edge of clk
    input  logic       long,       // 1: 1024-clock window, 0: 256
    input  logic       bitstream,  // the channel's bit
    output logic [9:0] code,
    output logic       ready
);

  logic        busy;
  logic [9:0]  remaining;
  logic [10:0] count;
  logic [10:0] count_next;

  // SATURATING COUNT
  always_comb begin
    count_next = count + {10'd0, bitstream};
    if (count_next > 11'd1023) count_next = 11'd1023;
  end

  // WINDOW
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      remaining <= '0;
      count     <= '0;
      code      <= '0;
      ready     <= 1'b0;
    end else if (!busy) begin
      if (start) begin
        busy      <= 1'b1;
        remaining <= long ? 10'd1023 : 10'd255;
        count     <= '0;
        ready     <= 1'b0;
      end
    end else begin
      count <= count_next;
      if (remaining == '0) begin
        busy  <= 1'b0;
        code  <= count_next[9:0];
        ready <= 1'b1;
      end else begin
        remaining <= remaining - 10'd1;
      end
    end
  end

endmodule
