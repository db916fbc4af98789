# Incaro line buffer

Incaro is a 16-word by 16-bit synchronous 6T SRAM line buffer for the readout of an image sensor, built in IHP
SG13G2 with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -20 to 85 C). Each column senses its bitlines with an NMOS
pre-amplifier (PMOS current-mirror load, mirrored tail) ahead of an inverter-pair latch. A 5-bit offset-binary trim
steers tail current between the mirror legs, so the column reads correctly from a bitline split of a few millivolts
and the wordline pulse stays short.

```
            A[3:0] WE CAL   CLK             DIN[15:0]       TRIM0..15[4:0]
               |             |                  |                 |
          input_latch     control -PRE_N,PAE,WLEN,SAE,WDE-+       |
               |             |                  |          |      |
           predecoder ---- row_driver x16 --WL--+          |      |
                                         |                 |      |
                         array: bitcell x256 (16 rows x 16 columns)
                                         |  BL, BLB (x16)
                              write_driver x16
                              sense_column x16 = precharge + preamp + trim_dac + sense_latch
                                         |
  VPRE ---> precharge          IBIAS --> bias ---VBN---> preamp tails, trim units
                                         |
                                     DOUT[15:0]
```

## Results

Every figure below comes from the schematic netlists, simulated in ngspice 45 with the kit's models, from the
benches and corners named, in the sign-off run of `.ci/run` on a clean clone of this release's circuits and
benches, which took 47 minutes of wall time on 8 cores (2,807 s). The corners are tt (1.20 V, 27 C), ss (1.08 V,
-20 C), ff (1.32 V, 85 C), sf (1.08 V, 85 C) and fs (1.08 V, -20 C), with VPRE at 0.85 V. The offset and split
benches drive the sense column from the control block on transistors, on the macro's 10 ns cycle. The sense column
and the bias block are drawn and clean in DRC and LVS, but the rows marked "extracted" in the specification are
still held to their schematics, and the list of open items says so. With the drawn column's extraction in the
macro, in runs of the line buffer's benches without mismatch made apart from the sign-off run (the calibration
bench's by hand, as the list of open items says), reads of a 0 at ss take 4.06 ns against the access limit of
3.5 ns, no read of a 0 at ss is right at any split that the split bench tried, the least split read correctly is
47.5 mV at fs, every read of the first read bench at ss, 1.32 V, -20 C leaves DOUT at 1, and the supply current at
tt is 491.9 uA (437.2 uA on VDD alone). The calibration cycles at ss, at 27 C and 1.2 V, decide nothing, so the
trim search leaves each column at code 16 or 0 as the word read before it; at the other corners it ends every
column at code 7 (ff, sf) or 3 (tt, fs). At ss the checkerboard gives no error with the drawn column at code 16 in
every column, and fails with the codes that the trim search finds there.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Checkerboard at 100 MHz, bit errors | 0 | 0 | every corner | met on the schematic column; fails at ss with the drawn column |
| Inverse checkerboard at 100 MHz, bit errors | 0 | 0 | every corner | met on the schematic column; fails at ss with the drawn column |
| A word of its own in every row, bit errors | 0 | 0 | tt | met |
| Read access, clock edge to DOUT | at most 3.5 ns | 2.66 ns | ss | met on the schematic column; fails with the drawn column |
| Minimum split read correctly after trim | at most 40 mV | 36.9 mV | ff, sample 2 | met on the schematic column; fails with the drawn column |
| Sense offset after trim, held over supply and temperature | at most 6 mV | 8.37 mV | fs, sample 5 (2 of 50 beyond 6 mV) | open (signoff/pending) |
| Sense offset before trim, 27 C, 1.2 V | printed | 10.28 mV | 50 samples, from 0.20 mV | printed |
| Pre-amplifier differential gain | at least 18 dB | 18.45 dB | sf | met at the five corners; open at 1.08 V, 85 C (below) |
| Cell read static noise margin, 1.08 V, -20 and 85 C, 20 samples | at least 120 mV | 167.7 mV | fs, 85 C, sample 3 | met |
| Supply current, continuous reads at 100 MHz | at most 400 uA | 390.9 uA | tt | met on the schematic column; fails with the drawn column |
| Leakage per bit, 85 C, ff (stretch) | at most 500 pA | 28.7 nA | ff | missed (stretch) |
| Readable split (stretch) | at most 25 mV | 36.9 mV | ff, sample 2 | missed (stretch) |

