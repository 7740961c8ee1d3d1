# PFD

## 1. Design

The phase detector is a tri-state PFD of two kit flip-flops (`sg13g2_dfrbp_1`, D tied high). The ref flop sets up and the fb flop sets dn. When both are set, a NAND and four kit inverters clear them through RESET_B. The chain holds the reset back by about 125 ps, so both pump switches are fully on before the flops clear and the pump has no dead zone. The up pair is driven by two `sg13g2_inv_8` and the dn pair by two `sg13g2_inv_2` (section 5). The flop's Q_N is one stage ahead of its Q, so Q_N passes through an always-on pass gate before its driver and up crosses upb within 6 to 17 ps (dn and dnb within 19 ps) at tt.

The sign sampler sits beside the PFD and sees the same ref and fb pins. Each input passes through an `sg13g2_inv_2` and an `sg13g2_inv_1`, and the node between them carries a switched capacitor bank. The two buffered edges race in an arbiter of two cross-coupled `sg13g2_nand2_1`, which is symmetric, so only device mismatch sets its offset. A NAND latch copies the grant only while both inputs are high. Once either input falls the grant can pass to the other side, and the window (one gate) closes before that hand-over (three gates) reaches the latch. The output is 1 when fb lags ref.

The trim is a signed delay on the ref side. Each bank unit is an NMOS gate capacitor (w = 0.3 um, l = 0.19 um) from the buffer node, grounded at its far side by an NMOS switch, and every bank gate has its own kit inverter. The ref bank holds trim + 32 units (the MSB bank is in when trim5 is low). The fb bank holds a fixed 32 units on and 31 off, so the two nodes carry the same load at trim 0. A step of +1 delays ref by about 0.65 ps and moves the decision point towards a later fb. The offset loop in the logic must therefore raise the trim when the sign is 1 more than half of the time.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| ref | in | Reference edge, rising edge active |
| fb | in | Feedback edge from the DTC, rising edge active |
| up, upb | out | Pump up and its complement |
| dn, dnb | out | Pump down and its complement |
| sign | out | 1 when fb lags ref by more than the trimmed offset, held until the next edge pair |
| trim5 ... trim0 | in | Sampler trim, two's complement, -32 to 31 |
| vdd, vss | supply | 1.2 V |

## 3. Interface

The table gives the figures that the neighbouring blocks need. They come from hand runs of the pumpdet deck at tt, except the input capacitance, which comes from an AC run of the cell alone.

| Item | Value |
|---|---|
| Input capacitance of ref (small signal, input low) | 7.7 fF |
| Clock to Q of the kit flop at its load | 200 ps |
| Reset to Q of the kit flop | 260 ps |
| Sign valid after the later rising edge (20 ps skew) | 380 ps |
| Supply power in lock at 250 MHz, sampler included | 0.19 mW |

The sign is not valid until both inputs have risen, and it changes only while both are high. Both inputs must stay high for at least the sign delay above.

## 4. Results

The pumpdet deck gives the figures below (`signoff sim signoff/alloq.toml pumpdet --corner CORNER`). The offset is the ref-to-fb skew at which the sign flips, positive for a late fb, found by ten bisection runs after a check of both bracket ends.

| Figure | tt | slow | fast |
|---|---|---|---|
| sampler_offset_ps | -0.59 | 3.48 | -0.51 |
| trim_range_neg_ps (trim -32) | -21.6 | -20.1 | -19.8 |
| trim_range_pos_ps (trim 31) | 19.6 | 26.7 | 17.8 |
| reset_pulse_ps | 450 | 632 | 326 |

No mismatch run has been made, so the offset above is the systematic part alone. It stays well inside the trim range at every corner. The reset pulse is long because the kit flop is slow, and the pump noise and reference spur grow with it.

## 5. Design failures

**Trim bank asymmetric at trim 0.** The first bank put the switch on the near side (drain on the buffer node, gate on the trim bit). At tt the ref path was 26 ps faster than the fb path at trim 0, and the 32-unit MSB bank added only 15 ps where the 31 LSB units added 45 ps. The falling edge coupled through the channel of the large MSB switch and pulled its gate down, because that gate was driven by a kit inverter while the fb switches sat on the supply. The switches were moved to the far (ground) side of the capacitors and each bank gate now has its own kit inverter. The two paths then matched within 0.4 ps at trim 0 (hand run of the pumpdet deck, tt).

**Trim range too wide.** With a unit of l = 0.25 um the range was -29 to +29 ps at tt. The unit was shortened to l = 0.19 um, which gives -21.6 to +19.6 ps.

**Sign flop sampled an unresolved arbiter.** The first sampler captured the arbiter with a kit flip-flop clocked by the AND of both inputs through two inverters. The kit Liberty gives the flop 112 ps of setup at typical, and the arbiter was still resolving at the clock edge. The decision point sat at +16 ps at trim 0 (pumpdet, tt). The flop was replaced by the window-gated NAND latch of section 1, which moved the offset to -0.6 ps.

**Reset pulse of 503 ps.** Six inverters in the reset chain gave 187 ps of delay, more than needed. Four inverters bring the pulse to 450 ps at tt.

