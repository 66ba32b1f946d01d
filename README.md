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
                                 │        ▲ select opened by the decisions up/dn of the flash
                                 R_DAC to vcm                                    dout[4:0] ──► out
 vref ──► bias (I = VREF / R_ref, R_ref of the R_in type) ──► DAC units, qref, op-amp
```

## Results

Every figure below is from ngspice on the kit's models, or from the loop equations where marked. The
comparator array (`flash`) is drawn and simulated from its extracted netlist (capacitance only) in every
bench that holds it; the other blocks are schematics. The transistor loop runs every analog block as
transistors, with the resonator RTL co-simulated in Icarus through d_cosim. Each run first simulates bias,
`qref` and the flash alone for 12 periods at its own corner, which gives the held voltage, dq and the node
voltages of the operating point; the loop then starts from the settled state of the loop model and runs
150 clock cycles with a +10 dBFS blocker on the 12 MHz notch. The figures are from the CI run of
`make test` recorded below (commit 9fa1c2f), except the rows marked with a make target, which are from
that recorded run. The loop rows on the final netlist, after the switch change described under Run time,
differ by up to 0.36 dB.

| figure | limit | tt | ss_hot | ff_cold | ss_cold | source |
|---|---|---|---|---|---|---|
| overload cycles in the last 100 of 150 | ≤ 1 | 0 | 0 | 0 | 0 | `loop`, flash extracted |
| blocker attenuation at 12 MHz | ≥ 30 dB | 30.80 dB | 30.81 dB | 30.97 dB | 30.41 dB | `loop`, flash extracted |
| analog power | ≤ 14 mW at tt | 5.53 mW | 4.23 mW | 7.40 mW | 3.81 mW | `loop`, flash extracted |
| quantizer step dq | 60 mV planned at tt | 56.7 mV | 43.3 mV | 75.6 mV | 44.3 mV | `loop`, flash extracted |
| peak integrator swing a side | ±0.5 V target | 0.14 V | 0.15 V | 0.19 V | 0.17 V | `loop`, flash extracted |
| high-pass node, peak swing a side (lowest / highest voltage) | | 0.12 V (0.75 / 0.94 V) | 0.10 V (0.75 / 0.90 V) | 0.14 V (0.73 / 0.98 V) | 0.12 V (0.71 / 0.88 V) | `loop`, flash extracted |
| clock pin to switch line, worst in the run, rising / falling | | 1.64 / 1.63 ns | 1.97 / 1.99 ns | 0.87 / 0.93 ns | 3.90 / 2.50 ns | `loop`, flash extracted |
| clock pin to switch line, 3 mV overdrive, rising / falling | ≤ 1.6 ns target | 1.21 / 1.20 ns | 1.77 / 1.77 ns | 0.87 / 0.85 ns | 1.91 / 1.84 ns | `make path`, flash extracted |
| earliest select opening (deadline of the candidate register) | | 0.86 ns | 1.23 ns | 0.63 ns | 1.23 ns | `make path`, flash extracted |
| switch lines moving twice in a period (a line left off its level fails the run) | 0 | 0 | 0 | 0 | 0 | `loop` and `make path` |
| comparator offset sigma, mean of 10 samples, trip from the early output difference | ≤ 10 mV | 5.51 mV | 5.73 mV | 6.34 mV | 6.77 mV | `offset`, flash extracted |
| the same, flash alone (`signoff/flash.toml`) | ≤ 10 mV | 5.18 mV | | | | `offset`, flash extracted |
| the same, each trip bracketed on the latched decision, mean of 3 samples | ≤ 10 mV | 7.83 mV | 7.70 mV | 8.35 mV | 7.98 mV | `make offset-latched`, flash extracted |
| lowest phase margin of any amplifier loop | ≥ 45° | 66.1° | 68.3° | 62.5° | 66.4° | `stab`, flash extracted |
| bias pin currents 3 µs after a 1 µs ramp, over settled | 0.95 to 1.05 | 1.0004 | 1.0143 | 1.0000 | 1.0056 | `startup` |
| settling to 1 %: qref, ladder, output common mode | | 1.49, 2.19, 3.01 µs | 1.73, 2.80, 3.94 µs | 1.38, 1.79, 2.32 µs | 1.59, 2.69, 3.59 µs | `startup` |
| loop coefficient k, op-amp in place (nominal 1) | ±3 % | 0.992 | 0.979 | 1.003 | 1.019 | `make kfactor`, flash extracted |
| main DAC unit sigma, seed 1 | 0.2 % target | 0.29 % | 0.29 % | 0.30 % | 0.40 % | `make dac`, schematic |
| cancellation DAC end-point INL, seed 1 | | 0.21 LSB | 0.21 LSB | 0.21 LSB | 0.28 LSB | `make dac`, schematic |

The start-up deck loads the DAC pin with the DAC's reference devices alone. With the whole main DAC on that
pin its unit current is still outside 0.95 to 1.05 of its settled value 3 µs after a 1 µs ramp at tt, so the
in-band gain has not settled then.

The worst switch line of a loop run follows a comparator that decides within a few millivolts of its
threshold; the path bench sets every fourth level 3 mV from a threshold. At ss_cold one such decision took
3.9 ns, beyond the coefficient table's 0.15-period box, and the loop still held 30.41 dB with no overload.

The 576-cycle `tone` bench (tt, flash extracted) runs a −3 dBFS tone at 375 kHz beside the +10 dBFS blocker
and judges the last 512 samples. The SNDR of a 512-sample record moves by some 20 dB with the blocker's
phase against the tone, so the bench takes the phase at which the loop model gives the lower median of 16
phases. The loop model runs with k = 1, the delays measured by `path` and the high-pass at its corner value;
it is not characterised in the same run, so it is compared under its own names and `model_agreement` stays
open.

| figure | limit | transistors | loop model, same stimulus |
|---|---|---|---|
| SNDR in 1 MHz | ≥ 50 dB | 48.81 dB in the CI run; 53.45 dB after the switch change | 60.59 dB (16 phases: 48.1 to 67.2 dB) |
| blocker attenuation at 12 MHz | | 30.76 dB; 30.75 dB after | 31.09 dB |
| samples at ±8 | | 5 of 512 | |
| peak integrator swing a side | ±0.5 V target | 0.32 V | |

The logic bench has no mismatch and no unknown output after reset (`rtl`, Icarus, 0 / 0).

The coefficient table (`python3 -m dacnotch.coefficients`, loop equations) is designed over each corner's
box of k from 0.92 to 1.05, main DAC delay 0.025 to 0.09 and cancellation DAC delay 0.025 to 0.15 period,
which holds the delays of the extracted array, and the high-pass at its corner value with R_DAC = 6 kΩ.
Every setting holds 30.50 dB, an in-band deviation within −0.29 to +0.41 dB, a pole radius of at most
0.950 and 6.0 dB of gain margin at fs/2. The phase margin meets 45° up to 6 MHz and falls to 36.1° at
8 MHz, 26.6° at 10 MHz and 16.3° at 12 MHz (second attempt at that row).

Recorded runs outside CI, each in `records/` with its make target on the first line (flash extracted
unless marked):

- The loop at ff, −40 C, 1.62 V with low R and C (`make lowrc`, schematic) has no overload, 30.67 dB, dq 74 mV
  and a peak integrator swing of 0.18 V a side.
- The tone beside the blocker at ss_cold (`make tone-ss-cold`, schematic) gives 56.17 dB SNDR against 53.68 dB
  from the loop model at the same phase, with 30.69 dB on the blocker.
- `make crossed` runs the stability, start-up and path benches at five crossed corners: every amplifier loop
  keeps 57.8° or more (ff, −40 C, 1.98 V with high R and C), the bias pin currents are within 0.972 to 1.002
  of settled, and a switch line moves at most 1.95 ns after the clock pin (ss, −40 C, 1.62 V with low R and
  C; run with the segments' switches scaled, before they went back to one size).
  Its offset sigmas (early-difference bench) are 5.7 to 8.0 mV with 2 samples a corner, and 7.89 mV with
  10 samples at ss, −40 C, 1.62 V with low R and C (6.71 to 9.99 mV a sample).
- `make offset-latched` brackets every trip within 1 mV on the latched decision (reltol 1e-4): 7.83 (tt), 7.70
  (ss_hot), 8.35 (ff_cold) and 7.98 mV (ss_cold) with 3 samples a corner, and 8.74 mV with 10 samples at ss,
  −40 C, 1.62 V with low R and C (6.74 to 10.82 mV a sample), about 1 to 2 mV above the early-difference
  bench that CI runs. A sample costs 230 to 390 s of CPU against about 60 s.

### Layout

The comparator array is drawn by `layout/flash.py` (klayout.db, run with `$PYTHON_EXE`). Sixteen
comparator columns of 26 × 50 µm stand between two dummy columns; each column has its load resistors as
four strips (A B B A) and its input pairs in common centroid. The ladder, with a dummy strip at each end,
sits centred under the array, so the two halves of every threshold mirror about one point, and the tap
capacitors lie over the comparators. The array is 468.0 × 70.9 µm (33,174 µm²), has no error in the kit's
KLayout deck or Magic's full rules, matches its schematic (605 devices, 73 ports) and extracts 3.83 pF of
wiring capacitance (`signoff/flash.toml`, SIGNOFF PASS in the CI run below).

![comparator array](doc/flash_layout.png)

What is not met or not built yet is listed in `signoff/pending`, each row with its reason.

### Run time

CI's limits are 60 minutes of wall time and 200 CPU-minutes on 8 cores, for every configuration and
fault. The whole CI run (`.ci/run` on commit 9fa1c2f, 8 cores, a fresh clone with a copy of the shared
folder beside it and an empty HOME, nothing else running) took 42.5 minutes of wall time and 171.8
CPU-minutes (170.3 user, 1.5 system). Each bench prints its own CPU on stderr, which gives the split below
(CPU-minutes summed over the runs of that bench in the same CI run). It ended `SIGNOFF PASS` on
`signoff/flash.toml` and `SIGNOFF FAIL` on `signoff/dacnotch.toml`, where every failing row is listed in
`signoff/pending` except `conversion`, which read 48.81 dB. The same design with a 0.41 ns step ceiling in
place of 0.4 ns gives 57.24 dB, and the 512-sample record of that CI run reads 48.8 to 61.6 dB as its start
moves in steps of 16 samples, so the figure moves by several dB with the trajectory. After that run the
cancellation DAC's segments went back to one switch size (no INL lost); on that netlist `signoff sim` gives
53.45 dB for the tone and 30.75 (tt), 30.69 (ss_hot), 30.97 (ff_cold) and 30.05 dB (ss_cold) for the loops,
with no overload. CI was not run whole again after that change.

| bench | runs | CPU-minutes | share planned |
|---|---|---|---|
| `tone`, 576 cycles at tt | 1 | 40.0 | loops and tone 100 |
| `loop`, 150 cycles a corner | 4 | 52.6 | |
| `offset` in `signoff/dacnotch.toml` | 40 | 64.3 | offset 25 |
| `offset` in `signoff/flash.toml` | 10 | 9.0 | |
| `stab`, with the Miller capacitor fault | 8 | 2.7 | stability, start-up, logic and other faults 15 |
| `startup` (wall time, a plain deck) | 4 | 1.8 | |
| `rtl`, the logic fault, DRC, LVS and extraction of the array | | under 1 | |
| set-up, build and unit tests | | about 1 | |

The tone run sets the wall time (41.6 minutes from its start), and every other bench has ended after about
20 minutes. The offset samples cost 1.6 CPU-minutes each in the main configuration under CI's load, against
about 1 minute alone, and 0.9 in the flash configuration, which stands sources in for bias and `qref`; they
are the one share over plan. On a 2-core machine the main configuration now takes both cores with the
flash configuration beside it, so the run should take about 172 / 2 = 86 minutes plus the tone's tail,
under the 120 minutes that a landing allows; this was estimated, not run.

## Blocks

| cell | file | contents |
|---|---|---|
| `bias` | `cells/bias.spice` | VREF across R_ref by a regulating amplifier (Miller compensated, with 0.3 pF on the reference node for the pass stage's pole), start-up branch, current sinks to every block, buffered vcm = 0.75·VREF |
| `qref` | `cells/qref.spice` | a copy of the reference current integrated on a MIM unit for one clock period, two rotating capacitors and a hold capacitor, V-to-I into the ladder through 16 ladder units |
| `opamp` | `cells/opamp.spice` | two-stage Miller, fully differential, NMOS LVT input pair, CMFB for each stage |
| `flash` | `cells/flash.spice`, drawn by `layout/flash.py` | 16 comparators, each a continuous-time double-pair preamplifier, a StrongARM latch and an SR latch (`q`, `qb`), with return-to-zero decision outputs (`up`, `dn`) for the select; resistor ladder centred on vcm, tap decoupling, clock buffer |
| `dac` | `cells/dac.spice` | 16 PMOS units of I_u = 1.5625 µA, each its own instance, steered by the thermometer code; fixed NMOS sinks |
| `cdac` | `cells/cdac.spice` (written by `cells/cdac.py`) | 7 thermometer segments of 16 I_u and binary 1, 2, 4, 8 I_u, every source made of one 4 µm unit; a transmission-gate select of 17 candidates, each opened by a NAND2 of its neighbouring comparators' decisions, so it is off in reset and a switch line moves once a period; a weak keeper a line; R_DAC = 6 kΩ and C_DAC = 7.2 pF (corner 3.7 MHz) |
| `dacnotch` | `cells/dacnotch.spice` | top level: R_in, C_int, wiring, wire loads |
| `resonator` | `rtl/resonator.sv` | resonator, 17 look-ahead candidates decoded to the DAC's switch pattern, saturating requantizer, `dout` |
| `overload_monitor` | `rtl/overload_monitor.sv` | `overload` over the last 32 decisions, and the resonator clear on the 16th decision in a row at ±8 |
| `dacnotch_logic` | `rtl/dacnotch_logic.sv` | logic top level: the resonator and its overload monitor |
| real-number model | `model/dacnotch_model.sv`, run by `python3 -m dacnotch.svmodel` | the loop in closed form between the edge and both DAC switching instants, with the logic RTL inside (Icarus) |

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
| `overload` | out | 1 while more than 8 of the last 32 codes of `dout` are ±8, registered on the rising edge of `clk` |
| `vdda`, `vssa`, `vddd`, `vssd` | supply | 1.62 to 1.98 V |

## Running it

On a fresh machine (Debian with the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim on Icarus,
Icarus Verilog 13, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE` (else `python3`) and
`signoff` on the path) each of these commands does its own set-up, the Python packages
of `requirements.txt` included:

    make typical     # the whole loop with the blocker at the typical corner, printing its figures
    make test        # unit tests, the open items, then signoff on every configuration
    make layout      # the comparator array's GDS, build/gds/flash.gds (make plot redraws doc/flash_layout.png)
    make path        # clock pin to the cancellation DAC's switch lines at every corner, into records/path.txt
    make dac         # unit sigma and end-point INL of both DACs at every corner, seed 1, into records/dac.txt
    make kfactor     # the loop coefficient k with the op-amp in place at every corner, into records/k.txt
    make crossed     # each block's shortest bench at five crossed corners, into records/crossed.txt
    make offset-latched  # offset with each trip bracketed on the latched decision, into records/offset_latched.txt
    make lowrc       # the loop at ff, -40 C, 1.62 V with low R and C, into records/loop_ff_lowrc.txt
    make tone-ss-cold  # the tone beside the blocker at ss_cold, into records/tone_ss_cold.txt

`make test` runs `signoff run signoff/dacnotch.toml` and, beside it on one core, `signoff run
signoff/flash.toml` (the comparator array alone), the project's sign-off. `signoff` is a tool this project
needs and does not contain. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test`
prints.

The recorded runs are not part of the sign-off. Each record keeps what its run printed, misses
included, and its first line names the run.

No row of the specification judges the `path` bench (the flash, the main DAC and the cancellation DAC from
the clock pin to the switch lines, with random candidates that change one register delay after each edge,
taken from the kit's Liberty), so the sign-off does not run it. `make path` runs it at every corner and
writes `records/path.txt`.