The project holds more rows of its own, which the sign-off run prints: decoder addressing at every corner, the
order of the control sequence, wordline to SAE at ss (1.07 ns), writes from the opposite stored bit, write and
restore times, the cell read current, the trim's sign, the trim's largest DNL (0.43 step at ss, sample 4, met), the
pre-amplifier's doublet (2.41 GHz at ff, met) and output time constant (0.473 ns at ff against 0.45 ns: open), the
decision memory (0.77 mV at ss, sample 7, against 1 mV, met), MIR's distance from its read level at the release
(49.0 mV at fs, sample 2, against 50 mV, met), the split bench's resolution (2.43% at ff, sample 6, against 5%,
met), the first read after a 1 us stop (no error at any corner and extreme, met), the trim search on the macro
after a stopped clock (no column whose code differs from the settled one, at 27 C and 1.2 V at every process
corner, met), and the first reads after power-up (no error at any corner, with VBN 0.113 mV from its settled level
2 us after the supplies at sf, against 1 mV, met). The project's goal for the supply current, 320 uA, is open at
390.9 uA. The drawn column's own configuration, signoff/sense_column.toml, passes DRC, LVS, its planted layout
fault and the specification's gain row (18.30 dB at sf on the extracted column) with the bias block drawn too. Its
gain row at the four extremes of supply and temperature with typical, slow and fast transistors is open: at 1.08 V
and 85 C the input pair works at the edge of saturation, and the extracted column gives 17.17 dB at tt, 17.25 dB at
ff and 17.43 dB at ss against 18 dB (19.9 to 22.2 dB at the other extremes; a run of the gain bench alone at fs,
outside that row, gives 14.72 dB there).

In standby, at ff and 85 C, the leakage bench gives 28.7 nA a bit for the macro (7.35 uA). One cell beside the
macro on supplies of its own takes 2.10 nA, so the array's 256 cells take 0.54 uA and the periphery 6.81 uA; one
sense column beside the macro takes 357 nA, most of it the trim's fixed unit, which stays on between reads so that
the first read after a stopped clock decides like any other, and the 16 columns take 5.72 uA of it.

### Sign-off time

The sign-off run must fit in CI's 120 minutes, and the architecture budgets 60 minutes of wall time on 8 cores,
aiming at 45 (Line buffer architecture, Verification).
The table gives each bench's runs, the sum of their run times (each run has a core of its own, so this stands for
CPU time) and the wall time from its first start to its last end, as `.ci/run` printed them with
`python3 scripts/bench_times.py` in the clean-clone run named above.

| bench | runs | summed run time (min) | wall time (min) |
|---|---|---|---|
| checkerboard | 5 | 78.9 | 17.0 |
| inverse | 5 | 73.9 | 28.1 |
| offset | 50 | 59.3 | 8.7 |
| split | 50 | 39.5 | 8.6 |
| calibration | 5 | 29.9 | 6.3 |
| startup | 5 | 22.9 | 10.0 |
| access | 5 | 15.5 | 4.5 |
| words | 1 | 12.6 | 12.6 |
| current | 1 | 4.8 | 4.8 |
| first_read | 20 | 3.7 | 0.7 |
| decoder | 5 | 3.2 | 0.7 |
| control | 5 | 3.0 | 0.7 |
| trim_dnl | 50 | 2.5 | 0.5 |
| snm | 201 | 1.7 | 2.2 |
| leakage | 1 | 1.5 | 1.5 |
| trim_sign | 5 | 0.7 | 0.2 |
| write | 5 | 0.2 | 0.1 |
| gain | 5 | 0.1 | 0.1 |
| all | 424 | 353.9 | |

