# Sugrel pressure-sensor front end

Sugrel is the front end of an implantable pressure monitor, a SKY130 hard macro for 1.4 to 1.6 V and
0 to 70 C. It reads one active piezoresistor against an unstrained 10 kOhm reference on the same sensor
die by current-mode sensing. A differential buffer of PMOS flipped voltage followers holds both element
pins 150 mV below VDD and passes their difference current (±150 nA for ±1% strain) to a summing node,
where a 7-bit trim DAC cancels the offset. A continuous-time charge-balance integrator with a ±200 nA
reference turns the difference into a first-order bitstream, and a 10-bit counter reads it over 256 or
1024 clocks of a 100 kHz clock. The channel draws 132 uW at 1.5 V, sensor current included. The circuit
follows "Low-Voltage Current-Sensing CMOS Interface Circuit for Piezo-Resistive Pressure Sensor"
(A. Thanachayanont and S. Sangtong, ETRI Journal 29(1), 2007), Sections III and IV.

Every binding row is met, on transistors at three corners, on the model and in the counter's logic
and flow. The last whole sign-off run, on a clean clone of commit fbdcaf0, ended SIGNOFF PASS. Two items
stay open in `signoff/pending`, and neither gates that run: the zero-drift stretch row under mismatch is
unmet, and the planted OTA output fault is not caught and runs only with `--release`, so a release run
fails on it.

## Pins

The analog channel is the SPICE cell `sugrel`, and the counter is the SystemVerilog module
`sugrel_counter`, whose `bitstream` input takes the channel's `bit`.

| pin | direction | level or current | function |
|---|---|---|---|
| `vdd` | supply | 1.4 to 1.6 V | supply of the channel and of the sensor elements |
| `vss` | supply | 0 V | ground |
| `ina` | analog input | held at `vhold`, about 15 uA in | pin of the active element, which runs from VDD to this pin |
| `inb` | analog input | held at `vhold`, about 15 uA in | reference element's pin |
| `vhold` | analog input | VDD − 150 mV, from 100 Ohm or less | hold level of both element pins, taken by the followers' replica |
| `ibias` | current input | 2 uA sourced into the pin | master bias |
| `irefp` | current input | 200 nA sourced into the pin, pin at most VDD − 0.1 V | positive reference, sourced into the summing node while bit = 0 |
| `irefn` | current input | 200 nA sunk from the pin, pin at least 0.2 V | negative reference, sunk from the summing node while bit = 1 |
| `clk` | digital input | 0 / VDD, 100 kHz | modulator clock |
| `t6` .. `t0` | digital inputs | 0 / VDD, static | trim code, `t6` the most significant bit |
| `bit` | digital output | 0 / VDD, 2 pF load | bitstream, which changes just after the falling edge of `clk` (within 100 ns of the internal phi1 falling) and is read on the rising edge |

| counter pin | direction | function |
|---|---|---|
| `clk` | input | the channel's clock, whose rising edge every action follows |
| `rst_n` | input | asynchronous reset, active low |
| `start` | input | sampled on a rising edge of `clk` while no window is open, after which the window's samples are taken at the edges that follow |
| `long` | input | 1: 1024-clock window, 0: 256-clock window, sampled with `start` |
| `bitstream` | input | the channel's `bit`, sampled on each rising edge of `clk` in the window |
| `code[9:0]` | output | count of ones in the last window, saturating at 1023 |
| `ready` | output | asserted with `code` at the end of a window, cleared when the next window starts |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.4 to 1.6 V (1.5 V typical), through 1 Ohm in the testbenches |
| temperature | 0 to 70 C |
| clock | 100 kHz, 5 ns edges, from a 1 kOhm source |
| bias current | 2 uA into `ibias`, source of 1 GOhm and 1 pF |
| reference currents | 200 nA each, sources of 10 GOhm and 1 pF returned to their own rail |
| hold drop | 150 mV below VDD, through 100 Ohm |
| sensor elements | 10 kOhm each, ±1% baseline tolerance, temperature coefficient 2e-3 /K shared by both, ±1% strain on the active one |
| pin loads | 2 pF on `ina` and on `inb`, 2 pF on `bit` |
| trim pins | driven through 1 kOhm |

The corners used throughout are tt (1.5 V, 27 C), ss_cold (ss, 1.4 V, 0 C, high resistors and
capacitors) and ff_hot (ff, 1.6 V, 70 C, low resistors and capacitors).

