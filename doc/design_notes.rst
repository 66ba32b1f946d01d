Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
simulations at the typical corner unless a corner is named.

Kit and simulator
-----------------

PMOS longer than 20 µm has no model bin
   The first DAC unit (15/25) stopped ngspice with "could not find a valid modelname". The kit's
   ``pfet_01v8`` and ``nfet_01v8`` bins end at L = 20 µm. The DAC unit is now 19/20 (380 µm²).

Standard PMOS needs 1.26 to 1.39 V of gate drive at microamps
   A diode-connected ``pfet_01v8`` of 19/20 at 1.56 µA sits at |Vgs| = 1.26 V (tt) to 1.35 V (ss, −40 C),
   so at 1.62 V the bias pins fell to about 0.25 V and the cascoded sinks of ``bias`` lost their headroom.
   The current sources and their reference diodes in ``dac``, ``cdac`` and ``qref`` are ``pfet_01v8_lvt``
   (0.74 to 0.90 V). The op-amp keeps the standard device only where a short diode sets a level.

The co-simulation shim carries 32 bits a port
   ngspice hung as soon as the logic drove a 187-bit output. The candidate bus is split into seventeen
   11-bit ports, declared ascending because the shim hands a port over left bit first.

A fatal error in the logic does not stop ngspice
   With a malformed state file the wrapper's ``$fatal`` ended Icarus, and ngspice went on with every logic
   output low. The loop benches fail on any ``FATAL`` or ``UNKNOWN`` in the simulator log. Icarus's
   ``$fscanf`` returns 0, not −1, at the end of a file, which had caused that failure.

Operating point of the latches
   With ``.ic`` on the comparator outputs alone the SR latches fell back to their own state within a few
   hundred picoseconds, and the first decisions were not a thermometer code. The loop decks set the latch
   nodes themselves (``set`` and ``rst`` of each comparator).

Transistor loop too slow for the plan
   The first typical loop run took 27 s of CPU a clock cycle. Most of it was device evaluation of about
   1,300 transistors at about 200 time points a cycle. ngspice also lowers ``trtol`` to 1 once XSPICE
   devices are present. The decks now use KLU, ``xtrtol=7`` and a 0.4 ns step ceiling, the candidate select
   uses NMOS pass gates with a keeper instead of transmission gates, and each comparator drives its outputs
   from one inverter stage. A cycle now takes about 4.5 s, so the 150-cycle ``loop`` run takes about
   13 minutes and the 576-cycle ``tone`` run about 45 minutes, over the plan's 6 and 20 minutes.

Decks rerun by hand differ from the bench's run
   signoff runs ngspice with its own ``.spiceinit`` (``ngbehavior=hsa``, ``ng_nomodcheck``), found through
   ``SPICE_USERINIT_DIR``. A deck rerun by hand without it parsed the loop's netlist in 44 s against 4.6 s,
   drew other mismatch for the same seed, and gave 65.88° against 64.77° for the op-amp's differential
   margin at ff_cold. A deck rerun by hand must take that file from the run's ``spice`` folder.

The logic lost in a folder with capitals
   ngspice lowercases the d_cosim model line, so a loop run from a folder whose path held a capital letter
   could not open the compiled resonator. ngspice only warned (input counts 18/0, output counts 192/0), and
   the loop ran to the end with every candidate stuck, its integrator at the rails. The loop and tone
   benches now copy the resonator into their run folder and load it by a lowercase name, and both
   warnings fail the run.

Loop cycle on the extracted array
   On a 12-cycle stretch of the typical loop the extracted array takes as many time points (about 100 a
   cycle) and Newton iterations (about 480) as the schematic, but each iteration costs 1.45 to 1.6 times as
   much, with 9,353 circuit equations against 7,829. Merging the array's parallel fingers and dropping its
   42 shorted dummies (829 transistors to 539) recovered about 22 % of the transient, while removing its
   2,696 capacitors saved little. The benches simulate the netlist that signoff extracts, so nothing was
   changed; an extraction of our own with merged fingers (``m`` with ``mult``, so that mismatch keeps its
   area scaling) is the candidate. A run's CPU time varies by 30 % with the other work on the machine, so
   only runs made side by side were compared.

Quantizer
---------

