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

Every figure below comes from the schematic with estimated wire loads, in the `signoff run
signoff/sugrel.toml` that `.ci/run` made on a clean clone of commit 796211d. Corners are tt (1.5 V,
27 C), ss_cold (ss, 1.4 V, 0 C) and ff_hot (ff, 1.6 V, 70 C). The worst corner is given where a row
holds at every corner.

| figure | value | limit | corner | source |
|---|---|---|---|---|
| buffer difference-current gain (`buffer_dc.gain`) | 0.99872 | 0.98 to 1.02 | ss_cold | schematic |
| buffer nonlinearity after trim (`buffer_dc.nl_pct`) | 0.0002% FS | 0.3% FS (stretch 0.15%) | every corner | schematic |
| follower loop phase margin (`fvf_loop.pm_deg`) | 66.6 deg | 60 deg or more | ss_cold | schematic |
| untrimmed null, 40 seeds at 1.4 V, 0 and 70 C (`trim_dc.use_pct`) | 48.3% of the trim range | 80% | tt, sample 15 at 0 C | schematic |
| zero-pressure count error after trim (`channel.zero_err_pct`) | -2.08% FS | ±4% FS | ff_hot | schematic |
| count error at +1%, typical (`channel.fs_err_pct`) | -1.07% FS | ±3% FS | tt | schematic |
| count error at +1%, every corner (`channel.fs_err_pct`) | -1.29% FS | ±5% FS | ss_cold | schematic |
| count error at +1% and 1.3 V (stretch) | -0.55% FS | ±3% FS | tt | schematic |
| power over a conversion (`channel.power_uw`) | 129.3 uW | 220 uW | tt | schematic |
| integrator phase margin (`ota_loop.pm_deg`) | 94.9 deg | 60 deg or more | ff_hot | schematic |
| start-up (`startup.settle_us`) | 10.57 us | 100 us | ff_hot | schematic |
| channel INL on the model (`model.inl_pct`) | not built | 0.5% FS | | model |
| model against transistors (`model.count_diff`) | not built | ±4 counts | | model |
| largest DAC step, 40 seeds (`trim_dc.dac_step_max_lsb`) | 1.118 LSB | 1.2 LSB | tt, sample 26 at 70 C | schematic |
| untrimmed offset (`trim_dc.offset_na`) | 28.0 nA | ±650 nA | ff_hot | schematic |
| OTA DC gain (`ota_loop.dc_gain_db`) | 90.5 dB | 60 dB or more | ss_cold | schematic |
| OTA input pair margin (`ota_loop.pair_margin_v`) | 0.362 V | 0.1 V or more | ff_hot | schematic |
| wrong decisions of the clocked cells (`clocked_check.decision_errors`) | 0 | 0 | every corner | schematic |

The trim procedure chose these codes, and the channel's 256-clock counts followed (the ideal counts are
about 31, 128 and 223 at -1%, zero and +1%). The table is `doc/trim_codes.csv`.

| corner | trim code | residual (LSB) | count at -1% | count at zero | count at +1% | power (uW) |
|---|---|---|---|---|---|---|
| tt | 64 | -0.06 | 30 | 127 | 221 | 129.3 |
| ss_cold | 64 | -0.17 | 26 | 127 | 226 | 118.7 |
| ff_hot | 62 | -0.27 | 32 | 124 | 214 | 139.9 |

The buffer is not drawn yet, so its three rows are judged on the schematic, and the model, the
counter's bench, its reset test and its flow are not built. `signoff/pending` lists each of them.

## Blocks

| block | kind | ports |
|---|---|---|
| `fvf_buffer` | xschem, typed out by `scripts/make_fvf_buffer.py` | vdd vss ina inb vhold vbn out |
| `bias` | xschem, typed out by `scripts/make_bias.py` | vdd vss ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump |
| `trim_dac` | xschem, typed out by `scripts/make_trim_dac.py` | vdd vss vbp t6..t0 out |
| `ota` | xschem | vdd vss inn inp out vbn |
| `ref_switch` | xschem | vdd vss irefp irefn bit bitb sum dump |
| `comparator` | xschem | vdd vss inp inn phi1 phi2 q qb vbn |
| `dff` | xschem | vdd vss d clk q qb |
| `clockgen` | xschem | vdd vss clk phi1 phi1b phi2 phi2b |
| `sugrel` | SPICE top, `spice/sugrel.spice` | vdd vss ina inb vhold ibias irefp irefn clk t6..t0 bit |
| `sugrel_counter` | SystemVerilog, `rtl/sugrel_counter.sv` | clk rst_n start long bit → code[9:0] ready |

The trim procedure (`scripts/trim.py`) holds the summing node at vsum, finds the code whose summing-node
current, averaged over the two held bit states, is nearest zero, and confirms it with one 256-clock
count in the channel's transient. `make trim` runs it at each corner and writes `doc/trim_codes.csv`.

## Tools

The project needs ngspice 45 with XSPICE and Icarus Verilog's `ivlng.so` for `d_cosim`, xschem,
Icarus Verilog, Python 3, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row not yet met
and each part not yet built. The run above ended SIGNOFF OPEN, so the IP is not signed off.

## Commands

```
make channel    # the whole channel at typical: trim code, then the counts at zero, +1% and -1%
make test       # signoff run on every configuration in signoff/, then the project's own tests
```

`.ci/run` installs what is missing and calls `make test`. On a clean clone of commit 796211d with a fresh HOME,
`make test` took 2136 s (36 min) on 8 cores, above the 30-minute aim. An earlier run with an empty HOME
passed as well. The four channel transients (three corners and
the 1.3 V stretch row) run side by side and take most of it.
