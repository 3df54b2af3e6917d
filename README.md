# Sugrel

Sugrel is the pressure-sensor front end of an implantable pressure monitor, built as a SKY130 hard macro
for 1.4 to 1.6 V and 0 to 70 C. It reads one active piezoresistor against an unstrained 10 kOhm reference
on the same sensor die by current-mode sensing. A differential current buffer of PMOS flipped voltage
followers holds both element pins 150 mV below VDD and passes the difference current (±150 nA for ±1%
strain) to a summing node. A 7-bit trim DAC cancels the offset there, and a continuous-time charge-balance
integrator turns the difference into a first-order bitstream, which a 10-bit counter reads over 256 or
1024 clocks. The circuit follows "Low-Voltage Current-Sensing CMOS Interface Circuit for Piezo-Resistive
Pressure Sensor" (A. Thanachayanont and S. Sangtong, ETRI Journal 29(1), 2007), Sections III and IV,
moved to SKY130 and a lower supply.

```
 VDD ─┬──────────────┐
   R_active       R_ref              irefp  irefn (±200 nA)
      │ina           │inb               │      │
 ┌────┴──────────────┴────┐        ┌────┴──────┴───┐
 │ fvf_buffer             │  sum   │ ref_switch    │
 │ M1A M1B PMOS followers ├───┬────┤ steer by bit  │
 │ M2/M3 NMOS mirrors     │   │    └───────────────┘
 │ MP PMOS subtractor     │   │   ┌──────────┐   C_INT 20 pF
 └────────────────────────┘   ├───┤ trim_dac │  ┌───||───┐
                              │   └──────────┘  │        │
                              └───────────(−)─ota──── vint ── comparator ── dff ── bit ── counter ── code[9:0]
                                 vsum ───(+)            vth ─┘     ↑          ↑
                                                         clk ─ clockgen (phi1, phi2)
```

## Results

Every figure below comes from the `signoff run signoff/sugrel.toml` that `.ci/run` made on a clean clone
of commit 829d057, with an empty HOME, which ended SIGNOFF OPEN: the one item that failed, the OTA output
fault, stands in `signoff/pending` beside the unmet zero-drift stretch row (the two open items below). In every bench the buffer and the trim DAC are their
extracted layouts (capacitance only) and every other cell is its schematic with junction areas. The
model's figures come from parameters that the same run derived from those cells at each corner, and the
counter's from its RTL in Icarus and its routed layout. The datasheet (`doc/datasheet.md`) holds the same
figures with their curves. Corners are tt (1.5 V, 27 C), ss_cold (ss, 1.4 V, 0 C) and ff_hot (ff, 1.6 V,
70 C). The worst corner is given where a row holds at every corner.