The double-pair StrongARM compressed the outer thresholds
   In the first loop run the decisions came out at about 0.65 of the integrator output in steps. With the
   flash driven from 50 Ω its codes were 1, 2, 3 and 5 for 100 to 400 mV where 2, 3, 5 and 7 are right, and a
   120 Ω resistor with 3 pF across the inputs made no difference. Each comparator's input pair kicks the
   shared inputs by a charge that follows its own imbalance, which is large at an outer threshold, so the
   error grows with the source impedance and the code. Each comparator now has a continuous-time
   double-pair preamplifier (20 µA, gain about 2) and a single-pair StrongARM behind it, which is balanced
   at its own threshold. From a 500 Ω source the codes are exact. The preamplifiers take 25 µA from a new
   ``ib_flash`` output of ``bias``.

The ``qref`` amplifier ran out of output range
   With LVT input devices and 0.475 V held, the amplifier's output could not lift the follower's gate far
   enough, and the ladder carried 22 µA instead of 30 µA (dq = 45 mV). Half the reference current is now
   integrated (held voltage 0.24 V), R_v is eight ladder units, and the follower is a wide LVT device. dq is
   57 mV in the first typical loop run.

Comparator
----------

Latches metastable at the operating point
   The operating point left every SR latch with both nodes at 0.84 V. The offset bench sets ``set`` and
   ``rst`` of each comparator with ``.nodeset``.

Decision memory through the latch load
   Each comparator output first drove the top device of its NAND, so its load depended on the stored state
   and shifted the threshold by about 3 mV toward the previous decision. The comparator outputs now drive
   the grounded NMOS of each NAND.

Trip point blurred at default tolerance
   At the default ``reltol`` a comparator within about 2 mV of its threshold flipped back and forth as the
   input rose. The offset bench reads the trip point from the latch's smooth differential voltage and uses
   the latched bit only as a check.

Op-amp and bias
---------------

No PMOS headroom at 1.62 V
   ``pfet_01v8`` at L ≥ 0.35 µm needs about 1.2 V of gate drive at ss_cold, so a PMOS-input first stage had
   no room. The second stage is an NMOS LVT common source, the first stage has PMOS current-source loads,
   and short PMOS (L 0.15 to 0.25 µm) is used only where a diode sets a level.

Feedback factor
   C_DAC sits in series with R_DAC to vcm, so it does not load the summing node, and the integrator's
   feedback factor at high frequency is about 0.6, not 0.1. The op-amp is compensated for a crossover near
   0.6 of its GBW (Cc 0.34 pF with a 1 kΩ nulling resistor).

Second-stage common-mode loop with no gain
   A separate CMFB on the output PMOS had a loop gain of about 3 and left 50 to 165 mV of output
   common-mode error. One CMFB now injects into the first-stage outputs and has the gain of both stages.

Output current of the bias copies
   The tail's current density set the second-stage current when a resistive sense drove the tail, 14 to 20 %
   off with corner; the tail and loads now come from the bias block. An output copy ran 1.7 % high from its
   higher drain voltage and was trimmed from 25 to 24.55 µm. The vcm buffer sat 23 to 48 mV high from the
   drain-voltage error of an L 0.15 mirror, now L 0.2.

Bias regulating loop
   The Miller zero of a 5 µA second stage sat at 11 MHz in the right half-plane and the loop was unstable.
   11 kΩ in series with the 5 pF Miller capacitor gives 57.6 to 87.5° over the corners.

Logic and model
---------------

Coefficient search on five cores
   NumPy's threaded matrix products made the coefficient script use about five cores. Polynomials are
   evaluated element by element and a run uses one thread.

Rounding mutations missed by random vectors
   Exact ties are rare in random decisions, so a changed rounding constant went unseen. The RTL bench adds
   a segment with half and quarter coefficients that produces ties.

Poles outside the unit circle unseen by the phase margin
   The first table was designed with k within ±3 % and delays of 0.1 to 0.3 period. At the fast corner's
   measured delay (0.045 period) and k 1.05 its 10 to 12 MHz settings have closed-loop poles up to radius
   1.24 and oscillate at fs/2, while their phase margin still read 43 to 55°. The coefficient script now
   designs each setting over every corner's box of k (0.92 to 1.05) and both delays (main DAC 0.025 to
   0.065, cancellation DAC 0.025 to 0.13 period), prints the pole radius and the gain margin at fs/2 and
   fails on a radius above 0.95 or a margin under 6 dB. The 6 dB margin binds at every setting, at the
   shortest cancellation delay and the highest k. This table is the first attempt at the phase margin row:
   45° holds up to 6.5 MHz, with 38.7° at 8 MHz, 29.4° at 10 MHz and 20.3° at 12 MHz (loop equations).

