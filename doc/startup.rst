.. ----------------------------------------------------------------------------
.. startup.rst    ALLOQ start-up sequence, modes and registers
.. ----------------------------------------------------------------------------

==============================
ALLOQ start-up and control
==============================

1. Description
==============

The control logic of ALLOQ is synthesisable SystemVerilog in one 125 MHz
clock domain, the reference divided by 2. It is reset asynchronously by
``rst_n``, whose release must be synchronous to the clock. The top module
``control`` holds the sequencer, the band search, the accumulator, the DTC
calibration, the lock detector and the register block. It drives the bank
code, the pump preset, the pump trim, the sampler trim, the DTC bypass and
the two words that the code retimer hands to the divider and the DTC. It reads the retimer's Gray count of divider edges, its sign pair and
its reference-loss flag, and the three flags of the vtune window monitor.

After reset the logic waits with vtune preset until software sets the enable
bit of the mode register. The sequencer then runs its states in order and
reports lock. No oscillator tail-current trim step is part of the sequence.
The tail trim is not built yet, and its step will go between bias settle and
band search.

2. Start-up sequence
====================

The states are listed in the table below with their code in the status
register and their length on the bench plant of section 8.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Action
     - Ends
     - Length
   * - 0
     - reset
     - vtune preset, bias off, words at modulus 14 and code 0
     - enable set
     - software
   * - 1
     - bias settle
     - bias on, frequency word written to the accumulator
     - after 125 clocks
     - 1 us
   * - 2
     - band search
     - vtune preset, accumulator running, binary search of the bank code
     - search done, or band override set
     - 5.4 us
   * - 3
     - acquisition
     - preset released, offset loop running
     - 64 clocks of exactly two divider edges each
     - 1 to 2 us
   * - 4
     - calibration
     - offset loop until balanced, then LMS of K in fractional mode
     - last gear done, or calibration fault
     - 0.2 to 7 us
   * - 5
     - locked
     - lock detection, window monitor, LMS tracking in fractional mode
     - loss of lock, window step, new channel or mode, reference loss
     -

A write of the frequency or mode register, and a reference that returns
after a loss, restart the sequence at band search. The gain K and the
sampler trim are kept, so a restart calibrates from the last values.

3. Modes
========

The mode register selects one of the modes in the table below.

.. list-table::
   :header-rows: 1

   * - Mode
     - Code
     - DTC
     - Offset loop
     - LMS of K
     - Use
   * - Integer
     - 0
     - bypassed, code 0
     - running
     - off
     - N = 28 (7.0 GHz)
   * - Fractional
     - 1
     - on
     - running
     - running
     - every channel
   * - Hold
     - 2
     - on
     - running
     - frozen
     - calibrated operation

In integer mode the accumulator holds modulus 14 and code 0, whatever the
frequency word. In hold mode K stays at the value of the gain register,
which software can write from an earlier calibration.

4. Registers
============

The register port is synchronous to the logic clock. A write takes
``reg_address`` and ``reg_wdata`` while ``reg_write`` is high at a clock edge.
``reg_rdata`` gives the register at ``reg_address`` one clock after the
address is set. The map is given below.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Function
   * - 0
     - FREQ
     - 20:0
     - 917504 (P = 14)
     - read, write
     - P with 16 fractional bits, 13.7 to 14.3; a write restarts the sequence
   * - 1
     - MODE
     - 2, 1:0
     - 0, 1
     - read, write
     - enable, mode; a write restarts the sequence
   * - 2
     - BAND
     - 4, 3:0
     - 0, 0
     - read, write
     - band override enable, forced bank code
   * - 3
     - GAIN
     - 17:0
     - 213333
     - read, write
     - K in DTC codes per reference period, 4 fractional bits
   * - 4
     - TRIM
     - 5:0
     - 0
     - read, write
     - signed sampler trim, 0.625 ps a step
   * - 5
     - STATUS
     - 10:0
     - 0
     - read; a write clears bit 2
     - lock (0), calibration fault (1), reference lost, sticky (2), frequency
       word clamped (3), bank code (7:4), state (10:8)
   * - 6
     - LOSSES
     - 7:0
     - 0
     - read; a write clears
     - loss-of-lock count, saturating at 255
   * - 7
     - BOW
     - 12:0
     - 0
     - read
     - B in DTC codes, signed, 5 fractional bits

A frequency word outside 13.7 to 14.3 is clamped to the nearer end and sets
bit 3 of STATUS.

5. Band search and acquisition
==============================

The bank code is the number of bank bits at 1, and ``band_code`` drives it
as a thermometer from bit 0. A bit at 1 switches a bank capacitor of
``vco_core`` in, so a higher code gives a lower frequency. The BAND and
STATUS registers, the band search and the window monitor all count in this
code.

Band search is binary over the bank codes 0 to 15 with vtune preset to mid
window and the accumulator running at P. Each trial settles for 8 clocks and
then counts divider edges for 128 clocks (256 reference cycles), and the
count is compared with 256. One count is about 27 MHz of oscillator
frequency. A trial bit is kept when the count reaches 256, because one more
bit can then still lower the frequency toward the channel, and it is cleared
when the count falls below 256. After the fourth trial one more count is made
on the neighbouring code, and of the two codes either side of the target the
one whose count lies nearer 256 is chosen. The landing error is then at most
half a bank step plus one count.

