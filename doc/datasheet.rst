Incaro line buffer datasheet
============================

The line buffer is a 16-word by 16-bit synchronous 6T SRAM in IHP SG13G2 with sg13_lv MOS. It runs from 1.08 to
1.32 V and -20 to 85 C at 100 MHz. Each column senses with a trimmed pre-amplifier ahead of an inverter-pair latch,
and every column has a 5-bit offset-binary trim code on its own pins.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VPRE
     - supply
     - Precharge level, 0.85 V at every corner. It must source and sink bitline charge.
   * - IBIAS
     - input
     - 10 uA reference current, sunk by the macro.
   * - CLK
     - input
     - The rising edge starts a cycle. CLK must stay high until the self-timed pulse ends, 3.6 ns at ss, 1.08 V,
       85 C, and then low for at least 2.7 ns: the control block's delay chain takes 2.5 ns to reset at ss, and a shorter low
       time delays PAE and PRE_N of the next cycle while its wordline and SAE keep their time.
   * - A0 to A3, WE, CAL, DIN0 to DIN15
     - input
     - Address, write enable, calibration cycle and write data. They are set up before the rising edge of CLK and
       captured by latches that close on it.
   * - TRIM<c>_0 to TRIM<c>_4
     - input
     - Trim code of column c, offset binary, bit 4 the most significant. Code 16 gives no correction, and a code one
       step higher raises the column's offset by one step. The code must be stable from before the rising edge of
       CLK until the self-timed pulse ends.
   * - DOUT0 to DOUT15
     - output
     - Read data, valid one access time after the rising edge of CLK and held until the next read. DOUT = 1 when
       V(BL) > V(BLB), that is when the cell holds 1.

Operation
---------

Between cycles the bitlines are held at VPRE and equalized, the pre-amplifier's tail, its steered trim slices and
the latch are off, the pre-amplifier's output is shorted to its mirror node, the latch's inputs are held near VPRE
and DOUT holds the last read. Only the trim's fixed unit conducts, about 0.28 uA a column, and holds the output and
mirror node near their read level however long the clock stops.

The first read may start 2 us after VDD, VPRE and IBIAS have reached their levels, once VBN has charged the bias
block's 2.4 pF and the gates of the 16 columns' tails and trim units from IBIAS and settled: in the start-up bench,
whose supplies rise in 10 ns and which writes its two words in the first two cycles after them, VBN stood 0.009 mV
from its settled level at that time at ss (0.113 mV at sf, the farthest corner), and the first reads gave no error
at any corner, in the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Cycle
     - WE
     - CAL
     - What happens after the rising edge of CLK
   * - read
     - 0
     - 0
     - PAE rises, precharge opens, the addressed wordline rises, SAE fires the latch at least 1.0 ns later (ss) and
       DOUT takes the addressed word.
   * - write
     - 1
     - 0
     - WDE pulls BL (data 0) or BLB (data 1) of every column to VSS while the addressed wordline is high. DOUT holds.
   * - calibration
     - 0
     - 1
     - A read in which no wordline rises. The bitlines are released equal, so DOUT gives the sign of each column's
       offset: DOUT = 1 means that the offset is below zero and the code must rise.

The first read after the clock has been stopped decides like any other, and no read needs to be thrown away after
a restart. The first read bench, which stops the clock for 1 us after a read of the opposite decision and then
reads +40 and -40 mV, found no error at any corner and extreme of supply and temperature in the sign-off run named
in the README.

The trim code is found by the successive-approximation search of rtl/trim_search.sv, which runs five calibration
cycles with the first trial at code 16 and keeps a trial bit while its column reads 1. It samples DOUT and changes
TRIM and CAL on the falling edge of CLK, and flags every column that ends at code 0 or 31. The search may follow the
first read after a stopped clock: the calibration bench, which runs it on the macro after a read of stored data
straight after a stop and again after a read with the columns settled, found the same code in every column at 27 C and
1.2 V at each process corner.

Results
-------

The table of results, with the corner and the run that made each figure, is in the README. All figures are from
schematic netlists. The sense column is drawn (8.0 um x 83.0 um, 668 um2) and the bias block too
(42.7 um x 41.2 um, 1,761 um2, most of it the 2.4 pF capacitor), both clean in DRC and LVS, but the line buffer's
figures are still from their schematics; the drawn column's own figures are in the README. With the drawn column's
extraction in the macro, in runs of the line buffer's benches without mismatch made apart from the sign-off run
(the calibration bench's by hand, as the list of open items says), reads of a 0 at ss take 4.06 ns against the
access limit of 3.5 ns, no read of a 0 at ss is right at any split that the split bench tried, the least split read
correctly is 47.5 mV at fs, every read of the first read bench at ss, 1.32 V, -20 C leaves DOUT at 1, and the
supply current at tt is 491.9 uA (437.2 uA on VDD alone). The calibration cycles at ss, at 27 C and 1.2 V, decide
nothing, so the trim search leaves each column at code 16 or 0 as the word read before it; at the other corners it
ends every column at code 7 (ff, sf) or 3 (tt, fs). At ss the checkerboard gives no error with the drawn column at
code 16 in every column, and fails with the codes that the trim search finds there.

The wiring bench of the drawn column's configuration sums Magic's wiring capacitors of the extracted column by net
(scripts/wiring.py). Every budget below is open.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Net
     - Wiring (fF)
     - Budget (fF)
   * - OUT
     - 9.34
     - 3
   * - MIR
     - 10.40
     - 3, and within 0.3 of OUT
   * - BL
     - 14.8
     - 5
   * - BLB
     - 12.5
     - 5
   * - PAE
     - 11.7
     - 8
   * - PRE_N
     - 12.9
     - 8
   * - SAE
     - 2.59
     -

In standby (clock stopped) the leakage bench at ff, 85 C gave 28.7 nA a bit for the whole macro, 7.35 uA in all, in
the sign-off run named in the README. One cell beside the macro on supplies of its own took 2.10 nA, so the
array's 256 cells take about 0.54 uA and the periphery the rest, about 6.81 uA; one sense column on supplies of its
own took 357 nA, most of it its fixed trim unit, so the 16 sense columns take 5.72 uA of the periphery's share.