Delay box widened for the extracted array (second attempt at the phase margin row)
   On the extracted array the cancellation delay reaches 0.129 period at ss_cold (2.01 ns) and the main
   DAC's decision about 0.06 to 0.08 period at the slow corners, outside the first table's box. The table
   is now designed over main DAC delays of 0.025 to 0.09 and cancellation delays of 0.025 to 0.15 period,
   with the same k box and R_DAC. Every setting keeps 30.50 dB, a pole radius of at most 0.950, 6.0 dB at
   fs/2 and an in-band deviation within −0.29 to +0.41 dB. The phase margin meets 45° up to 6 MHz and
   falls to 36.1° at 8 MHz, 26.6° at 10 MHz and 16.3° at 12 MHz (loop equations), the second attempt.

High-pass corner raised with R_DAC
   R_DAC fell from 10 to 6 units of 1 kΩ, which raises the high-pass corner from 2.2 to 3.7 MHz at tt and
   gives the best worst-case phase margin at 12 MHz (20.3° against 7.3° with 10 units). The cancel code
   for a +10 dBFS blocker at 4 MHz stays at 39 of 64; four units would need 52. C_DAC stays 7.2 pF, since
   it sets the swing at the node between the two.

Overload limit raised from 3 to 8 of 32
   The monitor first raised ``overload`` above 3 of the last 32 codes at ±8. In the loop model a −3 dBFS
   tone beside the +10 dBFS blocker puts up to 4 codes at ±8 into one window at two of 16 blocker phases,
   so the flag would have risen in normal operation. A real overload (the blocker with the notch off or
   set elsewhere, a +3 dBFS tone) keeps 20 or more in every window, so the limit is now 8.

Resonator clear after 16, not 8
   With the clear on the 8th code in a row at ±8, a 4 MHz notch facing a 12 MHz blocker stayed saturated
   for all 500 cycles of a loop model run and cleared 122 times. The clear now comes on the 16th. Normal
   operation never has two ±8 codes in a row after the start, and from a cleared state the loop model's
   last ±8 comes within 13 cycles (notch_en rising with the blocker on, every vertex of the four corner
   boxes), so a saturated limit cycle ends within 29 cycles. After a change of coefficients from 4 to
   12 MHz the last ±8 comes 44 cycles later, against 70 without the clear. A limit cycle that leaves ±8
   now and then does not trip the clear; the monitor flags it.

Real-number model against the Python loop model
   The real-number model integrates each period in closed form between the edge and the two switching
   instants, with the logic RTL inside. Every term is formed in the same order as in the Python loop model,
   so the two give the same doubles: no code differed over 34 runs of 1000 cycles (17 settings at two
   vertices of the design box) and two of 8192. An 8192-cycle run takes about 9 s of CPU in Icarus,
   almost all of it in the RTL's candidate arithmetic. The cancellation delay is the later of the candidate
   register and the select; a register later than the select would move a switch line twice, which the
   model does not show.

Resonator update three periods long at the slow corner
   In a first run of the stock flow at 64 MHz (outside CI) the path from the state registers through
   k1·y, the 40-bit sum, its saturation, the 17 candidate adders, rounding and the error clamp took
   50.2 ns at ss_100C_1v60, 33.6 ns over the period, about 30 ns of it in the kit's full and half adders.
   The RTL does not yet bring y in through precomputed constants as planned. Not mended yet.

Candidates later than the select
   In the same run the candidate registers sit behind a four-level clock tree (0.64 ns fast, 1.55 ns
   slow), so the candidates settle 1.19 ns (fast) and 3.27 ns (slow) after the clock pin, while the select
   opens 0.59 ns after it at ff_cold. The path bench had taken one register delay from the clock pin.
   Not mended yet; a later select opening or a separate clock branch for the candidate registers are the
   candidates for a fix.

Co-simulated loop
-----------------

Two rising edges a period
   The first co-simulated loop drifted away from the model from its first edge: the logic produced a
   cancel code of 30 where the model gave 17. The input bridges had a band between ``in_low`` and
   ``in_high`` that reads as unknown, and 0 to unknown to 1 is two rising edges, so the logic was clocked
   twice a period. The input bridges now have one threshold at half the supply.

Summing nodes away from virtual ground at the start
   The integrator's outputs were set by ``.ic``, but the summing nodes took the input's instantaneous value
   through R_in, and when the transient started the op-amp moved 0.4 V of charge onto C_int: the
   integrator jumped by 21 steps. The summing nodes are set to vcm as well.

