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
and flow, with the buffer and the trim DAC simulated from their extracted layouts. The last whole
sign-off run, on a clean clone of commit 829d057, ended SIGNOFF OPEN: what failed is the planted OTA
output fault, which is not caught, and the zero-drift stretch row under mismatch is unmet; both stand in
`signoff/pending` with their reasons. The buffer's and the DAC's own configurations
(`signoff/fvf_buffer.toml`, `signoff/trim_dac.toml`) ended SIGNOFF PASS in the same run.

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
commit 829d057 (the run "CI 829d057" below), except where the run column names another. In every bench
the buffer and the trim DAC are their extracted layouts (capacitance only) and every other cell is its
schematic with junction areas. Where a row holds at every corner, the worst corner is given. Limits are
the specification's, and rows marked "own" are the project's own.

| figure | value | limit | corner | source | run |
|---|---|---|---|---|---|
| buffer difference-current gain (`buffer_dc.gain`) | 0.99906 | 0.98 to 1.02 | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| buffer gain, 20 seeds (own, `buffer_dc.gain`) | 0.99414 | 0.98 to 1.02 | tt, sample 5 | schematic, extracted buffer and DAC | CI 829d057 |
| buffer nonlinearity after trim (`buffer_dc.nl_pct`) | 0.0006% FS | 0.3% FS | ff_hot | schematic, extracted buffer and DAC | CI 829d057 |
| buffer nonlinearity, stretch | 0.0006% FS | 0.15% FS | ff_hot | schematic, extracted buffer and DAC | CI 829d057 |
| follower loop phase margin (`fvf_loop.pm_deg`) | 64.3 deg | 60 deg or more | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| buffer alone, gain (`buffer_alone.gain`, `signoff/fvf_buffer.toml`) | 0.99903 to 0.99919 | 0.98 to 1.02 | every corner | extracted buffer | CI 829d057 |
| DAC alone, largest step (`dac_alone.step_max_lsb`, `signoff/trim_dac.toml`) | 1.023 LSB | 1.2 LSB | ff_hot | extracted DAC | CI 829d057 |
| untrimmed null, 40 seeds at 1.4 V, 0 and 70 C (`trim_dc.use_pct`) | 52.0% of the trim range | 80% | tt, sample 23 at 0 C | schematic, extracted buffer and DAC | CI 829d057 |
| untrimmed offset (own, `trim_dc.offset_na`) | −1.17 nA | ±650 nA | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| zero-pressure error after trim (`channel.zero_err_pct`) | −0.52% FS | ±4% FS | every corner | schematic, extracted buffer and DAC | CI 829d057 |
| zero-pressure error at typical (own) | −0.52% FS | ±2.2% FS | tt | schematic, extracted buffer and DAC | CI 829d057 |
| count error at +1%, typical (`channel.fs_err_pct`) | −0.03% FS | ±3% FS | tt | schematic, extracted buffer and DAC | CI 829d057 |
| count error at +1%, every corner (`channel.fs_err_pct`) | 0.77% FS | ±5% FS | ff_hot | schematic, extracted buffer and DAC | CI 829d057 |
| count error at +1% and 1.3 V, stretch | −0.55% FS | ±3% FS | tt | schematic, extracted buffer and DAC | CI 829d057 |
| power over a conversion (`channel.power_uw`) | 131.9 uW | 220 uW | tt | schematic, extracted buffer and DAC | CI 829d057 |
| counter against the bitstream (own, `channel.count_mismatch`) | 0 counts | 0 | every corner and 1.3 V | schematic, extracted buffer and DAC | CI 829d057 |
| change of bit from the fall of phi1 (own, `channel.bit_late_ns`) | 19.3 ns | 100 ns | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| model against transistors, 256 clocks at +1% (`channel.model_diff`) | −1 count | ±4 counts | ff_hot | model against schematic, extracted buffer and DAC, same run | CI 829d057 |
| channel INL over 1024 clocks (`model.inl_pct`) | 0.180% FS | 0.5% FS | ff_hot | model, parameters from schematic, extracted buffer and DAC | CI 829d057 |
| integrator phase margin (`ota_loop.pm_deg`) | 94.9 deg | 60 deg or more | ff_hot | schematic | CI 829d057 |
| OTA DC gain (own, `ota_loop.dc_gain_db`) | 90.5 dB | 60 dB or more | ss_cold | schematic | CI 829d057 |
| OTA input pair margin (own, `ota_loop.pair_margin_v`) | 0.362 V | 0.1 V or more | ff_hot | schematic | CI 829d057 |
| start-up with the DAC as load (`startup.settle_us`) | 47.2 us | 100 us | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| largest DAC step, nominal (own, `dac_steps.step_max_lsb`) | 1.023 LSB | 1.2 LSB | ff_hot | schematic bias, extracted DAC | CI 829d057 |
| largest DAC step, 40 seeds (own, `trim_dc.dac_step_max_lsb`) | 1.045 LSB | 1.2 LSB | tt, sample 25 at 0 C | schematic, extracted buffer and DAC | CI 829d057 |
| reference balance (own, `ref_switch.balance_na`) | −0.020 nA | ±0.5 nA | ff_hot | schematic | CI 829d057 |
| wrong decisions of the clocked cells (own, `clocked_check.decision_errors`) | 0 | 0 | every corner | schematic | CI 829d057 |
| bit delay after phi1 falls (own, `clocked_check.bit_delay_ns`) | 35.4 ns | 1000 ns | ss_cold | schematic | CI 829d057 |
| zero drift after one trim (own, `zero_drift.drift_na`) | −1.85 nA | ±12 nA | ff_hot | schematic, extracted buffer and DAC | CI 829d057 |
| zero drift, 40 seeds (own, stretch, unmet) | +49.1 nA | ±12 nA | tt, sample 10 | schematic, extracted buffer and DAC | CI 829d057 |
| counter's self-checking bench (`counter_bench.failures`) | 0 of 58,332 checks | 0 | no corner | RTL and model, Icarus | CI 829d057 |
| counter's reset test (`counter_reset.unknown_outputs`) | 0 | 0 | no corner | RTL, Icarus | CI 829d057 |
| counter's routing (`counter_flow.drc_violations`) | 0 | 0 | sky130hd | routed layout | CI 829d057 |
| counter's setup slack, 5% derate (`counter_flow.setup_slack_ns`) | 2495.6 ns | 0 ns or more | ss, 1.40 V, −40 C | routed layout | CI 829d057 |
| counter's hold slack, 5% derate (`counter_flow.hold_slack_ns`) | 0.328 ns | 0 ns or more | ff, 1.65 V, −40 C | routed layout | CI 829d057 |
| input-referred noise of a 256-clock count (estimate, no row) | 1.77 nA rms, 1.13 counts | none | ss_cold | schematic, extracted buffer and DAC | `noise` bench, see Noise |
| input-referred noise of a 1024-clock count (estimate, no row) | 1.51 nA rms, 3.87 counts | none | ss_cold | schematic, extracted buffer and DAC | `noise` bench, see Noise |

