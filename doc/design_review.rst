Design review
=============

Review of the plan
------------------

Before design, the specification, the architecture and the limits were read for three kinds of failure (ordinary
operation; limits, errors and mode changes; budgets), with concrete cases worked through the plan by hand from the
kit's model cards (R1 to R7). A second reading of the plan added S1 to S3. No simulation was run in either. Each case
below held for the plan, and the plan was changed as its fix says; the last column names the test or run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With NMOS trim sinks on the leg of the BL transistor, a higher code lowered Vos while the search assumed that
       it raised it, so every column ran to code 0 or 31 with about 35 mV left.
     - fatal
     - Code c sends c units to the leg of the BLB transistor (the output node) and 32 - c to the mirror diode, so a
       higher code raises Vos and the search keeps a trial bit while the column reads 1.
     - trim_sign bench (code 0 reads 1 and code 31 reads 0 with the bitlines equal), offset row
   * - R2
     - The latch drove the pre-amplifier's output and mirror node to the rails and nothing restored them before the
       next cycle, so 7 to 12 mV of the last decision stayed at the input and the 1 V swing kicked the floating
       bitlines by about 25 mV.
     - fatal
     - The output is shorted to the mirror node and the latch equalized while idle, PAE rises while precharge still
       holds the bitlines, the pass gates isolate the latch as SAE rises, and a calibration cycle releases the
       bitlines equal, as a read does.
     - offset and split benches, which read each trial straight after the opposite decision
   * - R3
     - A pair limited to 30% of a small bitline, with a 3 GHz doublet, gave about 8 mV of offset sigma, not 5 mV.
     - serious
     - The pair is sized for offset (about 2 um2 a device) and its gate is counted in a 35 to 50 fF bitline, the
       doublet budget is 1.5 GHz at ss, the mirror is about 1 um2 and the latch is held to 10 mV sigma.
     - offset row (offset before trim is printed), gain bench (doublet printed)
   * - R4
     - Gain and output time constant cannot both be met with 7 to 11 fF at the output, so the output held only 35 to
       48% of its gain 0.6 ns after the wordline.
     - serious
     - Gain and time constant are budgeted together (at most 0.45 ns at ss), PAE rises at the clock edge and SAE
       comes at least 1.0 ns after the wordline at ss.
     - gain bench (time constant printed beside the gain), wl_to_sae_ns row, access and split rows
   * - R5
     - At a fixed tail current the trim step follows 1/UT, so a code found at 27 C moved by 23% at 85 C and the held
       residual reached about 9 mV.
     - serious
     - The budget counts one step plus 25% of the correction, with a 1.5 mV step and a range of -24 to +22.5 mV.
     - offset row, which holds each code at the four extremes of supply and temperature
   * - R6
     - A column beyond the trim range ended at code 0 or 31 and failed silently.
     - serious
     - The search flags every column that ends at code 0 or 31.
     - offset and split benches print the flag; the trim logic's bench is listed as pending
   * - R7
     - The sign-off run took 31 to 52 minutes on 8 cores.
     - serious for the aim
     - The offset bench finds each code once and holds it at the four extremes in one run, faults are aimed at short
       benches and macro benches save only CLK and DOUT.
     - the CI log's time of the whole run
   * - S1
     - A decoder that ignores A[3:1] stores 2 words instead of 16 and still passes both checkerboards, since every
       row of one parity holds the same word.
     - serious
     - A gating decoder bench steps through all 16 addresses and requires exactly the addressed wordline to rise,
       and a macro bench writes a word of its own to every row before reading all of them back.
     - decoder_errors row at every corner, words row at tt
   * - S2
     - Cells written once from the operating point's metastable state accept even a very weak write, so the
       pattern rows could pass with a cell or WDE pulse that cannot overwrite a stored bit.
     - serious
     - Every cell in the macro benches starts holding the opposite of the value about to be written, and a column
       bench writes both directions from the opposite stored state at every corner.
     - checkerboard and inverse rows, write_errors row
   * - S3
     - TRIM had no timing contract, so a search that changes the code on the rising edge would leave the
       pre-amplifier too little time to settle once the flow adds clock and output delay.
     - serious
     - TRIM must be stable from before the rising edge of CLK until the self-timed pulse ends. The search samples DOUT
       and changes TRIM and CAL on the falling edge.
     - offset and split benches (the search runs through d_cosim with TRIM changing on the falling edge); the flow's
       input and output delays are pending with the trim flow

