# code_retimer

## 1. Design

The code retimer sits between the 125 MHz logic and the divider path. It makes the logic clock, hands each divider cycle its modulus and each DTC edge its code from the two words that the logic launches on every logic clock, counts divider edges in Gray code, captures the sampler sign and flags a lost reference. It is built from kit standard cells (sg13g2_dfrbp_1, sg13g2_mux2_1, inverters, gates, delay and tie cells). Every input enters through one sg13g2_inv_1, so the mmd, the DTC and the reference buffer each see one small gate. The flip-flops have their reset tied high through a tie cell, except those of the loss detector.

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| ref | input | buffered reference, 250 MHz |
| div | input | mmd output, rising edges in step with ref rising edges in lock |
| dtcout | input | DTC output, a few hundred ps after div |
| words23 to words12 | input | word A = {mod1 mod0 code9 ... code0} |
| words11 to words0 | input | word B, same order |
| sign | input | sampler decision, valid about 1 ns after each comparison |
| clk_logic | output | reference divided by 2, changes on reference falling edges |
| p2 p1 p0 | output | mmd ratio minus 8 |
| code9 to code0 | output | DTC code |
| gray2 gray1 gray0 | output | Gray count of divider edges |
| signs1 signs0 | output | sign pair for the logic |
| ref_lost | output | high after four divider edges with no reference edge |
| vdd, vss | supply | 1.2 V and ground |

## 2. Logic clock

A flip-flop with its Q_N fed back to D toggles on every reference falling edge. Two sg13g2_inv_4 cells driven from Q_N (two stages ahead of Q inside the flip-flop) give `clk_logic` and the internal word select. The toggle is clocked straight from the input inverter. Both choices matter because any delay of `clk_logic` comes off the setup margin of word A. `clk_logic` rises 0.33 ns after the reference falls at the pins (tt), so in lock it changes about 2.33 ns after one divider edge and 1.67 ns before the next. The toggle has no reset, so its start phase is whatever the level above sets. The testbench forces the slave node of the toggle (`xdut.xtoggle.net5`) low with `.ic` while the reference is high, so `clk_logic` starts low and first rises on the first reference falling edge.

## 3. Word selection and capture

`clk_logic` drives the select input of the word multiplexers directly. A divider edge that finds `clk_logic` high selects word A, otherwise word B. Because `clk_logic` is steady from well before a divider edge until well after the DTC edge that follows it, the same level selects the word for both registers, and the selected word never has to pass through a register of its own.

The registers are listed in the next table.

| Register | Clock | Data | Output |
|---|---|---|---|
| modulus | div rising | selected mod, coded as p1 = mod1 or mod0, p0 = not mod0 | p1, p0 (p2 tied high) |
| DTC code | dtcout rising | selected code9 to code0 | code9 to code0 |
| Gray count | div rising | next Gray state | gray2 to gray0 |
| sign shift | reference falling | newest sign and the sample before it | internal |
| sign pair | reference falling where `clk_logic` falls | the two sign samples | signs1, signs0 |
| loss chain | div rising, cleared by every reference edge | 1, shifted four deep | ref_lost |

The modulus maps to p as follows: mod 0 gives 101 (13), mod 1 gives 110 (14) and mod 2 gives 111 (15). The modulus loaded at a divider edge serves the divider cycle that starts there. The code loaded at the DTC edge just after it serves the DTC edge that ends that cycle. In the table below, times are counted from the reference falling edge that makes the logic clock rising edge L, and T is the reference period (4 ns). In lock the divider edges lie at 0.5 T, 1.5 T and 2.5 T.

| Word launched at L | Selected by the divider edge at | Modulus for the cycle | Code for the DTC edge at |
|---|---|---|---|
| A | 0.5 T (clk_logic high) | 0.5 T to 1.5 T | 1.5 T |
| B | 1.5 T (clk_logic low) | 1.5 T to 2.5 T | 2.5 T |

Word A is captured by the divider edge at 0.5 T. With div leading the reference by 0.2 ns, that edge comes 1.47 ns after `clk_logic` rises (tt). The words must be valid at the pins before then by at least the delay of the multiplexer and gate plus the setup of the flip-flop. The code register is clocked later, by the DTC edge, so the modulus path sets the margin.

## 4. Gray count

The count steps 000, 001, 011, 010, 110, 111, 101, 100 on every divider edge. Even parity flips bit 0. Odd parity flips bit 1 when bit 0 is set and bit 2 otherwise. Every state is valid, so the count needs no reset. Exactly one output changes on each divider edge, which lets the logic sample it in its own clock domain.

## 5. Sign capture

Every reference falling edge shifts `sign` into a two-deep register, 2 ns after the comparison that it belongs to. The output pair loads only at the reference falling edges where `clk_logic` falls, half a logic period away from the edge at which the logic samples it. It then holds for one logic period.

The mapping is given below for a logic clock rising edge L at which the logic samples `signs1` and `signs0`. T is the reference period (4 ns), and a comparison is the reference rising edge at which the DTC-delayed divider edge is compared.

| Output | Comparison | Word whose code set that edge |
|---|---|---|
| signs1 | at L minus 2.5 T | word A launched two logic clocks before L |
| signs0 | at L minus 3.5 T | word B launched three logic clocks before L |