## Transfer function

The summing node receives I_in = I_reference − I_active, positive when strain raises the active
element. The loop settles at a ones density of (1 + I_in / 200 nA) / 2, so an n-clock count is

    N = n / 2 × (1 + I_in / 200 nA)

A 256-clock count reads about 31, 128 and 223 at −1%, zero and +1% strain, which is 1.56 nA a count and
192 counts over full scale. A 1024-clock count has four times the counts, at 0.39 nA a count.

## Electrical characteristics

Every figure below comes from the `signoff run signoff/sugrel.toml` that CI made on a clean clone of
commit fbdcaf0, except where the run column names another. The transistor figures are the same as in
the earlier clean-clone run of commit 7662f02. In every bench the buffer is its extracted
layout (capacitance only) and every other cell is its schematic with junction areas. Where a row holds
at every corner, the worst corner is given. Limits are the specification's, and rows marked "own" are
the project's own.

| figure | value | limit | corner | source | run |
|---|---|---|---|---|---|
| buffer difference-current gain (`buffer_dc.gain`) | 0.99906 | 0.98 to 1.02 | ss_cold | extracted buffer | CI fbdcaf0 |
| buffer gain, 20 seeds (own, `buffer_dc.gain`) | 0.99317 | 0.98 to 1.02 | tt, sample 5 | extracted buffer | CI fbdcaf0 |
| buffer nonlinearity after trim (`buffer_dc.nl_pct`) | 0.0001% FS | 0.3% FS | every corner | extracted buffer | CI fbdcaf0 |
| buffer nonlinearity, stretch | 0.0001% FS | 0.15% FS | every corner | extracted buffer | CI fbdcaf0 |
| follower loop phase margin (`fvf_loop.pm_deg`) | 63.4 deg | 60 deg or more | ss_cold | extracted buffer | CI fbdcaf0 |
| buffer alone, gain (`buffer_alone.gain`) | 0.99903 to 0.99919 | 0.98 to 1.02 | every corner | extracted buffer | CI fbdcaf0 |
| untrimmed null, 40 seeds at 1.4 V, 0 and 70 C (`trim_dc.use_pct`) | 50.8% of the trim range | 80% | tt, sample 7 at 0 C | schematic, extracted buffer | CI fbdcaf0 |
| untrimmed offset (own, `trim_dc.offset_na`) | −0.34 nA | ±650 nA | ss_cold | schematic, extracted buffer | CI fbdcaf0 |
| zero-pressure error after trim (`channel.zero_err_pct`) | 0% FS | ±4% FS | every corner | schematic, extracted buffer | CI fbdcaf0 |
| zero-pressure error at typical (own) | 0% FS | ±2.2% FS | tt | schematic, extracted buffer | CI fbdcaf0 |
| count error at +1%, typical (`channel.fs_err_pct`) | 0.50% FS | ±3% FS | tt | schematic, extracted buffer | CI fbdcaf0 |
| count error at +1%, every corner (`channel.fs_err_pct`) | 0.50% FS | ±5% FS | tt | schematic, extracted buffer | CI fbdcaf0 |
| count error at +1% and 1.3 V, stretch | −0.55% FS | ±3% FS | tt | schematic, extracted buffer | CI fbdcaf0 |
| power over a conversion (`channel.power_uw`) | 131.9 uW | 220 uW | tt | schematic, extracted buffer | CI fbdcaf0 |
| counter against the bitstream (own, `channel.count_mismatch`) | 0 counts | 0 | every corner and 1.3 V | schematic, extracted buffer | CI fbdcaf0 |
| change of bit from the fall of phi1 (own, `channel.bit_late_ns`) | 19.3 ns | 100 ns | ss_cold | schematic, extracted buffer | CI fbdcaf0 |
| integrator phase margin (`ota_loop.pm_deg`) | 94.9 deg | 60 deg or more | ff_hot | schematic | CI fbdcaf0 |
| OTA DC gain (own, `ota_loop.dc_gain_db`) | 90.5 dB | 60 dB or more | ss_cold | schematic | CI fbdcaf0 |
| OTA input pair margin (own, `ota_loop.pair_margin_v`) | 0.362 V | 0.1 V or more | ff_hot | schematic | CI fbdcaf0 |
| start-up with the DAC as load (`startup.settle_us`) | 47.9 us | 100 us | ss_cold | schematic, extracted buffer | CI fbdcaf0 |
| largest DAC step, nominal (own, `dac_steps.step_max_lsb`) | 1.024 LSB | 1.2 LSB | ff_hot | schematic | CI fbdcaf0 |
| largest DAC step, 40 seeds (own, `trim_dc.dac_step_max_lsb`) | 1.134 LSB | 1.2 LSB | tt, sample 12 at 0 C | schematic, extracted buffer | CI fbdcaf0 |
| reference balance (own, `ref_switch.balance_na`) | −0.020 nA | ±0.5 nA | ff_hot | schematic | CI fbdcaf0 |
| wrong decisions of the clocked cells (own, `clocked_check.decision_errors`) | 0 | 0 | every corner | schematic | CI fbdcaf0 |
| bit delay after phi1 falls (own, `clocked_check.bit_delay_ns`) | 35.4 ns | 1000 ns | ss_cold | schematic | CI fbdcaf0 |
| zero drift after one trim (own, `zero_drift.drift_na`) | −0.74 nA | ±12 nA | ff_hot | schematic, extracted buffer | CI fbdcaf0 |
| zero drift, 40 seeds (own, stretch, unmet) | +80.7 nA | ±12 nA | tt, sample 6 | schematic, extracted buffer | CI fbdcaf0 |
| channel INL over 1024 clocks (`model.inl_pct`) | 0.138% FS | 0.5% FS | tt | model, parameters from schematic and extracted buffer | CI fbdcaf0 |
| model against transistors, 256 clocks at +1% (`model.count_diff`) | −1 count | ±4 counts | tt | model against schematic and extracted buffer | CI fbdcaf0 |
| counter's self-checking bench (`counter_bench.failures`) | 0 of 58,332 checks | 0 | no corner | RTL and model, Icarus | CI fbdcaf0 |
| counter's reset test (`counter_reset.unknown_outputs`) | 0 | 0 | no corner | RTL, Icarus | CI fbdcaf0 |
| counter's routing (`counter_flow.drc_violations`) | 0 | 0 | sky130hd | routed layout | CI fbdcaf0 |
| counter's setup slack, 5% derate (`counter_flow.setup_slack_ns`) | 2495.6 ns | 0 ns or more | ss, 1.40 V, −40 C | routed layout | CI fbdcaf0 |
| counter's hold slack, 5% derate (`counter_flow.hold_slack_ns`) | 0.328 ns | 0 ns or more | ff, 1.65 V, −40 C | routed layout | CI fbdcaf0 |
| input-referred noise of a 256-clock count (estimate, no row) | 1.77 nA rms, 1.13 counts | none | ss_cold | schematic, extracted buffer | `noise` bench, see Noise |
| input-referred noise of a 1024-clock count (estimate, no row) | 1.51 nA rms, 3.87 counts | none | ss_cold | schematic, extracted buffer | `noise` bench, see Noise |

