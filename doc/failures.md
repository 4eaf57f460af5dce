# Design failures

Each failure met while building risa, with its cause and its fix. Runs are `signoff sim
signoff/risa.toml BENCH --corner CORNER` unless a note says otherwise.

## Clock drivers too weak for the sampler load

- Seen: in the first cut of risa_clock the comparator clocks started while track_b was still
  rising through the 1 pF of sampler pfet gates, so the sampled gates moved during evaluation
  (hand deck of risa_clock with its loads, typical and slow_cold).
- Cause: the switch drivers were sized for one slice, not for 31 slices of two samplers each.
- Fix: a tapered track_b driver (14 um pfet, 4 um nfet) and comparator clock chains that start
  from track and track_b themselves, so evaluation cannot start before the switches are open.

## NMOS comparator hysteresis from its load

- Seen: more than 1 mV of hysteresis in the NMOS comparator while the NAND latch hung
  directly on its latch nodes (hand deck of one comparator and its latch, typical, while the
  first cut was built; the deck was not kept).
- Cause: the input capacitance of a NAND gate depends on the bit that it stores, so the two
  latch nodes saw unequal loads that followed the previous decision.
- Fix: two minimum inverters a side between the StrongARM latch nodes and the comparator
  outputs, in both comparators.

## PMOS decisions flipped in the decode bench: an integration error, not a circuit fault

- Seen: decode at typical printed valid_ns = 1000 ns, with slice 15 deciding the wrong way
  at 12.5 mV overdrive in some conversions and two hot lines.
- Cause: the simulator's default trapezoidal rule at the bench's 2 ns step. The same deck
  gives the right code in every conversion with Gear integration at 2 ns, with the
  trapezoidal rule at 0.2 ns, or with reltol = 1e-4 (four runs of the decode deck, typical);
  at 0.5 ns and 1 ns the trapezoidal rule still fails. A hand deck of one PMOS slice held the
  right sign at +-12.5 mV in every conversion.
- Fix: every bench integrates with Gear (`.option method=gear`).