**Static offset from unequal steering drivers.** With `sg13g2_inv_2` on all four outputs the pump put 2.5 fC a cycle more charge up than down at equal ref and fb edges, which holds a locked loop about 9 ps from aligned edges (hand runs of the detector and pump into the floating loop filter with current probes on the two output switches, tt). The up side integrated 120.1 fC a cycle and the dn side 117.6 fC. The PMOS steering pair has twice the gate of the NMOS pair, so its edges were slower and set a different conduction window. The charge a cycle at equal edges was then 1.4 fC with `sg13g2_inv_4` on up and upb, -0.6 fC with `sg13g2_inv_8`, and -2.0 fC with `sg13g2_inv_8` and `sg13g2_inv_4` on dn. Driving up and upb apart (one `inv_4`, one `inv_8`) gave +4.2 and -2.3 fC, so the two steering edges must stay together. With `sg13g2_inv_8` on both up outputs the charge is -0.6, -0.7 and +0.6 fC at tt, slow and fast (3 ps or less), against 2.5, 3.0 and 2.4 fC before. The pumpdet bench now measures this case (pump_charge_fc, pump_offset_ps), and the reset pulse grew to 513 ps at tt because the larger drivers load the flops.

**Offset from the input edge rate.** With equal drivers, an fb edge of 60 ps (0 to 100%) against a ref edge of 34 ps added 1.7 fC a cycle at the same half-supply crossing (6 ps), and the same happened with two kit inverters ahead of each flop, so the sensitivity lies in the CMOS gates themselves. In the loop fb rose in 48 ps (10 to 90%) against 27 ps for ref (release run of attempt 3, tt). The DTC output stage was made faster (doc/notes/dtc.md).

## 6. Bench failures

**B1. Sign latch set at the start of the sampler runs.** After the pumpdet deck moved from `alterparam` and `reset` to `alter` (doc/notes/bench_time.md, section 7.2), the bench stopped at ss, 1.14 V and -40 C with "sign is 1 at the lower bracket end, trim -32" (`signoff sim signoff/alloq.toml pumpdet --corner slow --at temp=-40`). The initial transient solutions in its log show the latch set in two of the six pump runs and in every run from the floating-filter run on. Nothing is carried over from the previous run. Every operating point of the deck needs dynamic gmin stepping, which restarts from zero with 1e-3 S on every node, and a nodeset acts only in that first step. There the latch has no gain (sign_q 0.05 V and sign_qb 0.09 V in an `op` with gshunt 1e-3), so the state it takes as the shunt is lowered is set by round-off. In hand decks on the run folder, `alter @vhold[dc] = 0.57` gave a set latch where the parsed 0.57 V gave a cleared one, and 0.5699999 V and 0.5700001 V gave opposite states. The old deck parsed every run afresh and landed cleared. A set start matters because the sign has not settled at the 0.9 ns read at this crossing (B2), so a run that must clear it still reads 1. The deck now holds the latch cleared with `.ic`, which ngspice applies in every iteration of a transient operating point, and keeps the nodesets for the `ac` operating point.

The table gives the sampler figures. The tt columns come from `signoff sim signoff/alloq.toml pumpdet --corner tt` on the deck of the parent commit and on the repaired deck, and the last column from the command above on the repaired deck.

| Figure | tt, before | tt, after | ss, 1.14 V, -40 C, after |
|---|---|---|---|
| sampler_offset_ps | -0.58594 | -0.58594 | 3.7891 |
| trim_range_neg_ps | -21.602 | -21.602 | -29.727 |
| trim_range_pos_ps | 19.648 | 19.648 | 36.68 |

Every other figure at tt, and every figure at slow and fast (`--corner slow` and `--corner fast` on both decks), is the same to the last printed digit, with the same time points in every run. The deck from before the move to `alter` (commit 1f14ed1's parent) gives all twelve figures at ss, 1.14 V and -40 C exactly as the repaired deck does, in 121.2 s of CPU against 89.2 s. At tt the deck took 76,309 Newton iterations against 77,759, with the same 47,407 transient iterations (hand runs of both sign-off decks with `rusage`), and the bench took 87.0 s against 91.4 s, within the scatter of doc/notes/bench_time.md, section 7. At this crossing pump_offset_ps reads -8.51 ps, outside the 5 ps of the row pump_offset, and the deck from before the move to `alter` reads the same. The crossing is not a corner of the specification, and no other crossing was run.

**B2. Sign read before it settles at ss.** The bisection reads the sign 0.7 ns after the source edges. At ss a sign that must rise near the decision point has not reached half swing by then, so the decision point moves towards a later fb. The table compares a hand copy of the bisection read at 0.9 ns and at 2.0 ns into the run, on the circuit of each sign-off run of B1 with the repaired deck.

| Corner | Read (ns) | sampler_offset_ps | trim_range_neg_ps | trim_range_pos_ps |
|---|---|---|---|---|
| tt | 0.9 | -0.59 | -21.60 | 19.65 |
| tt | 2.0 | -0.66 | -21.68 | 19.57 |
| slow | 0.9 | 3.48 | -20.12 | 26.68 |
| slow | 2.0 | -0.74 | -23.01 | 20.74 |
| ss, 1.14 V, -40 C | 0.9 | 3.79 | -29.73 | 36.68 |
| ss, 1.14 V, -40 C | 2.0 | -0.98 | -33.40 | 30.12 |

The bench now reads the sign 2.0 ns into each run. At tt it printed sampler_offset_ps -0.66406, trim_range_neg_ps -21.68 and trim_range_pos_ps 19.57, as the hand copy, and took 115 s of CPU against 87 s (`signoff sim signoff/alloq.toml pumpdet --corner tt`). The slow and fast figures come from the project's CI run, and the figures of section 4 read at 0.9 ns are superseded there.