The buffer's layout passes `signoff run signoff/fvf_buffer.toml` with zero DRC errors in the kit's
KLayout deck and in Magic's rules and an LVS match.

![fvf_buffer layout](fvf_buffer_layout.png)

## Counts and curves

The curves below were made by `scripts/datasheet_plots.py` with `make plots`, run in the clean clone of
commit fbdcaf0 after its CI run, from that run's folder (`build/signoff/sugrel`) and a `noise` run of the
same tree. The buffer is extracted and the other cells are schematics. Each plot names its runs in its
subtitle. The figures quoted in the text below were first read from `signoff sim` runs of the tree of
commit dac478a, listed here, and the CI run gave the same values wherever both print them.

| run | command |
|---|---|
| channel | `signoff sim signoff/sugrel.toml channel --corner CORNER --samples 0 --out build/runs/channel_CORNER`, for tt, ss_cold and ff_hot |
| buffer_dc | `signoff sim signoff/sugrel.toml buffer_dc --corner tt,ss_cold,ff_hot --samples 0 --out build/runs/buffer_dc` |
| dac_steps | `signoff sim signoff/sugrel.toml dac_steps --corner tt,ss_cold,ff_hot --out build/runs/dac_steps` |
| trim_dc | `signoff sim signoff/sugrel.toml trim_dc --corner tt --samples 40 --at vdd=1.4 --out build/runs/trim_dc_mismatch` |
| noise | `signoff sim signoff/sugrel.toml noise --corner tt,ss_cold,ff_hot --out build/runs/noise` |
| zero_drift | `signoff sim signoff/sugrel.toml zero_drift --corner tt --samples 40 --out build/runs/zero_drift_mismatch` |