The pump trim ``icp_trim`` follows the bank code as given in the table
below. The pump mirrors 16 plus the trim units of its master, so one trim
step is 5 % of the code 4 current. With the Kvco of the vco bench at tt the
table holds Icp Kvco within 5 % of 260 uA times 240 MHz/V over the bank
(doc/notes/logic.md).

.. list-table::
   :header-rows: 1

   * - Bank code
     - ``icp_trim``
   * - 0 to 1
     - 0
   * - 2 to 12
     - 1
   * - 13 to 15
     - 2

Acquisition releases the preset and waits for 64 consecutive clocks with
exactly two divider edges each. It returns to band search after 1024 clocks
without them.

6. Calibration
==============

The offset loop steps the sampler trim by one every 8 clocks (16 signs),
upward when more than half the signs are 1 and downward when fewer are. It
runs from acquisition on, in every mode, so the sampler is centred where the
loop locks before lock detection starts. It counts as balanced after a
reversal of its step or a window of 6 to 10 ones. The start of a calibration
clears the balance and restarts the window, so the LMS waits for a whole
window of signs taken after the start.

Sign-sign LMS then updates two words from each sign and the residue of the
cycle that the sign compared: the gain K and the bow B. The code is
r K / P + B q(r), with q(r) = 4 r (1 - r) formed from the upper 8 residue
bits, so B is the extra code in the middle of the residue range that
straightens the DTC's bow. K falls when the sign and the residue half
(r of 1/2 or more) agree, and rises otherwise. B falls when the sign and the
residue middle (q(r) of 2/3 or more, r from about 0.21 to 0.79) agree, and
rises otherwise. The two regressors are uncorrelated over the residues, so
the words settle apart. The step of K is K / 64 for the first 128 clocks and
halves every 128 clocks down to K / 4096 (0.024 %), and the step of B halves
from one code to 1/32 code alongside. The last gear runs 256 clocks, and K
and B are then set to the mean of their values over it, so the LMS takes
1024 clocks. The accumulator gives the residue half and middle of each word
beside it, and a new K or B reaches its codes four clocks after the update.

The code retimer hands the logic the sign of word A launched three clocks
earlier and of word B launched four clocks earlier, because its word
register adds one clock to the two of its sign capture. The calibration
delays the residues to match (parameter ``WORD_LATENCY`` of
``dtc_calibration``, 1). A pairing that is one clock off drives K away from
the DTC gain.

A channel within 1/64 of an integer is calibrated on a training word
P - 1/16 when vtune lies above mid window after acquisition, and on
P + 1/16 otherwise. After calibration the loop moves to P with K frozen.
In lock the LMS keeps running with a step of K / 65536 and 1/32 code, so
that K follows the DTC's drift without wandering. In a near-integer channel
it updates the words only on the cycles in which the residue wraps (a
modulus other than 14), because between wraps the loop follows the residue
ramp and the sign carries nothing about K, and there the step of K is
K / 2048 because wraps are rare.

The same checks run while K tracks in lock. A sign that stuck after lock
would otherwise walk K to a bound with lock still shown. A hit there sets the
calibration fault, returns K and B to the words that the last calibration
left, and stops tracking.

A calibration fault is set when K or the trim sits at a bound for 1024
updates, when K is still at a bound after the last gear, when the sign has
not changed for 1024 reference cycles, or when calibration runs past 2000
clocks (16 us). K may run from 4096 to 16384 codes a period (gain word
65536 to 262143), which holds the DTC of every corner, and B from -128 to
+128 codes. K and B then return to their values at the start of the
calibration, the LMS stops, and the sequencer goes on to the
locked state with the fault shown in STATUS. The fault clears when the next
calibration starts.

7. Lock and recovery
====================

The lock detector runs in the locked state. It declares lock after 128
consecutive clocks (256 reference cycles) with exactly two divider edges each
whose 256 signs hold from 32 to 224 ones. A window that fails the sign
balance starts the next one. The balance is taken over the whole window
because in a near-integer channel the residue ramp holds the sign on one
side for up to about 144 cycles while the loop is locked. In lock it
counts divider edges in windows of 256 reference cycles. A window whose count
is not 256 clears lock, adds one to LOSSES and returns the sequencer to band
search.

The window monitor steps the bank code by one and returns to acquisition
when vtune stays outside the window for 16 clocks in lock, with two divider
edges in every one of them. Above the window the oscillator needs more
frequency, so the code falls by one, and below the window it rises by one.

Loss of the reference stops the logic clock. The retimer's ``ref_lost``
clears the lock output without a clock and sets the sticky STATUS bit and a
restart flag through flip-flops clocked by ``ref_lost`` itself. When the
reference returns, the restart flag is synchronised and the sequencer starts
again at band search.

8. Verification
===============

