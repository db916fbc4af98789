Design review
=============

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
