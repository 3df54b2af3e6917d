// Reset test of the counter: from power-up with unknown inputs, no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module counter_reset;

  localparam real PERIOD = 10000.0;            // 100 kHz (ns)
  localparam int WINDOW = 256;

  // INPUTS
  // Every input, the clock included, is unknown at power-up
  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic long = 1'bx;
  logic bitstream = 1'bx;
  logic clock_on = 1'b0;

  always #(PERIOD / 2) if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  logic [9:0] code;
  logic       ready;

  sugrel_counter counter (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (start),
      .long     (long),
      .bitstream(bitstream),
      .code     (code),
      .ready    (ready)
  );

  // SAMPLING
  // Both clock edges from the assertion of reset on; every output bit that is X or Z counts once
  logic sampling = 1'b0;
  int   samples = 0;
  int   unknown_outputs = 0;
  int   unknown;
  int   ready_rises = 0;
  logic ready_before = 1'b0;

  always @(clk) begin
    if (sampling && (clk === 1'b0 || clk === 1'b1)) begin
      #1;
      samples++;
      unknown = $countbits({code, ready}, 1'bx, 1'bz);
      // the first hundred are listed
      if (unknown != 0 && unknown_outputs < 100)
        $display("unknown output at %0d ns: code %b, ready %b", $time, code, ready);
      unknown_outputs += unknown;
      if (ready === 1'b1 && ready_before !== 1'b1) ready_rises++;
      ready_before = ready;
    end
  end

  // SEQUENCE
  logic [15:0] lfsr = 16'h1d2b;

  initial begin
    // power-up with nothing driven, then the clock starts with the other inputs still unknown
    #(3 * PERIOD);
    clock_on = 1'b1;
    #(4.3 * PERIOD);

    // reset asserted while start, long and bitstream are unknown
    rst_n = 1'b0;
    sampling = 1'b1;
    #(4 * PERIOD);

    // legal levels, then release away from a rising edge
    @(negedge clk);
    start = 1'b0;
    long = 1'b0;
    bitstream = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // one whole 256-clock window on a pseudo-random bitstream, and a few clocks after it
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (WINDOW + 8) begin
      @(negedge clk);
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      bitstream = lfsr[0];
    end

    // a test that never saw a window end has not shown the outputs after reset
    if (ready_rises != 1) $fatal(1, "ready rose %0d times over one window", ready_rises);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
