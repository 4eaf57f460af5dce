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
- Fix: every simulation integrates with Gear, set once in the sign-off configuration
  (`[spice] options = "method=gear"`).

## Comparator offset far above the pair's own mismatch

- Seen: with minimum-length tails and 1/0.3 um latch devices, 30 mismatch samples of the
  offset bench at typical gave an NMOS sigma of 3.5 mV, and the PMOS slices had offsets beyond
  the +-20 mV search in 3 of 30 samples (printed as 1000 mV), against about 2.3 mV from the
  input pairs alone.
- Cause: a strong tail lets the pair's gate overdrive follow the input common mode, so the pair
  ran in strong inversion with a gain of only about one ahead of the latch, and the small
  latch devices set the offset.
- Fix: current-limiting tails (PMOS 1.5/1, NMOS 0.42/1) and latch devices of 1 to 2 um2. With
  latch devices alone (offset bench, 30 samples, typical) the sigmas were 3.9 mV (PMOS) and
  2.1 mV (NMOS); with the tails as well, 1.6 mV and 1.9 mV. The PMOS decision time at 12.5 mV
  and slow_cold grew from 7 ns to 14 ns at slice 1 and is about 22 ns at slice 15 (hand deck
  of one slice with the clock cell, slow_cold).

## Kick row read after the decision

- Seen: the kick bench printed kick_mv = 7.59 and step_mv = 7.73 at typical (10.97 and 10.84
  at fast_hot) against 2.5 mV, and two attempts with larger hold capacitors (below) did not
  bring it under the limit.
- Cause: the rows read the gate difference where the comparator outputs had split by half the
  supply, after the latch had regenerated and the input pair's gate-drain capacitance had
  coupled the drain swing onto the floating hold capacitors. With sampled inputs nothing after
  the switches open reaches another comparator, and the next track phase resets the gates, so
  that late difference is the comparator's own behaviour and shows in its trip point (offset
  and ramp benches). What the sampled front end can get wrong is the value held when
  evaluation starts.
- Fix: both rows now read the gate difference against its settled value where the slice's own
  comparator clock crosses half the supply (clk_p falling, clk_n rising, both probed). The late
  figure is still printed, unjudged, as regen_kick_mv. At typical the rows read 2.32 mV (kick)
  and 2.31 mV (step), with regen_kick_mv = 7.73 mV (kick bench, typical).

## Kick row missed with the late reading (superseded)

- Seen: the kick bench at typical prints kick_mv = 7.59 and step_mv = 7.73 against 2.5 mV,
  with decision_ns = 10.8 (after the comparator change above).
- Cause: the gate difference is read where the comparator outputs split by half the supply.
  By then the latch has regenerated, and the input pair's gate-drain capacitance has coupled
  the drain swing onto the 200 fF hold capacitors (up to 7 mV at slices 1 and 16). Before
  evaluation the sampled difference is within 1 mV of its settled value, apart from about
  2 mV of switch-off charge at slice 31, which the shared vin node takes from all 31 samplers
  at once.
- Attempt 1: hold capacitors of 500 fF (16 x 16 um) gave kick_mv = 4.21 and step_mv = 3.46
  (kick bench, typical, on a copy of the project). Not adopted yet, because a larger tap
  capacitance slows the ladder's recovery and needs the ramp at every corner again.
- Attempt 2: hold capacitors of about 1 pF (22 x 22 um) gave kick_mv = 3.20 and step_mv = 2.99
  at fast_hot, the worst corner (10.97 and 10.84 with 200 fF; kick bench on a copy of the
  project). The error falls roughly as the capacitance rises but is still above 2.5 mV, and
  the 62 capacitors would take about 30,000 um2, so this is not adopted either.

## PMOS offset at fast_hot set by the reset switches

- Seen: 30 samples of the offset bench at fast_hot gave sigmas of 4.33 and 3.95 mV for
  slices 14 and 15 (1.62 and 1.57 mV at typical), with one sample at +15.2 mV.