The same run's fault checks caught the planted buffer fault (M3A 5% wider, in the schematic and the
layout) on `buffer_gain` (1.0506 at ss_cold), the planted logic fault (a counter window one clock long)
on `counter_bench`, and the planted steering slip on `channel_inl` (1.27 to 1.44% FS at the three
corners, see Real-number model). The planted OTA output fault was run and not caught; it stays open in
`signoff/pending` (see Real-number model).

## Layout

The buffer's layout passes `signoff run signoff/fvf_buffer.toml` with zero DRC errors in the kit's
KLayout deck and in Magic's rules, an LVS match (44 devices and 7 ports) and a planted layout fault caught
by LVS, in 22,229 um2. The trim DAC's layout passes `signoff run signoff/trim_dac.toml` with zero DRC
errors and an LVS match (92 devices and 11 ports), in 166,084 um2 (both in the run CI 829d057).

![fvf_buffer layout](fvf_buffer_layout.png)

![trim_dac layout](trim_dac_layout.png)

## Counts and curves

The curves below were drawn by `scripts/datasheet_plots.py` (matplotlib) from the folder of the CI run
of commit 829d057 (`build/signoff/sugrel` of that clean clone) and from a `noise` run of the same tree
(`signoff sim signoff/sugrel.toml noise --corner tt,ss_cold,ff_hot -j 3 --out build/plots/noise`, the
first line of `make plots`). The buffer and the DAC are extracted and the other cells are schematics.
Each plot names its runs in its subtitle.