| figure | value | limit | corner | source | run |
|---|---|---|---|---|---|
| buffer difference-current gain (`buffer_dc.gain`) | 0.99906 | 0.98 to 1.02 | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| buffer gain, 20 seeds at tt (`buffer_dc.gain`) | 0.99414 | 0.98 to 1.02 | tt, sample 5 | schematic, extracted buffer and DAC | CI 829d057 |
| buffer nonlinearity after trim (`buffer_dc.nl_pct`) | 0.0006% FS | 0.3% FS (stretch 0.15%) | ff_hot | schematic, extracted buffer and DAC | CI 829d057 |
| follower loop phase margin (`fvf_loop.pm_deg`) | 64.3 deg | 60 deg or more | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| buffer alone, gain (`buffer_alone.gain`, `signoff/fvf_buffer.toml`) | 0.99903 to 0.99919 | 0.98 to 1.02 | every corner | extracted buffer | CI 829d057 |
| DAC alone, largest step (`dac_alone.step_max_lsb`, `signoff/trim_dac.toml`) | 1.023 LSB | 1.2 LSB | ff_hot | extracted DAC | CI 829d057 |
| untrimmed null, 40 seeds at 1.4 V, 0 and 70 C (`trim_dc.use_pct`) | 52.0% of the trim range | 80% | tt, sample 23 at 0 C | schematic, extracted buffer and DAC | CI 829d057 |
| zero-pressure count error after trim (`channel.zero_err_pct`) | −0.52% FS | ±4% FS | every corner | schematic, extracted buffer and DAC | CI 829d057 |
| count error at +1%, typical (`channel.fs_err_pct`) | −0.03% FS | ±3% FS | tt | schematic, extracted buffer and DAC | CI 829d057 |
| count error at +1%, every corner (`channel.fs_err_pct`) | 0.77% FS | ±5% FS | ff_hot | schematic, extracted buffer and DAC | CI 829d057 |
| count error at +1% and 1.3 V (stretch) | −0.55% FS | ±3% FS | tt | schematic, extracted buffer and DAC | CI 829d057 |
| counter against the bitstream (`channel.count_mismatch`) | 0 counts | 0 | every corner and 1.3 V | schematic, extracted buffer and DAC | CI 829d057 |
| change of bit from the fall of phi1 (`channel.bit_late_ns`) | 19.3 ns | 100 ns | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| power over a conversion (`channel.power_uw`) | 131.9 uW | 220 uW | tt | schematic, extracted buffer and DAC | CI 829d057 |
| model against transistors, 256 clocks at +1% (`channel.model_diff`) | −1 count | ±4 counts | ff_hot | model and transistors in the same run | CI 829d057 |
| channel INL over 1024 clocks (`model.inl_pct`) | 0.180% FS | 0.5% FS | ff_hot | model, parameters from the cells above | CI 829d057 |
| zero drift after one trim at 27 C and 1.5 V (`zero_drift.drift_na`) | −1.85 nA | ±12 nA | ff_hot | schematic, extracted buffer and DAC | CI 829d057 |
| zero drift, 40 seeds at tt (stretch, unmet) | +49.1 nA | ±12 nA | tt, sample 10 | schematic, extracted buffer and DAC | CI 829d057 |
| integrator phase margin (`ota_loop.pm_deg`) | 94.9 deg | 60 deg or more | ff_hot | schematic | CI 829d057 |
| front-end start-up (bias, buffer and DAC) (`startup.settle_us`) | 47.2 us | 100 us | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| counter's self-checking bench (`counter_bench.failures`) | 0 of 58,332 checks | 0 | no corner | RTL and model | CI 829d057 |
| counter's reset test (`counter_reset.unknown_outputs`) | 0 | 0 | no corner | RTL | CI 829d057 |
| counter's routing (`counter_flow.drc_violations`) | 0 | 0 | sky130hd | routed layout | CI 829d057 |
| counter's setup slack, 5% derate (`counter_flow.setup_slack_ns`) | 2495.6 ns | 0 ns or more | ss, 1.40 V, -40 C | routed layout | CI 829d057 |
| counter's hold slack, 5% derate (`counter_flow.hold_slack_ns`) | 0.328 ns | 0 ns or more | ff, 1.65 V, -40 C | routed layout | CI 829d057 |
| largest DAC step, 40 seeds (`trim_dc.dac_step_max_lsb`) | 1.045 LSB | 1.2 LSB | tt, sample 25 at 0 C | schematic, extracted buffer and DAC | CI 829d057 |
| largest DAC step, nominal (`dac_steps.step_max_lsb`) | 1.023 LSB | 1.2 LSB | ff_hot | schematic bias, extracted DAC | CI 829d057 |
| untrimmed offset (`trim_dc.offset_na`) | −1.17 nA | ±650 nA | ss_cold | schematic, extracted buffer and DAC | CI 829d057 |
| reference balance (`ref_switch.balance_na`) | −0.020 nA | ±0.5 nA | ff_hot | schematic | CI 829d057 |
| OTA DC gain (`ota_loop.dc_gain_db`) | 90.5 dB | 60 dB or more | ss_cold | schematic | CI 829d057 |
| OTA input pair margin (`ota_loop.pair_margin_v`) | 0.362 V | 0.1 V or more | ff_hot | schematic | CI 829d057 |
| wrong decisions of the clocked cells (`clocked_check.decision_errors`) | 0 | 0 | every corner | schematic | CI 829d057 |
| bit delay after phi1 falls (`clocked_check.bit_delay_ns`) | 35.4 ns | 1000 ns | ss_cold | schematic | CI 829d057 |

`signoff run signoff/fvf_buffer.toml` and `signoff run signoff/trim_dac.toml` ended SIGNOFF PASS in the
same run: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match and the
extraction for each, the buffer's planted layout fault caught by LVS, and the buffer in 22,229 um2 and
the DAC in 166,084 um2. In `signoff/sugrel.toml` the planted buffer fault (M3A 5% wider, in the schematic
and the layout) failed `buffer_gain`, the planted logic fault (a counter window one clock long) failed
`counter_bench`, and the planted steering slip (`tests/faults/bitb_from_comparator.patch`, the reference
switch's bitb taken from the comparator's latch, about 260 fC a pair of changes of bit) failed
`channel_inl` at 1.27 to 1.44% FS at the three corners.

The trim procedure chose these codes, and the channel's 256-clock counts followed (the ideal counts are
about 31, 128 and 223 at -1%, zero and +1% at tt). `doc/trim_codes.csv` holds the same table, gathered by
`scripts/collect_trim.py` from the channel folders of the same run. At 1.3 V the channel bench runs the
+1% window alone.