The channel runs gave the same trim codes, counts and power as the CI run. The ideal count at −1% is
31.0 at tt, 25.5 at ss_cold and 38.7 at ff_hot.

| corner | trim code | residual (LSB) | count at −1% | count at zero | count at +1% | ideal at +1% | power (uW) |
|---|---|---|---|---|---|---|---|
| tt | 64 | −0.008 | 30 | 128 | 224 | 223.0 | 131.9 |
| ss_cold | 64 | −0.023 | 25 | 128 | 228 | 228.5 | 122.7 |
| ff_hot | 64 | 0.014 | 38 | 128 | 216 | 215.5 | 140.6 |

![Count against input](datasheet_counts.png)

Every count lies within 1.03 counts of the ideal line (lower panel), which is about the one count of
quantisation. The input current of a given strain falls with temperature with the elements'
coefficient, so the +1% count is lower at ff_hot (70 C) than at ss_cold (0 C). The model's 1024-clock
counts, divided by four, are drawn on the same axes once a model run exists.

![Buffer residual](datasheet_buffer_residual.png)

The buffer's sum current departs from its best-fit line by less than 0.4 pA over ±150 nA at every
corner, against 900 pA for the 0.3% FS limit (`buffer_dc` at tt, ss_cold and ff_hot, extracted buffer).
The gain was 0.99916, 0.99906 and 0.99919. The small steps near −100 nA at ff_hot are the solver's
tolerance, not the circuit.

![Untrimmed nulls](datasheet_nulls.png)

Before trim, with the active element's baseline at +1%, the nulling code of every one of 40 seeds lies
within 50.8% of the trim range from its centre at 0 C and within 41.6% at 70 C, against 80% (`trim_dc`
at tt and 1.4 V, schematic with the extracted buffer). The untrimmed offset spreads over −542 to +350 nA
at 0 C (sigma 175 nA), and the hold offset between `ina` and `inb` over −2.1 to +1.3 mV (sigma 0.71 mV).
The same run gave a largest DAC step of 1.134 LSB over the 80 samples, against 1.2 LSB.

![DAC steps](datasheet_dac_steps.png)

On nominal devices the trim DAC's steps lie between 0.943 and 1.022 LSB at tt, with an LSB of
15.61 nA (`dac_steps`, schematic). The pattern repeats every eight codes, and the smallest steps are
the carries into bit 3 and above. At ss_cold and ff_hot the largest step is 1.021 and 1.024 LSB, and
the LSB is 15.31 and 15.91 nA.

![Channel waveforms](datasheet_waves.png)

At +1% the input adds about 149 nA to the summing node. While bit = 0 the reference adds 200 nA more, and
vint falls steeply. While bit = 1 the reference takes 200 nA away, and vint climbs slowly until it
crosses vth. bit changes only just after a fall of phi1 and holds for a whole period (`channel` at tt,
the last ten clocks of the +1% window).

## Trim procedure

The offset at the summing node is trimmed once at each corner, with zero pressure on the active
element. `make trim` runs the procedure at tt, ss_cold and ff_hot (`scripts/trim.py`, called from the
channel bench) and writes the codes to `doc/trim_codes.csv`.

1. A DC bench holds the summing node at vsum, as the integrator does, and holds bit at 1 and then at 0.
2. The summing-node current is read with every trim bit off and with each bit alone. Because the node
   is held, the bits add, so these eight operating points give the current of all 128 codes.
3. The current at each code is averaged over the two bit states. The average is the balance at a ones
   density of 0.5, so it cancels the buffer's offset and any difference of the two reference currents
   together.
4. The code nearest zero and its two neighbours are run again directly, and the one with the smallest
   average is chosen.
5. The chosen code is confirmed by one 256-clock count of the channel's transient at zero strain,
   which must read 128 within the zero-error limit.

| corner | trim code | residual (LSB) | count at zero |
|---|---|---|---|
| tt | 64 | −0.008 | 128 |
| ss_cold | 64 | −0.023 | 128 |
| ff_hot | 64 | 0.014 | 128 |