The channel's counts in that run. The ideal count at −1% is 31.0 at tt, 25.5 at ss_cold and 38.7 at
ff_hot, and at zero it is 128. The 1.3 V row is the stretch point at tt, where the channel bench runs the
+1% window alone.

| corner | trim code | residual (LSB) | count at −1% | count at zero | count at +1% | ideal at +1% | power (uW) |
|---|---|---|---|---|---|---|---|
| tt | 64 | −0.068 | 30 | 127 | 223 | 223.0 | 131.9 |
| ss_cold | 64 | −0.077 | 25 | 127 | 228 | 228.5 | 122.7 |
| ff_hot | 64 | −0.053 | 37 | 127 | 217 | 215.5 | 140.6 |
| tt at 1.3 V | 64 | −0.090 | not run | not run | 222 | 223.0 | 110.1 |

![Count against input](datasheet_counts.png)

Every count lies within 1.7 counts of the ideal line (lower panel). The zero count reads 127 at every
corner, one below the ideal 128, which is −0.52% FS against ±2.2% FS at tt and ±4% FS at every corner.
The input current of a given strain falls with temperature with the elements' coefficient, so the +1%
count is lower at ff_hot (70 C) than at ss_cold (0 C). The lines are the model's 1024-clock counts of
the same run, divided by four.

![Buffer residual](datasheet_buffer_residual.png)

The buffer's sum current departs from its best-fit line by less than 0.4 pA over ±150 nA at tt and
ss_cold and by at most 1.7 pA at ff_hot, against 900 pA for the 0.3% FS limit (`buffer_dc`, extracted
buffer and DAC). The gain was 0.99916, 0.99906 and 0.99919 at tt, ss_cold and ff_hot. The single-point
spikes at ff_hot are the solver's tolerance, not the circuit.

![Untrimmed nulls](datasheet_nulls.png)

Before trim, with the active element's baseline at +1%, the nulling code of every one of 40 seeds lies
within 52.0% of the trim range from its centre at 0 C and within 42.4% at 70 C, against 80% (`trim_dc`
at tt and 1.4 V, schematic with the extracted buffer and DAC). The untrimmed offset spreads over −362 to
+362 nA at 0 C (sigma 183 nA), and the hold offset between `ina` and `inb` over −1.86 to +1.20 mV (sigma
0.78 mV). The same run gave a largest DAC step of 1.045 LSB over the 80 samples, against 1.2 LSB.

![DAC steps](datasheet_dac_steps.png)

On nominal devices the extracted trim DAC's steps lie between 0.869 and 1.022 LSB at tt, with an LSB of
15.60 nA (`dac_steps`). The pattern repeats every 16 codes: the carries into bit 2 and bit 3 give
about 0.97 and 0.92 LSB, and the carries into bit 4 and above 0.87 LSB, the smallest. At ss_cold and ff_hot the largest step is 1.021 and 1.023 LSB, and the LSB is
15.30 and 15.90 nA. The DAC alone, fed from a bench reference (`signoff/trim_dac.toml`), gives largest
steps of 1.022, 1.021 and 1.023 LSB.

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
   which must lie within the zero-error limit of the ideal 128.

