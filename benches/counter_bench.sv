// Self-checking bench of the counter on known bitstreams and on the model's own bitstream.
`timescale 1ns / 1ps

module counter_bench;

  // The window opens at the rising edge that samples start (edge 0) and counts the bit at each of the
  // next 256 or 1024 rising edges. The code and ready change at the last of them, and the code is held
  // until the next window ends. Start is ignored while a window is open, up to and including its last
  // edge, and start high at the edge after it opens the next window at once. Reset clears code and
  // ready at once and leaves no window open: the counter then waits for a new start.

  localparam real PERIOD = 10000.0;            // 100 kHz (ns)
  localparam int MAX_CLOCKS = 20000;           // watchdog
  localparam int MAX_CODE = 1023;

  // CLOCK AND CONTROLS
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic long = 1'b0;
  logic sent_bit = 1'b0;                       // known bitstream into the direct counter
  int   clocks_run = 0;

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge clk) clocks_run++;

  // DIRECT COUNTER
  logic [9:0] code;
  logic       ready;

  sugrel_counter counter (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (start),
      .long     (long),
      .bitstream(sent_bit),
      .code     (code),
      .ready    (ready)
  );

  // MODEL
  // Both elements at 10 kOhm with 150 mV across, so 15 uA each at zero strain
  real        vdd = 1.5;
  real        vhold = 1.35;
  real        ina = 15e-6;
  real        inb = 15e-6;
  real        ibias = 2e-6;
  real        irefp = 200e-9;
  real        irefn = 200e-9;
  real        vint;
  logic [6:0] trim = 7'd64;
  logic       model_bit;
  logic [9:0] model_code;
  logic       model_ready;

  sugrel_model model (
      .vdd      (vdd),
      .vhold    (vhold),
      .ina      (ina),
      .inb      (inb),
      .ibias    (ibias),
      .irefp    (irefp),
      .irefn    (irefn),
      .clk      (clk),
      .trim     (trim),
      .rst_n    (rst_n),
      .start    (start),
      .long     (long),
      .bitstream(model_bit),
      .code     (model_code),
      .ready    (model_ready),
      .vint     (vint)
  );

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %0d: %s (at %0d ns, clock %0d)", failures, what, $time, clocks_run);
    end
  endtask

  function automatic int saturated(input int ones);
    return ones > MAX_CODE ? MAX_CODE : ones;
  endfunction

  // PATTERNS
  // pattern[0] is sent at the start edge, so a window that opens a clock early counts a bit that the
  // reference does not; one that ends a clock late fails the ready check at the last edge
  typedef enum {ZEROS, ONES, ALTERNATE, RANDOM, ENDS, OUTSIDE, ONE_ZERO} kind_t;

  logic pattern[0:1025];
  logic [15:0] lfsr = 16'hace1;

  function automatic logic next_random();
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    return lfsr[0];
  endfunction

  task automatic fill(input kind_t kind, input int clocks);
    for (int k = 0; k <= 1025; k++) begin
      case (kind)
        ZEROS:     pattern[k] = 1'b0;
        ONES:      pattern[k] = 1'b1;
        ALTERNATE: pattern[k] = k[0];
        RANDOM:    pattern[k] = next_random();
        ENDS:      pattern[k] = (k == 0 || k == 1 || k == clocks);
        OUTSIDE:   pattern[k] = (k == 0);
        ONE_ZERO:  pattern[k] = (k != clocks / 2);
      endcase
    end
  endtask

  // Ones of the model's bitstream at a sampling edge; an unknown bit is a failure
  task automatic take_model_bit(inout int ones, input string name);
    if (model_bit === 1'b1) ones++;
    else check(model_bit === 1'b0, $sformatf("%s: the model's bitstream is %b at a sampling edge", name, model_bit));
  endtask

  // WINDOW
  // Runs one window from its start edge to its last edge and checks both counters after every edge.
  // start_inside >= 0 raises start for three clocks from that clock of the window, and flip_long
  // inverts long at mid-window; neither may change the window.
  task automatic window(input string name, input kind_t kind, input int clocks, input int start_inside = -1,
                        input bit flip_long = 1'b0);
    int sent_ones;
    int model_ones;
    logic [9:0] held;
    logic [9:0] model_held;
    sent_ones = 0;
    model_ones = 0;
    held = code;
    model_held = model_code;
    fill(kind, clocks);
    for (int k = 0; k <= clocks; k++) begin
      @(negedge clk);
      sent_bit = pattern[k];
      start = (k == 0) || (start_inside >= 0 && k >= start_inside && k < start_inside + 3);
      if (k == 0) long = (clocks == 1024);
      else if (flip_long && k == clocks / 2) long = ~long;

      @(posedge clk);
      if (k >= 1) begin
        sent_ones += sent_bit;
        take_model_bit(model_ones, name);
      end

      #(PERIOD / 4);
      if (k < clocks) begin
        check(ready === 1'b0, $sformatf("%s: ready is %b after clock %0d of %0d", name, ready, k, clocks));
        check(code === held, $sformatf("%s: code moved from %0d to %0d during the window", name, held, code));
        check(model_ready === 1'b0, $sformatf("%s: the model's ready is %b after clock %0d of %0d", name,
                                              model_ready, k, clocks));
        check(model_code === model_held, $sformatf("%s: the model's code moved from %0d to %0d during the window",
                                                   name, model_held, model_code));
      end else begin
        check(ready === 1'b1, $sformatf("%s: ready is %b at the end of the window", name, ready));
        check(code === saturated(sent_ones), $sformatf("%s: code %0d, %0d ones sent", name, code, sent_ones));
        check(model_ready === 1'b1, $sformatf("%s: the model's ready is %b at the end of the window", name,
                                              model_ready));
        check(model_code === saturated(model_ones), $sformatf("%s: the model's code %0d, %0d ones in its bitstream",
                                                              name, model_code, model_ones));
      end
    end
    $display("%s: %0d clocks, code %0d for %0d ones sent, model code %0d for %0d ones", name, clocks, code,
             sent_ones, model_code, model_ones);
  endtask

  // Clocks with start low: both counters must hold their code and ready
  task automatic idle(input string name, input int clocks);
    logic [9:0] held;
    logic held_ready;
    logic [9:0] model_held;
    logic model_held_ready;
    held = code;
    held_ready = ready;
    model_held = model_code;
    model_held_ready = model_ready;
    for (int k = 0; k < clocks; k++) begin
      @(negedge clk);
      start = 1'b0;
      sent_bit = next_random();
      @(posedge clk);
      #(PERIOD / 4);
      check(code === held && ready === held_ready,
            $sformatf("%s: idle counter moved to code %0d, ready %b", name, code, ready));
      check(model_code === model_held && model_ready === model_held_ready,
            $sformatf("%s: idle model counter moved to code %0d, ready %b", name, model_code, model_ready));
    end
  endtask

  // Reset during a window: code and ready clear at once, and no window is left open
  task automatic reset_inside(input string name, input int clocks, input int at);
    fill(ONES, clocks);
    for (int k = 0; k < at; k++) begin
      @(negedge clk);
      sent_bit = pattern[k];
      start = (k == 0);
      if (k == 0) long = (clocks == 1024);
    end
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check(code === 10'd0 && ready === 1'b0, $sformatf("%s: code %0d, ready %b in reset", name, code, ready));
    check(model_code === 10'd0 && model_ready === 1'b0,
          $sformatf("%s: the model's code %0d, ready %b in reset", name, model_code, model_ready));
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    idle($sformatf("%s, after reset", name), clocks + 8);
    check(code === 10'd0 && ready === 1'b0, $sformatf("%s: code %0d, ready %b after reset", name, code, ready));
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(code === 10'd0 && ready === 1'b0, $sformatf("code %0d, ready %b in reset", code, ready));
    check(model_code === 10'd0 && model_ready === 1'b0,
          $sformatf("the model's code %0d, ready %b in reset", model_code, model_ready));
    @(negedge clk);
    rst_n = 1'b1;
    idle("after reset", 4);

    // 256 clocks
    window("256 zeros", ZEROS, 256);
    idle("after 256 zeros", 3);
    window("256 ones", ONES, 256);
    idle("after 256 ones", 3);
    window("256 alternate", ALTERNATE, 256);
    idle("after 256 alternate", 3);
    window("256 ends", ENDS, 256);
    window("256 outside, back to back", OUTSIDE, 256);
    window("256 random, back to back", RANDOM, 256);
    idle("after 256 random", 3);

    // 1024 clocks
    window("1024 random", RANDOM, 1024);
    idle("after 1024 random", 3);
    window("1024 ends", ENDS, 1024);
    idle("after 1024 ends", 3);
    window("1024 alternate", ALTERNATE, 1024);

    // SATURATION
    window("1024 ones, back to back", ONES, 1024);
    idle("after 1024 ones", 3);
    window("1024 ones but one", ONE_ZERO, 1024);
    idle("after 1024 ones but one", 3);

    // START AND LONG DURING A WINDOW
    window("256 start inside", RANDOM, 256, 100);
    window("256 start over the last clocks", RANDOM, 256, 255);
    idle("after start over the last clocks", 3);
    window("256 long flipped", RANDOM, 256, -1, 1'b1);
    idle("after long flipped", 3);
    window("1024 long flipped", RANDOM, 1024, -1, 1'b1);
    idle("after 1024 long flipped", 3);

    // RESET DURING A WINDOW
    reset_inside("reset in a 256 window", 256, 100);
    window("256 random after reset", RANDOM, 256);
    idle("after 256 random after reset", 3);
    reset_inside("reset in a 1024 window", 1024, 700);
    window("1024 random after reset", RANDOM, 1024);

    // MODEL AT -1% AND +1%
    // The active element's current falls as its resistance rises with strain
    ina = 15e-6 / 1.01;
    idle("settle at +1%", 64);
    window("256 model at +1%", RANDOM, 256);
    window("1024 model at +1%, back to back", RANDOM, 1024);
    ina = 15e-6 / 0.99;
    idle("settle at -1%", 64);
    window("256 model at -1%", RANDOM, 256);
    window("1024 model at -1%, back to back", RANDOM, 1024);
    idle("after the model at -1%", 3);

    $display("checks = %0d", checks);
    $display("clocks = %0d", clocks_run);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(PERIOD * MAX_CLOCKS);
    $display("FAIL: the sequence did not end within %0d clocks", MAX_CLOCKS);
    $fatal(1, "watchdog");
  end

endmodule