- Runs: the offset bench at fast_hot, 30 samples, on copies of the project in which every
  transistor but the ones named below got `mult=1e6`. In the kit's models `mult` only divides
  the mismatch draw by its square root, so those devices lose their mismatch and nothing else.
  The fixture was the loaded one, at a 25 ns maximum step.

  | Mismatch on | Slice 14 sigma (mV) | Slice 15 sigma (mV) |
  |---|---|---|
  | every device but the PMOS comparator's latch | 4.26 | 4.18 |
  | the PMOS comparator's four latch devices alone | 1.19 | 1.68 |
  | its input pair alone | 1.35 | 1.29 |
  | the samplers' switches alone | 0.36 | 0.35 |
  | its four reset switches alone | 3.74 | 3.95 |

- Cause: as clk_p falls, the tail switch turns on a threshold below vdd, long before the reset
  nfets turn off a threshold above ground. At 1.98 V the tail current flows through the pair
  into the resets for most of the edge, and whichever minimum-size reset (0.42/0.15, about
  16 mV of threshold sigma) lets go first gives its drain a head start. The latch is not the
  cause.
- Fix: the drain resets of the PMOS comparator were enlarged to 1/0.5. With all four resets at
  1/0.5 the sigmas fell to 1.71 and 1.55 mV, and with only the two drain resets enlarged to 1.77
  and 1.74 mV (same runs), so only those two were changed, which keeps the latch nodes and
  clk_p light. With the pair at 25/2 and the tail at 2/1 as well (next note) they were 1.73 and
  1.78 mV, and the sample that had read +15.2 mV read +5.4 mV.

## Extracted PMOS slices too slow at slow_cold

- Seen: with the first drawn core, slice 15 decided 12.5 mV in 35.9 ns at slow_cold (kick bench,
  row comparator, 30 ns), against 22.0 ns with the same cells as schematic, and the core's 1-of-N
  lines settled in up to 77 ns (decode bench of the core's own configuration).
- Cause: first, each PMOS dummy finger had its gate on dp or dm (see doc/layout.md), which took
  the decode figure to 77 ns; with the dummies moved it was 37 ns. The rest is wiring: the
  extraction adds about 12 fF to each of dp, dm and the latch nodes, about 1.6 times what the
  devices alone put there, and at slow_cold slice 15's pair has only about 0.7 V of source-gate
  voltage to charge them with. The resets above add junction on dp and dm as well.
- Fix: the pair became 25/2 (the same 50 um2, more current), the tail 2/1, and clk_p now falls
  about 1 ns after clk_n at slow_cold instead of 2 ns (clk_p delay pfet L = 2.5 in place of 4).
  On the schematic slice 15 then decided in 18.3 ns at slow_cold (kick bench, `--schematic`),
  and with the core redrawn and extracted in 28.6 ns. An lvt tail was faster still (18.2 ns with
  a 1.5/1 lvt tail) but raised the fast_hot offset to about 2.7 mV, so it was not used.

## Switch-off charge on the shared vin node

- Seen: once the kick row read the held error, its worst case was slice 31 with the input half
  an LSB above its tap, 2.78 mV at fast_hot (2.20 typical, 1.61 slow_cold) against 2.5 mV, and
  1.3 mV half an LSB below (kick bench, extracted core).
- Cause: at the top of the range only the sampler's lvt pfet conducts, and at turn-off the 31
  pfets (4/0.35) on vin all dump channel charge into the one vin node behind 1 kohm, while each
  tap takes one switch's charge. The difference lands on the held values of the vin side.
- Fix: the sampler's pfet is 2/0.35. The row then read 1.39 mV at fast_hot on the schematic and
  1.24 mV with the extracted core (0.80 mV slow_cold, 0.99 mV typical). Tracking is still fast:
  with 3 kohm in series the held value settles well inside the 500 ns track phase (step row,
  0.77 to 1.23 mV).

## Slice 1 offset far above the target

- Seen: slice 1's comparator has an offset sigma of 7.49 mV at fast_hot, 5.12 mV at typical and
  3.20 mV at slow_cold (make offset-ends, schematic, 30 samples), against 2.5 mV, while slices
  14 and 15 stay under 1.8 mV on the schematic.
- Cause, as far as it is known: not the reset switches (driving them from track, so that they let
  go before the tail conducts, gave 7.47 mV), and not this release's resizing (the previous
  comparator gave 7.30 mV). At 0.525 V the pair carries the whole tail current in strong
  inversion, so its current-factor mismatch and the latch count for more.