A user applies the code of `doc/trim_codes.csv` to `t6` .. `t0` as static levels, `t6` the most
significant bit. Each code step moves the summing-node current by 15.6 nA (one LSB at tt), and code 64
is the DAC's mid-scale, where its output is zero. A part with other elements is trimmed the same way,
with its own elements at zero pressure, and the code is stored wherever the system keeps its
calibration.

## Zero drift after one trim

The `zero_drift` bench trims at 27 C and 1.5 V, keeps that code, and reads the summing-node current,
averaged over the two bit states, at 0 C and 1.4 V and at 70 C and 1.6 V. The figure is the worse of
the two. On nominal devices it is −0.45 nA at tt, −0.34 nA at ss_cold and −0.74 nA at ff_hot, against
±12 nA, so one trim serves the whole range (`signoff sim signoff/sugrel.toml zero_drift --corner
tt,ss_cold,ff_hot --samples 0`, schematic with the extracted buffer, the same as the CI run).

Under mismatch it does not. Over 40 seeds at tt the drift spreads from −48.5 to +80.7 nA (sigma
25.2 nA), and 25 seeds lie outside ±12 nA (`signoff sim signoff/sugrel.toml zero_drift --corner tt
--samples 40`, the same figures as the clean-clone CI run of commit bc997a6). This is the stretch row
`zero_drift_mismatch`, and it is unmet. Most of it is the buffer's part (sigma 20.4 nA at 70 C against
2.9 nA for the DAC). The buffer mirrors' random offset, about 140 nA before trim, scales with absolute
temperature in weak inversion, so about 12% of it is left between 27 and 70 C (design notes, "Drift
from mismatch"). A part that must hold its zero over temperature to a count should be trimmed at its
working temperature.

![Zero drift over 40 seeds](datasheet_drift.png)

## Noise

The figures below are an estimate. ngspice has no periodic noise analysis and its devices make no noise
in a transient, so the clocked loop's noise cannot be simulated directly. The `noise` bench
(`benches/noise.sp`) instead runs a `.noise` analysis of the parts that carry the signal current at their
DC operating point: the bias block, the buffer with both sensor elements as 10 kOhm resistors with their
temperature coefficient, the trim DAC at code 64, the reference switch with bit held, and the OTA with
C_INT in feedback and the comparator as its load. A test current into the summing node refers the noise at vint to a current there.
Each bit state is run, and the worse density at each frequency is kept.

A count of n clocks averages the input current over a rectangular window of n / fclk, so the density is
weighted by sinc²(f n / fclk) and integrated from 0.1 Hz to 1 MHz. The noise bandwidth of the window is
fclk / 2n (195 Hz for 256 clocks, 49 Hz for 1024). Noise below 0.1 Hz is counted as drift of the zero.
Taking the lower limit to 0.01 Hz instead would raise the figures by about 8% (256 clocks) and 11%
(1024 clocks) at tt.

| corner | 256 clocks (nA rms) | 256 clocks (counts rms) | 1024 clocks (nA rms) | 1024 clocks (counts rms) |
|---|---|---|---|---|
| tt | 1.70 | 1.09 | 1.46 | 3.73 |
| ss_cold | 1.77 | 1.13 | 1.51 | 3.87 |
| ff_hot | 1.58 | 1.01 | 1.35 | 3.46 |

A count is 1.56 nA at 256 clocks and 0.39 nA at 1024 clocks. From `signoff sim signoff/sugrel.toml noise
--corner tt,ss_cold,ff_hot --out build/runs/noise` on the tree of commit dac478a, schematic with the
extracted buffer. `make plots` on the clean clone of commit fbdcaf0 ran the same bench and printed the
same figures.

![Noise density](datasheet_noise.png)

The noise is flicker noise of the buffer. At 100 Hz and tt the buffer makes 98% of the density, the
trim DAC 1.6% and the sensor elements 0.06%, and the OTA, bias and reference switch are negligible.
Of the total, the follower sinks (MSA, MSB) give 34%, the NMOS mirrors (M2A, M3A, M2B, M3B) 49%, the
PMOS subtractor (MP1, MP2) 10% and the followers (M1A, M1B) 6%. The density falls as about 1/f^0.9 in
power and flattens only above 20 kHz, so a longer window gains little. A 256-clock count scatters by
about one count rms, the size of its quantisation step. A 1024-clock count scatters by about 3.7 counts
rms (0.5% of its 768-count span), so a single 1024-clock reading resolves no better than that, and
averaging several readings helps only slowly against flicker noise. The channel INL row is judged on
the model, which carries no noise.

## Real-number model

`model/sugrel_model.sv` is a real-number SystemVerilog model of the channel for chip simulations in
Icarus. Its ports are those of `sugrel` with real-valued analog nets (element, bias and reference
currents in amperes, supply and hold level in volts), the trim pins as `trim[6:0]`, and the counter's
pins, since it holds `sugrel_counter` itself. `bitstream` stands for `bit`, which is a keyword in
SystemVerilog. The model reads its parameters from a file named by `+params=PATH`, and takes the
plan's nominal values without it.

The `model` bench simulates the cells at its corner, writes the parameters, trims the model as the
transistors are trimmed, counts 1024 clocks at 21 inputs from −150 to +150 nA, and compares its
256-clock count at +1% with one transistor window of its own. The parameters of the CI run of commit
fbdcaf0 (schematic cells with the extracted buffer):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| buffer gain (`buffer_gain`) | 0.99910 | 0.99884 | 0.99908 |
| buffer offset (`buffer_offset_na`, nA) | −0.58 | −0.79 | −0.26 |
| DAC at code 0 (`dac_zero_na`, nA) | −998.1 | −978.9 | −1017.5 |
| DAC bit 0 (`dac_bit0_na`, nA) | 15.96 | 15.64 | 16.29 |
| DAC bit 6 (`dac_bit6_na`, nA) | 998.6 | 979.3 | 1018.0 |
| reference gains (`ref_p_gain`, `ref_n_gain`) | 1.00009, 1.00019 | 1.00006, 1.00018 | 1.00010, 1.00025 |
| C_INT (`c_int_pf`, pF) | 20.22 | 22.67 | 17.90 |
| OTA DC gain (`ota_gain_db`, dB) | 92.6 | 91.0 | 92.2 |
| OTA swing at 20 dB of gain (`ota_swing_low_v`, `ota_swing_high_v`, V) | 0.005 to 1.487 | 0.004 to 1.383 | 0.004 to 1.588 |
| summing-node conductance (`sum_conductance_ns`, nS) | 4.1 | 4.4 | 3.8 |
| comparator threshold (`vth_v`, V) | 0.863 | 0.913 | 0.800 |
| comparator offset (`comparator_offset_mv`, mV, resolution 0.25) | 0 | 0 | −0.5 |
| clk to phi1 rise and fall (`phi1_rise_ns`, `phi1_fall_ns`, ns) | 72.6, 40.5 | 122.4, 69.6 | 49.4, 26.7 |
| phi1 fall to bit (`bit_delay_ns`, ns) | 11.1 | 18.9 | 7.8 |

| corner | `inl_pct` (% FS) | model at +1% | transistors at +1% | `count_diff` | vint over the sweep (V) |
|---|---|---|---|---|---|
| tt | 0.138 | 223 | 224 | −1 | 0.649 to 1.078 |
| ss_cold | 0.122 | 228 | 228 | 0 | 0.722 to 1.104 |
| ff_hot | 0.080 | 215 | 216 | −1 | 0.556 to 1.042 |

Both the model and the transistors were trimmed to code 64 at every corner. What is left of the
1024-clock line is about one count of quantisation. The model carries no noise (see Noise).

## Counter

`sugrel_counter` counts the ones of `bit` over 256 clocks (`long` = 0) or 1024 clocks (`long` = 1).
A window opens at the rising edge of `clk` that samples `start` high and counts `bit` at each of the
next 256 or 1024 rising edges. `code` and `ready` change at the last of them, and `code` holds until
the next window ends. A count above 1023 reads 1023. `start` is ignored while a window is open, and
`rst_n` low clears `code` and `ready` at once and leaves no window open. Reset is asynchronous, so
`rst_n` must be released away from a rising edge of `clk`.

The counter is checked by a self-checking testbench around the RTL and the model (`counter_bench`),
by a reset test from power-up with every input unknown (`counter_reset`), and by the stock OpenROAD flow
for sky130hd (`flow/counter.sh`), which routes it with no violation and times it at ss, 1.40 V, −40 C
and ff, 1.65 V, −40 C with a 5% derate on cells and nets. The clock is 100 kHz, so setup slack is
large, and the hold slack of 0.328 ns at the fast corner is the figure to watch. The flow took 186 s
in the CI run of commit fbdcaf0.
