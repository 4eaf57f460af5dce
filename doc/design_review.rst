Design review
=============

The plan was reviewed against the specification before the first circuit, and a second set of
cases was read against the plan later. Each row gives the failing case, its severity, what was
done about it and the test or run that now covers it. The runs named here are benches of
``signoff/risa.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - PMOS input pairs of regular pfet_01v8 have no gate drive at slow_cold. Tap 15 (0.875 V)
       leaves about 0.7 V of source-gate voltage against a threshold near 1.05 V, so slices 1 to 15
       never decide.
     - high
     - PMOS pairs are pfet_01v8_lvt, sized for matching, with a wide tail switch.
     - ``kick`` bench, row ``comparator`` (decision time of slices 1 and 15 at 0.5 LSB overdrive,
       every corner), and ``decode`` at slow_cold.
   * - Kick-back on the shared vin node does not cancel. PMOS pairs conduct at the bottom of the
       range and NMOS pairs at the top, and vin carries 31 kicks behind 1 kohm while each tap carries
       one behind 5 to 40 kohm.
     - high
     - Both comparator gates are sampled onto equal kit MIM capacitors behind equal kit resistors
       and transmission gates that open before evaluation starts. The kick then lands on two equal
       floating nodes and is common mode.
     - ``kick`` bench, rows ``kick`` and ``step`` (2.5 mV, every corner), and the ramp's code
       errors.
   * - The decode bench measured settling, not correctness. With the multiplexer inputs swapped
       every line still reaches a rail on time.
     - medium
     - ``valid_ns`` is the time after which every 1-of-N line stays within 10% of the rail that the
       ideal code calls for. A line on the wrong rail or two hot lines print 1000 ns.
     - ``decode`` bench and its tests (``tests/test_measure.py``: wrong rail, two hot lines, line 13
       left high), and the planted multiplexer fault.
   * - The planted ladder fault does not fail dnl. A 1.5 times longer NMOS segment moves DNL by only
       0.2 LSB but INL at tap 15 by about -2.9 LSB.
     - medium
     - The fault is declared against ``inl``.
     - Not built yet: the model and the fault are on the pending list.
   * - The offset budget leaves too little margin. The kit's geometry factors make a 3.6 um2 NMOS
       pair 2.75 to 3.1 mV, and at 3 mV the inl row fails in one fixed draw out of five.
     - medium
     - Design target of 2.5 mV for every comparator. NMOS input devices are 6 um2 and PMOS lvt input
       devices 50 um2. Current-limiting tails give the pair gain ahead of the latch, so latch
       devices of 1 to 2 um2 add little.
     - ``offset`` bench (30 samples, every corner) read against 2.5 mV.
   * - The run-time estimate left out fault reruns and the model's trip-point search.
     - medium
     - The model bench will find all 31 trip points at once by successive approximation. The CPU
       time of every bench is recorded from a whole run.
     - ``doc/cpu_time.md``, from the CI run.
   * - The isolation RC that stops kick-back is too slow for the input to settle at 1 MS/s. With
       RC at 20 times a 30 ns decision (600 ns), the gate is still about 0.2 V (8 LSB) off one
       conversion after a 0.8 V step (kit res_high_po and MIM capacitor, typical, one run).
     - high
     - The sampled network replaced the RC isolation. Its track time constant is a few
       nanoseconds, and the kick lands while the switches are open.
     - ``kick`` bench, row ``step``: the first decision after steps of up to 31 LSB that land 10 ns
       after a sampling edge, held to 2.5 mV at every corner. The model's input pole is not built
       yet.
   * - The kick and step rows read the gates after the decision, where regeneration had coupled
       the drain swing onto the floating hold capacitors (11 mV at fast_hot), and pushed toward
       1 pF hold capacitors.
     - medium
     - Both rows read the held error where the slice's own comparator clock crosses half the
       supply. The late figure stays printed as ``regen_kick_mv``. The largest held error was then
       slice 31 at the top of the range (2.8 mV at fast_hot), from the channel charge that 31 pfet
       switches dump on the shared vin node, and the sampler's pfet went from 4 to 2 um.
     - ``kick`` bench, rows ``kick`` and ``step`` at every corner, and its tests (the held error and
       the late one differ in the test records).
   * - PMOS offset at fast_hot was 2.5 times the typical one (3.95 mV, one sample at +15.2 mV).
     - high
     - Runs with mismatch on one group of devices at a time showed the reset switches as the cause
       (doc/failures.md). The drain resets grew to 1/0.5 and the pair to 25/2, and the drawn NMOS
       pair to four 2/1 fingers. Slice 1's offset was set by its latch, and slices 1 to 7 now use
       a comparator with lvt 4/1 latch pfets (1.77 to 1.95 mV). The 2.5 mV target is not met
       everywhere yet: the extracted slices 14 and 15 at fast_hot, raised by clk_p's coupling, are
       above it, on the pending list.
     - ``offset`` bench (30 samples, every corner), and ``make offset-ends`` for slices 1 and 31
       (doc/offset.md).
   * - The mid-scale fixture was lighter than the converter: 4 sampler pairs on vin and 4 hold
       capacitors on the ladder.
     - medium
     - The fixture loads vin, the ladder and the clocks with the other 27 slices' ladder segments,
       both samplers and their comparator's input devices, and slices 1 and 31 are whole.
     - ``offset`` and ``decode`` figures before and after (doc/offset.md).
   * - A systematic offset from the drawing is the same in every sample, so no sigma sees it.
     - medium
     - Own rows on the mean offset of each drawn slice, 2.5 mV in magnitude.
     - ``offset`` bench on the extracted core, rows ``offset_mean_slice14`` to ``_slice17``.
   * - valid can vouch for a load that was never sampled.
     - low
     - valid rises on the fourth load after reset (the second until power-down was added, see
       the row on wake-up below), and d stays 0 until then.
     - ``logic`` bench, rows ``logic_bench`` and ``logic_reset``, and the reset test on the
       earlier register (doc/failures.md).
   * - One bubble gives a half-scale sparkle.
     - low
     - None in the circuit. The DNL row keeps thresholds monotonic, and the datasheet states the
       sparkle and how rare it is at the measured offsets.
     - ``tests/test_bubble.py``: the model with slice 15's trip point 3 mV above slice 16's reads
       code 31 between them, as the circuit's decoder does; ``doc/sparkle.py`` for the odds.
   * - The sign-off would not fit a two-core CI run once complete.
     - high
     - KLU, a 25 ns maximum step in the converter benches and 10 ns in the offset bench (same codes
       and trip points within the search's resolution), device bypass in the ramp and the model's
       trip deck, the encoder left out of the offset fixture, six search steps a slice in the
       offset bench and a faster encoder in the model. About 157 against 190 CPU-minutes, 30
       minutes on 8 cores.
     - ``doc/cpu_time.md``, from the clean-clone run of commit fbecb85.
   * - Cells were defined several times in one deck, so include order could decide which copy of the
       drawn core is simulated.
     - low
     - No cell file includes another. Every block is listed in the sign-off configuration, and the
       drawn core's layout is matched against a flattened netlist that defines no child cell.
     - doc/layout.md, which shows the extracted core in the decks.
   * - The multiplexer fault reached only the fixture's stand-in multiplexer for line 13, because
       the drawn slices' extraction was not rebuilt under it.
     - medium
     - The fault swaps the select polarity in cells/risa_mux.spice, the multiplexer's drawing
       routes each gate to the track of the net that its netlist names, and the fault's build runs
       ``make layout``. Line 13 is named in the fixture and in the decode measure as the fixture's
       own check, and the measure prints each line's figure.
     - The multiplexer fault against ``onehot_valid``: lines 14 to 17 of the drawn slices read
       1000 ns under it (decode at slow_cold on a patched copy, commit 7d6382f).
   * - The power row credited the power that vrefl absorbs.
     - medium
     - The row counts each source's average power where it delivers and zero where it sinks. The
       ramp bench prints the dissipation and the ladder's power beside it. The stretch row reads
       missed, and slices 8 to 13 took the lvt latch pfets (1.48 against 2.61 mV pooled sigma at
       fast_hot, 0.47 uW).
     - ``ramp`` bench, row ``power``; ``tests/test_measure.py`` on records where vrefl sinks and
       where vrefh sinks.
   * - The agreement row ran without mismatch, so a model without offsets would pass it.
     - medium
     - Own row ``model_agreement_mismatch`` (0.1 LSB) at three of the model bench's seeds at
       fast_hot on slices 1, 14 to 17 and 31, searched on the converter's shared vin in the model
       bench's own 31-slice circuit, so that both sides draw the same devices' mismatch. It showed
       the model 2.0 to 2.6 mV high at slice 31, the shared input's switch-off charge, which the
       model bench now takes in by giving each slice its share of vin (31 kohm).
     - ``agreement_shared`` bench, and ``make agreement-zeroed``, where the model without offsets
       must miss the row (doc/model.md).
   * - Drawn slices left the ladder fault and the model bench behind.
     - medium
     - The ladder fault draws the NMOS segment at w = 0.69 um in the cell file, which the layout
       follows (``make layout`` as its build), and aims at an own row of the model's INL at the
       nominal sample. The model bench places the 31 drawn slices as the array does, each on its
       own source.
     - The ladder fault against ``inl_nominal`` (4.96 LSB under it at typical on a patched copy);
       the model bench's cells.spice, which holds the three extracted slice kinds.
   * - The CPU budget after drawing left out the model's runs.
     - high
     - The ladder fault reruns 3 model runs instead of 30, and the offset bench searches the four
       slices of the core at once on their shares of vin, in a third of the time with the same
       figures (30 samples at typical, doc/cpu_time.md). The two-core clean-clone run of commit
       f2ef028 still took 111.4 minutes against 100. A third attempt shares the model bench's
       block runs with the agreement benches, narrows the shared-input search, runs the ramp at a
       100 ns step and the three configurations side by side; its two-core run (commit 44bf731)
       took 110.9 minutes on a machine where the same ramp and offset decks ran about 30
       CPU-minutes slower. Power-down added about 12.5 CPU-minutes of benches, kept short, and
       the two-core run of commit 2630a62 took 114.7 minutes, so the item stays on the pending
       list.
     - ``doc/cpu_time.md``, from the two-core clean-clone runs of commits f2ef028, 44bf731 and
       2630a62;
       ``tests/test_model.py`` for the block runs read back.
   * - valid after wake-up or power-up can vouch for an unsettled ladder: in power-down the taps
       rest at vrefl (after power-up the hold capacitors are at 0 V), and the ladder recharges
       the 31 hold capacitors in track time only, so with the release just before a rising edge
       the second load's sample is tens of millivolts off at slow_cold.
     - high
     - A two-bit count of loads that rst_n and pd clear asynchronously. valid rises on the fourth
       load after either is released, and d reads 0 until then. With pd open at the top, the
       ladder discharges the hold capacitors into vrefl with a slowest mode of about 0.7 us, so
       the bench's power-downs last 6.5 us before each wake-up.
     - ``powerdown`` bench, rows ``pd_loads_to_valid`` and ``pd_wake_code`` (input 0.1 LSB below
       the code edges at taps 1, 16 and 31, pd released 5 ns before a rising edge, every corner);
       ``powerup`` bench, rows ``powerup_loads_to_valid`` and ``powerup_code`` (hold capacitors
       at 0 V, rst_n released just before the first falling edge, slow_cold); the ``logic``
       bench with pd at random instants and within 1 ns of both edges. The same power-down bench
       with valid on the second load gave first valid codes 1, 17 and 31 against settled codes 0,
       15 and 30 at slow_cold (a patched copy, working tree of commit d509e83).
   * - The macro's LVS would fail on the flow's port buffers, and the transistor runs did not
       simulate the placed gates.
     - medium
     - The converter's netlist of the logic is the flow's final netlist converted to SPICE, with
       no port buffers (DONT_BUFFER_PORTS), so that the clock tree is the only addition to the
       synthesised cells.
     - ``flow`` bench: it converts its own final netlist and fails unless it equals the one that
       the transistor runs simulate; ``tests/test_flow.py``.
   * - The rate sweep's rule could pass a rate with missing codes, since one conversion a code
       judged within one code of ideal still reads a missing code as its neighbour.
     - medium
     - Each rate is judged as the sign-off judges 1 MHz: the ramp with five conversions a code
       and no missing code and no conversion more than one code off, and the kick and step errors
       under 2.5 mV at that rate.
     - ``make rate-sweep`` (outside CI), its record in doc/rate.md and the rate table of the
       datasheet.
