// Wraps the counter in one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module sugrel_counter_cosim (
    input  logic [4:0]  pins_in,   // {bitstream, long, start, rst_n, clk}
    output logic [10:0] pins_out   // {ready, code[9:0]}
);

  logic [9:0] code;
  logic       ready;

  sugrel_counter counter (
      .clk      (pins_in[0]),
      .rst_n    (pins_in[1]),
      .start    (pins_in[2]),
      .long     (pins_in[3]),
      .bitstream(pins_in[4]),
      .code     (code),
      .ready    (ready)
  );

  assign pins_out = {ready, code};

endmodule