Cancellation DAC at its lowest code at the start
   The logic's outputs reach the bridges only after the operating point, so the DAC started at code −64
   and dumped about 50 codes of current into the integrator before the first edge. The select lines are
   set to the pattern of the candidate that the model's state selects, and the logic's output delay is
   100 ps. With 10 ps the co-simulation shim reported time reversals.

Preamplifier gain at the outer thresholds
   With all four input devices on one tail, the pairs of the outer comparators were fully steered at
   ff_cold and the gain near threshold fell to about 0.6, so the latch's offset was multiplied. Each input
   is now paired with the tap it equals at threshold, each pair on its own 10 µA tail, and both stay
   linear to ±450 mV.

Operating point in gmin stepping
   The loop's operating point fell into gmin stepping and took 50 to 70 s. From a cold guess Newton does
   not converge unless the bias core, ``qref``, the flash's clock and bias nodes and the nets between them
   start near their solution together. Each loop run now first runs bias, ``qref`` and the flash alone for
   12 periods at its own corner and sets the loop's nodes from that state. The operating point then takes
   about 4.5 s at tt and ss_cold.

   Once the array was extracted, both the reference run and the loop fell into gmin stepping again (about
   1,000 iterations and 36 to 44 s at tt for the loop alone). The comparators' own nodes had no start. Both
   decks now also set every comparator to its reset levels (latch and pair drains at the supply, the
   preamplifier loads 0.21 V below it, the decision outputs low), and the loop's operating point converges
   in 37 iterations to the same solution within 10 µV.

Start scaled for the typical corner
   The integrator's start used a fixed 60 mV step and a held-voltage table 4 to 5 % high, so at the slow
   corners (dq about 46 mV) the start was off by up to a quarter of w. The same reference run gives the
   held voltage and dq of the run's corner. ``qref``'s two capacitors take turns, so the held voltage
   repeats every two periods (0.7 mV apart at tt) and steps at both clock edges; the run therefore uses an
   even count of periods and stops a quarter period before an edge.

Cancellation path too slow at 1.62 V
   In the loop run at ss_hot and ss_cold the cancellation DAC's switch lines settled 6.0 to 7.0 ns after
   the clock edge, against 1.45 ns at tt. The NMOS pass gates of the select pull a line only to one
   threshold below the supply, so at 1.62 V the line crawled up through the keeper. The select is now
   complementary transmission gates, decoded by a NAND2 and an inverter from the comparators' decision
   outputs. In the ``path`` bench the worst clock-to-switch-line delay is 0.95 ns at tt, 1.40 ns at
   ss_hot, 0.69 ns at ff_cold and 1.56 ns at ss_cold, equal within 0.05 ns in both directions.

Switch lines moved twice a period
   The candidates change a register delay after the edge, while the one-hot select still held the previous
   decision until the comparators resolved, so a line carried the new candidate at the old index for about
   1 ns. That unshaped error cost the tone run its SNDR. Each select now comes from the comparators'
   return-to-zero decision outputs (``up`` and ``dn``, both low in reset), so every select is off before
   the candidates change and opens once both neighbouring comparators have decided. The ``path`` bench
   counts no line that moves more than once in a period at any corner.

Keeper stronger than the select at ss_cold
   The first keeper (0.42/1 devices) fought the transmission gate, and at ss_cold a line took 0.8 ns to
   rise after its select opened. Its strong devices are now minimum length with a long series device
   whose gate is on the rail, which left the keeper weak and loads the line's inverter with two small
   gates only. The rising delay at ss_cold fell from 1.98 to 1.56 ns.

Tone beside the blocker short of 50 dB
   The first 576-cycle tone run at tt gave 48.9 dB SNDR where the loop model on the same stimulus gave
   68.1 dB. Nearly all of the deficit without the blocker came from the select's switch timing (see the
   notes on the select above). With the transmission-gate select opened by the decisions, the table designed over
   the measured delays and the blocker phase chosen by the model's median over 16 phases, the tone run in
   CI gives 52.9 dB against the model's 60.4 dB at that phase (6 of 512 samples at ±8). The remaining
   7.5 dB are not traced yet.

Offset bench
------------

Ladder still settling during the search
   Started from the typical held voltage, the ladder moved by up to 20 mV an edge for about 12 edges at
   ff_cold and the first round missed its taps by up to 90 mV. ``qref`` now starts from its settled held
   voltage at each corner (0.247 V tt, 0.188 V ss_hot, 0.331 V ff_cold, 0.198 V ss_cold, from 80 periods of
   ``qref``, ``bias`` and the ladder alone); the loop benches use the same table.