Review of the first circuit and of the plan for the drawn column
----------------------------------------------------------------

The first circuit was read as netlists and waveforms and run again: the offset bench at ss with the locked ten
samples and twenty more, the gain and control benches at every corner, a sense column read at ss and at tt with its
inner nodes saved, the checkerboard at ss, 1.08 V, 85 C and at ff, 1.08 V, 85 C, the access bench at ss, 85 C, random
read and write sequences at 100 MHz, and a 30 ns cut of the checkerboard under four solver settings (R8 to R15). The
plan for the corners and the drawn column was then read for faults between its parts, against the budgets and at
mode changes, with no simulation (R16 to R20). The cases below are the review's; the fix column says what the
project has built so far, and a case whose fix is not built stands in signoff/pending or is named open here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - At ss (1.08 V, -20 C) OUT and MIR idle near 0.6 V, where neither half of the 0.3 um short conducts, so 15 mV
       of the last decision is still between them when the next read starts, and the output time constant of
       1.39 ns leaves the decision to the latch and the short's release.
     - fatal
     - Built: the latch sees OUT and MIR only through 6 fF capacitors (about 1 fF on OUT), with its inputs held near
       VPRE until the release, so it works at every common mode; the tail is 45 uA; the OUT-MIR short has an NMOS for
       the read level and a PMOS for the idle level; every read leaves OUT and MIR at the level from which the next
       one settles, and the offset bench finds each flip point after a 1 and after a 0. The output time constant is
       0.47 ns at ff against 0.45 ns.
     - memory_mv row (offset bench, met at every corner); offset_trimmed_mv and preamp_tau_ns rows, open in
       signoff/pending
   * - R9
     - Between reads all 32 trim units sink through the mirror diode, 4.2 uA a column, and the units are 0.15 by
       5 um while the tail's fingers are 0.15 by 0.5 um, so the trim-to-tail ratio moves with process and
       temperature.
     - serious
     - Built: each unit is four 0.2 um x 2 um slices in series, the length of the tail and of the IBIAS reference, fed
       from VBN and switched off above the slices by PAE, as the tail is. Between reads a column draws only its
       fixed unit (R29), against 4.2 uA of trim current before.
     - leakage bench (column_standby_na, cell_leakage_pa), trim_dnl and offset rows
   * - R10
     - The offset and split benches drive PAE, PRE_N, SAE and the wordline from ideal sources with one timing at
       every corner, while the control block gives a shorter wordline-to-SAE window at ff, tt and fs.
     - serious
     - The offset and split benches, and the trim search inside them, drive the control block on transistors from
       a CLK through 50 ohm; PAE, PRE_N, SAE and WLEN come from it at each corner and supply, the search drives CAL,
       and the split bench's wordlines come from two row drivers on WLEN. The offset bench checks in every trial
       that the split is stepped in between the release and 0.3 ns before SAE, and both benches that SAE rises at
       least 0.8 ns before DOUT is read.
     - offset and split benches, every corner
   * - R11
     - The offset bisection reads each positive trial after a 0 and each negative trial after a 1, so decision
       memory shifts or hides the offset.
     - serious
     - Built: the offset bench finds each held flip point after a 1 and after a 0, prints both and their difference,
       and the worse of the two is the held offset.
     - memory_mv row (at most 1 mV, ten samples, every corner)
   * - R12
     - The sign-off run took 6510 and 7224 s against CI's 7200 s; eleven macro transients of 35 to 50 minutes each
       run in two waves.
     - fatal for landing
     - Built: the macro benches' operating point starts with gmin stepping, VPRE has its decoupling, the column
       benches keep one ngspice process for each search, and the column has 92 devices instead of 125 (a latch of 29
       instead of 51, a trim of 50 instead of 60). Latch sequencing shared by the columns was tried and saved no
       device evaluation (Design failures, Sign-off time).
     - the CPU and wall time of each bench in the README, from the sign-off run of .ci/run (51 minutes of wall
       time, 343 summed run minutes, with the control block in the column benches)
   * - R13
     - The doublet and output time constant rows hold at ss alone, but both are worst at the hot corners.
     - serious
     - Built: the pre-amplifier rows are judged at every corner. The redesigned column gives a doublet of 2.4 GHz at
       ff (met) and an output time constant of 0.47 ns at ff (open).
     - gain bench at every corner; preamp_tau_ns in signoff/pending
   * - R14
     - 388 uA against the 400 uA supply limit at tt.
     - moderate
     - Built: the idle trim current is gone and the goal of 320 uA is a [[goal]]. The redesigned column spends more on
       its tail, and the current bench gives 394 uA at tt.
     - supply_ua row and the supply goal; the goal stands in signoff/pending
   * - R15
     - Each leaf schematic is written by a Python generator.
     - style
     - Built: every leaf schematic is drawn in xschem as its circuit reads and is the source; the scripts that typed
       them out are removed.
     - reading
   * - R16
     - With no column current between reads, OUT and MIR drift toward VDD, and the reset opens 0.15 to 0.2 ns after
       the tail turns on, before they reach their read level.
     - fatal
     - Built: between reads the trim's fixed unit holds OUT and MIR a few hundred millivolts above their read level,
       whatever the idle time (R29), so the tail and mirror bring them to their read level before the release; the
       offset bench prints MIR's distance from its read level at the release. With the control block on transistors
       in the bench the tail's surge at PAE left MIR 51 mV off at fs, 1.32 V, 85 C, and PAE's driver is now slow, so
       the tails' switches open gradually.
     - release_mv row (at most 50 mV, ten samples, every corner); first_read_errors row
   * - R17
     - Magic's netlist can carry one device a finger, so the drawn column could add a quarter to the macro's
       devices, and the plan's benches summed to more than its CPU budget.
     - serious
     - Built in part: layout/sense_column.tcl draws the column, 8.0 um x 83 um, with few long fingers; Magic extracts
       116 devices against the schematic's 92, one device a finger in the interdigitated pair and mirror. The second
       floorplan brought OUT's wiring to 9.34 fF, but the extracted column's output time constant is 0.64 to 0.86
       ns, so the line buffer's benches still run on the schematic. At ss the checkerboard with the extracted
       column gave no error at code 16 in every column, and 60 errors, each a 0 read as 1, at the codes that the
       trim search finds there; that run took 20 minutes on one ngspice thread.
     - sense_column configuration (DRC, LVS, the gain row and the layout fault); open: sense_column_layout in
       signoff/pending
   * - R18
     - A trial in the same process could see a new mismatch draw.
     - not a fault
     - None needed: a run is one sample and keeps its mismatch across alterations. The column benches now run each
       search's trials in one ngspice process, and a flip point found in one process matched the one found with a
       process for each trial to the four digits printed at tt, samples 7 and 8.
     - offset and split benches
   * - R19
     - Trim slices cut like tail fingers cannot give a matched 1.5 mV step; a slice small enough has about 27%
       sigma and one column in four would not be monotonic.
     - serious
     - Built: slices of the tail's length sized for matching (four 0.2 um x 2 um in series, 1.6 um2 a unit), and a DC
       bench of the DAC's current difference at all 32 codes on the ten samples at every corner, each code from an
       operating point of its own.
     - trim_dnl_steps row (at most 0.5 step)
   * - R20
     - 0.45 ns at 18 dB needs a 2.8 GHz gain-bandwidth, about twice the tail current, beyond the 320 uA goal; the
       split bench's seven wordline levels leave 13 to 25% of its figure.
     - serious
     - Built in part: the tail, the output's load and the supply current were set together. A 50 uA tail met 0.44 ns
       at ff but took the supply current over 400 uA, so the tail is 45 uA and the output time constant 0.47 ns at ff.
       The split bench tries the weakest wordline level first and then halves the level until the distance between
       the last wrong and the first right read is 2.5% or less of the larger least split, the bench's result, for
       at most twelve trials a polarity; it prints that distance as resolution_pct.
     - preamp_tau_ns in signoff/pending; split_resolution_pct row (at most 5%, every corner)