- Attempts: the two above, recorded in doc/offset.md, and a third that found the cause: with
  mismatch on one device group at a time (30 samples, fast_hot, schematic core), the latch's four
  devices alone gave 6.78 mV and the pair alone 1.63 mV. At tap 1 the lvt pair leaves saturation
  before dp and dm reach the regular-Vt latch pfets' threshold, so the latch decides with little
  gain ahead of it.
- Fix: slices 1 to 7 have a comparator of their own, risa_comparator_p_low, with lvt latch
  pfets of 4/1. Slice 1 reads 1.77, 1.95 and 1.90 mV at typical, slow_cold and fast_hot (make
  offset-ends, 30 samples), for 0.54 uW more at typical (19.72 uW). An lvt pair of 50/2 as well
  gave 1.39 mV at fast_hot on a copy, but took the converter over the 20 uW stretch goal
  (doc/offset.md).

## Extracted NMOS slices above the offset target

- Seen: slices 16 and 17 of the extracted core had offset sigmas of 2.58 and 2.32 mV at typical
  (2.60 and 2.28 slow_cold, 2.65 and 2.34 fast_hot; clean-clone run of commit 192f948, 30
  samples), against 1.90 mV for slice 16 with the schematic core.
- Cause: the drawn NMOS pair splits each 6/1 device into four 1.5/1 fingers, and the kit's
  mismatch grows for narrow devices. An operating-point deck with 300 copies of each shape at the
  pair's bias (0.75 V gate, 0.6 V drain, typical, one mismatch draw per copy) gave a
  threshold-equivalent sigma of 1.38 mV for one 6/1 device and 1.76 mV for four 1.5/1 fingers,
  so 1.95 mV of pair offset became 2.48 mV. The PMOS pair's four 6.25/2 fingers showed no such
  growth (1.18 against 1.19 mV).
