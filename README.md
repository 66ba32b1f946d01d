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

## Results

Every figure below is from a schematic simulation in ngspice on the kit's models (no block is drawn yet) or
from the loop model, as marked. The transistor loop runs every analog block as transistors, with the
resonator RTL co-simulated in Icarus through d_cosim; it starts from the settled state of the loop model
and runs 150 clock cycles with a +10 dBFS blocker on the 12 MHz notch.

| figure | limit | result | source |
|---|---|---|---|
| overload cycles in the last 100 of 150 (tt) | ≤ 1 | 0 | `loop` bench, tt, schematic |
| blocker attenuation at 12 MHz (tt) | ≥ 30 dB | 31.1 dB (model: 30.8 dB) | `loop` bench, tt, schematic |
| analog power (tt) | ≤ 14 mW | 5.35 mW | `loop` bench, tt, schematic |
| quantizer step dq (tt) | 60 mV planned | 57.0 mV | `loop` bench, tt, schematic |
| peak integrator swing a side (tt) | ±0.5 V target | 0.19 V | `loop` bench, tt, schematic |
| clock edge to cancellation-DAC switch line (tt) | ≤ 3 ns at ss_hot target | 1.45 ns | `loop` bench, tt, schematic |
| comparator offset sigma, mean over samples | ≤ 10 mV | 4.6 mV tt (10 samples); 5.3 ss_hot, 6.6 ff_cold, 5.3 ss_cold (3 each) | `offset` bench, schematic |
| lowest phase margin of any amplifier loop | ≥ 45° | 65.9° tt; 57.6° worst (bias loop, ff_cold) | `stab` deck, four corners, schematic |
| bias currents 3 µs after a 1 µs ramp, over settled | 0.95 to 1.05 | 0.9995 to 1.0027 | `startup` deck, four corners, schematic |
| logic bench mismatches / unknown outputs after reset | 0 / 0 | 0 / 0 | `rtl` bench, Icarus |
| notch attenuation, worst corner of the coefficient design | ≥ 30 dB | 30.50 dB at every setting | coefficient design, loop equations (model) |
| cancellation-loop phase margin, worst corner | ≥ 45° | 67.8° at 4 MHz, 44.8° at 7 MHz, 37.3° at 8 MHz, 11.2° at 12 MHz | coefficient design, loop equations (model) |

At the other corners the same loop run gives (schematic, `loop` bench):

| corner | overload cycles | blocker attenuation | power | dq | swing a side | clock to switch line |
|---|---|---|---|---|---|---|
| ss_hot | 21 | 31.8 dB | 4.11 mW | 44.6 mV | 0.40 V | 6.0 ns |
| ff_cold | 0 | 31.4 dB | 7.21 mW | 76.0 mV | 0.26 V | 0.71 ns |
| ss_cold | 76 | 29.2 dB | 3.66 mW | 45.8 mV | 0.89 V | 7.0 ns |

At 1.62 V the cancellation path takes 6 to 7 ns from the clock edge, past the 0.3 period the coefficients
allow for, and the loop overloads; both rows stay open for the slow corners.

The 576-cycle `tone` bench (tt, schematic) runs a −3 dBFS tone at 375 kHz beside the +10 dBFS blocker
and judges the last 512 samples:

| figure | limit | transistors | model, same stimulus |
|---|---|---|---|
| SNDR in 1 MHz | ≥ 50 dB | 48.9 dB | 68.1 dB |
| blocker attenuation at 12 MHz | | 31.4 dB | 30.8 dB |
| model against transistors on attenuation | ≤ 2 dB | 0.55 dB | |
| samples at ±8 | | 17 of 512 | |

The SNDR row is not met yet. What is not met or not built yet is listed in `signoff/pending`, each row
with its reason.

A transistor loop cycle takes about 4.5 s of CPU, so `loop` takes about 15 minutes a corner and `tone`
about 45 minutes, against 6 and 20 minutes in the plan; a whole `make test` took 48 minutes on 8 cores,
with the `tone` run as its longest path.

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

On a fresh machine (Debian with the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim on Icarus,
Icarus Verilog 13 and `signoff` on the path) the Python packages come from `requirements.txt`
(`python3 -m pip install -r requirements.txt`, which `.ci/run` also does); then:

    make typical     # the whole loop with the blocker at the typical corner, printing its figures
    make test        # unit tests, the open items, then signoff on every configuration

`make test` runs `signoff run signoff/dacnotch.toml`, the project's sign-off. `signoff` is a tool this
project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints.
