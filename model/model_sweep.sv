// Trims the model at the zero-strain element currents, then counts one window at each pair of a list.
`timescale 1ns / 1ps

module model_sweep;

  localparam real PERIOD = 10000.0;  // ns
  localparam int  SETTLE = 16;       // clocks before each window

  real vdd = 1.5, vhold = 1.35, ibias = 2e-6, irefp = 200e-9, irefn = 200e-9;
  real ina = 15e-6, inb = 15e-6;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, long = 1'b0;
  logic [6:0] trim = 7'd64;
  logic bitstream, ready;
  logic [9:0] code;
  real vint;

  sugrel_model dut (
      .vdd(vdd), .vhold(vhold), .ina(ina), .inb(inb), .ibias(ibias), .irefp(irefp), .irefn(irefn),
      .clk(clk), .trim(trim), .rst_n(rst_n), .start(start), .long(long),
      .bitstream(bitstream), .code(code), .ready(ready), .vint(vint));

  // clk rises at (k + 0.5) periods, as in the channel's benches
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // WINDOW EXTREMES OF VINT
  real vint_high = -1e30, vint_low = 1e30;
  bit  in_window = 1'b0;
  always @(vint) if (in_window) begin
    if (vint > vint_high) vint_high = vint;
    if (vint < vint_low) vint_low = vint;
  end

  // TRIM
  // The code whose summing-node current, averaged over the two bit states, is nearest zero
  task automatic trim_at_zero(input real active, input real other);
    real average, best = 1e30, best_average = 0.0;
    int chosen = 0;
    for (int setting = 0; setting < 128; setting++) begin
      average = 0.5 * (dut.summing_current(1'b1, active, other, irefp, irefn, setting[6:0])
                       + dut.summing_current(1'b0, active, other, irefp, irefn, setting[6:0]));
      if ($abs(average) < best) begin
        best = $abs(average);
        best_average = average;
        chosen = setting;
      end
    end
    trim = chosen[6:0];
    $display("trim_code = %0d", chosen);
    $display("trim_residual_na = %.6f", best_average * 1e9);
  endtask

  // ONE WINDOW
  // start changes a quarter period after a falling edge, away from every edge the model acts on
  task automatic window(input int index);
    repeat (SETTLE) @(negedge clk);
    #(PERIOD / 4);
    start = 1'b1;
    @(negedge clk);
    #(PERIOD / 4);
    start = 1'b0;
    vint_high = -1e30;
    vint_low = 1e30;
    in_window = 1'b1;
    @(posedge ready);
    in_window = 1'b0;
    $display("count_%0d = %0d", index, code);
    $display("vint_high_%0d = %.6f", index, vint_high);
    $display("vint_low_%0d = %.6f", index, vint_low);
  endtask

  initial begin
    string path;
    int file, found, index;
    real trim_a, trim_b, a, b;
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "no +inputs=PATH");
    if (!$value$plusargs("trim_a=%f", trim_a)) $fatal(1, "no +trim_a=CURRENT");
    if (!$value$plusargs("trim_b=%f", trim_b)) $fatal(1, "no +trim_b=CURRENT");
    if (!$value$plusargs("iref=%f", irefp)) $fatal(1, "no +iref=CURRENT");
    irefn = irefp;
    if ($test$plusargs("long")) long = 1'b1;
    ina = trim_a;
    inb = trim_b;
    wait (dut.loaded);
    trim_at_zero(trim_a, trim_b);

    #(2.25 * PERIOD);
    rst_n = 1'b1;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    index = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, " %f %f ", a, b);
      if (found == -1 || (found == 0 && $feof(file))) break;
      if (found != 2) $fatal(1, "garbled input line %0d in %s", index, path);
      ina = a;
      inb = b;
      window(index);
      index++;
    end
    $fclose(file);
    if (index == 0) $fatal(1, "no inputs in %s", path);
    $display("windows = %0d", index);
    $finish;
  end

endmodule
