Agarin logic
============

The logic takes the demux bus at 2 GHz, deserialises it to 16 data and 16 edge bits a word on the 1 GHz word clock, and closes the clock and data recovery loop through the two interpolator codes. A sequencer brings the lane up by itself after reset: it acquires lock, trains the data offset with the PRBS checker, checks lock again at the trained offset, and then tracks. The same offset walk that trains the lane measures the timing margin on request. The logic is SystemVerilog in ``rtl/``, one module a file, with ``agarin_logic`` as its top.

Ports
-----

The ports of ``agarin_logic`` and their timing are listed in the datasheet.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - agarin_deser
     - ck2
     - word clock, word-clock reset, and the last 1:2 stage
   * - agarin_bbpd
     - wck
     - Alexander phase detector, the sign of the net vote and the transition count a word
   * - agarin_loop
     - wck
     - second-order loop filter, phase accumulator and data offset
   * - agarin_pi_decode
     - wck
     - code to thermometer weights and signs, one instance for each interpolator
   * - agarin_prbs_gen, agarin_prbs_chk
     - wck
     - PRBS7 and PRBS15 generator and self-synchronising checker
   * - agarin_prbs_ref
     - wck
     - free-running reference of the walk, loaded from the checker
   * - agarin_sum
     - wck
     - saturating running sum for ERRORS and the walk's counts
   * - agarin_seq
     - wck
     - bring-up sequencer, lock detector and time-outs
   * - agarin_scan
     - wck
     - offset walk for centring and the margin scan, with the count store
   * - agarin_regs
     - wck
     - register port

Clocks and reset
----------------

wck is the output of an AND gate after the divide-by-2 register, and the flow places its generated clock on that gate. The register is held at 0 until two ck2 rises after rstb goes high, so wck starts without a runt pulse. The 2 GHz domain holds only the reset release, the divider, a copy of rstb and three 16-bit bus registers.

Two bus words make one word. The bus word captured on the ck2 rise where wck rises is the earlier one, and the word captured on the next ck2 rise (where wck falls) is the later one. Both are loaded into the pair register on that second rise, so the word-clock logic samples them half a word after they settle. The phase detector takes the pair register directly, which is a half-word path from ck2 to wck, and registers only the net of each pair of triples there. Every other word-clock path is a full word.

rstb clears every ck2 register at once. The word-clock reset is a wck register, cleared by the ck2 copy of rstb and released on the first wck rise. The copy runs on ck2, so the word-clock registers are reset while wck is stopped and every output is known while rstb is low. The first wck rise still finds the reset asserted, and the word-clock logic runs from the second rise.

The word-clock reset clears every register whose value reaches an output or steers control, except the phase detector's history and registered triples and the loop's step candidates, which have no reset. The step candidates are loaded from cleared registers on the first wck rise, while every register that uses them is still held in reset. The detector's history, last_data, is first loaded on that rise, so in a four-state simulation early_seen[15] and late_seen[15] are unknown when the transition count leaves reset, and the lock streak stays unknown until a window is judged bad. A four-state simulation of a clean lane that leaves CONTROL.run at 1 after reset therefore fails with cause 1 (acquire time-out), although silicon, whose flops hold 0 or 1, locks. Clearing run and setting it again after the first two words removes the unknown. The reset bench (``tb/reset.py``) finds no unknown bit in 2150 output bits, with rstb held and after its release, rdata included at all 64 addresses (each read a word after its address).

Word order
----------

Inside the logic a word holds data_bits[15:0] and edge_bits[15:0] in serial order, bit 0 the earliest.

.. list-table::
   :header-rows: 1

   * - Bits
     - Serial slot
   * - data_bits[7:0]
     - data slots 7 to 0 of the earlier bus word
   * - data_bits[15:8]
     - data slots 7 to 0 of the later bus word
   * - edge_bits[s], s = 0 to 14
     - the edge between data_bits[s] and data_bits[s + 1]
   * - edge_bits[15]
     - the edge between the previous word's data_bits[15] and data_bits[0] (q[12] of the earlier bus word)

Loop
----