- Fix: the NMOS pair is 8/1, drawn as four 2/1 fingers (2.00 mV of pair offset in the same deck,
  the 6/1 device's figure). With the same outline, DRC and LVS clean, the offset bench at
  typical gave sigmas of 1.47 mV for slice 16 and 2.04 mV for slice 17 (30 samples, extracted).
  The new extraction orders its devices differently, so each sample draws differently from the
  earlier run: slice 15, whose devices did not change, read 2.18 mV against 1.66 mV, which is
  within what 30 samples can spread.

## valid vouched for unknown codes after power-up

- Seen: the reset test counted 60 unknown output bits on the register that raised valid at the
  first load after reset (`python3 benches/logic_bench.py --rtl FILE`, with FILE the earlier
  rtl/risa_logic.sv). All of them were in the copies powered up with clk high and released
  before the first falling edge, where d was unknown for one period while valid was high.
- Cause: that first load encodes hold nodes that were never tracked and latch states from
  power-up.
- Fix: the first load after reset only arms the register, so d stays 0 and valid low until the
  second load. The same test counts no unknown bit now.

## Extracted PMOS slices above the offset target at fast_hot (open)

- Seen: slices 14 and 15 of the extracted core read 3.27 and 2.94 mV at fast_hot against 1.8 mV
  on the schematic core (clean-clone run of commit c9fce8c, 30 samples).
- Cause: the edge of clk_p coupled into dp, dm and the latch nodes. On the schematic core at
  fast_hot, with shared draws, slice 15 read 1.77 mV as it stands, 3.22 mV with the extraction's
  capacitances at those nodes added and 3.82 mV with only their four capacitors to clk_p
  (doc/offset.md).
- Attempts: one empty met3 track on each side of the clk track in the comparator lowered the
  extracted coupling only from 1.20 to 1.02 fF (dp, dm) and 2.40 to 2.04 fF (latch nodes), since
  most of it sits in the reset switches, so it was not kept. Resets driven by track gave 3.54 mV
  at slice 15 against 3.74 mV with the coupling (schematic core with the four capacitors,
  fast_hot), and equal capacitors from clk_n gave 2.68 mV, the best so far; neither reaches
  2.5 mV, so neither is drawn (doc/offset.md).

## Model decisions lost at large overdrive, and a slow encoder

- Seen: with a fitted t0 below zero, 199 of 299 conversions of the model came out unknown, and
  the 4099-conversion sine took 45 s in Icarus (model bench, while it was built).
- Cause: Icarus takes a negative delay as a huge unsigned one, so the latch never saw the
  decision. The encoder's loop over lines and bits ran at every change of a line, about 48 times
  a conversion near Nyquist.
- Fix: the decision delay is clamped at zero, and the encoder ORs each line's index in one pass
  (the same codes on a ramp and a sine record), which brought the sine to 10 s. Later each code
  bit became one OR over a constant mask of lines, with the same codes on the sine of a typical
  run and 5.5 s.

## The power row credited what vrefl absorbs

- Seen: the power row read 19.72 uW at typical, the sum of v times i over vdd (15.90 uW), vrefh
  (6.21 uW) and vrefl (-2.39 uW). vrefl sinks the ladder's current at 0.5 V, and a reference
  that sinks gives no power back to the system, so the figure met the 20 uW stretch goal only by
  that credit.
- Fix: the row now counts each source's average power where it delivers and zero where it
  sinks (22.58 uW at typical with slices 1 to 13 on lvt latch pfets, `signoff sim
  signoff/risa.toml ramp --corner typical`), and the ramp bench prints the dissipation (20.19 uW)
  and the ladder's share (3.82 uW) beside it. The stretch goal is missed. Since it no longer
  stands in the way, slices 8 to 13 got the lvt latch pfets that had been turned down for their
  0.46 uW: their pooled offset sigma at fast_hot went from 2.61 to 1.48 mV (model bench, ten
  seeds each).

## The model's trip points missed the shared input's switch-off charge

- Seen: with mismatch on, the model's transitions sat 2.0 to 2.6 mV above the trip points that
  the same devices give on the converter's shared vin at slice 31, and 0.6 to 1.2 mV at slices
  16 and 17 (fast_hot, seeds 1 to 3, agreement_shared bench while it was built), against a
  0.1 LSB own row.
- Cause: the model bench searches every slice at once, each on its own source behind 1 kohm.
  That node is far stiffer than the converter's vin, where 31 samplers share 1 kohm and the
  wiring, so the samplers' switch-off charge split differently between hold capacitor and
  source.
- Fix: each slice's own source is its share of the shared net, 31 kohm and a 31st of the vin
  wiring estimate. The own-source and shared trip points then agree within 0.2 mV at slice 31 and
  within 1 mV everywhere (same seeds), and the row reads 0.019 to 0.044 LSB.

## Decision time at slow_cold with every slice drawn

- Seen: with all 31 slices extracted and the array's clock wiring in the converter, the decision
  time at 0.5 LSB overdrive reached 29.87 ns at slow_cold against the 30 ns own row (kick bench,
  commit 3326fc2), from 28.8 ns with only the core drawn.
- Cause: the clock drivers were sized for 260 fF (clk_n) and 375 fF (clk_p). The drawn array
  puts about 300 and 370 fF on them, and the two clocks couple by about 45 fF, which they see
  twice because they swing in opposite directions.
- Fix: the last two stages of both clock chains are 1.5 times wider. The kick bench then gave
  29.23 ns at slow_cold, 11.99 ns at typical and 8.59 ns at fast_hot, with the switches open
  2.29, 1.46 and 1.16 ns before the first comparator clock (`signoff sim signoff/risa.toml kick`,
  one run a corner).

## Drawn PMOS slice 1 above the offset target

- Seen: as a drawn leaf cell, slice 1 reads 2.73, 2.24 and 3.49 mV offset sigma at typical,
  slow_cold and fast_hot (30 samples, `make offset-ends`, cells of commit 3665026), against 1.77,
  1.95 and 1.90 mV on its schematic. Slice 31, drawn as an NMOS leaf, reads 1.85, 1.84 and
  1.83 mV.
- Cause: the PMOS comparator's layout, as for the extracted slices 14 and 15 (the clk_p edge
  coupled into dp, dm and the latch nodes). Moving the latch reset's clk column from 0.44 to
  0.89 um off its drain column cut that coupling by about 9% on the latch nodes and not at all on
  dp and dm (signoff extract of the comparator, before and after).
- Open: the 2.5 mV target stays on the pending list; the specification's 5 mV holds.