The logic bench (``signoff sim signoff/alloq.toml logic``) drives the RTL of
``control`` in Icarus with cocotb. It closes the loop around the
cycle-by-cycle plant of ``alloq/model/timeloop.py``, two reference cycles a
logic clock, with the Gray count, the sign pair and ``ref_lost`` as the
retimer delivers them and one clock of word latency in the retimer. The plant
takes ``band_code`` and ``icp_trim`` as ``control`` drives them. Its
oscillator is the vco bench's table of frequency against bank code and vtune
at tt (``tests/cases/vco_tuning_tt.txt``, schematic), linear in vtune between
0.30, 0.57 and 0.84 V, and its pump current moves with the trim by 16 + trim
mirror units. The other loop parameters are those of the plan
(``alloq/model/params.py``) with a DTC step of 0.33 ps (K 9 % below its reset
value), 3 ps of sampler offset and 0.5 uA of pump offset. The figures are
therefore from the model and the RTL, not from transistors.

The cases and their results are listed below (``signoff sim
signoff/alloq.toml logic``, Icarus 13, cocotb 2.1). Lock times count from the
write of the enable bit, and every case that locks also checks that
``icp_trim`` is the table's trim for the bank code.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - reset_unknowns
     - no X or Z on any output during and after reset
     - 0 unknown outputs
   * - cold_fractional_p14_3
     - lock within 30 us, K within 2 % of the DTC gain, bank code 5
     - lock 16.4 us, code 5, K -0.02 %
   * - cold_fractional_p13_7
     - as above, bank code 10 or 11 (one count apart); a fraction of 0.7
       fails any pairing error
     - lock 16.3 us, code 10, K -0.03 %
   * - cold_integer
     - lock, DTC bypassed, words fixed, K unchanged, trim moved
     - lock 9.1 us, trim -9
   * - cold_hold
     - lock, K unchanged, trim moved
     - lock 8.2 us, trim -9
   * - near_integer
     - P = 14 + 1/128, one training word, move to P, K within 2 %, then
       within 0.5 % of a DTC drifted by 1 % after 24 us
     - lock 17.2 us, K +0.06 %, -0.07 % after the drift
   * - near_integer_below, near_integer_above
     - P = 14 - 1/64 and 14 + 1/256, lock within 30 us with vtune in the
       window
     - lock 17.1 us in both
   * - bowed_dtc
     - a DTC whose delay sags by 6 ps in the middle of the codes of
       P = 14.3, lock within 30 us, B within 10 % of 6 ps / LSB, K within
       0.5 %
     - lock 16.5 us, B 18.28 codes against 18.18, K -0.19 %
   * - band_edge
     - target halfway between bank codes 7 and 8, lock with vtune in the
       window
     - lock 16.5 us, code 7, vtune 0.480 V
   * - window_step
     - locked at P = 14.3, the oscillator drifts 100 MHz down over 16 us:
       the window monitor takes one bit out (code 4), relock with vtune in
       the window, LOSSES = 0
     - code 5 to 4, vtune 0.710 V, no loss
   * - stuck_sign
     - calibration fault, K held at the written 200000, no lock
     - fault after 4.1 us
   * - stuck_sign_after_lock
     - P = 14.2 locked, then both signs held at 1: calibration fault, K within
       1 % of its value at lock, fault bit in STATUS
     - fault after 4.1 us, K moved 0.008 %
   * - slow_dtc
     - the slow corner's DTC (0.787 ps a code, K near 5080), lock within
       30 us, K within 2 %, no fault
     - lock 16.3 us, K +0.002 %
   * - gain_out_of_range
     - a DTC of 1.2 ps a code (K near 3330, below the gain word's range),
       calibration fault after the last gear, K back at the reset value
     - fault after 15.3 us
   * - loss_of_lock
     - a 400 MHz rise of the oscillator clears lock, LOSSES = 1, relock on
       bank code 12 or 13
     - relock 16.1 us on code 12
   * - reference_loss
     - 2 us without reference, lock low without a clock, sticky bit, relock
     - relock 15.4 us
   * - channel_write
     - P = 14.3 to 13.7 while locked, lock drops, relock on bank code 10
       or 11
     - relock 15.5 us on code 11, K +0.03 %
   * - offset_before_lms
     - P = 14.3, the LMS starts no sooner than a whole offset window after
       the calibration starts
     - LMS after 26 clocks, trim -9 there and in lock

The bench prints ``failures``, ``cases`` and ``unknown_outputs``, and took
34.8 s of CPU with its 19 cases (``logic_cpu_s``, a run on a shared machine). The codes carry first-order
error feedback on their rounding (doc/notes/logic.md). The fault
``logic_lms_sign_swap`` of the sign-off configuration swaps the LMS vote of K
and B, and nine of the 19 cases then miss (a run of the bench on a patched
copy). With the window monitor's two steps swapped, window_step misses with
code 6 and vtune at 1.149 V (a run of that case on a copy), and the first
release's logic, which took more bits for more frequency, locks in none of
the cold starts at P = 13.7, 14.0, 14 + 1/64 and 14.3 on this plant
(doc/notes/logic.md, section 2).

The word latency of 1 counts the word register of the code retimer, which
holds each pair for one logic clock.