The codes that the procedure chose in the CI run of commit 829d057 (`doc/trim_codes.csv`, written by
`scripts/collect_trim.py` from that run's channel folders):

| corner | trim code | residual (LSB) | count at zero |
|---|---|---|---|
| tt | 64 | −0.068 | 127 |
| ss_cold | 64 | −0.077 | 127 |
| ff_hot | 64 | −0.053 | 127 |

A user applies the code of `doc/trim_codes.csv` to `t6` .. `t0` as static levels, `t6` the most
significant bit. Each code step moves the summing-node current by 15.6 nA (one LSB at tt), and code 64
is the DAC's mid-scale, where its output is zero. A part with other elements is trimmed the same way,
with its own elements at zero pressure, and the code is stored wherever the system keeps its
calibration.

## Zero drift after one trim

The `zero_drift` bench trims at 27 C and 1.5 V, keeps that code, and reads the summing-node current,
averaged over the two bit states, at 0 C and 1.4 V and at 70 C and 1.6 V. The figure is the worse of
the two. On nominal devices, with both elements at their nominal baseline, it is −1.42 nA at tt,
−1.17 nA at ss_cold and −1.85 nA at ff_hot, against ±12 nA (CI run of commit 829d057, schematic with
the extracted buffer and DAC). One trim does not hold the offset that a baseline error of the elements
makes, because that offset falls with the elements' temperature coefficient and the trim current does
not. At a baseline error of 1% one trim fails ±12 nA at 70 C, so a part whose elements are off their
nominal baseline is trimmed at its working temperature.

Under mismatch one trim does not hold the zero either. Over 40 seeds at tt the drift spreads from
−43.7 to +49.1 nA (sigma 24.2 nA), and 30 seeds lie outside ±12 nA (the same CI run). This is the stretch row
`zero_drift_mismatch`, and it is unmet. Most of it is the buffer's part (sigma 20.5 nA at 70 C against
3.1 nA for the DAC, from the bench's split of each shift). The random offset that the trim cancels
(sigma 183 nA at 0 C in the `trim_dc` run above) scales with absolute temperature in weak inversion, so
about 12% of it is left between 27 and 70 C (design notes, "Drift from mismatch"). A part that must
hold its zero over temperature to a count should be trimmed at its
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
--corner tt,ss_cold,ff_hot -j 3 --out build/plots/noise` on the tree of commit 829d057, schematic with the
extracted buffer and DAC. The run of commit dac478a, with the DAC's schematic, printed the same figures.

![Noise density](datasheet_noise.png)

The noise is flicker noise of the buffer. At 100 Hz and tt the sensor elements make 0.06% of the
density (run of commit 829d057). The split below was read from the run of commit dac478a, with the DAC's
schematic: the buffer makes 98% of the density, the trim DAC 1.6%, and the OTA, bias and reference
switch are negligible.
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

Its parameters come from short decks of the cells at the corner (`scripts/model.py`): the buffer's gain
and offset with the pins' hold error at each strain, the DAC's current at code 0 and for each bit, the two
reference currents, C_INT, the OTA's gain and swing, the summing node's conductance, the comparator's
threshold and offset, the clock's and flop's delays, and the charge that each rise and fall of bit leaves
in the summing node. That charge is measured by a transient of clockgen, comparator, dff and ref_switch
into a held summing node, with bit toggling against bit held (`model_transition`). The element currents
that the model is fed carry the pins' measured hold error, and the sensor's baselines are set once, in
`benches/sensor.inc`, for the trim, the channel's windows and the model. The model is trimmed as the
transistors are, at the zero-strain element currents.

Two benches run it. The `channel` bench derives the parameters beside its three window transients, runs
the model at the same three windows with the same element currents and trim procedure, and prints
`model_diff`, the model's 256-clock count at +1% less the transistors' (the `model_agreement` row). The
`model` bench derives the parameters and sweeps the trimmed model over ±150 nA in 1024-clock windows
at 21 inputs (the `channel_inl` row); it runs no transistor window.

The parameters of the CI run of commit 829d057 (`model` bench; schematic cells with the extracted buffer
and DAC). The `channel` bench derived the same values in the same run.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| buffer gain (`buffer_gain`) | 0.99910 | 0.99884 | 0.99908 |
| buffer offset (`buffer_offset_na`, nA) | −0.58 | −0.79 | −0.26 |
| hold error of both pins, zero strain (`hold_error_a_mv`, `hold_error_b_mv`, mV) | −1.157 | −0.347 | −2.322 |
| model's element currents against the measured ones (`element_error_na`, nA) | 0.074 | 0.092 | 0.053 |
| DAC at code 0 (`dac_zero_na`, nA) | −997.5 | −978.3 | −1016.9 |
| DAC bit 0 (`dac_bit0_na`, nA) | 15.93 | 15.61 | 16.26 |
| DAC bit 6 (`dac_bit6_na`, nA) | 997.1 | 977.9 | 1016.3 |
| reference currents (`iref_p_na`, `iref_n_na`, nA) | 200.017, 200.033 | 200.012, 200.034 | 200.024, 200.040 |
| C_INT (`c_int_pf`, pF) | 20.22 | 22.67 | 17.90 |
| OTA DC gain (`ota_gain_db`, dB) | 92.6 | 91.0 | 92.2 |
| OTA swing at 20 dB of gain (`ota_swing_low_v`, `ota_swing_high_v`, V) | 0.005 to 1.487 | 0.004 to 1.383 | 0.004 to 1.588 |
| summing-node conductance (`sum_conductance_ns`, nS) | 4.1 | 4.4 | 3.8 |
| comparator threshold (`vth_v`, V) | 0.863 | 0.913 | 0.800 |
| comparator offset (`comparator_offset_mv`, mV, resolution 0.25) | 0 | 0 | −0.5 |
| clk to phi1 rise and fall (`phi1_rise_ns`, `phi1_fall_ns`, ns) | 72.6, 40.5 | 122.4, 69.6 | 49.4, 26.7 |
| phi1 fall to bit (`bit_delay_ns`, ns) | 11.1 | 18.9 | 7.8 |
| charge of a rise and a fall of bit (`q_rise_fc`, `q_fall_fc`, fC) | −2.54, +2.75 | −3.83, +3.52 | −1.88, +3.05 |
| pair charge (`q_pair_fc`, fC) | +0.21 | −0.30 | +1.17 |

The charge of a rise and of a fall is a few fC each, of opposite sign, and the pair leaves at most
1.2 fC, which bends the transfer by far less than a count. The planted steering slip
(`tests/faults/bitb_from_comparator.patch`, the reference switch's bitb taken from the comparator's
latch) makes about 260 fC a pair, and the CI run's fault check caught it on `channel_inl` (below).

The model's results in the same run. `model_diff` is the `channel` bench's: the model counts 256 clocks at
the element currents that its three window transients measured, trimmed by the same procedure. The INL
is the `model` bench's 1024-clock sweep.

| corner | `inl_pct` (% FS) | model (−1%, zero, +1%) | transistors (−1%, zero, +1%) | `model_diff` | vint over the sweep (V) |
|---|---|---|---|---|---|
| tt | 0.121 | 30, 128, 223 | 30, 127, 223 | 0 | 0.649 to 1.079 |
| ss_cold | 0.113 | 25, 127, 228 | 25, 127, 228 | 0 | 0.723 to 1.104 |
| ff_hot | 0.180 | 37, 127, 216 | 37, 127, 217 | −1 | 0.557 to 1.042 |

Both the model and the transistors were trimmed to code 64 at every corner. What is left of the
1024-clock line is about one count of quantisation. The model carries no noise (see Noise).

Two planted faults are meant to move a figure of the model, and both ran in the CI run. The steering
slip takes the reference switch's bitb from the comparator's latch output, half a clock before the
flip-flop's; for that half clock a rising bit finds both P switches on and a falling bit both N switches
off. The model's transition deck measured the charge that it leaves, and the sweep bent with it:

| corner | q_rise, q_fall under the slip (fC) | pair charge (fC) | `inl_pct` under the slip | `inl_pct` as drawn |
|---|---|---|---|---|
| tt | −1120, +1381 | 261 | 1.439% FS | 0.121% FS |
| ss_cold | −1216, +1421 | 205 | 1.265% FS | 0.113% FS |
| ff_hot | −1074, +1314 | 239 | 1.265% FS | 0.180% FS |

The OTA output fault (`tests/faults/ota_output_tenth.patch`, the OTA's output device M5 at a tenth of
its width) lowers the top of the OTA's swing to 1.409, 1.265 and 1.527 V at tt, ss_cold and ff_hot,
while vint stays below 1.079, 1.105 and 1.042 V over the sweep, so the integrator never clips and
`inl_pct` reads 0.121, 0.113 and 0.191% FS against 0.121, 0.113 and 0.180% FS as drawn. It is not
caught. Even a clipping output would move no count, because the charge that C_INT cannot take waits on
the summing node, whose cells are all current sources (design notes, "Planted OTA output fault not
caught"). It stays open in `signoff/pending`.

## Linearity on transistors

The `channel_inl` row is judged on the model, so `make linearity` checks the model's linearity on the
transistors themselves, outside CI. It trims the channel at tt, runs five 1024-clock window transients at
−1%, −0.5%, 0, +0.5% and +1% strain (five ngspice processes of one thread each, schematic cells with the
extracted buffer and DAC, the counter in the loop through `d_cosim`), and runs the model at the element
currents that each window measured. The INL of each is its largest residual from its own best-fit line
against the measured difference current, in percent of the 768 counts of ±150 nA. `make
linearity-fault` does the same on a copy under the planted steering slip
(`tests/faults/bitb_from_comparator.patch`). Both write their tables into `doc/` with the generator and
run in their first lines, and `scripts/datasheet_plots.py --linearity` draws them.

Under the slip (`make linearity-fault` on commit 829d057, `doc/linearity_fault.csv`, 5 window
transients of 1080 clocks, about 95 CPU-minutes each):

| strain | difference current (nA) | transistors' count | model's count | transistors' residual | model's residual |
|---|---|---|---|---|---|
| −1% | −152.38 | 129 | 128 | −9.02 | −8.62 |
| −0.5% | −75.81 | 339 | 338 | +6.16 | +5.76 |
| 0 | −0.00 | 533 | 533 | +7.29 | +7.08 |
| +0.5% | +75.05 | 720 | 721 | +3.33 | +3.32 |
| +1% | +149.37 | 898 | 900 | −7.75 | −7.54 |

The transistors' INL under the slip is 1.175% FS and the model's 1.122% FS. The two bend alike, with
533 counts at mid-scale on both against the ideal 512, and their residuals differ by at most 0.41
counts. As drawn, the model's INL at tt is 0.121% FS over 21 inputs (CI run of commit 829d057), so the
slip moves the model's INL about ten times, and the transistors under the slip read what the model
reads.

The design as drawn has not been run through `make linearity`, so `doc/linearity.csv` and the plot
of both tables do not exist yet, and the last line of `make plots`, which draws that plot, fails. The
two runs of commit 8f33be6, side by side, were stopped by the bench's limit of 120 minutes with every
window still running (design notes, "Linearity windows stopped at two hours"). On the design as drawn,
the transistors' 256-clock counts at −1%, zero and +1% agree with the model's within one count at every
corner (Real-number model, above); the 1024-clock INL of the transistors as drawn is not measured.

## Counter

`sugrel_counter` counts the ones of `bit` over 256 clocks (`long` = 0) or 1024 clocks (`long` = 1).
A window opens at the rising edge of `clk` that samples `start` high and counts `bit` at each of the
next 256 or 1024 rising edges. `code` and `ready` change at the last of them, and `code` holds until
the next window ends. A count above 1023 reads 1023. `start` is ignored while a window is open, and
`rst_n` low clears `code` and `ready` at once and leaves no window open. Reset is asynchronous, so
`rst_n` must be released away from a rising edge of `clk`.

The start-up figure covers the bias, buffer and DAC. The integrator can rail while the supply rises,
and at ff_hot it comes back later than that, so a count that starts at the start-up time fails the
zero-error limit there. Discard the first count after power-up.

The counter is checked by a self-checking testbench around the RTL and the model (`counter_bench`),
by a reset test from power-up with every input unknown (`counter_reset`), and by the stock OpenROAD flow
for sky130hd (`flow/counter.sh`), which routes it with no violation and times it at ss, 1.40 V, −40 C
and ff, 1.65 V, −40 C with a 5% derate on cells and nets. The clock is 100 kHz, so setup slack is
large, and the hold slack of 0.328 ns at the fast corner is the figure to watch. The flow took 517 s
in the CI run of commit 829d057, beside the other benches.