So the pair at L holds word B of one logic clock and word A of the next logic clock, which are consecutive comparisons. The logic must hold the residues of its words for three clocks to pair them with these signs.

## 6. Reference loss

Each edge of the reference, rising or falling, makes a low pulse of about 0.67 ns (tt) from an XNOR of the buffered reference and a copy delayed by two sg13g2_dlygate4sd3_1 cells. The pulse clears a chain of four flip-flops, which shifts a 1 in on every divider edge. With the reference running, the chain is cleared every 2 ns and never fills. With the reference stuck at either level, `ref_lost` rises on the fourth divider edge after the last reference edge, and the first reference edge that comes back clears it.

## 7. Testbench

The testbench (benches/retimer.sp, written with its patterns by benches/retimer_gen.py) drives every input through a kit inverter from a PWL source with 50 ps edges. The reference starts high, so `clk_logic` first rises at about 2.4 ns. Divider edges rise 0.2 ns before each reference rising edge, and the DTC edge follows by 0.1, 0.2, 0.3 or 0.4 ns in turn. The words change 1.37 ns after each reference falling edge of the source, which is 1.0 ns after `clk_logic` rises at tt, and `sign` changes 1 ns after each reference rising edge to a fixed pseudo-random pattern. Every output is loaded with a kit inverter, and the loads and drivers have their own supply.

The run has three parts. The first 16 logic clocks carry random words and give the error count and the power. In the next 13 logic clocks word A alternates between two words that differ in every bit and changes 50 ps later on each clock, so the first wrong capture gives the margin. The reference then stops low after 238 ns and returns at 264 ns.

The figures are listed in the next table.

| Figure | Meaning |
|---|---|
| retimer_errors | wrong p or code values 2 ns after each divider edge of the first 16 logic clocks |
| retimer_capture_margin_ns | largest added delay of word A, beyond the 1.0 ns valid time, at which both polarities of every bit still captured correctly |
| refloss_ok | 1 when ref_lost stays low with the reference running, is low after the third and high after the fourth divider edge without a reference edge, and clears 1 ns after the reference returns |
| gray_ok | 1 when the count steps by one Gray state at every divider edge of the run |
| sign_map_ok | 1 when signs1 and signs0 hold the signs of the comparisons given in section 5 at every logic clock rising edge from the third on |
| retimer_power_mw | mean supply power over the first 16 logic clocks |
| retimer_clk_delay_ps | reference falling to `clk_logic` rising, at the pins |

Word A alternates in the sweep, so each 50 ps step tests one polarity of p0 and of every code bit. The margin is therefore taken one step below the last step that passed.

## 8. Pin loads

Each clock input (ref, div, dtcout) is one sg13g2_inv_1, about 2.3 fF of gate (0.74 um NMOS and 1.12 um PMOS at about 1.2 fF/um from the lv tables). Each word input is one data input of a sg13g2_mux2_1 (1.0 um PMOS and 0.74 um NMOS, about 2.1 fF), and `sign` is the D input of one flip-flop (two 0.42 um gates, about 1 fF).

## 9. Results

The table gives the figures of the retimer bench (`signoff sim signoff/alloq.toml retimer --corner CORNER`). The fast corner has not been run.

| Figure | tt | slow |
|---|---|---|
| retimer_errors | 0 | 0 |
| retimer_capture_margin_ns | 0.25 | 0.25 |
| refloss_ok | 1 | 1 |
| gray_ok | 1 | 1 |
| sign_map_ok | 1 | 1 |
| retimer_power_mw | 0.408 | 0.356 |
| retimer_clk_delay_ps | 329 | 456 |

The word timing of the bench is fixed to the reference, so at the slow corner the words change about 0.13 ns sooner after `clk_logic` than at tt. Counted from `clk_logic`, the latest valid time that still worked is therefore about 1.25 ns at tt and about 1.12 ns at the slow corner, in 50 ps steps. The slow figure is at the 1.1 ns that the logic is held to, with no margin to spare. Moving the modulus register to a slightly delayed copy of div would add margin, but only if the mmd accepts p later in its cycle, which has not been checked.

## 10. Design failures

- With one sg13g2_dlygate4sd1_1 (0.1 ns) in the loss detector, the clear pulse dipped only to 0.32 V and never reset the chain, so `ref_lost` rose while the reference was running (retimer bench, tt, refloss_ok = 0). Two sg13g2_dlygate4sd3_1 cells now give a 0.67 ns pulse, and refloss_ok is 1.
- The first netlist drove `clk_logic` and the select from Q through sg13g2_buf_4 cells. At the slow corner `clk_logic` came 495 ps after the reference and word A had only 0.15 ns of bench margin, about 1.01 ns from `clk_logic`, short of the 1.1 ns that the logic is held to (retimer bench, slow). Driving both from Q_N through sg13g2_inv_4 cells saves two stages (456 ps at slow) and gives 0.25 ns, about 1.12 ns from `clk_logic`.
- The bench first passed its lists of expected values with -1 entries, which the ngspice expression parser reads as a subtraction from the value before. The lists came out short and the checks were misaligned. The entries are now non-negative, and each list length is checked before its result is printed.
- A first bench with a 20 ps maximum step and 10 ps output took about 11 minutes at tt. With a 50 ps maximum step and 20 ps output it takes about 8 minutes.