Search step from an assumed slope
   The latch's early differential voltage changes by 7.3 to 7.9 V per volt of input at tt and the slow
   corners but only 2.9 to 3.5 at ff_cold, so a search step set for one slope failed to bracket the outer
   comparators at ff_cold. The bench measures the slope at the start of each run and finishes each trip
   point by a secant inside its bracket, failing on any bracket wider than 30 mV.

Offset bench run time
   A sample took about 130 s of CPU. Every clock edge costs about 2 s wherever the input sits, because all
   sixteen comparators regenerate and reset on it. The bench now runs two fixed rounds and adds edges only
   where a bracket is open, wide, or has no end near the trip, and it starts the deck from the bias block's
   own operating point, which removed about 900 gmin-stepping iterations at tt. A sample still takes 80 to
   145 s, ff_cold the longest because its y slope is only 1.7 to 2 per volt.

Trip point follows the recent input
   A comparator's trip moves by 0.3 to 1 mV with its previous decision and the recent input, and by up to
   2 mV on the first edges after the operating point. Every round therefore runs the same sequence, in which
   each comparator follows the one below it and comparator 1 follows the top one. Two edges that are not
   evaluated precede the first round, and the calibration edges set only the search step.

Bypass spoils the ff_cold operating point
   With ``.options bypass=1`` the operating point at ff_cold fell back to gmin stepping and reached a wrong
   state (``lad_top`` at 1.72 V), so the bench does not use it.

The early difference reads the offset low
   The trip was read from the StrongARM's output difference when its common mode has fallen 0.2 V, before
   the latch's PMOS pair conducts. A second bench (``benches/offset_latched.py``) brackets each trip within
   1 mV on the latched decision, with the select's NAND2 gates on up and dn, and uses the early and a later
   output difference only to steer. On the same samples at tt it reads 8.02 and 7.86 mV against 6.15 and
   5.79 mV, and 8.17 and 8.24 mV with reltol 1e-4, so the difference is the circuit's. It adds about 5 mV
   in quadrature, more than the 1 to 2.5 mV estimated for the PMOS pair. At the ss corners and the default
   reltol the simulated latched trip differed by 3 to 7 mV between odd and even edges, which reltol 1e-4,
   trtol 1 or a 20 ps step removed. The bench therefore keeps each comparator on one edge parity, tests it
   after its two neighbours in a fixed order, and runs at reltol 1e-4.

Latched bench run time
   The latched bench needs 3.9 to 5 tests a comparator and 10 to 15 % filler edges for its order, 63 to 92
   edges a sample against 45, and each edge costs a third more iterations, since it pauses after every
   edge to plan the next. A sample takes 144 to 242 s of CPU at the default reltol and 230 to 390 s with
   reltol 1e-4 (``make offset-latched``), against 58 to 66 s for the early-difference bench. A 2 mV bracket saved only 15 % of
   the edges, and the flash alone with 3 mV brackets still took 82 to 107 s. CI's 200 CPU-minutes cannot
   carry 50 such samples beside the transistor loops, so CI keeps the early-difference bench and
   ``make offset-latched`` records the latched figure. The transistor loops run at the default reltol, so
   their comparators may carry the same numerical error at the ss corners; that has not been checked.

Stability deck
--------------