## The flow bench failed under `make -j2 -k`

- Seen: the two-core clean-clone run of commit 44bf731 ended SIGNOFF FAIL on the rows
  flow_routed, flow_setup_slack and flow_hold_slack: the stock flow's make stopped with "No rule
  to make target .../2_1_floorplan.sdc" and exit 2. Every other row passed.
- Cause: `make signoff` now runs the configurations two at a time with `make -j2 -k -Otarget`,
  and the flow's make, started by flow/flow.py under signoff, inherited those flags through
  MAKEFLAGS. Keep-going and parallel jobs broke the order of the flow's own targets. The same
  flow bench with MAKEFLAGS="-k -j2 -Otarget" set failed on commit 6b52bbb's tree too.
- Fix: flow/flow.py starts the flow's make without MAKEFLAGS, MFLAGS, MAKELEVEL and
  MAKEOVERRIDES, and the Makefile starts signoff without them. With the same MAKEFLAGS set, the
  flow bench then met its rows (349.39 ns setup slack, 0.22 ns hold slack; `signoff sim
  signoff/risa.toml flow`).

## A flip-flop of the output logic loaded early at a 100 ns time step

- Seen: in the first power-up run (`signoff sim signoff/risa.toml powerup --corner slow_cold`,
  working tree of commit d509e83) valid rose on the third load instead of the fourth, and
  converter 2's first valid code read 16 against a settled 15. A debug run showed bit 0 of the
  count of loads going high at the falling edge of the clk pin, about 4 ns before clk_n, the
  register's own clock, fell. The same logic alone, clocked by a source, counted correctly.
- Cause: the deck ran at a 100 ns maximum step, as the ramp does. After a long quiet step the
  first Newton iterations at the clk pin's edge started so far from the solution that the slave
  latch of a flip-flop settled in its other state. Device bypass was not the cause (same result
  with bypass off). At a 25 or 10 ns maximum step the clock cell and the logic counted four loads
  (a deck of risa_clock and the synthesised logic at ss, 0 C).
- Fix: the power-down and power-up decks run at a 25 ns maximum step, as the kick bench does. The
  ramp keeps 100 ns: each of its codes is loaded anew every cycle, so a flip-flop that loads a
  few nanoseconds early reads the same code when it is taken, and at 25 ns it gave the same 160
  codes.
- Seen again: reading the timing rows from the ramp records of the eight-core clean-clone run of
  commit 82fc16c, 34, 8 and 37 transitions of d (typical, slow_cold, fast_hot) came within
  0.35 ns of a rising edge of clk, where nothing loads: pulses under 0.5 ns, or a bit that stays
  wrong until the next load. The ramp's code rows read d 20 ns before each rising edge and do not
  see them. A copy of that run's typical ramp deck at a 25 ns maximum step had none, with the same
  160 codes. Fix: none in the ramp, whose rows hold; `doc/timing.py` lists such transitions
  apart from the falling-edge delays, which had read 500 ns as the largest.

## The model bench lost the top of the ladder

- Seen: after the power-down switch was added, the model bench's decision fit failed with a time
  constant of -7 ns.
- Cause: the array's top segment now ends at ladder_top, above the switch, and the model's block
  deck copied only the segment, so the top of its ladder was left open.
- Fix: model/blocks.py copies the switch line too, with its gate tied low so that it conducts.

## The bubble test and the model's testbench never reset the register

- Seen: with the two-bit count of loads, tests/test_bubble.py read no valid code at all.
- Cause: pd was left unconnected and reset was only an initial value with no edge, so the count
  stayed unknown. The old register's arming flag went to 1 at the first load anyway and hid it.
- Fix: both testbenches connect pd and give rst_n and pd as edges at time zero.

## The converter simulated other gates than the flow placed

- Seen: Yosys alone gave 17 cells for the new register, two of them lpflow cells that the stock
  flow does not use, while the flow placed 34 with its port and clock buffers (design review,
  finding 19).
- Cause: synthesis ran outside the flow, without its don't-use list, and the flow buffered every
  port and built a clock tree.
- Fix: build/risa_logic.spice is now the flow's final netlist converted to SPICE, ports are not
  buffered (DONT_BUFFER_PORTS), and the flow bench fails unless its own final netlist converts to
  the same file. Names of the flow's wires that are digits alone get a net_ prefix, so none reads
  as ground.

