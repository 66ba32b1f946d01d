# dacnotch

dacnotch is a receiver-baseband ADC in SKY130. It digitises a 1 MHz channel with a fully differential
first-order continuous-time delta-sigma modulator clocked at 64 MHz, and removes one CW blocker anywhere
from 4 to 12 MHz with a programmable digital resonator (Q 24) that drives a current-steering cancellation
DAC. The notch is set by coefficient pins, not by analog poles, so it needs no trim over supply and
temperature.

```
 vinp/vinn ──R_in──┬──────────[opamp + C_int]──── intp/intn ──► flash (16 StrongARM + ladder) ──► q[16:1]
                   │                                                 ▲ ladder current               │
                   ├──◄── dac (16 units, NRZ, driven by q)           │ qref (I·T/C replica)         │
                   │                                                                                ▼
                   └──◄── C_DAC ─┬─ cdac (7 bit, 17-way select) ◄── candidates ◄── resonator (RTL) ◄┘
                                 R_DAC to vcm                                    dout[4:0] ──► out
 vref ──► bias (I = VREF / R_ref, R_ref of the R_in type) ──► DAC units, qref, op-amp
```

RESULTS_TABLE

## Blocks

| cell | file | contents |
|---|---|---|
| `bias` | `cells/bias.spice` | VREF across R_ref by a regulating amplifier, start-up branch, current sinks to every block, buffered vcm = 0.75·VREF |
| `qref` | `cells/qref.spice` | a copy of the reference current integrated on a MIM unit for one clock period, two rotating capacitors and a hold capacitor, V-to-I into the ladder through 16 ladder units |
| `opamp` | `cells/opamp.spice` | two-stage Miller, fully differential, NMOS LVT input pair, CMFB for each stage |
| `flash` | `cells/flash.spice` | 16 double-differential-pair StrongARM comparators with SR latches, resistor ladder centred on vcm, clock buffer |
| `dac` | `cells/dac.spice` | 16 PMOS units of I_u = 1.5625 µA, each its own instance, steered by the thermometer code; fixed NMOS sinks |
| `cdac` | `cells/cdac.spice` (written by `cells/cdac.py`) | 7 thermometer segments of 16 I_u and binary 1, 2, 4, 8 I_u, one-hot transmission-gate select of 17 candidates, R_DAC and C_DAC |
| `dacnotch` | `cells/dacnotch.spice` | top level: R_in, C_int, wiring, wire loads |
| `resonator` | `rtl/resonator.sv` | resonator, 17 look-ahead candidates decoded to the DAC's switch pattern, saturating requantizer, `dout` |

## Ports

| port | dir | description |
|---|---|---|
| `vinp`, `vinn` | in | differential input, common mode 0.9 V; 0 dBFS is 0.25 V differential peak |
| `vref` | in | 1.2 V reference from the bench |
| `clk` | in | 64 MHz, 50 % duty |
| `rst_n` | in | logic reset, active low |
| `notch_en` | in | 1 enables the cancellation loop |
| `a1`, `a2`, `b0`, `b1`, `b2` | in | resonator coefficients, 14-bit two's complement, 12 fraction bits |
| `dout[4:0]` | out | output code, two's complement −8…+8, registered on the rising edge of `clk` |
| `vdda`, `vssa`, `vddd`, `vssd` | supply | 1.62 to 1.98 V |

## Running it

Two commands do all the set-up and work on a fresh machine (Debian with the SKY130 PDK under
`$PDK_ROOT`, ngspice 45 with d_cosim on Icarus, Icarus Verilog 13 and `signoff` on the path):

    make typical     # the whole loop with the blocker at the typical corner, printing its figures
    make test        # unit tests, the open items, then signoff on every configuration

`make test` runs `signoff run signoff/dacnotch.toml`, the project's sign-off. `signoff` is a tool this
project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints.