Review of the drawn column and its reset
----------------------------------------

The landed column was read against its netlists, its design failures and the figures of the sign-off run, and the
drawn column was simulated in the macro on its extraction (the gain bench at every corner and one access run at ss,
with column 0's waveforms saved). The column was then read for faults in reads, the first read after a stop, corner
extremes, held offset and power (R21 to R28). R29 was found later, in a run of the trim search on the macro, and
R30 in a run of the gain bench at the extremes of supply and temperature. The fix column says what the project has
built so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With the drawn column extracted, the access bench at ss gives 4.02 ns for DOUT falling, and the split
       bench at ff 36.9 to 63.1 mV: the coupled latch input follows OUT below the NMOS threshold, and OUT carries
       9.3 fF of wiring.
     - serious
     - Open. Double-tail latches with a PMOS first stage on OUT and MIR were designed and two compact floorplans
       drawn for them (OUT 9.8 and 10.2 fF of wiring against 3 fF), but no latch met the supply current and the
       decision memory together (Design failures, Sense column and Layout), so neither landed.
     - access_ns and min_split_mv rows, which still run the schematic; sense_column_layout in signoff/pending
   * - R22
     - The held offset is OUT - MIR at the release, passed on by the coupling capacitors, and moves with supply
       and temperature.
     - serious
     - Open, with R21's latch.
     - offset_trimmed_mv and memory_mv rows
   * - R23
     - After a stopped clock the coupled latch inputs fall below threshold and the first read gives no decision.
     - fatal
     - Built with the coupled latch: the trim's fixed unit stays on between reads, so OUT and MIR start every read
       from about the same level (R29). The first read bench stops the clock for 1 us and then reads +40 and -40 mV,
       each after the opposite decision, at the four extremes of supply and temperature.
     - first_read_errors row (every corner)
   * - R24
     - The column benches idled 4 to 5 ns between reads instead of the macro's 7 to 8 ns.
     - serious
     - Built: the offset and split benches and the trim search run the macro's 10 ns cycle, CLK high 4.9 ns. Each
       trial starts from the idle state that the read before it left, so an offset run costs about what it did on
       the 6.6 ns cycle.
     - offset, memory, release and split rows
   * - R25
     - A 2 uA keeper in each column adds 32 uA of supply current and raises standby from 6.2 to about 131 nA a bit.
     - serious
     - No keeper tail. The trim's fixed unit, 0.28 uA on MIR, stays on between reads instead (R29).
     - supply_ua row
   * - R26
     - A tail switched below its current source forms its 2 um channel about 1 ns after PAE and pumps VBN.
     - serious if adopted
     - Not adopted: the PAE switch stays above the tail.
     - offset and access rows
   * - R27
     - The drawn column adds 14.8 fF to BL, 20.2 fF to PAE and unequal wiring to the latch inputs, and the
       extracted macro draws 500.5 uA at tt.
     - serious
     - Open, with R21. The compact floorplans met the bitline (4.5 and 4.8 fF), PAE (6.7 fF) and PRE_N (3.7 fF)
       budgets, but not OUT and MIR.
     - sense_column_layout in signoff/pending
   * - R28
     - A read swings the bitline and OUT fully before the wordline and PAE fall.
     - serious
     - Open. Stopping each column's tail once its latch had decided was tried with the double-tail latch and saved
       less than the later PAE end that latch needed.
     - supply_ua row
   * - R29
     - Started after a read from a stopped clock, the trim search kept bit 4 in every column whose cell held 1: OUT
       and MIR idled near VDD and the latch inputs fell to threshold.
     - serious
     - The trim's fixed unit stays on between reads.
     - calibration_code_errors row
   * - R30
     - At 1.08 V, 85 C the pair nears triode: 17.17 dB extracted at tt.
     - minor
     - Open: today's fingers stay below 18 dB within a tenth of the time constant; narrow fingers broke the
       release row.
     - preamp_gain_extremes_db row