## Power-down current at fast_hot

- Seen: with pd high and clk running, risa drew 34 nA at typical but 2,558 nA at fast_hot
  against the plan's 1 uA (`signoff sim signoff/risa.toml powerdown`, working tree of commit
  ce34150). Split by supply: 2,079 nA in the array (67 nA in every slice), 464 nA in the clock
  cell, 40 nA in the encoder and 1.4 nA in the logic.
- Cause: pfet_01v8 at the minimum length of 0.15 um leaks 32 nA a micron with the full supply
  across it at fast_hot, against 0.67 nA at 0.18 um, 0.03 nA at 0.15 um in pfet_01v8_hvt and
  0.03 nA for nfet_01v8 at 0.15 um (one device at 1.98 V, 70 C). In power-down one NAND of every
  SR latch holds both its pull-ups off, a multiplexer gate is off across the supply, and five
  drivers of the clock cell hold their pfets off (track_b alone 10 um).
- Fix: every device of the latch and the multiplexer is 0.18 um long (nfets too, so that each
  drawn column keeps one gate length; the drawn slices stay DRC and LVS clean at the same size),
  and the five clock-cell pfets that are off in power-down are 0.18 um long and 1.2 times wider,
  so they drive as before. The same bench on a copy with these cells gave 278 nA at fast_hot,
  and the kick bench at slow_cold and fast_hot gave a decision time of 29.24 and 8.60 ns (29.2
  and 8.6 before) and a clock gap of 2.65 and 1.30 ns.

## The kick measure took the next conversion's decision at a fast clock

- Seen: in a trial of the rate sweep at 4 MHz, a comparator that did not decide was read as
  deciding in 251 ns instead of getting the penalty.
- Cause: measure/kick.py searched 500 ns after each sampling edge, the high phase at 1 MHz. At
  4 MHz that window reached into the next conversion.
- Fix: each search ends where clk falls, and a run that ends before clk falls is an error. Tests
  on records compressed in time give the same figures.

## A rate passed after a slower one failed

- Seen: in the rate sweep at slow_cold, 4 MHz met the step row (1.85 mV) while 3 MHz missed it
  (2.62 mV).
- Cause: at 4 MHz slice 15's sampled input no longer settles either, and its error takes back
  about half of its tap's, so the two cancel by chance.
- Fix: the sweep's table counts a rate as passing only if every slower rate passes too.

## The power-up bench counted a fifth load

- Seen: the first power-up runs counted valid on the fifth falling edge of clk at every corner
  (`signoff sim signoff/risa.toml powerup`, cells of commit febc96a).
- Cause: with clk high while the supply comes up, the clock gate's latch came up disabled, so
  the first falling edge of clk loaded nothing; the bench counted edges of the clk pin, not loads.
- Fix: the benches count falling edges of clk_n, which clocks the register, and the power-up deck
  raises clk 0.1 us after the supply so that the gate is enabled, the worse case with the fewest
  track phases before the fourth load. The datasheet states both power-up states.

## Planted faults and a drawn block after the 0.18 um change

- Seen: the multiplexer fault's patch no longer applied to cells/risa_mux.spice, and the latch
  checked alone (`make layout-blocks`) failed met3's minimum area at its tb jumper.
- Cause: the patch carried the old gate length in its context lines, and the latch's wider
  columns left the jumper's right-hand met3 piece shorter than 0.24 um2 when no multiplexer abuts.
- Fix: the patch was regenerated against the new cell (a patched copy then read 1000 ns at
  slow_cold on onehot_valid), and each jumper's met3 reaches back past its via. The slices, the
  core and the array stayed DRC and LVS clean.

## The array's end columns alone failed LVS on the switch's body

- Seen: the drawing of the array's end columns alone (`layout/risa_array.py --ends`) failed LVS
  with "port vdd lacks 1 pfet_01v8_lvt body".
- Cause: the switch's body goes to the right vdd strap, which that drawing, without slices,
  never joins to the labelled left one.
- Fix: in that drawing alone vdd is labelled on the right strap, and the drawing is tall enough
  for the straps to reach the switch.