The run took 47 minutes, within the 60-minute budget but over the 45-minute aim; the sign-off of
signoff/line_buffer.toml took 2,780 s of it and the drawn configuration (DRC, LVS, extraction, the gain and wiring
benches and the layout fault) under a minute. The start-up bench's five runs took 22.9 summed minutes. Two earlier
clean-clone runs of the same circuits without that bench took 2,095 and 2,551 s, with 236.2 and 292.1 summed
minutes; the same benches took up to a third longer here (the checkerboard runs 78.9 summed minutes against 59.3),
for a reason not known. The release before took 69 minutes and 439.1 summed minutes. Two later clean-clone runs of
the same benches and circuits, on 2026-12-28, ran over the 60-minute budget: their sign-off took 4,074 and 4,989 s,
with 511.9 and 638.0 summed minutes against 341.1 in the run before them (2,705 s), and each bench of more than ten
summed minutes in that run took 1.3 to 2.1 times as long; the cause was not found. The column benches run the
macro's 10 ns cycle, and each trial starts from the idle state that the read before it left (Design failures,
Sign-off time).

## Getting started

On a fresh machine with the kit under PDK_ROOT, the first command installs what the project needs and reads the
macro at the typical corner (the access bench: writes, then reads, clock edge to DOUT); the second builds
everything from source, runs the tests and signs off.

```
make setup read
make test
```

`make test` draws the sense column, runs the pytest tests, then `signoff run signoff/line_buffer.toml` (the macro
and its blocks on their schematics) and `signoff run signoff/sense_column.toml` (the drawn column), and prints the
list of open items, signoff/pending. `bash .ci/run` does the same from an empty HOME, as CI does.

The project needs `signoff`, the sign-off command installed on the machine, which runs the benches at every corner
and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending with its reason. It also needs ngspice 45 with OSDI and
d_cosim, xschem, Magic, netgen, KLayout with its Python module, Icarus Verilog 13, Python 3 with NumPy and pytest,
and the IHP SG13G2 kit.

## Design

