// Real-number model of the Sugrel channel, with the counter's RTL in the loop.
`timescale 1ns / 1ps

module sugrel_model (
    input  real        vdd,        // supply (V)
    input  real        vhold,      // hold level of both element pins (V)
    input  real        ina,        // active element's current into its pin (A)
    input  real        inb,        // reference element's current into its pin (A)
    input  real        ibias,      // bias current into ibias (A)
    input  real        irefp,      // reference current sourced into irefp (A)
    input  real        irefn,      // reference current sunk from irefn (A)
    input  logic       clk,        // 100 kHz
    input  logic [6:0] trim,       // t6..t0
    input  logic       rst_n,      // counter
    input  logic       start,
    input  logic       long,
    output logic       bitstream,
    output logic [9:0] code,
    output logic       ready,
    output real        vint        // integrator output (V), for plots and checks
);

  // PARAMETERS
  // Defaults are the plan's nominal values, with no clock-phase delay, a 20 ns flop delay and no charge at
  // a change of bit, which the plan leaves open. A file named by +params=PATH must give every one of them.
  localparam int COUNT = 25;
  string names [COUNT] = '{
      "buffer_gain", "buffer_offset_na",
      "dac_zero_na", "dac_bit0_na", "dac_bit1_na", "dac_bit2_na", "dac_bit3_na", "dac_bit4_na",
      "dac_bit5_na", "dac_bit6_na",
      "ref_p_gain", "ref_n_gain",
      "c_int_pf", "ota_gain_db", "ota_balance_v", "ota_swing_low_v", "ota_swing_high_v",
      "sum_conductance_ns",
      "vth_v", "comparator_offset_mv",
      "phi1_rise_ns", "phi1_fall_ns", "bit_delay_ns",
      "q_rise_fc", "q_fall_fc"};
  real values [COUNT] = '{
      1.0, 0.0,
      -1004.8, 15.7, 31.4, 62.8, 125.6, 251.2, 502.4, 1004.8,
      1.0, 1.0,
      20.0, 60.0, 1.15, 0.2, 1.3,
      0.0,
      0.95, 0.0,
      0.0, 0.0, 20.0,
      0.0, 0.0};

  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real p(input string name);
    return values[index_of(name)];
  endfunction

  task automatic load_parameters(input string path);
    int  file;
    int  found;
    int  index;
    bit  seen [COUNT];
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, " %s %f ", name, value);
      if (found == -1 || (found == 0 && $feof(file))) break;
      if (found != 2) $fatal(1, "garbled line in %s after %0d parameters", path, index);
      index = index_of(name);
      if (index < 0) $fatal(1, "unknown parameter %s in %s", name, path);
      if (seen[index]) $fatal(1, "parameter %s given twice in %s", name, path);
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(file);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "parameter %s missing from %s", names[i], path);
  endtask

  // DERIVED CONSTANTS (SI)
  real c_int, gain, balance, swing_low, swing_high, conductance, threshold;
  real rise_delay, fall_delay, q_rise, q_fall;
  bit  loaded = 1'b0;

  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) load_parameters(path);
    c_int       = p("c_int_pf") * 1e-12;
    gain        = 10.0 ** (p("ota_gain_db") / 20.0);
    balance     = p("ota_balance_v");
    swing_low   = p("ota_swing_low_v");
    swing_high  = p("ota_swing_high_v");
    conductance = p("sum_conductance_ns") * 1e-9;
    threshold   = p("vth_v") + p("comparator_offset_mv") * 1e-3;
    rise_delay  = p("phi1_rise_ns");
    fall_delay  = p("phi1_fall_ns") + p("bit_delay_ns");
    q_rise      = p("q_rise_fc") * 1e-15;
    q_fall      = p("q_fall_fc") * 1e-15;
    if (c_int <= 0.0 || gain <= 1.0 || swing_low >= swing_high)
      $fatal(1, "integrator parameters out of range");
    if (rise_delay < 0.0 || fall_delay < 0.0) $fatal(1, "negative delay");
    loaded = 1'b1;
  end

  // SUMMING NODE CURRENT
  // Every current is counted into the summing node.
  function automatic real dac_current(input logic [6:0] setting);
    real total = p("dac_zero_na");
    for (int k = 0; k < 7; k++) if (setting[k]) total += values[index_of($sformatf("dac_bit%0d_na", k))];
    return total * 1e-9;
  endfunction

  function automatic real summing_current(input logic decision, input real a, input real b,
                                          input real p_pin, input real n_pin, input logic [6:0] setting);
    real buffer    = p("buffer_gain") * (b - a) + p("buffer_offset_na") * 1e-9;
    real reference = decision ? -p("ref_n_gain") * n_pin : p("ref_p_gain") * p_pin;
    return buffer + dac_current(setting) + reference;
  endfunction

  // INTEGRATOR
  // w is the charge on C_INT over C_INT, referred to the OTA's balance level. While the output is inside
  // its swing the summing node sits w / (A + 1) below vsum; at either end of the swing vint stops and the
  // summing node takes the rest of w, so charge is kept and only the node's conductance leaks it.
  real w = 0.0;
  real last_time = 0.0;
  real current = 0.0;

  function automatic real output_of(input real state);
    real free = state / (1.0 + 1.0 / gain);
    if (free > swing_high - balance) free = swing_high - balance;
    if (free < swing_low - balance) free = swing_low - balance;
    return balance + free;
  endfunction

  // w' = rate - decay w inside each region of w
  task automatic region(input real state, input real direction, output real rate, output real decay,
                        output real low, output real high);
    real top    = (swing_high - balance) * (1.0 + 1.0 / gain);
    real bottom = (swing_low - balance) * (1.0 + 1.0 / gain);
    if (state > top || (state == top && direction > 0.0)) begin
      rate  = (-current + conductance * (swing_high - balance)) / c_int;
      decay = conductance / c_int;
      low   = top;
      high  = 1e30;
    end else if (state < bottom || (state == bottom && direction < 0.0)) begin
      rate  = (-current + conductance * (swing_low - balance)) / c_int;
      decay = conductance / c_int;
      low   = -1e30;
      high  = bottom;
    end else begin
      rate  = -current / c_int;
      decay = conductance / ((gain + 1.0) * c_int);
      low   = bottom;
      high  = top;
    end
  endtask

  task automatic advance(input real now);
    real span = (now - last_time) * 1e-9;
    real rate, decay, low, high, slope, target, ending, limit, taken;
    for (int step = 0; step < 8 && span > 0.0; step++) begin
      slope = -current / c_int;
      region(w, slope, rate, decay, low, high);
      slope = rate - decay * w;
      if (decay * span < 1e-9) ending = w + slope * span;
      else ending = rate / decay + (w - rate / decay) * $exp(-decay * span);
      limit = slope > 0.0 ? high : low;
      if ((slope > 0.0 && ending > high) || (slope < 0.0 && ending < low)) begin
        if (decay * span < 1e-9) taken = (limit - w) / slope;
        else begin
          target = rate / decay;
          taken = -$ln((limit - target) / (w - target)) / decay;
        end
        w = limit;
        span -= taken;
      end else begin
        w = ending;
        span = 0.0;
      end
    end
    last_time = now;
    vint = output_of(w);
  endtask

  // LOOP
  logic decision = 1'b0;

  initial begin
    bitstream = 1'b0;
    vint = 0.0;
    wait (loaded);
    vint = output_of(w);
    current = summing_current(bitstream, ina, inb, irefp, irefn, trim);
  end

  always @(ina or inb or irefp or irefn or trim) begin
    if (loaded) begin
      advance($realtime);
      current = summing_current(bitstream, ina, inb, irefp, irefn, trim);
    end
  end

  // The latch decides as phi1 rises, and the flop passes the decision on when phi1 falls.
  always @(posedge clk) begin
    #(rise_delay);
    advance($realtime);
    decision = vint < threshold;
  end

  // Each change of bit puts its own charge into the summing node, beyond the reference current.
  always @(negedge clk) begin
    #(fall_delay);
    advance($realtime);
    if (decision !== bitstream) begin
      w -= (decision ? q_rise : q_fall) / c_int;
      vint = output_of(w);
    end
    bitstream = decision;
    current = summing_current(bitstream, ina, inb, irefp, irefn, trim);
  end

  // COUNTER
  sugrel_counter counter (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (start),
      .long     (long),
      .bitstream(bitstream),
      .code     (code),
      .ready    (ready)
  );

endmodule