| corner | trim code | residual (LSB) | count at -1% | count at zero | count at +1% | power (uW) |
|---|---|---|---|---|---|---|
| tt | 64 | -0.068 | 30 | 127 | 223 | 131.9 |
| ss_cold | 64 | -0.077 | 25 | 127 | 228 | 122.7 |
| ff_hot | 64 | -0.053 | 37 | 127 | 217 | 140.6 |
| tt at 1.3 V | 64 | -0.090 | not run | not run | 222 | 110.1 |

Two items are open, each listed in `signoff/pending`:

- The 40-seed zero-drift stretch row is unmet, at -43.7 to +49.1 nA against ±12 nA, with 30 of 40 seeds
  outside. It is the mismatch part of the drift, mostly the buffer's, and a stretch row gates nothing.
- The planted OTA output fault (`tests/faults/ota_output_tenth.patch`, the OTA's output device M5 drawn at
  a tenth of its width) is not caught. It lowers the top of the OTA's swing, but the integrator does not
  clip within ±150 nA, and even a clipping output moves no count, because the charge that C_INT cannot
  take waits on the summing node, whose cells are all current sources (design notes, "Planted OTA
  output fault not caught"). It runs in every CI run, and `model.inl_pct` read 0.121, 0.113 and 0.191%
  FS under it against 0.121, 0.113 and 0.180% FS as drawn.

Outside CI, `make linearity-fault` ran five 1024-clock windows on transistors at tt under the planted
steering slip, with the model beside them (commit 829d057, `doc/linearity_fault.csv`): the transistors'
INL was 1.175% FS and the model's 1.122% FS, against the model's 0.121% FS as drawn, and their residuals
differ by at most 0.41 counts. `make linearity` on the design as drawn has not been run to its end: two
runs side by side were stopped by the bench's 120-minute limit, which is now 240 minutes, so the
transistors' 1024-clock INL as drawn is not measured and `doc/linearity.csv` does not exist yet.

Each block's shortest bench also ran at the crossing corners (`make crossings`, outside CI), with the
results in `doc/crossings.csv`.

## Blocks

Every leaf cell is an xschem schematic drawn by hand with wires, with the reason for each size beside its
device, and repeated units as vector instances. The buffer and the trim DAC are also drawn in Magic by
`layout/fvf_buffer.tcl` and `layout/trim_dac.tcl`, and every bench simulates their extracted netlists.

![fvf_buffer schematic](doc/fvf_buffer_schematic.png)

| block | kind | ports |
|---|---|---|
| `fvf_buffer` | xschem; Magic layout in `layout/fvf_buffer.tcl` | vdd vss ina inb vhold vbn out |
| `bias` | xschem | vdd vss ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump |
| `trim_dac` | xschem; Magic layout in `layout/trim_dac.tcl` | vdd vss vbp t6..t0 out |
| `ota` | xschem | vdd vss inn inp out vbn |
| `ref_switch` | xschem | vdd vss irefp irefn bit bitb sum dump |
| `comparator` | xschem | vdd vss inp inn phi1 phi2 q qb vbn |
| `dff` | xschem | vdd vss d clk q qb |
| `clockgen` | xschem | vdd vss clk phi1 phi1b phi2 phi2b |
| `sugrel` | SPICE top, `spice/sugrel.spice` | vdd vss ina inb vhold ibias irefp irefn clk t6..t0 bit |
| `sugrel_counter` | SystemVerilog, `rtl/sugrel_counter.sv`; OpenROAD flow in `flow/` | clk rst_n start long bit → code[9:0] ready |
| `sugrel_model` | real-number SystemVerilog model, `model/sugrel_model.sv` | the ports of `sugrel` and of the counter, analog nets as reals, `bit` as `bitstream`, t6..t0 as `trim[6:0]` |

The buffer's subtractor drain is held at the summing node's level by a servo, and in the trim DAC
low-voltage cascodes from one self-biased gate level hold the units, their diode and the sink's mirrors
at one drain level each, so, with nominal devices and elements, the zero stays put after one trim over
temperature and supply. A small
recovery path in the buffer (MRS, MRB, MRD) pulls the servo's node down while the subtractor's drain sits
far below its working level, so the channel comes back from a railed integrator at 1.3 V. The comparator ends in an SR latch that holds each decision through
the reset phase, and the flip-flop is a static master-slave flop of clocked inverters. The buffer's layout
places M1A, M1B and M1R in five wells in A B R B A order about one centroid, the mirror quad in common
centroid (A2 A3 B2 B3 B3 B2 A3 A2), MP1 and MP2 interdigitated, and the sinks as MSA MSB MSR MSB MSA,
with dummies at the ends of each array and guard rings. Each group sits on a metal2 plate of its body
net, so matched sources rise alike, and the poly resistors lie under the MIM capacitors.

![fvf_buffer layout](doc/fvf_buffer_layout.png)

The DAC's layout places its 127 units, their diode and the other PMOS devices on vbp in one array of
29 columns of eight units each. Every group of whole columns is mirrored about the centre column, which
stacks MU0 at the array's centre between the halves of MU1 and MU2, and the halves of MU3 sit
point-symmetric beside it. Dummy columns close the array at both ends, and the cascodes, switches and
NMOS sink sit beside and below it. Each finger's diffusion contacts cover the middle quarter of its source
and drain: the largest finger current, 1 uA, drops an estimated 1.5 mV at most along the uncontacted
diffusion, and Magic extracts the array in under a minute (design notes, "CI over 30 minutes"). `signoff/trim_dac.toml` checks it alone (DRC,
LVS, extraction and its largest step at every corner).

![trim_dac layout](doc/trim_dac_layout.png)

The trim procedure (`scripts/trim.py`) holds the summing node at vsum, finds the code whose summing-node
current, averaged over the two held bit states, is nearest zero, and confirms it with one 256-clock
count in the channel's transient. `make trim` runs it at each corner and writes `doc/trim_codes.csv`.

The real-number model holds the buffer's gain and offset, the DAC's current for each bit, the two
reference currents, the integrator with C_INT, the OTA's gain and swing, the comparator's threshold and
offset, the clock's and flop's delays and the charge that each rise and fall of bit leaves in the
summing node, and counts its bitstream with the counter's RTL. Its parameters come from short decks of
the cells at the corner (`scripts/model.py`), and it is fed the element currents that the transistors
carry, with the pins' measured hold error. The sensor's baselines are set once, in
`benches/sensor.inc`, for the trim, the channel's windows and the model. The `model` bench derives the
parameters, trims the model as the transistors are trimmed and sweeps it over ±150 nA in 1024-clock
windows. The `channel` bench derives the same parameters beside its three window transients and runs
the model at the same three windows, so the model's agreement is judged in the same run as the
transistors' counts. Below the specified 1.4 V, where only the 1.3 V stretch row reads it, the channel
bench runs the +1% window alone and no model. `make linearity` runs 1024-clock windows on transistors at five inputs at tt with
the model beside them, outside CI. The counter has a self-checking testbench around the RTL and the model
(`benches/counter_bench.sv`), a reset test with every input unknown (`benches/counter_reset.sv`), and goes
through the kit's stock OpenROAD flow for sky130hd (`flow/counter.sh`), timed at a slow and a fast corner
with a 5% derate.

## Tools

The project needs ngspice 45 with XSPICE and Icarus Verilog's `ivlng.so` for `d_cosim`, xschem, Magic,
Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Python 3 with
matplotlib (from PyPI; `.ci/run` installs it where it is missing, for the plot script's tests), the SKY130
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. KLayout also draws the layout pictures
and `rsvg-convert` (Debian's librsvg2-bin) turns the schematic's SVG into a PNG (`make pictures`, outside
CI). The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in `signoff/pending`.

## Commands

```
make            # netlists, the counter's image for d_cosim, and the buffer's and DAC's layouts under build/
make channel    # the whole channel at typical: trim code, then the counts at zero, +1% and -1%
make trim       # the trim procedure at each corner, into doc/trim_codes.csv
make crossings  # each block's shortest bench at the crossing corners, into doc/crossings.csv (outside CI)
make model      # the model bench at typical: parameters and the 1024-clock INL sweep
make linearity  # five 1024-clock windows on transistors at typical beside the model, into doc/linearity.csv (outside CI)
make linearity-fault  # the same on a copy under the planted steering slip, into doc/linearity_fault.csv
make counter    # the counter's testbench and reset test in Icarus
make flow       # the counter through the OpenROAD flow, with timing at the slow and fast corners
make pictures   # the buffer's schematic picture and the two layout pictures in doc/
make plots      # the datasheet's plots from the folder of a whole signoff run (build/signoff/sugrel)
make test       # signoff run on every configuration in signoff/ and the project's own tests, side by side
```

`.ci/run` installs what is missing, calls `make test` and prints its time. `make test` runs the three
configurations and the unit tests side by side and prints each whole when it ends. The clean-clone run of
commit 589707a on 8 cores with an empty HOME took 1817 s (30.3 min); the channel at four
conditions (three corners and the 1.3 V stretch row), each as three window transients side by side, takes
most of it. Commit 8f33be6 then shortened each channel window by 8 clocks and loosened its step limit to a
twentieth of a period. The run of commit 829d057 that gave the figures above took 4005 s, because it
shared the 8 cores with a `make linearity-fault` run for most of its time (a timed run alone was not
made of that commit), so whether the shorter windows bring CI under 30 minutes is not measured here.