The phase detector looks at each data-edge-data triple that has a transition. An edge sample equal to the earlier bit means the clock is early, and one equal to the later bit means it is late. The triple of edge_bits[15] uses the previous word's last data bit. In the half word after the pair register the detector registers the net early minus late count of each pair of triples (-2 to 2). In the next word it adds the eight nets in a tree and compares the two halves, which gives vote_up (more early than late triples, a later clock is asked for) and vote_down (the reverse). Neither is asserted on a tie. The votes are decided from registers only and are valid from the wck rise on which the net counts change, but they are not flip-flop outputs, because the whole sum and compare do not fit the half word at the slow corner. The transition count of a word is registered one word after its votes.

The filter acts on the vote sign only. Gains are powers of two, Kp = 2^-kp codes a word and Ki = 2^-ki codes a word a word, with kp from 0 to 4 and ki from 8 to 16. The gain magnitudes are registered, so a new kp or ki takes effect one word later. The integrator carries 16 fraction bits and saturates at +-0.5 code a word. Because Ki is at most 2^-8 code, a vote moves the integrator's upper part (bit 9 and up) by at most one, and the upper part's neighbours are kept in registers.

Three step candidates are registered every word: the integrator plus Kp, the integrator minus Kp, and the integrator alone, each clamped to +-1 code a word. They are computed from the integrator of the word before, so the integral term of the step lags the integrator by one word. In each word the vote selects one candidate, and the phase fraction (16 bits) takes it in one short add. The fraction is split at bit 8, and the lower part's carry enters the upper part one word later. The edge code moves by the step's whole part plus the carry out of the fraction, that is by -1, 0 or +1 code. Every next value (fraction, codes, offset and the decoders' signs) is prepared for each of the three votes, and the vote selects among them.

When a hold starts, the integrator is loaded with the mean step of the last words, a first-order average with a time constant of 512 words. The average is updated from the registered step a word late and its sum is split at bit 14, so it is off the loop path. The hold keeps the part of the frequency that the proportional path was carrying, which the lower scan gain could not carry on its own.

The data offset steps by one code a word towards its target, clamped to OFFSET_CLAMP. The clamped target is registered, so the offset follows a new target one word later. The offset waits in any word where the edge code steps in the same direction, so the data code also moves by at most one code a word. This holds at scan entry and exit, during centring and for the fallback.

.. list-table::
   :header-rows: 1

   * - Latency (words of 1 ns)
     - Value
   * - capture of the earlier bus word to the registered pair nets (votes valid)
     - 1
   * - votes to edge_code, data_code, si and sq
     - 1
   * - si and sq to the weights w
     - 0.5

The logic therefore adds 2.5 words from the capture of a word's first bus word to new interpolator weights, and 2 words to new codes. A unit test measures both at the top level (1.5 and 2 words for a pattern that starts in the later bus word, 2 and 2.5 words for one that starts in the earlier) and requires at most 4 words. The demux adds the time from a slicer decision to its launch.

Interpolator decode
-------------------

Each decoder follows the datasheet's interpolator code table. It takes the loop's code register and the loop's move for the word. The signs for the code and for its two neighbours are prepared from the code register, and the move selects one on wck rise. The weights are decoded from the code register on wck fall, half a word after the signs, each bit a compare of k with a constant.

A sign may change only while its pair carries no weight. A sign at a code where its pair has no weight (codes 16 and 48 for si, 0 and 32 for sq) keeps the value of the code it came from for one word, and takes the table's value when the code stays there. The flow times this order: each code group must settle within half a word of the edge that launches it. With the code held, w, si and sq equal the table, and a unit test compares all 64 codes with the project's Python code map.

Bring-up
--------

CONTROL.run is 1 after reset, so the sequencer leaves the reset state at the first word after rstb rises. Clearing run returns it to reset from any state, holds both codes, clears the integrator, clears locked and stops the walk. cal_fail and the cause are cleared when run is set again.

.. list-table::
   :header-rows: 1

   * - State (STATUS[2:0])
     - Name
     - Loop
     - Leaves when
   * - 0
     - reset
     - codes held, integrator cleared
     - run is set
   * - 1
     - acquire
     - tracking kp, integrator free
     - lock (to centring, or to track with a manual offset), or the acquire time-out (to failed)
   * - 2
     - centring
     - scan kp, integrator held
     - the walk ends (to lock check when a probe passed, otherwise to track with cal_fail)
   * - 3
     - track
     - tracking kp, integrator free
     - scan start (to scan)
   * - 4
     - scan
     - scan kp, integrator held
     - the walk ends back at the trained offset (to track)
   * - 5
     - failed
     - tracking kp, integrator free
     - run is cleared
   * - 6
     - lock check
     - tracking kp, integrator free
     - a good window with the checker synchronised in every word of it (to track), or the lock-check time-out (to failed)

Lock is judged over windows of 512 words, each in the word after its last. A window is good when it holds at least 1024 data transitions and the sum of the vote signs over it lies within +-64. Lock is declared when the good windows in a row have lasted at least 5 Kp/Ki words (5 x 2^(ki - kp) words, with the tracking kp). Only then is the integrator held. Acquire times out after 2^(ki - kp + 4) + 1024 words, that is 16 Kp/Ki words and two windows. The time-out follows the gains in force, so it ranges from 1280 words (kp 4, ki 8) to 1,049,600 words (kp 0, ki 16).

After a centring that passed, the lock check judges the loop again at the trained offset before track is declared. It uses the same windows as acquire, and a single good window is enough when the checker has stayed synchronised through it. The check catches a loop that the walk has pulled off its crossing and a false lock half a UI away, where the mean vote is also near zero but the data samples sit on the crossings. The check times out after 2^(ki - kp + 3) + 1024 words (8 Kp/Ki words and two windows, with the tracking kp), and then ends in the failed state with cause 6. A margin scan returns to track without a lock check.

On a time-out or a failed centring, cal_fail is set and the cause is written. When centring ends, STATUS[6] and STATUS[7] tell whether its walk reached the clamp's low or high end while still passing, so that the eye's edge on that side lies beyond the clamp; a margin scan leaves them as the last centring set them. A margin scan that ends with a cause writes it without setting cal_fail. locked stays set from lock until run is cleared.

.. list-table::
   :header-rows: 1

   * - Cause (STATUS[11:8])
     - Meaning
     - cal_fail
   * - 0
     - none
     - 0
   * - 1
     - acquire time-out with transitions present
     - 1
   * - 2
     - acquire time-out, last window under 1024 transitions (dead or stuck input)
     - 1
   * - 3
     - a centring probe's checker sync timed out
     - 1 if no probe passed, 0 if a later probe passed
   * - 4
     - no probe passed, and at least one probe synchronised but saw errors
     - 1
   * - 5
     - no probe offset lies inside OFFSET_CLAMP
     - 1
   * - 6
     - the lock check timed out after a centring that passed
     - 1
   * - 7
     - the walk's reference found no clean checker word at the home offset within 1024 words
     - 1 after centring, unchanged after a margin scan

Centring and margin scan
------------------------

Centring and the margin scan share one walk in agarin_scan. The integrator is held and the proportional path runs at the scan kp at every code. After every move the walk waits 8 words before it counts, so that words sampled at the old offset have left the pipeline.

The walk measures against a reference, not against the checker. At its home code (the passing probe for centring, the trained offset for a margin scan) it waits for a word that the synchronised checker found clean and loads agarin_prbs_ref from that word. The reference then steps the PRBS on its own and is never loaded again during the walk, because the checker loses its sync at failing codes. From the load to the end of the walk the phase detector takes its data bits from the reference (the previous word's last bit included), so the votes stay those of the crossing at every data offset and the loop keeps tracking there. The reference meets data_bits in the same word, so the detector's latency does not change. If no clean word comes within 1024 words, the walk ends at its home code with cause 7.

Each scan count is in line errors. The walk counts every bit where the data and the reference differ, that is one error for each line error, where the checker counts three. A side stops at the clamp or at the first code whose line errors exceed 1 % of its bits, that is when 25 x errors > 4 x dwell words. That code is measured and kept. The passing run lies between the stopping codes, and centring sets the offset to its middle, rounded down. A margin scan returns to the trained offset.

The sums are running registers, off the loop path. Every counted word adds its registered mismatch count to the count and 25 times it to a second register, and both saturate. The threshold 4 x 2^k is worked out once when the walk starts, and the compare takes one word after the dwell. Each sum (agarin_sum) is a short add with registered 8-bit increments above it, which holds only while a step is under half the short add's range, so a carry never comes in two words running.

Centring probes offsets 16, 12, 20, 8, 24, 4 and 28, skipping any outside the clamp. At each probe the checker restarts its synchronisation, must synchronise within 1024 words, and must then see 256 words without an error. A probe that fails counts its checker errors over a fixed window of 1280 words, and with no passing probe the offset is set to the probe with the fewest errors (ties go to the earlier probe).

From a passing probe, or from the trained offset for a margin scan, the walk measures the starting code, then steps up one code at a time, then steps down from one below the start.

.. list-table::
   :header-rows: 1

   * - Walk setting
     - Centring
     - Margin scan
   * - settle after each move
     - 8 words
     - 8 words
   * - dwell a code
     - 256 words
     - 2^k words (SCAN_SETUP, k from 0 to 16, default 2^16 = 65,536 words, 1,048,576 bits)
   * - count a code
     - saturating 16 bits, line errors
     - saturating 16 bits, line errors

The dwell exponent is capped at 16 because the 1 % decision then needs at most 10,486 errors, well inside 16 bits, and the count of a code saturates only above 6 % of its bits.

The counts of the last walk, centring or scan, are kept in a store of 33 counts (offsets 0 to 32), so OFFSET_CLAMP is limited to 32 on write. The store has no reset. A mask of written codes, cleared when a walk starts, makes an unwritten code read 0. SCAN_COUNT is registered from the store at the index in SCAN_INDEX, so a read of SCAN_COUNT must come at least a word after the write of SCAN_INDEX. SCAN_RANGE gives the lowest and highest measured code.

PRBS checker
------------

The checker predicts each bit from the received bits before it (b[n] = b[n-7] xor b[n-6] for PRBS7, b[n-15] xor b[n-14] for PRBS15), so it needs no seed. One line error gives three checker errors. Every bit that ends a run of zeros as long as the polynomial order is also counted as an error and drops synchronisation, so a dead or stuck input never passes. The checker is synchronised after 64 words in a row without an error, and it loses synchronisation on a zero run, on a word with 6 or more errors, or when a centring probe restarts it. ERRORS is cleared when synchronisation is reached and counts every checker error after that. It adds each word's registered error count a word after the word was checked. ERRORS_HI is latched in every word that addresses ERRORS_LO, so a read of the low half and then the high half gives one value.

The generator produces the same sequence from an all-ones seed, bit 0 first. With CONTROL.loopback set, the checker takes the generator's output instead of the lane's data.

Registers
---------

The register port samples addr, wdata and we on wck rise. The read is registered on the same rise, which loads rdata with the value of the addressed register. rdata therefore gives a value one word after its address is given and holds it through that word. The word reset clears rdata, so it reads 0 while rstb is low. The register map is in the datasheet.

.. list-table::
   :header-rows: 1

   * - Access, with addr given in word n
     - Result
   * - write
     - the register holds wdata from word n + 1
   * - read
     - rdata holds the value in word n + 1, and a register written in word n - 1 reads its new value
   * - read of ERRORS_HI
     - the high half as it was in the last word that addressed ERRORS_LO, so ERRORS_LO and then ERRORS_HI read one value
   * - read of SCAN_COUNT
     - the count at the SCAN_INDEX held in word n - 1, because the count register is loaded from the index a word after the index is written. SCAN_INDEX must therefore be written in word n - 2 or earlier.

Checks
------

The checks below were run on the RTL of commit 95d5527 (merged as aa21fc3), except the logic bench under the fault, which was last run at commit ca4d8fe on the earlier phase detector and was not run again.

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - logic bench
     - ``signoff sim signoff/agarin.toml logic``, loops closed in Verilator around the model (tt model set ``tests/cases/model_tt.json``), seed 11, 634,589 words in all
     - 0 failures and 2 listed misses of 14 cases, 399.9 CPU seconds (model 214 us and exchange 152 us a word). The misses are the tracking scans' end-code band of 10 to 50 % BER, with their logic checks passing. At +200 ppm the ends ran at 6.2 % (offset 1) and 1.1 % (offset 29) with the passing codes beside them at 0.43 % and 0.01 %. At -200 ppm they ran at 6.0 % and 2.3 % beside 0.05 % and 0.10 %. The edge code stayed within 1.41 (+200 ppm) and 1.43 codes (-200 ppm) of the drift line over the 30,100-word scans, inside the bound of 3. The Icarus run of commit 2c566a9 counted the same 634,589 words in 1,613 CPU seconds.
   * - logic bench with ``tests/faults/logic_inverted_vote.patch``
     - the patch applied to a copy of the tree, then ``.venv/bin/python -m agarin.logic_bench`` in that copy, 1,095,381 words in all
     - 9 failures of 12 cases, 702 CPU seconds (closed_eye, constant_zero and bus_order pass, because they expect a failed bring-up)
   * - reset bench
     - ``.venv/bin/python tb/reset.py`` (Icarus, rstb low from time zero for 16 ck2 cycles, then released, with every output checked four words after release and rdata read at each address a word after it is given)
     - 0 unknown of 2150 output bits (every output port, and rdata at all 64 addresses, with rstb held and after release)
   * - lint
     - ``make rtl-lint`` (Verilator ``-Wall`` and Icarus)
     - no warning
   * - synthesis
     - ``make rtl-synth`` (Yosys with read_slang, generic cells)
     - no latch, 8,178 cells of which 1,612 are flip-flops (528 hold the scan counts, without reset)
   * - flow
     - ``flow/run.py`` (the ``flow`` bench), stock OpenROAD flow on asap7 with the adders left to abc
     - 11,622 routed cells on 3,049 um2, no routing violation. Each corner timed alone: setup +44.5 ps (slow) and +210.4 ps (fast), hold +29.1 and +17.5 ps. 6,266 CPU seconds, 5,012 of them in detailed routing.
   * - unit tests
     - ``.venv/bin/python -m pytest -q tests/test_rtl_units.py tests/test_rtl_synth.py tests/test_rtl_reset.py tests/test_rtl_fault.py``
     - 50 pass (with the flow script's and the harness's tests, 96 in 488 seconds beside a logic bench)

The tracking scans miss their band because the eye's wall is soft on the scale of one code. The walk stops a side at the first code over 1 %, and on the tt model set a code just under 1 % is followed by one at no more than about 12 %, so the first failing code runs at 1 % to about 12 % depending on where the wall falls between codes. The wall is spread by the drift, which moves the data sample by about a code between the loop's code steps, by the two interpolator curves' nonlinearity, which changes the time that an offset spans as the codes turn through the circle (by 0.6 ps rms at offset 2 and 1.1 ps rms at offset 28), and by the intersymbol spread of the PRBS7 crossings. A replay through the model of the edge codes of both scans as run at commit e7c7d83 (16,384 bits a code, outside the bench) with data skews of -3 to +3 ps in 0.25 ps steps, at 1.0 and 1.2 times the transmitter's swing, found no skew that puts both ends in the band. Each side peaked at 7 to 12 % at a skew where the other side lay below 10 %. Both sides reached the band only from 3.5 times the swing at +200 ppm and 4.5 times at -200 ppm, inside skew windows of about 0.1 to 0.3 ps and with the lower end BER at 10 to 14 %, so the cases keep the nominal swing and no skew and are listed as misses.

The unit tests drive Icarus with small testbenches in ``tests/cases/``. Besides the blocks and the lane, they check that the walk's reference equals the data in the same word and stays loaded through a stretch that drops the checker's sync, that a scan count saturates at 65,535 and an unwritten code reads 0 through the registered index, that a running sum follows a random stream word by word up to saturation, and the latency in scan mode. That latency is 2 words from a turn in the earlier bus word of a word, the same as in tracking. From a turn in the later bus word it is 2.5 words, because that word still holds a late bus word that outvotes or ties the early one. Their bring-up cases use a behavioural lane (PRBS7, 32 codes a bit, a probability of taking the later bit that ramps across the noise width, and optionally a shift of each crossing that every sample near it sees) for a skewed eye, +200 ppm, a closed eye, a dead input, a clean eye whose walk stops a code from each clamp end, and one margin scan. The same lane brought the logic up at kp 0 and ki 16 with +200 ppm within 340,000 words: lock came between 320,000 and 330,000 words, the offset trained to 16, the walk passed offsets 3 to 29, and the lock check took 1024 words (``iverilog -g2012 -o build/rtl/lane/lane.vvp -s rtl_lane_tb rtl/*.sv tests/cases/rtl_lane_tb.sv`` and then ``vvp -n build/rtl/lane/lane.vvp +words=350000 +drift=0.1024 +noise=3 +gains=1040``). That run is not part of the tests because it takes about 270 CPU seconds. The lane testbench writes OFFSET_CLAMP as 0 to 32 unless told otherwise, so its walks are not limited by the reset clamp of 0 to 28.
