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
     - ``kick`` bench, row ``kick`` (2.5 mV, every corner, not met yet and on the pending list),
       and the ramp's code errors (none at any corner).
   * - The decode bench measured settling, not correctness. With the multiplexer inputs swapped
       every line still reaches a rail on time.
     - medium
     - ``valid_ns`` is the time after which every 1-of-N line stays within 10% of the rail that the
       ideal code calls for. A line on the wrong rail or two hot lines print 1000 ns.
     - ``decode`` bench and its tests (``tests/test_measure.py``: wrong rail, two hot lines). The
       planted multiplexer fault is not built yet and is on the pending list.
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
       after a sampling edge, held to 2.5 mV at every corner. The step adds under 0.2 mV to the
       steady figure at every corner, but the row is not met yet because of the regeneration kick
       that also holds up the ``kick`` row (both on the pending list). The model's input pole is
       not built yet.