Real cancellation DAC in the AC deck
   With the real ``cdac`` at the summing nodes the operating point never converged. Its high-pass network
   (6 kΩ and 7.2 pF of the kit's devices) stands in for it in the stability deck, with an LVT diode for
   its bias input.

Held voltage without a clock
   With the clock stopped, the ``qref`` hold node has no DC level and the regulating loop no operating
   point. The deck drives the hold node from a source set to ib·T/(2·C_q), from the bias current and the
   capacitor measured in the same deck.

Twelve operating points in gmin stepping
   The stability bench spent about 80 % of its time in the operating points before its ac analyses, each in
   gmin stepping. A start deck without the flash and ``qref`` first cut tt from 150 s to 28 s of CPU, but
   once the array was extracted all twelve operating points (2 op, 10 ac) fell into gmin stepping again,
   about 1,050 iterations each and 112 of the 115 s at tt. ``qref``'s internal nodes had no nodesets, and at
   ff_cold the flash's clock buffer and SR latch outputs ended midway without them. The start deck now keeps
   ``qref`` at its held voltage, the latch nodesets cover the clock buffer and q/qb, and a settled deck
   solves the whole circuit once and seeds every node of the loop deck. Each point converges in about
   7 iterations and a run costs 25 s at tt. Every margin at the nine corners moved by less than 0.004°.

Plots read by number
   ngspice numbers plots across analysis kinds, so the first AC sweep after two operating points is not
   ``ac1`` and every loop figure went missing. The deck keeps the name of each plot as it is made.

Layout
------

The latch pair's shared drains unbalanced the StrongARM
   The first extracted array had an offset sigma of 38.8 mV, with every comparator near +38 mV. The latch
   pair was drawn as A B B A on one diffusion, so the outer strips gave ``xp`` twice the drain junction of
   ``xn`` (2.32 against 1.16 µm², 16.4 against 8.6 µm of perimeter) and 1.4 fF more wire. The pair is now
   A A B B B B A A with every drain between two fingers, so both drains are equal. The offset fell to
   7.7 mV, with a systematic +6.3 mV.

The latch's two sides carried unequal wiring
   The cross-coupled nets reach their gates over met2 tracks of different lengths, and ``op`` carried about
   0.7 fF more than ``on``. The StrongARM turns this into about 20 mV per fF at tt. The shorter tracks of
   ``on`` and ``xn`` now run on as far as their partners' do, and ``pb`` runs further along its column.
   With 0.2 fF left on each pair, the mean offset of the sixteen comparators is within ±2.2 mV in every
   sample. The sigma was then 5.59 mV, mean of 10 tt samples on the extracted array, against 4.34 mV on
   the schematic.

The extracted array was too slow for the cancellation path
   On the extracted array the delay from the clock pin to the switch lines grew from 0.95 / 1.40 / 0.69 /
   1.56 ns (tt / ss_hot / ff_cold / ss_cold, schematic) to 1.40 / 2.14 / 1.06 / 2.62 ns. The latch nodes
   ``on`` and ``op`` carried 18.9 fF each, and 7.2 fF of that was coupling between them, which counts twice
   during regeneration. Their tracks ran side by side in all three channels, 0.24 µm apart.

   The two nets now have other tracks between them in every channel and their lanes are 0.54 µm apart,
   which brings the coupling down to 4.2 fF. The latch NMOS is 4 µm, drawn as two fingers around one drain,
   and the ``on`` track in the middle channel runs 2.4 µm further to match the longer gate drops of ``op``,
   so the two nodes differ by 0.08 fF. The delay is now 1.23 / 1.89 / 0.92 / 2.01 ns rising and 1.21 /
   1.90 / 0.91 / 1.99 ns falling, with the earliest select opening at 0.84 / 1.26 / 0.59 / 1.19 ns
   (``path``, flash extracted). The offset sigma is 5.18 mV, mean of 10 tt samples on the extracted array.

   The slowest decision sits 3 mV from a threshold, where the gain of the input pair matters more than how
   fast the nodes move. A 4 µm tail cut the delay at three corners but raised ss_cold to 2.17 ns, so the
   tail stays at 2 µm. A wider latch PMOS, a 6 µm latch NMOS and doubled up/dn inverters each made ss_cold
   slower (2.30 to 2.40 ns), and doubling the last two clock stages moved ``ck`` by 7 ps. The 1.6 ns target
   is met at tt and ff_cold only; the coefficient table's delay box now reaches 0.15 period (2.34 ns).

NMOS row out of reach of the substrate ties
   Magic's LU.2 found the right end of the NMOS row 15.2 µm from the nearest p-tap. A second tie now runs
   under the third channel of the column, joined to its vssa track.

Loop coefficient and DACs
-------------------------

k under its window at ss_hot
   The ``kfactor`` bench steps the main DAC by one unit for one period with the op-amp, R_in, C_int, the
   cancellation DAC's high-pass and the flash's inputs in place, and divides the integrator's change over
   the next two sampling edges by dq from the ladder. With C_q equal to one C_int unit, k was 0.986 at tt,
   0.951 at ss_hot, 0.998 at ff_cold and 0.986 at ss_cold (schematic). The capacitor term 2·C_q/C_int
   is fixed at every corner, so k is a capacitor ratio, but two other terms move with the corner:

   - The integrator keeps 92.6 % (ss_hot) to 94.7 % (ff_cold) of the unit's charge by the second edge.
     While the op-amp slews, the summing node sits off virtual ground. The charge that leaves through R_in
     is lost, and the charge in the high-pass returns over the next periods.
   - The V-to-I amplifier of ``qref`` holds vi 3.5 % under the held voltage at tt and 4 % at ff_cold, but
     within 0.6 % at ss_hot.

   The V-to-I error came from the pair's headroom (see the crossed corners below). With a standard-threshold
   input pair, vi is within 1.6 % of the held voltage at every corner, and C_q is 4.0 % larger than a C_int
   unit (14.38 µm square), which centres the remaining spread on 1: k is 0.992 (tt), 0.980 (ss_hot), 1.003
   (ff_cold) and 1.020 (ss_cold), within ±2.1 % (``make kfactor``, flash extracted).

Main DAC unit mismatch above its target
   With seed 1 the sixteen main DAC units have a sigma of 0.31 to 0.44 % of the mean unit, against a 0.2 %
   target. The target was sized with the threshold constant of ``pfet_01v8`` (5.86 mV·µm), but the unit
   source is ``pfet_01v8_lvt`` (10.89 mV·µm in the kit), so 0.2 % needs about 2.5 times the area a unit.
   The end-point INL is 0.010 to 0.013 LSB (``make dac``, schematic). The model rows will judge what this
   does to the SNDR; not mended yet.

Tone SNDR moves with the trajectory
   In the CI run on 9fa1c2f the tone at tt read 48.81 dB against 56.74 dB in the run before. The same netlist
   with a 0.41 ns step ceiling gave 57.24 dB, the old cancellation DAC with the new bias gave 48.62 dB, and
   the segments with equal switches gave 53.45 dB. Within the one run, the 512-sample record reads 48.8 to
   61.6 dB as its start moves in steps of 16 samples, and 5 to 7 samples of each run sit at ±8. The figure
   on one record therefore moves by several dB with any change to the trajectory, and its margin over
   50 dB is smaller than that spread. Not mended: a longer record or fewer samples at ±8 would narrow it.

Cancellation DAC's one-unit segment ran strong
   Without mismatch the 1 I_u segment (one 4 µm source) carried 4.5 % (ss_hot) to 11 % (ss_cold) more than
   a sixteenth of a 16 I_u segment (one 64 µm source), which gave 0.07 to 0.11 LSB of end-point INL at the
   carries. The kit bins a 4 µm ``pfet_01v8_lvt`` apart from wider ones, and at the same bias the 4 µm bin
   gives 6.1 % more current a micrometre at tt. Every source is now made of the 4 µm unit (one instance a
   segment, with ``m`` and ``mult`` so that the kit scales the mismatch to the segment's area). Without
   mismatch the INL is 0.008 LSB. Switches scaled with each segment's current gave the same INL, so every
   segment keeps the 2/0.15 pair.

   The INL of 0.25 to 0.38 LSB with seed 1 is random mismatch. A 4 × 3 µm unit has a current sigma of
   2.1 % in the kit (60 instances), 0.5 % for a 16-unit segment, and a Monte Carlo of the segment structure
   at that sigma gives a median INL of 0.20 LSB and a 90th percentile of 0.29 LSB. Over 24 seeds at tt the
   INL is 0.09 to 0.34 LSB (median 0.22). The model rows will judge what this does to the SNDR.

Crossed corners
---------------

Each block's shortest bench was run once at five crossed corners (``make crossed``, flash extracted, other
blocks schematic): ss at −40 C and 1.98 V, ff at 105 C and 1.62 V, ss at −40 C and 1.62 V with low R and C,
ff at −40 C and 1.98 V with high R and C, and ff at −40 C and 1.62 V with low R and C. The bias pin
currents are within 0.972 to 1.002 of settled at all of them, and the offset sigma is 6.4 to 9.8 mV (2
samples a corner).

The ``qref`` amplifier lost its gain at ff, 105 C and 1.62 V
   The V-to-I loop had no unity-gain crossing there (loop gain −6.7 dB). The follower's gate sits about
   0.5 V above vi, which put the LVT input pair's drains within 0.1 V of its common source, so both pair
   devices were in triode, the follower ended 29 mV under the held voltage and dq was about 12 % low.
   Wider LVT diode loads made it worse (53 mV), because only one side left triode. The input pair is now
   standard-threshold PMOS, whose source sits about 0.3 V higher; the loop has 89° at 6.1 MHz there and
   88.6° at tt.

Bias regulating loop at high supply
   At ss, −40 C and 1.98 V the bias loop had 38.9° of phase margin at a 139 MHz crossover, and 51.2° at ff,
   −40 C and 1.98 V with high R and C. Above the Miller zero the amplifier's gain is flat at
   gm1·(R_z − 1/gm2), and the pass stage multiplies it by gm_pass·R_ref (12 to 16) with no pole of its own
   below the parasitic one near 40 MHz. The amplifier takes its currents from the supply through 240 kΩ,
   so at high supply 1/gm2 falls to 4.5 kΩ, gm1 rises, and the flat level of 2.2 at tt grows to 4.8 to 6.0,
   which moved the crossover out among the parasitic poles. A 0.3 pF MIM capacitor on the reference node
   now puts the pass stage's pole near 10 MHz, and R_z went from 11 to 12 kΩ to win back the margin at
   the hot corners, where that pole sits below the zero. The bias loop keeps 67.9° or more at the four
   locked and the five crossed corners (crossover 6 to 43 MHz), and the bias pin currents did not move.
   Trimming R_z alone was too sensitive to hold across corners.

Switch line late at ss with low R and C
   At ss, −40 C and 1.62 V with low R and C a switch line fell 2.46 ns after the clock pin, beyond the
   0.15 period that the coefficient table is designed for. The late step was comparator 3's decision, not
   the select. The path bench held the integrator's common mode at 0.9 V and placed its levels for a 60 mV
   step, while the ladder sits on the bias's vcm (0.80 to 0.82 V there) and dq is 49.9 mV. At that corner
   the preamplifier pair on the low taps is starved, so the 76 mV common-mode error moved comparator 3's
   threshold by about 42 mV onto a level meant to be mid-step, and the comparator went metastable. The
   bench now takes the taps from an operating point at the corner, puts each level mid-step of its code and
   every fourth one 3 mV above the threshold it reads, and holds the input common mode on vcm. The corner
   then gives 1.95 and 1.83 ns.

Outer comparator at low R and C
   With dq at 72 to 77 mV the offset bench did not bracket comparator 1 at ss and ff with low R and C, nor
   comparator 16 at ff with high R and C (a bracket 47 mV wide). The cause was the bench, not the array:
   for a corner missing from its start table it fell back silently to tt's held voltage (0.228 V against
   0.305 V settled at low R and C, 0.180 V at high R and C), so the ladder was still settling through the
   whole run and comparator 1's first test sat 120 to 160 mV past its tap, where the preamplifier output
   is flat at about 0.21. The bench now fails on a corner that it has no start for, and the crossed runs
   start ``qref`` from the locked corner with the same resistor and capacitor corner (``offset_crossed`` in
   ``benches/crossed.toml``). With that and the step-out below, every crossed corner is measured; at ss,
   −40 C, 1.62 V with low R and C the 2 samples of ``make crossed`` give 9.79 mV and 10 samples give
   7.53 mV (5.18 to 11.62 mV a sample; ``signoff sim -j 7 --samples 10 benches/crossed.toml
   offset_crossed --corner ss_lowrc``, flash extracted).

