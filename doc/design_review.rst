Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported faults they could show. The table keeps each finding
with its failing case, its severity, the fix taken into the design, and the test or run that covers it.
A second reading of the plan later gave three more cases (S1 to S3). The first transistor loop was then
read and its slow-corner path simulated with short decks, which gave R12 to R21. A later reading took the
whole CI run on a clean clone, the path deck behind the stock flow's clock tree, the logic timed at the
flow's corners and the coefficient table in an independent loop model, which gave R22 to R30; a second
reading of the revised plan gave R31 to R35. Where a covering run does not exist yet, the item stands in
``signoff/pending`` with the part that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the resistor's temperature coefficients and the MIM edge term, k spans 0.74 (ss, hot) to
       1.37 (ff, cold). Coefficients for a narrower window leave a closed-loop pole outside the unit circle
       at 12 MHz and miss 30 dB at ss_hot.
     - serious
     - ``qref`` charges a MIM unit with a copy of the reference current for one clock period and sets the
       ladder current from the held voltage through ladder-type resistors, so dq follows T/(R·C) and
       k = 2·C_q/C_int is a capacitor ratio. C_int is built from two C_q units.
     - ``qref`` run at tt (held voltage, ladder current, dq) recorded in the design notes; the model bench
       printing k and the pole radius at every corner is pending with the real-number model;
       ``overload`` and ``blocker_rejection`` at ss_hot and ff_cold.
   * - R2
     - The cancellation path (comparator, select logic, driver) takes about 0.3 period at ss_hot and about
       0.1 at ff_cold; coefficients designed for one delay are unstable at the other.
     - serious
     - The logic registers all 17 candidate codes already decoded to the DAC switch pattern; one level of
       transmission-gate selection inside ``cdac``, opened by the comparators' decisions, picks the
       candidate. The coefficient script designs over the delay box of R14.
     - ``path`` and ``loop`` print the clock-to-switch-line delay of each direction at every corner;
       ``overload`` and ``blocker_rejection`` at ff_cold.
   * - R3
     - With two numerator taps the 12 MHz setting reaches only 27.6 dB with no phase margin.
     - serious
     - Third tap ``b2`` added as a pin and in the logic.
     - ``rtl`` bench: every coefficient, ``b2`` non-zero, against the bit-true model; coefficient script
       tests.
   * - R4
     - The cancellation loop gain at 1 MHz passes the high-pass, whose corner moves with R_DAC·C_DAC,
       so the in-band gain moves by up to +0.82/-0.54 dB at 12 MHz.
     - serious
     - The coefficient script bounds the in-band deviation at the corner values of the high-pass to
       ±0.45 dB.
     - Coefficient script's per-corner table (recorded in the design notes); ``inband_gain`` is pending
       with the real-number model.
   * - R5
     - With the real delays and k spread, 45° of phase margin is lost above about 6 MHz.
     - serious
     - Stability and attenuation take priority in the coefficient design; the phase margin row keeps its
       limit and is expected to stay unmet above about 7 MHz.
     - Coefficient script's per-corner output; ``phase_margin`` pending with the real-number model.
   * - R6
     - Signal peaking plus the blocker's excursion within a period drive the integrator to ±0.53 to
       ±0.73 V per side against ±0.45 V planned.
     - serious
     - dq = 60 mV with C_int = 0.81 pF a side; op-amp swing target ±0.5 V per side at 1.62 V; the swing
       budget includes A·ω·T²/(8·C_int).
     - ``loop`` and ``tone`` print the peak integrator swing (``swing_peak_v``, ``swing_diff_v``); the
       recorded tone beside the blocker at ss_cold (``make tone-ss-cold``, schematic) gives SNDR 59.86 dB.
   * - R7
     - A 6-bit cancellation DAC clips on a 12 MHz blocker with a tone, and at ff_cold at 4 MHz.
     - serious
     - 7-bit code −64…+63 in main-DAC steps; the requantizer saturates and clamps its error register.
     - ``rtl`` bench directed case at both rails with the clamp checked.
   * - R8
     - The integrator's feedback factor at 1 MHz makes a loop-gain target there meaningless; what counts
       is the k loss from finite bandwidth.
     - moderate
     - Op-amp targets: DC gain ≥ 60 dB, GBW in place ≥ 500 MHz at ss_hot; k measured by the model bench.
     - ``amplifier_stability``; k from the model bench (pending).
   * - R9
     - Forming a1·u[n−1] after y[n−1] resolves needs about 20 ns at the slow corner.
     - moderate
     - The recursion is rearranged as u[n] = b0·y[n] + P[n] with P[n] = (b1 + a1·b0)·y[n−1] + a1·P[n−1]
       + b2·y[n−2] − a2·u[n−2]; every multiply starts from registers and y enters through constants.
     - ``setup_slack`` from the stock flow (pending).
   * - R10
     - The 576-cycle tone run takes 19 to 36 minutes at the loop bench's rate.
     - moderate
     - The typical loop run was timed per cycle and the tone bench sized from it (``minutes`` set).
     - CI wall time recorded in the README.
   * - R11
     - At the operating point the comparator latches sit at their symmetric point, an unknown to the
       logic, which keeps it; falling back to ``uic`` starts the bias from zero.
     - moderate
     - Latch outputs, integrator outputs, the high-pass node and the ``qref`` hold node are set by
       ``.ic`` (no ``uic``), ``rst_n`` is released before the first clock edge, and the bench fails on a
       non-converged operating point, on a logic input that is unknown at a clock edge, or on a code
       that is not a thermometer.
     - ``loop`` bench failure checks; ``logic_reset``.
   * - S1
     - The clock edge that makes the logic capture y[n] also fires the comparators; a fast comparator can
       change its latch before a late flop of the clock tree captures, and the flow sees no such
       constraint.
     - serious
     - Not built yet: the flow's constraints must bound the thermometer inputs by the comparator's
       simulated minimum and maximum delay and the candidate outputs by the ``cdac`` deadline.
     - Pending with the logic flow.
   * - S2
     - dq follows T/(R·C), so on a fast, low-RC chip at 1.62 V it grows towards 82 mV and the integrator's
       peak swing approaches ±0.6 V per side, more than the op-amp's ±0.5 V target.
     - serious
     - No change: at ff, −40 C, 1.62 V with low R and C dq is 72 mV and the integrator peaks at 0.17 V a
       side, and the op-amp stays linear to ±0.6 V a side there, so the swing uses about 29 % of its range.
     - ``make lowrc`` (records/loop_ff_lowrc.txt, schematic).
   * - S3
     - ``qref`` may move k by ±5 % and the op-amp's finite bandwidth by about 8 % more at ss_hot, while
       the feasibility analysis assumed ±3 %.
     - serious
     - k measured with the op-amp in place was 0.951 at ss_hot with C_q equal to one C_int unit. The
       ``qref`` V-to-I pair is now standard-threshold PMOS, which holds vi within 1.6 % of the held voltage,
       and C_q is 4.0 % larger than a C_int unit against the integrator's charge loss: k is 0.992 (tt),
       0.980 (ss_hot), 1.003 (ff_cold) and 1.020 (ss_cold), within ±2.1 %.
     - ``kfactor`` bench at the four corners (``make kfactor``, records/k.txt, flash extracted).
   * - R12
     - The cancellation DAC's select was NMOS pass gates (0.42/0.15), which pull a switch line only to one
       threshold below the supply. From the clock pin to a line going high: 1.4 to 1.5 ns at tt, 6.1 ns at
       ss_hot, and at ss_cold 0.76 V after 7.8 ns.
     - serious
     - Complementary transmission gates, each candidate's select from a NAND2 of its two neighbouring
       comparators' decision outputs and an inverter, so both polarities come from one decode. A weak keeper
       holds each line between decisions.
     - ``path`` bench at the four corners (``make path``): worst delay each direction 0.95/0.94 ns tt, 1.40/1.39 ss_hot,
       0.69/0.68 ff_cold, 1.56/1.52 ss_cold (schematic); ``overload`` and ``blocker_rejection``.
   * - R13
     - ``cdac_delay_ns`` sought a crossing within half a period only and skipped a line that never crossed,
       so 7.0 ns at ss_cold was a lower bound.
     - serious
     - The loop benches search the whole period, check every switch line against its commanded level at the
       end of the period and fail when one has not reached it.
     - Unit tests of the crossing search (a crossing at 0.7 of a period, a line that never crosses).
   * - R14
     - At the measured delays the 10 to 12 MHz settings of the first table had poles outside the unit circle
       (radius up to 1.11 at ff_cold), while their phase margin read 43 to 55°.
     - serious
     - The coefficient script designs each setting over every corner's box of k (0.92 to 1.05) and both
       delays (main 0.025 to 0.065, cancellation 0.025 to 0.13 period), fails on a pole radius above 0.95
       or a gain margin at fs/2 under 6 dB, and chose R_DAC = 6 kΩ (corner 3.7 MHz).
     - Coefficient script and its tests; the table's worst pole radius is 0.948 and every setting keeps
       6.0 dB at fs/2. ``phase_margin`` stays pending at 20.3° (12 MHz, attempt 1).
   * - R15
     - ``model_agreement`` compared the transistors with a loop model on default parameters.
     - serious
     - The tone bench prints that comparison under other names; the row waits for the characterised model.
     - Pending with the model bench.
   * - R16
     - The settled start used a fixed 60 mV step and a held-voltage table 4 to 5 % high, and fell back to tt
       for an unknown corner.
     - moderate
     - A reference run of bias, ``qref`` and the flash at the run's own corner gives the held voltage and
       dq, which scale the start; an unknown corner fails. The offset bench kept the fallback to tt until
       the crossed corners showed it (see the design notes, outer comparator at low R and C); it now fails
       on an unknown corner too.
     - ``loop`` and ``tone`` benches; ``tests/test_offset.py`` (an unknown corner fails).
   * - R17
     - The start-up deck held no ``qref``, ladder or op-amp common-mode loop.
     - moderate
     - The start-up bench holds the real ``qref`` with a running clock, its ladder and the op-amp with its
       common-mode loop, and prints each as a ratio to its settled value with its 1 % settling time (qref
       1.5 to 1.8 µs, ladder 1.8 to 2.8 µs, output common mode 2.3 to 3.9 µs after the ramp starts).
     - ``startup`` row at the four corners; ``make crossed`` at the crossed corners.
   * - R18
     - The tone bench's blocker phase gave the loop model's best SNDR of 16 phases.
     - moderate
     - The phase is the one of the model's median SNDR over 16 phases; the model's figure at that phase is
       printed beside the transistors'. The transistors' deficit against the model at tt is not traced yet.
     - ``tone`` bench; the recorded ss_cold run (``make tone-ss-cold``) gave 59.86 dB on the transistors
       against 55.48 dB from the model.
   * - R19
     - About 4.5 s of CPU a loop cycle and 50 to 70 s for the operating point.
     - moderate
     - The loop decks set the nodes of bias, ``qref`` and the flash from a short reference run at the same
       corner, so the operating point converges directly (about 4.5 s against 50 to 70 s), and save only the
       recorded vectors. A 1 ns step ceiling is not adopted.
     - CI wall and CPU time recorded in the README.
   * - R20
     - The candidates changed about 0.1 ns after the edge while the select still held the previous
       decision, so a switch line carried the new candidate at the old index for about 1 ns; rising lines
       were late and falling lines early. The resulting error was the transistors' whole SNDR deficit
       without the blocker.
     - serious
     - Every select is off while the comparators are in reset and opens only when both neighbouring
       comparators have decided, so a line moves once a period, after the decision, whatever the
       candidate register's clock-to-output. The register must only settle before the earliest opening,
       which the ``path`` bench prints (0.43 ns at ff_cold, the deadline for the flow's output constraint).
     - ``path`` bench: lines that move more than once in a period (0 at every corner); a line not at its
       commanded level at the end of a period fails the run; ``conversion``.
   * - R21
     - The node between R_DAC and C_DAC carries the blocker current over ωC_DAC, near the sinks' headroom.
     - moderate
     - C_DAC stays 7.2 pF; the high-pass corner moved with R_DAC only.
     - ``loop`` and ``tone`` print ``hpf_swing_v`` and the node's lowest and highest voltage
       (``hpf_low_v``, ``hpf_high_v``) against the sinks below it and the unit sources above it.
   * - R22
     - Behind the stock flow's four-level clock tree the candidates settle 1.19 to 3.27 ns after the clock
       pin, after the select opens (0.59 to 1.26 ns), so switch lines move twice again.
     - serious
     - Not built yet: the comparators' clock is to come from the clock pin through a delay on the analog
       supply, sized to the tree's insertion and the candidates' clock-to-output at every corner.
     - Pending with the logic flow (``candidate_deadline``, ``flow``).
   * - R23
     - The resonator's update takes 50 ns register to register at the slow corner against 15.6 ns.
     - serious
     - Not built yet: the arithmetic is to change where the function allows, with the bit-true model, the
       SystemVerilog model and the coefficient generator following.
     - Pending: ``setup_slack``, ``hold_slack`` and ``routing``.
   * - R24
     - The whole CI took 51.1 minutes and 200.7 CPU-minutes on 8 cores with no room for the model and the
       flow, and on 2 cores the main configuration had one job, about 190 minutes serially.
     - serious
     - The main configuration takes every core and the flash configuration one beside it. The stability
       bench seeds every operating point (115 s to 25 s of CPU at tt), and the loop and reference decks
       start the comparators at their reset levels (no gmin stepping). Each bench reports its CPU, and the
       README records the run's time by bench.
     - The recorded CI run in the README.
   * - R25
     - The offset bench reads each trip from the StrongARM's early output difference, which leaves out the
       latch's PMOS pair, and loads the decision outputs 2 fF light.
     - serious
     - A second bench brackets each trip within 1 mV on the latched decision, with the select's NAND2
       gates as the load, and steers with the early and a later output difference. On the same samples at
       tt it reads about 2 mV above the early-difference bench (8.02 and 7.86 against 6.15 and 5.79 mV;
       8.17 and 8.24 at reltol 1e-4), so the PMOS pair and the later stages add more than estimated. At the
       ss corners it needs reltol 1e-4, and a sample then costs 230 to 390 s of CPU against about 60 s, so
       CI keeps the early-difference bench and the latched figure is a recorded run: 7.7 to 8.4 mV at the
       four corners (3 samples) and 8.74 mV at ss, −40 C, 1.62 V with low R and C (10 samples).
     - ``make offset-latched`` (records/offset_latched.txt); open in ``signoff/pending`` as
       ``offset_latched``.
   * - R26
     - The phase-margin row is out of reach at 12 MHz under the specification's limits (best 30.0°), and
       the gain margin is printed at fs/2 only.
     - serious
     - Not built yet: third attempt on the characterised model, gain margin at every phase crossing.
     - Pending: ``phase_margin``.
   * - R27
     - The decision time follows the overdrive, so the DACs switch at data-dependent times.
     - moderate
     - Not built yet: the model bench is to measure decision time against overdrive.
     - Pending with the model bench.
   * - R28
     - No noise estimate exists.
     - moderate
     - Not built yet: a ``.noise`` estimate in the model bench.
     - Pending with the model bench (``sndr``).
   * - R29
     - 30 dB holds only over 59 to 287 kHz around each setting of the table.
     - moderate
     - Not built yet: the generator is to answer any frequency in range, and the datasheet to state the
       width.
     - Pending with the datasheet.
   * - R30
     - The cancellation DAC showed 0.28 to 0.38 LSB of INL with seed 1; records carried a machine path, and
       the DAC record's first line did not match its make target.
     - minor
     - The 1 I_u segment ran 4.5 to 11 % strong, because the kit bins a 4 µm device apart from a 64 µm one.
       Every source is now the 4 µm unit, which takes the INL without mismatch from 0.07 to 0.008 LSB. The rest is random mismatch
       (median 0.20 LSB by Monte Carlo at the kit's unit sigma; 0.21 to 0.28 LSB with seed 1). Every record
       is written by its make target, which strips the project's folder.
     - ``make dac`` (records/dac.txt) and every record under records/.
   * - R31
     - The comparators' clock delay was sized to the tree's insertion alone and checked at the flow's slow
       Liberty, not at ss_n40C_1v60.
     - serious
     - Not built yet, with R22.
     - Pending with the logic flow.
   * - R32
     - A late decision can be captured half-changed, which corrupts the resonator's state.
     - serious
     - Not built yet: therm captured at the comparators' reset edge; a missed decision modelled as a select
       that stays shut.
     - Pending with the logic flow and the model bench.
   * - R33
     - Multicycle coefficients and a carry-save state break a coefficient change while running.
     - serious
     - Not built yet, with R23.
     - Pending with the logic flow.
   * - R34
     - A deep look-ahead needs at least 16 fraction bits in its coefficients.
     - moderate
     - Not built yet, with R23.
     - Pending with the logic flow.
   * - R35
     - The CI budget did not add up across the coming benches (283 to 353 CPU-minutes against 200).
     - serious
     - One budget: whole CI within 60 minutes and 200 CPU-minutes on 8 cores. Measured by bench in the
       README; the benches of today are to take 140 of it.
     - The recorded CI run in the README.