| block | source | contents |
|---|---|---|
| bitcell | cells/bitcell.sch | 6T cell, pull-down 0.5 um, access 0.3 um, pull-up 0.15 um (cell ratio 1.7) |
| precharge | cells/precharge.sch | 1.5 um PMOS to VPRE on each bitline and a 1 um PMOS equalizer |
| preamp | cells/preamp.sch | NMOS pair 8 um x 0.25 um (2 um2), PMOS mirror 10 um x 0.25 um, 45 uA tail (2 um long, from VBN) switched above by PAE, output shorted to the mirror node while PRE_N is low |
| trim_dac | cells/trim_dac.sch | 31 steered units and one fixed unit of 0.28 uA, each four 0.2 um x 2 um slices in series from VBN (the tail's length); the steered units are switched above by PAE and steered to the output or the mirror leg by T4..T0, the fixed unit on the mirror leg stays on |
| sense_latch | cells/sense_latch.sch | inputs coupled from OUT and MIR through 6 fF capacitors and held near VPRE while PRE_N is low, inverter-pair latch (StrongARM) fired by SAE, NOR hold latch and DOUT driver |
| sense_column | cells/sense_column.sch | precharge, preamp, trim_dac and sense_latch of one column |
| write_driver | cells/write_driver.sch | NMOS stacks that pull BL (DIN = 0) or BLB (DIN = 1) to VSS while WDE is high |
| input_latch | cells/input_latch.sch | static latch, transparent while the internal clock is low |
| predecoder | cells/predecoder.sch | 2-to-4 predecoder |
| row_driver | cells/row_driver.sch | NAND3 of two predecoded lines and WLEN, wordline driver |
| control | cells/control.sch | clock buffer and a tapped long-channel delay chain whose windows give PAE, PRE_N, WLEN, SAE and WDE |
| bias | cells/bias.sch | IBIAS diode (2 um x 2 um, the tail's length), rppd and a 2.4 pF cap_cmim on VBN |
| array | netlist/array.spice | 16 x 16 bitcells with estimated wire loads |
| decoder | netlist/decoder.spice | two predecoders and 16 row drivers |
| line_buffer | netlist/line_buffer.spice | the macro |

The sense column and the bias block are also drawn: layout/sense_column.tcl and layout/bias.tcl are Magic scripts
(`make layout` runs them and writes the GDS into build/layout/) that place the kit's device generators and wire
them, with the drawing helpers that both use in layout/draw.tcl. The column is 8.0 um wide and 83 um tall, with the
input pair and the mirror interdigitated about their centre and their drains facing each other, the trim's
steering switches in one row under them with the latch's capacitors above it, the trim slices in two rows under
bars of the tail's length with dummies at both ends, and every port labelled on metal
(doc/plots/sense_column_layout.png). The bias block is 42.7 um x 41.2 um, set by its 2.4 pF capacitor, with the
diode and the resistor under the capacitor's bottom plate. signoff/sense_column.toml holds both to DRC, LVS and the
gain rows (at five corners and at the extremes of supply and temperature), and the column to its wiring budgets:
its wiring bench runs scripts/wiring.py, which sums Magic's wiring capacitors of the extracted column by net. OUT carries 9.34 fF and MIR 10.40 fF against 3 fF each, BL 14.8 fF and
BLB 12.5 fF against 5 fF, PAE 11.7 fF and PRE_N 12.9 fF against 8 fF, all open. The line buffer's benches still simulate the column's schematic: the drawn column's output time
constant is 0.64 to 0.86 ns against 0.45 ns, and its 116 extracted devices against 92 would lengthen every macro
run.

The leaf schematics in cells/ are drawn in xschem and are the sources. The array, the macro and the macro benches
are typed out by the scripts in scripts/, which are committed beside them; netlist/decoder.spice is hand-written. The Makefile netlists every schematic into
build/cells/, and signoff simulates only those netlists.

Between reads the trim's fixed unit, which stays on, holds OUT and MIR a few hundred millivolts above their read
level, whatever the time since the last read. In a read the rising edge of CLK raises PAE while precharge still
holds the bitlines, so the tail and the steered trim slices start and OUT and MIR settle from there. Then PRE_N rises, the short
across the pre-amplifier and the hold on the latch inputs open, and the wordline rises. SAE rises at least 1.0 ns
after the wordline at ss and fires the latch, and the hold latch passes the decision to DOUT (DOUT = 1 when
V(BL) > V(BLB)). PAE falls before PRE_N, and between reads a column draws only its fixed trim unit. A write
replaces the sense by WDE, and a calibration cycle (CAL) is a read with no wordline. TRIM must be stable from before
the rising edge of CLK until the self-timed pulse ends, 3.6 ns after it at ss, 1.08 V, 85 C, and CLK must then stay
low for at least 2.7 ns while the delay chain resets. The first read after the clock has been stopped decides like
any other, so no read is thrown away after a restart. The first read bench (benches/first_read.sp) checks that
read: with the column and the control block on transistors it stops the clock for 1 us after a read of the
opposite decision, then reads +40 mV, and again for -40 mV, at the four extremes of supply and temperature. The
start-up bench (benches/startup.sp) raises VDD and IBIAS from 0 in 10 ns and VPRE 2 ns later, writes two opposite
words in the first two cycles after VPRE has reached its level, reads both words twice from 2 us after that, and
compares VBN just before the first read with VBN 2 us after the last read's cycle.

The trim search (rtl/trim_search.sv) is a successive approximation over all columns in five steps, the first trial
at code 16. It keeps a trial bit while the column reads 1, samples DOUT and changes TRIM and CAL on the falling edge
of the clock, and flags every column that ends at code 0 or 31. The offset and split benches run it against one
sense column through ngspice's d_cosim at 27 C and 1.2 V, then hold the code found. Each later search (a flip
point or a least split) runs its trials in one ngspice process in pipe mode, which changes only the bench's
sources between trials. A trial is one read straight after a read that sets the last decision: that read and its
idle cycle are simulated once for each decision, and every trial starts from the last point of that cycle, each
node set to its voltage there, in a process of its own. In both benches, and in the search, the control block on
transistors makes PAE, PRE_N, WLEN and SAE from a CLK with the macro's 10 ns period, high for 4.9 ns, so the windows
inside a read are the macro's at each corner and supply and the column idles 7 to 8 ns between reads; the split
bench's wordlines come from two row drivers on WLEN, each on a supply of its own that sets the wordline's level.
The calibration bench (benches/calibration.sp) runs the search on the whole macro at 27 C and 1.2 V at each process
corner: from a stopped clock it reads row 0, whose cells hold both values, and runs the search, then reads row 0
again and runs the search a second time, and counts the columns whose two codes differ. ngspice's d_cosim stalls
on a port wider than 32 bits, so that bench runs the search through benches/trim_search_ports.sv, which gives each
column's code a port of its own.

## Documents

- doc/datasheet.rst: ports, operation and results.
- doc/design_review.rst: the cases found in the plan, their fixes and the runs that cover them.
- doc/design_failures.rst: the failures met in design, with their causes and fixes.