Outer comparator unbracketed at ff_cold
   In the CI run on the extracted array, sample 8 at ff_cold failed: comparator 16 still decided high at
   4.6 mV below its tap after four rounds. Its y fell only from 0.0042 to 0.0033 over the last 2 mV, so
   the secant step for an open bracket (y over the calibrated slope plus 1.5 mV) moved about 2 mV a round.
   An open bracket now steps out by the larger of that estimate and the distance it has moved since
   round 2, which doubles the span each round, and a fifth round refines a bracket found late. All 10
   ff_cold samples are then measured: 5.98 mV, sample 8 at 7.71 mV with comparator 16's trip bracketed
   between −9.0 and −2.6 mV (``signoff sim --samples 10 signoff/dacnotch.toml offset --corner ff_cold``,
   flash extracted).

Start-up
--------

vcm and the output common mode settle last
   With the real loads on vcm (the cancellation DAC's high-pass and the ladder decoupling, about 30 pF) the
   vcm buffer comes within 1 % only 2.3 to 3.9 µs after the start of the ramp, slowest at ss_hot, and the
   op-amp's output common mode follows it. Near 2 µs both op-amp outputs sit at about 10 mV while vcm is
   still low. Every bias pin current is within 1.3 % of its settled value 3 µs after the ramp, so no change
   was made.

Trapezoidal ringing in the start-up deck
   Without the clock the bias pin currents alternated by 1 % between 10 ns steps at ss with low R and C,
   and the settling time read as the end of the run. The 10 µs run uses Gear integration.

Start-up deck with a running clock
   The clocked ``qref`` run takes 85 to 90 % of the deck's 41 to 92 s of CPU a corner. Device bypass, a
   2 ns step ceiling and looser tolerances saved nothing, so the comparators stay out of the deck.
