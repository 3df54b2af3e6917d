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

RESULTS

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
and each part not yet built.

## Commands

```
make channel    # the whole channel at typical: trim code, then the counts at zero, +1% and -1%
make test       # signoff run on every configuration in signoff/, then the project's own tests
```

`.ci/run` installs what is missing and calls `make test`. CITIME
