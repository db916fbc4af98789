Design failures
===============

Each entry is a failure met while the line buffer was designed, with its cause and its fix. Figures are from
schematic simulations at the corner named.

Sense column
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Gain of 10.6 dB at fs, 1.08 V, -20 C.
     - The mirror's gate-source voltage and the trim current left 47 to 90 mV across the input pair, out of
       saturation.
     - Mirror PMOS widened to 8 um x 0.25 um in four fingers (W/L 32, 2 um2 instead of the planned 1 um2). The
       doublet still lies at 1.9 GHz at ss.
   * - A latch node stuck at 1.4 to 1.5 V.
     - PMOS-only pass gates do not pass the mirror node's level of 0.5 to 0.8 V.
     - Pass gates with both halves. The PMOS half opens on SAE itself, the NMOS half on SAE_N, and the latch foot
       fires one inverter later.
   * - Code 0 read 0 at tt with the bitlines equal.
     - Trim units switched by PAE pumped their group nodes to 2.1 V as PAE rose and kicked MIR against the code,
       and MIR idled near VDD, 0.45 V above its read level.
     - The trim units stay on and a 1.85 uA keep-alive tail held MIR near its read level between reads. The
       keep-alive tail was later taken out for the supply current (see below); the trim units alone keep MIR low
       enough, and the trim's sign still holds at every corner. The trim units cost 4.2 uA a column between reads
       and depart from the plan's tails that are on only while PAE is high.
   * - A wrong decision at ff straight after the opposite decision.
     - The hold latch's stack had Q on the upper device, so the SAE-gated lower device pulled Q down by about
       90 mV on the side of the previous decision.
     - Q drives the grounded device and the enable sits on top.
   * - Held offset of 14 to beyond 24 mV at ss, 1.08 V, -20 C, though 27 C and 1.2 V trimmed well.
     - When SAE fell, the pass gates put the latch nodes, still at the rails, straight back onto OUT and MIR, and
       the always-on trim units pulled OUT 100 to 200 mV off MIR between reads while the OUT-MIR short, near
       threshold at a 0.55 V common mode, could not hold it. Each read started with the last decision in it.
     - When SAE falls the latch switches off, Q and Q_N are shorted and set to VDD for about 0.3 ns, and only then
       do the pass gates rejoin. The steering takes the code only while PAE is high, so both legs carry equal trim
       current between reads. The held offset fell to 8.4 mV at worst.
   * - A bare short across Q and Q_N left 100 mV of the last decision at ss.
     - At ss, 1.08 V, -20 C neither half of a switch conducts near half the supply.
     - Q and Q_N are set to VDD as they are shorted.
   * - The latch nodes lagged OUT and MIR by 40 to 50 mV at SAE.
     - 0.3 um pass gates in the same dead zone near half the supply.
     - PMOS halves of 1 um, which raised the output time constant from 1.0 to 1.29 ns at ss.
   * - Second attempt at the held offset at ss, 1.08 V, -20 C: a smaller mirror (1 um2), a PMOS short with its
       bulk at MIR, and a 2 fF capacitor from PAE to OUT were tried. The best left 9.7 mV in a sample, against
       8.4 mV before, and all were taken out again.
     - The residual is transient, not static (an operating point gives 0.13 mV). At PRE_N, MIR has covered only
       half of its drop from the idle level, because the tail's foot idles at 0 V and charges as PAE rises, and OUT
       then moves 2.5 to 3 times as far as MIR (the ratio of their capacitances) and recovers with the output time
       constant. Between reads the short hardly conducts, so mismatch sets OUT - MIR to 20 or 30 mV. A capacitor
       sized against the mirror's step over-corrects where the short does not conduct.
     - Not found in this attempt.
   * - Third attempt at the held offset at ss: the OUT-MIR short as two 3 um PMOS fingers with the well at MIR,
       so that it conducts at the 0.55 V common mode, and half-size PMOS dummies in antiphase on OUT and MIR to
       take back the charge that it releases. The offset run at ss gave 13.2 mV at worst, with 6 of 10 samples
       beyond 6 mV, and the change was taken out again.
     - The wide short adds about 5 fF of channel and well capacitance to OUT and MIR, and its release still leaves
       the output off MIR by the mismatch of the two dummies and the short. The wider device made the transient
       larger rather than smaller.
     - Not found. The row stays open at 8.4 mV after three attempts; the next step is a circuit that samples the
       pre-amplifier's own offset (auto-zero) rather than trimming it at 27 C and 1.2 V only.
   * - Supply current of 448 uA at tt in continuous reads at 100 MHz against 400 uA, after the latch was made to
       clear before it rejoins the pre-amplifier (352 uA before).
     - A supply split of the current bench at tt put 289 uA in the 16 columns: 100 uA static (4.2 uA of trim units
       and a 1.85 uA keep-alive tail a column) and 8.3 uA a column in the latch, 5.9 uA of it in the gates that
       sequence the clear (SAE_N, LATE, PASS, FIRE and EQ), which all 16 columns toggle every read. The control
       block took 111 uA, the decoder 10 uA, the input latches 5 uA and VPRE 33 uA.
     - The keep-alive tail was removed, the sequencing gates, the EQ pull-up and the DOUT driver were made smaller,
       and the PAE gates of the trim steering were halved. In the sign-off run of this release the current bench
       gave 388 uA at tt, the held offset stayed at 8.4 mV at worst at ss, and the output time constant at ss rose
       from 1.29 to 1.39 ns with the 2 uA less tail. A NAND3 that starts EQ on FIRE_N and a smaller FIRE gate
       were tried and left 9 to 12 mV of held offset at ss, so they were not kept.
   * - Output time constant of 1.0 ns at ss against 0.45 ns.
     - About 13 to 15 fF at the output (mirror and pair drains, trim switches, latch) against a gain-bandwidth of
       2.1 to 2.4 GHz. At 18 dB the budget needs about 2.8 GHz.
     - Not fixed. The split and access rows are met with it. A larger tail or a smaller output load is the next
       step.

   * - Redesign of the column (fourth attempt at the held offset, and the pre-amplifier's speed): output time
       constant 1.66 ns at ff and doublet 1.16 GHz at sf with a 20 uA tail, a 4 um x 0.5 um pair and an 8 um mirror.
     - The gain bench split the output's capacitance at tt into about 10 fF of the pre-amplifier, 6.5 fF of the
       latch's pass gates and latch nodes and 4.5 fF of trim switches, against 164 uS of gm. A sweep of pair, mirror
       and tail sizes (gain bench, five corners, each point 3 s) showed no size with 18 dB at fs and 0.45 ns at ff
       while the latch loaded the output through pass gates.
     - Pair 8 um x 0.25 um (still 2 um2), mirror 10 um x 0.25 um, tail 50 uA from a 2 um long reference, and a
       latch that sees OUT and MIR only through 6 fF capacitors (below). Gain bench: 18.4 dB at fs, 0.44 ns at ff,
       2.5 GHz at ff. The tail then went to 45 uA for the supply current (see below), which leaves 0.47 ns at ff.
   * - A latch with its input pair's gates on OUT and MIR gave no decision at ss, 1.08 V, -20 C.
     - OUT and MIR sit at 0.5 V there and fall to 0.3 V after a large split, below the input devices' threshold.
     - The inputs are coupled through 6 fF MIM capacitors and held at VPRE by weak PMOS (0.15 um x 0.5 um) while
       PRE_N is low, so the input pair always works near 0.85 V. The weak hold lets the inputs follow OUT and MIR
       as they settle before the release; a 0.5 um hold made the memory at ss 3.3 mV instead of 1.2 mV.
   * - Decision memory of 8 to 75 mV between a trial after a 1 and after a 0 (offset bench with both orders).
     - The hold latch's NAND gates loaded the latch nodes A and B unequally, by the state that the last decision
       left in them.
     - A and B each drive one inverter, and a NOR latch holds the result. The memory fell to below 1 mV at tt.
   * - Trim slices of the tail's length (0.2 um x 2 um, four in series) did not trim in a read: the held offset
       equalled the untrimmed one at code 0.
     - Switched at their source, the slices' inner nodes float up between reads, and a 2 um channel takes about a
       nanosecond to form again, longer than the read.
     - The PAE switch sits above each slice and above the tail (MW and M6), so their channels stay formed
       between reads.
   * - The trim DAC bench's DC sweep returned a step of 6 uA and a DNL of 28 steps at ss, sample 10.
     - At code 20 the sweep's Newton iteration landed on a false solution with every slice off (the floating
       bits' steps and the series slices' inner nodes).
     - Each code gets an operating point of its own, with the column's reset closed so that the latch inputs
       have a DC path.
   * - Reset of OUT and MIR to VSS between reads, so that every read starts from one state: systematic offsets of
       3 to 15 mV that moved with supply and temperature, and bitlines lifted by 90 mV.
     - The mirror lifts the lighter OUT faster than MIR, so OUT led MIR by 40 to 100 mV at the release; and the
       pair's channel, drawn from 0 V, kicked both bitlines after precharge let go.
     - Taken out again.
   * - A PMOS switch that took the mirror off the supply between reads (30 um), so that OUT and MIR hold their
       level: 77 uA of supply current for its gate, and a dip of 150 mV on OUT when its inverter let the tail run
       alone.
     - The 16 switches' gates are charged every read.
     - Taken out. OUT and MIR instead stop at their balanced read level when PAE falls and drift up from there
       in the same way after every decision, so the drift leaves no memory.
   * - The trim search picked codes 5 to 6 steps below the flip point, so the held offset was -5 to -10 mV at
       every extreme at ss.
     - With the bitlines released equal, the column's own kickback leaves -3 to -9 mV between them at SAE. The
       search sees it, and so does every read; the offset bench counted it as offset because it took the split
       found at SAE.
     - The offset bench gives each flip point as the split that the injection adds at SAE, the split at SAE less
       the kick, which it fits from the bisection's trials and prints. At ss the held offset fell to 3.2 mV at
       worst on the ten samples.
   * - Supply current of 493 uA at tt with the new column, then 430 uA without the mirror switch.
     - A supply split of the current bench put 272 uA in the columns (about 75 uA a column while PAE is high,
       50 uA of tail and 9 uA of trim lifted by the tails' kick on VBN, and 15 fC a read in the latch), 106 uA in
       control and 10 uA in the decoder.
     - Control's delay chain and drivers made lighter (98 to 84 uA in the control bench), VBN's capacitor from
       0.6 to 2.4 pF (8 uA), and the tail from 50 to 45 uA: 394 uA at tt. PAE still falls before PRE_N: letting it
       fall with SAE, after precharge, halved the memory at ss but cost about 40 uA.
   * - With the control block driving the offset bench, the held offset of sample 5 was 8.96 mV at fs and 6.18 mV
       at ff; with PRE_N 0.1 ns later (the first attempt at the release, above) 21.5 mV at fs (at 1.08 V, 85 C the
       column read 1 down to the search's -24 mV), 10.5 mV at ff and 8.28 mV at tt, and with PRE_N 0.27 ns later
       (fs and ff only) beyond 25 mV at fs.
     - Between reads the pair's common source floats high, and when PAE rises it discharges into the tail through
       the PAE switch. During the reset OUT - MIR then swings from -31 mV (0.23 ns after PAE) to +16 mV (0.38 ns)
       and +23 mV (0.48 ns) at fs, sample 5, 1.08 V, 85 C with no split, since the OUT-MIR short does not hold the
       light OUT to the heavy MIR, and the latch's weakly held inputs differ from it by another 8 to 15 mV at the
       release. The release samples a different point of that swing at each supply and temperature, and the trim,
       found at 1.2 V and 27 C, does not cancel the difference.
     - Fifth attempt at the held offset: PAE's driver slowed (above), so that the surge is smaller, with PRE_N where
       it was. With a 4 um driver sample 5 gave 6.43 mV at fs and 4.96 mV at ff; with the 7 um driver that the
       release and memory rows at ss need, 8.36 mV at fs. Still open; a tail switch below the tail's current
       source, so that no surge reaches OUT and MIR, and a stronger OUT-MIR short come next, and both change the
       drawn column.
   * - The first read after the clock has been stopped gives no decision for a 0 at -40 mV at ss (all four supply
       and temperature extremes) and at tt at 1.08 V and 1.32 V, -20 C; at -200 mV too at tt, 1.08 V, -20 C. A 1
       decides, and continuous reads do (hand runs of the offset bench's deck from its stopped-clock operating
       point, sample 1 at each corner, with the control block on transistors).
     - With no column current between reads, OUT and MIR float up to VDD less 30 mV. When PAE rises they fall by
       about 0.5 V, OUT faster than MIR (0.45 and 0.61 V at the release at ss), and the fall reaches the latch's
       inputs through its capacitors faster than their 0.15 um x 0.5 um hold can restore them: INP and INN are at
       0.32 and 0.43 V at SAE, below the input pair's threshold, so neither side regenerates and DOUT keeps its
       last value.
     - Open, after four attempts (first read at -40 and +40 mV at twelve corner conditions, then the offset bench
       at ss on three samples): a hold of 0.15 or 0.3 um x 0.13 um still fails at ss, -20 C; 0.6 um x 0.13 um
       decides at ss but 2.79 ns after CLK, too late for DOUT; 1 um x 0.13 um decides at all twelve, but the held
       offset of ss sample 3 rose from 2.07 to 13.2 mV, since a strong hold stores OUT - MIR from the middle of its
       fall (about -50 mV at the release), which changes with supply and which the trim found at 1.2 V does not
       cancel; a hold released 0.1 ns after PRE_N by a delay decided, but at 0.2 ns and more it loses the split.
       The first read bench, after a 1 us stop that it simulates, found 1 error at ss at each of the four
       extremes (the read at -40 mV; DOUT keeps 1, or at 1.08 V, -20 C is still at 0.37 V 1.46 ns after SAE) and
       none at tt, ff, sf and fs. Mended later by holding OUT and MIR near their read level between reads (the
       trim search entry below), after which the bench found no error at any corner.
   * - A StrongARM with a PMOS input pair on OUT and MIR directly, reset low, as a first step toward the latch
       that the first read needs: a read of a 1 at ss, 1.08 V, -20 C was not decided before SAE fell, and the
       offset bench stopped at its first read on 2 of 10 runs (tt, ss and fs, two samples each).
     - Reading a 1, OUT rises and turns its own input off, so the MIR-side input alone, with 0.58 V across it at
       MIR's 0.5 V, charges the latch's nodes, which regenerate only once they pass the NMOS threshold: 0.9 to
       1.0 ns at ss in hand runs of the latch alone (OUT through 20 kohm and 9 fF, MIR through 3 kohm and 20 fF).
       PAE fell 0.4 to 0.6 ns after SAE, and OUT and MIR then rose and starved the inputs. The step of the input
       pair's source when the tail turns on also kicked OUT by 30 to 50 mV.
     - Not kept. A latch with both an NMOS and a PMOS input pair and its outputs equalized at mid-supply decided
       in 1.0 to 1.8 ns at ss and left the hold latch's inputs at mid-supply after SAE fell, and was not kept
       either.
   * - Double-tail latches on OUT and MIR directly (a PMOS first stage whose drains DA and DB rise from VSS, and an
       inverter pair that they release) decided every first read after a 1 us stop at ss and tt (first read
       bench, eight conditions), but took the supply current at tt to 412 to 433 uA against 400 uA, or the
       decision memory at ss to more than 1 mV.
     - The first stage needs OUT and MIR for 0.7 to 0.9 ns after SAE at ss, 1.08 V, so PAE had to end one stage of
       the delay chain later (0.24 ns at tt), which alone cost about 20 uA. Holds of 1 um gated by DA and DB
       against a 0.3 um latch with a 0.5 um foot decided fastest (memory 0.22 to 0.43 mV at ss on two samples, on the 6.6 ns bench cycle),
       but fought the latch until the first stage decided: 433 uA. With a 1 um long foot and 0.6 um holds, 421 uA
       and 1.50 mV of memory at ss (ten samples). With the inverter pair pulled down through NMOS gated by DA and
       DB, 412 uA and 0.96 mV at ss (ten samples), but a macro transient took 514 s for 31 ns against 276 s.
       Stopping each column's tail once its latch had decided, with PAE ending with SAE, gave 424 uA and 1.97 mV
       at ss, 1.08 V, 85 C (four samples). Every such memory is a late decision: near its flip point the latch at
       ss, 1.08 V decides 0.9 to 1.5 ns after SAE, after DOUT is taken 3.3 ns after CLK; taken 4.4 ns after CLK,
       the memory of ss sample 5 fell from 0.94 to 0.2 mV.
     - Not built: the column keeps its coupled latch, and the first read was mended at the column's idle state
       instead (the trim search entry below). A PAE switch of 2 um instead of 4 um, which would take about 5 uA
       off PAE's line, left the gain bench's figures unchanged at every corner.

   * - The trim search on the macro at ss, 27 C, 1.2 V, started after a read of row 0 straight after a stopped
       clock, ended at code 16 in the eight columns whose cell in row 0 held 1 and at code 10 in the others; after
       a settled read every column ended at 10 (calibration bench on the column of the release before, by hand).
     - With no current in a column between reads, OUT and MIR stood at 1.18 V at the stopped clock, at 1.01 V one
       read later and at 0.98 V two reads later, so their fall when PAE rose, and with it the fall of the weakly
       held latch inputs, depended on the history. In the first trial after the read of a 1 the inputs sat at 0.54
       and 0.56 V at SAE, against 0.57 and 0.59 V after two reads, at the input pair's threshold, so the latch did
       not decide before SAE fell and DOUT kept its 1; the read after the stop gave no decision for a 0 at all
       (one column with 16 cells and the control block on transistors, hand runs at ss, 27 C, 1.2 V).
     - The trim's fixed unit on MIR is no longer switched by PAE. Its 0.28 uA holds OUT and MIR at 0.87 to 0.93 V
       between reads at that corner, whatever the idle time, and the inputs then sit at 0.61 and 0.64 V at SAE.
       In the sign-off run the calibration bench gave no differing code at any corner and the first read bench no
       error. The worst held offset went from 8.80 to 8.37 mV at fs and from 5.44 to 6.05 mV at ff, where in sample
       1 the column's offset at 27 C, 1.2 V moved by 0.8 mV, so the search ended one code lower and 1.32 V, 85 C
       held -6.05 mV. The memory went from 0.76 to 0.77 mV at ss, MIR's distance at the release from 48.4 to
       49.0 mV at fs, the least split from 38.5 to 36.9 mV at ff, the access at ss from 2.98 to 2.66 ns, the supply
       current at tt from 387.7 to 390.9 uA, and the standby current at ff, 85 C from 6.22 to 28.7 nA a bit. Tried
       first and not kept: latch input devices of 1.4 um x 0.4 um, whose threshold lies lower at that length, cut
       the first read bench's errors from 4 to 1 (ss, 1.08 V, 85 C) but raised the output time constant at ff
       from 0.473 to 0.493 ns.

   * - Gain of 17.17 dB at tt, 1.08 V, 85 C against 18 dB on the extracted column, 17.25 dB at ff and 17.43 dB at
       ss there (17.32, 17.22 and 17.77 dB on the schematic); of the project's corners only sf pairs 85 C with
       1.08 V. fs at 1.08 V, 85 C, which the row at the extremes leaves out, gives 14.72 dB.
     - At tt, 1.08 V, 85 C the mirror holds OUT at 0.612 V and the pair's sources sit at 0.433 V, so the pair has
       0.179 V across it against its saturation voltage of 0.156 V. Its output conductance is 41.6 uS against
       29.5 uS at ff, 1.32 V, 85 C and the mirror's 7.0 uS, so gm1 of 362 uS gives 17.4 dB (schematic operating
       point). What headroom would buy was shown by the gain bench with VPRE at 0.81 V for the trial alone: 18.20,
       18.60 and 18.09 dB at tt, ss and ff, and 0.493 ns at ff against 0.473 ns.
     - Not mended. Three attempts on the schematic gain bench (tt, ss and ff at 1.08 V, 85 C and the five corners),
       each held to the ff output time constant within a tenth of 0.473 ns:

       1. A shorter pair at the same W/L of 32, for its higher threshold: at 4.8 um x 0.15 um the sources sat 82 mV
          lower, but the pair's output conductance at that length left 17.63, 18.38 and 17.36 dB (0.432 ns); at
          0.18 um 17.54, 18.16 and 17.34 dB.
       2. Sizes at today's finger widths, 400 points (pair 4 to 10 um by 0.15 to 0.3 um, mirror 8 to 14 um by 0.2
          to 0.35 um, 45 uA tail): none reached 18 dB at all three. The best, 17.92 dB at 0.505 ns, took a pair of
          4 um x 0.18 um, 0.72 um2 against 2 um2 (1.7 times the offset sigma); with 2 um2 kept, 17.48 dB. A 14 um
          mirror gave 17.71 dB at 0.577 ns.
       3. Narrow fingers, whose higher NMOS threshold and lower mirror output conductance the kit's models give,
          468 points of 4 to 32 fingers a device: a pair of 10 um x 0.2 um in 24 fingers and a mirror of 9 um x
          0.25 um in 32 gave 18.59, 19.16 and 18.53 dB at 0.505 ns, and in the offset bench (ten samples a
          corner) a held offset of 5.92 mV at fs and 4.44 mV at ff against 8.37 and 6.05 mV, but MIR's distance
          at the release of 50.7 mV at fs against 50 mV (49.0 mV before). An 8 um mirror gave 56.0 mV and
          8.07 mV, a 10 um mirror 0.530 ns. The devices would also need 112 fingers where the column's 8 um holds
          ten gates a row: about twelve rows, each with its own OUT and MIR tracks, on wiring that is already three
          times its budget.

       The row stays open with 17.17 dB. Narrow fingers drawn in rows, with MIR's distance at the release brought
       back under 50 mV, come next.

Bitcell, precharge and write
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Leakage of 2.1 nA a cell at ff, 85 C, 1.32 V against the stretch row's 500 pA.
     - A minimum sg13_lv NMOS alone leaks 0.53 nA there, and in this model the leakage rises with channel length
       (2.6 nA at 0.25 um), so longer devices make it worse.
     - Not fixed. The stretch row is printed as unmet.
   * - Read margin fell from 182 to 141 mV (mean, fs, 85 C) with a long pull-up meant to ease writes.
     - A weaker pull-up lowers the high side of the butterfly.
     - Minimum pull-up kept; writes still flip in 0.34 ns at the worst corner.
   * - The bitlines were kicked about 50 mV above VPRE as PRE_N rose.
     - Gate-drain overlap of 2 um precharge devices.
     - Precharge narrowed to 1.5 um, which kicks 37 mV at ss and still restores a write in 0.83 ns.
   * - The first read noise margin script printed 0 mV.
     - It split the two eyes at the diagonal with the wrong sign.
     - The eyes are split at the rising zero crossing of the gap between the curves, the metastable point.
   * - Every cell settled at 0.55 V in a check of the array.
     - An operating point ignores .ic, and a symmetric cell settles at its metastable point.
     - The check runs a short transient from .ic.

Control and decoder
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - PRE_N stayed high until CLK fell at ss (pulse 7.4 ns, 4 order errors), though tt passed.
     - The inner node of a delay pair had the same name as the PRE_N window's inverter output, so two inverters
       drove one net as a latch.
     - Delay pairs' inner nodes have names of their own.
   * - WDE fell before the wordline had closed in a write.
     - The row driver closed the wordline slowly, and the write window's end trailed the wordline's by one short
       stage.
     - Row driver resized (NAND3 pull-up 1 um, WL pull-down 2 um) and a long-channel stage put before the end of
       the write window.
   * - CLK to PAE of about 0.2 ns at ss against 0.15 ns.
     - Symmetric gates between the pin and PAE.
     - A skewed NAND2 from the pin and a 12 um PMOS driver (0.13 ns at ss).
   * - SAE fell less than 0.2 ns after PRE_N at tt and ff.
     - The end of the sense window was too close to the end of the precharge window.
     - A longer stage before the end of the sense window, and a shorter one from SAE to the wordline's fall.
   * - The pulse lasted 3.26 ns at ss.
     - Too many stages in the chain.
     - WLEN taken one stage earlier, and the wordline-to-SAE chain cut from seven stages to six.
   * - With the control block on transistors in the offset bench, MIR lay 51.2 mV from its read level at the
       release at fs, 1.32 V, 85 C (2 of 10 samples beyond 50 mV) and 47.6 mV at ff.
     - Between reads the pair's common source floats high; when PAE rises it discharges into the tail through the
       PAE switch, and the surge pulls OUT and MIR about 50 mV below their read level. MIR takes about 0.5 ns to
       recover, and PRE_N rose 0.16 ns after PAE at that supply.
     - First attempt: the PMOS of the internal clock's inverter (M5) made 0.4 um long, so that PRE_N, WLEN, SAE and
       WDE came 0.1 ns later: 35.9 mV on the same sample by hand, but in the sign-off run the supply current rose
       from 394 to 411 uA at tt (PAE, which ends on the delay chain, stayed on 0.1 ns longer, and the slow clock
       edge drew 7 uA more in control), WLEN rose 0.7 ps before WDE in a write at fs, and sample 5's held offset
       grew (below). Second attempt, kept: PAE's driver PMOS narrower, so that the tails' switches open gradually,
       with PRE_N, WLEN and SAE where they were. At 4 um instead of 11 um the same sample gave 29.8 mV by hand and
       26.2 mV was the worst at fs, but at ss MIR was not yet down from its idle level at the release (51.7 mV,
       sample 4) and the memory reached 1.14 mV; at 7 um the worst is 49.1 mV at fs and 34.9 mV at ss, with
       0.97 mV of memory at ss (offset bench, ten samples at each corner).
   * - The column benches let CLK fall 3.25 ns after it rose, before the self-timed pulse had ended at ss, 1.08 V,
       85 C (3.55 ns).
     - The pulse is longest at 85 C; the control bench holds CLK high for 5 ns, at the corners' own temperature.
     - The column benches hold CLK high for 3.9 ns, and the datasheet gives the pulse at ss, 85 C.
   * - With CLK low for 0.7 ns between two reads (tt), PAE and PRE_N of the second read came 0.66 and 0.56 ns
       late; with 1.5 ns at ss, 0.64 and 0.44 ns late. WLEN and SAE kept their time, so the pre-amplifier's reset
       opened after the wordline (hand runs of the offset bench's deck with the clock's low time changed).
     - After CLK falls, the delay chain's nodes are reset through minimum PMOS, since the reset edge is not timed:
       2.5 ns at ss and 1.5 ns at tt.
     - The datasheet asks for CLK low for at least 2.7 ns; the column benches keep it low for 2.7 ns. At 100 MHz
       it is low for about 7 ns.

Benches and tools
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The sense column's netlist kept the old tail after the preamp's schematic changed.
     - The Makefile rebuilt a netlist only when its own schematic changed, and the column's netlist holds its
       parts' subcircuits.
     - The column's netlist depends on its four parts' schematics.
   * - The planted bitcell fault stopped applying (the sign-off run failed its faults check).
     - The patch was written against the bitcell schematic as a row of devices, before it was redrawn.
     - The patch was written again against the drawn schematic.
   * - Netlists of hierarchical schematics had every child missing.
     - The kit's xschemrc reads the kit's name from the environment, where another kit was set, and stopped.
     - The project's xschemrc sets the kit's name before it reads the kit's file, and the Makefile fails on a
       netlist with a missing child.
   * - The macro's calibration bench with the 16-column search in d_cosim had covered 0.3 ns of its transient
       after 7 minutes.
     - ngspice's d_cosim with Icarus stalls on a port wider than 32 bits (a search of up to 6 columns ran, one of 7
       did not), and the search's TRIM is 80 bits wide. ngspice also cuts trtol from 7 to 1 wherever an XSPICE
       device stands.
     - The bench runs the search through a wrapper (benches/trim_search_ports.sv) that gives each column's code a
       port of its own, and sets xtrtol to the other macro benches' 7: 6.5 minutes at ss on a loaded machine.
   * - The trim search took two decisions on every clock edge.
     - An adc_bridge with different low and high thresholds passes through an unknown state, so each edge of the
       clock was seen twice.
     - The bridges into the search have one threshold at half the supply.
   * - The search never ended in time and its codes arrived 1 ns late.
     - d_cosim delays its outputs by 1 ns by default.
     - The search's output delay is set to 0.5 ns, which stands for the routed flops and output buffers, and TRIM
       changes on the falling edge of the clock.
   * - An access run of 50 ns took 11 minutes.
     - ngspice limits its largest time step to the print step, which was 10 ps.
     - Macro benches use a 100 ps print step; the time step still shrinks at every edge.
   * - The whole sign-off run took 63 and 120 minutes of wall time on 8 cores in two runs of the same circuits,
       against an aim of 30 minutes.
     - The ten macro pattern runs (checkerboard and inverse at five corners) took about 22 minutes each in the
       faster run and 34 to 50 minutes in the slower, and the words run at tt starts last.
     - Partly fixed: see the section on sign-off time below.
   * - With the control block on transistors, the offset bench gave 15 to 26 mV of decision memory at ss in 8 of 8
       samples, all of it at 1.08 V and 85 C, where a flip point after a 1 lay beyond -24 mV.
     - DOUT was read 0.6 ns after SAE. There SAE rises 2.05 ns after CLK, and the latch, whose inputs sit at 0.68 V
       instead of VPRE, took more than 0.5 ns to decide, so the bench read the last decision again.
     - DOUT is read 3.5 ns into the cycle, 0.6 ns before CLK falls, and a bench fails where SAE rises less than
       0.8 ns before.
   * - The offset bench stopped every run at ff: the split, stepped in 0.75 ns into each cycle, arrived less than
       0.3 ns before SAE at 1.32 V, -20 C.
     - The control block's edges move by 0.4 ns over the corners and supplies: PRE_N rises 0.44 ns into the cycle
       and SAE 1.12 ns at ff, 1.32 V, -20 C, against 0.67 and 2.04 ns at ss.
     - Each column of the bench first runs one read with nothing injected, and the split is stepped in 0.05 ns after
       the PRE_N rise that it finds.
   * - The second flip search of a held offset, started near the first, gave a decision memory of 0.11 mV in every
       sample at tt.
     - Its intervals lay half an interval off the first search's, so two equal flip points differed by that half.
     - The second search's range is centred on an end of the first one's last interval, and a test checks that a
       column with no memory shows none.
   * - The split bench's operating point failed at fs in 5 of 10 samples once the control block drove the column.
     - With PAE low the tail, the trim units and the latch's coupled inputs leave column nodes floating at the
       operating point, and gmin and source stepping both failed.
     - The column benches set a 1 Tohm shunt on every node (ngspice's rshunt, 1 pA at 1 V).
   * - Comparisons in ngspice's control language gave wrong counts.
     - ``>`` inside let is not a comparison and ``max(a, b)`` builds a complex number.
     - Benches use gt, lt and explicit branches.
   * - The start-up bench stopped at tt and fs 4.2 and 4.7 ns into the supplies' 10 ns ramp, with the time step
       collapsed at VPRE.
     - Not found. VPRE rose beside VDD from the same instant; a 1 Tohm shunt on every node did not help.
     - VPRE rises 2 ns after VDD and IBIAS, as from a reference that follows the supply, and the wait before the
       first read counts from VPRE's level. 20 ns ramps of all three together also ran at tt.
   * - In a first start-up bench, reads 1 us after the supplies rose, VBN stood 8.1 mV below its settled level at
       ff and 8.5 mV at sf (2.3 mV at ss), although the reads of stored words were right.
     - VBN charges the bias block's 2.4 pF and the gates of the 16 columns' tails and trim units from the 10 uA of
       IBIAS, and then settles with a time constant of about 0.23 us at ff (0.18 us at ss).
     - The first read comes 2 us after the supplies, where VBN stands within 0.12 mV of its settled level at
       every corner, and the bench holds that distance to 1 mV.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The drawn column carries 20.0 fF of wiring on OUT and 23.1 fF on MIR (Magic's extraction), against a budget
       of about 10 fF of devices and wire on OUT, and the extracted column's output time constant is 1.06 ns at tt
       (0.82 to 1.13 ns over the corners).
     - OUT and MIR run the column's length past the trim on Metal4 beside VDD, VSS and PRE_N (4.2, 3.7 and 2.0 fF
       on OUT), and 3.1 fF lies between OUT and MIR themselves. A first draw had 33.7 fF on MIR, mostly the
       mirror's gate poly over its well and PRE's track beside MIR.
     - A second floorplan, 8.0 um x 83.0 um (668 um2 instead of 797): the mirror's drains face the pair's, each OUT
       or MIR strip runs straight to its strip in the other row, the trim's steering switches sit in one row below
       them with the latch's capacitors over it, and OUT and MIR drop to the switches on Metal3 under the
       capacitors. OUT carries 9.34 fF of wiring and MIR 10.61 fF (VDD 1.30 and 2.85 fF, VSS 1.56 and 1.41 fF,
       1.95 fF between them). The extracted column's output time constant is 0.64 to 0.86 ns over the corners
       (0.81 ns at tt), still above 0.45 ns: without its wiring it gives 0.39 ns at tt, and each femtofarad on OUT
       costs about 0.03 ns. The trim's switch sources carry OUT's and MIR's signal up 25 to 35 um of lanes to the
       slices (about 2 fF of it on OUT). The line buffer's benches still simulate the schematic.
   * - Magic extracts 126 devices from the column against the schematic's 92.
     - One device a finger in the pair, the mirror and the tail (34 fingers for 10 devices) and 10 shorted dummies.
       A generated device of four fingers is extracted as four devices, so an interdigitated pair or mirror is
       always one device a finger.
     - The mirror drawn as four 2.5 um fingers a device instead of eight of 1.25 um, and two dummies fewer: 116
       devices. Wider mirror fingers cost 0.1 dB of gain at sf and fs (18.30 dB at sf on the extracted column).
   * - The gain bench's operating point found no solution for the extracted column at fs, and, once the trim's
       fixed unit stayed on, for the schematic column at ss.
     - With the latch's reset and the hold latch idle, the latch's coupled inputs reach VPRE only through off
       devices and the hold latch may rest in either state; the schematic column had passed only through
       ngspice's transient fallback.
     - The gain bench sets a 1 Tohm shunt on every node, for both configurations; the gain, doublet and time
       constant did not move in their fourth digit.
   * - Magic wrote the bias block's rppd without its EXTBlock layer, and the kit's deck then saw no resistor.
     - Magic's IHP technology leaves 111/0 out of the GDS.
     - scripts/extblock.py adds EXTBlock 0.18 um around each resistor's poly after Magic has written the GDS, and
       fails where it finds no resistor.
   * - Two compact floorplans of the column drawn for the double-tail latch (above), both clean in DRC and LVS,
       carried 9.8 and 10.2 fF of wiring on OUT and on MIR against 3 fF, and the extracted output time constant
       was 0.62 to 0.84 ns against 0.45 ns. BL and BLB carried 4.5 and 4.8 fF (budget 5 fF), PAE 6.7 fF and
       PRE_N 3.7 fF (budget 8 fF each), in 8.0 um x 85 um.
     - Extractions with connections cut put about 3.1 fF of OUT's wiring in the pair, the mirror and the channel
       between them, 2.0 fF in the trim's steering-switch row, 1.3 fF in the OUT-MIR short and its links and 1.7
       to 3.0 fF in the lane to the latch, which cannot sit beside the drains while the eleven steering-switch gates
       fill Metal3 between the trim's inverters and the switch row. A Metal5 lane coupled to the trim's gate lanes
       (OUT 12.7 fF).
     - Not landed with the latch, which is not built. 3 fF needs another floorplan of the pre-amplifier: the
       steering switches' gates fed so that a Metal3 passage stays free under the switch row, the OUT-MIR short in
       the channel between pair and mirror, and the latch's inputs beside the drains.

Sign-off time
-------------

Each saving below was measured on one bench at one corner: a 40 ns cut of the ss checkerboard (one write and three
reads, the deck of the sign-off run with its stop time and write enable changed), run by hand with ngspice's rusage,
four runs at a time on the 8-core machine. The same deck's CPU time moved by up to a factor of two with the other
runs on the machine, so the savings are also given as Newton iterations and devices, which do not move.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The operating point of a macro run took 250 s at ss, more than its 40 ns of transient (132 s), and about a
       fifth of the whole ss checkerboard (1,298 s).
     - With the 512 cell nodes held by .ic, Newton's first hundred iterations never converged, and gmin stepping
       started only after them.
     - The macro benches start the operating point with gmin stepping (``.option noopiter``): 64 s on the same
       cut, the cells still held. The leakage bench does the same.
   * - Trap and a start from the initial conditions alone (uic) were tried on the macro benches and given up.
     - Trap took 20% fewer time points but stopped with a time step too small at tt (193 ns into the
       checkerboard). With uic, IBIAS charges VBN's 0.6 pF filter for tens of nanoseconds, and the access bench read
       its first words inverted at ss.
     - Gear and an operating point stay.
   * - The checkerboard at fs stopped with a time step too small at VPRE once the trim units were merged and the
       operating point started with gmin stepping.
     - VPRE was a 5 ohm path from an ideal source to the precharge devices, with only their junctions as
       capacitance.
     - The macro benches give VPRE 1 pF of decoupling beside its 5 ohm.
   * - 2,400 of the macro's 4,600 devices were in its 16 columns, 86 of them in each trim.
     - Each trim bit was 2^k separate units of 0.15 um by 5 um.
     - Each bit is one device with one 0.15 um finger a unit: 60 devices a trim and 4,184 in the macro. On the cut,
       3,447 iterations on 4,184 devices against 3,380 on 4,600, 7% less device evaluation (transient 97 s against
       111 s). The width of a unit is now drawn once a bit, which understates the trim's own mismatch until the
       trim is redrawn in slices sized for matching.
   * - Each trial of the column benches loaded the kit's models and the netlist in a new ngspice process: 0.54 s of
       a 2.16 s trial at tt, 36 trials a sample.
     - A deck a trial.
     - One ngspice process in pipe mode holds each search's deck, and a trial changes only the injection or
       wordline sources. A flip point found so matched the one found with a process a trial to the four digits
       printed (tt, samples 7 and 8). Time steps of 20 and 50 ps, tried to cut the 800 steps of a trial, moved flip
       points by up to 0.5 mV and changed a search's code on the column of that time, so the step stayed at 10 ps.
   * - With the control block on transistors in the column benches, an offset run at ss took about 245 s and a
       split run about 185 s on a free core (81 and 53 s a run on average before).
     - 108 devices of control beside the column's 92, a 9.6 ns transient a trial instead of 8 (the clock must stay
       low 2.7 ns), and an operating point from the stopped-clock state that took 800 Newton iterations, 600 of
       them in its first direct iteration, against 3,300 for the transient at a 10 ps step.
     - The operating point skips its direct iteration (ngspice's noopiter: 200 iterations, the same solution); the
       largest step is 25 ps (1,700 transient iterations instead of 3,300; the latch's input difference at SAE
       moved by 0.05 mV of 33 mV); the second flip search of each extreme runs three trials within 1.5 mV of the
       first instead of seven over 24 mV, and the first six over 12 mV. An offset run at ss then took 86 to 110 s
       with ten runs on the 8 cores. Against the 10 ps step, the trim search's code moved by one step in 2 of 10
       samples at ss and the other flip points by one interval of their search at most.
   * - On the macro's 10 ns cycle instead of 6.6 ns, the column benches' trials grew from 10.1 to 13.6 ns of
       transient: an offset run took 168 s of CPU at tt and 165 s at ss against 141 and 173 s, and a split run
       130 s at tt against 59 s (sample 1, one run a core; the ss offset run on 6.6 ns had one search more, and the
       split runs took 19 trials against 11).
     - The column idles 3.5 ns more in every trial at a largest step of 25 ps: 3.16 s of analysis for one trial of
       the held deck at ss, 1.08 V, -20 C against 2.26 s for 10.1 ns (ngspice's rusage).
     - The read before a trial and its idle cycle are simulated once for each decision (each polarity in the split
       bench), and each trial simulates its own read alone, 3.6 ns, from the last point of that cycle with every
       node set there by .ic (a device's inner nodes and, in the split bench, the weak row's driver, supply and
       wordline from the operating point). The flip points, the memory and MIR's distance matched the continuous
       trials to the digits printed (tt and ss, sample 1), the split bench's least split to 0.4 uV. An offset run
       then took 86 s at tt and 101 s at ss, a split run 71 s at tt.
   * - Other ways to win back the 10 ns cycle's time were tried and given up.
     - A 50 ps largest step (2.21 s for that trial) moved flip points by 0.4 mV at tt and the memory at ss, 1.08 V,
       -20 C from -0.37 to -0.56 mV; 100 ps with a tighter truncation tolerance (trtol 1) took longer than 25 ps
       and moved the memory alike. Taking DOUT 1.0 ns after the first read's SAE instead of 3.3 ns after CLK saved
       nothing at tt and moved the flip point after a 1 at ss, 1.08 V, -20 C by 1.7 mV (memory -2.47 mV): near the
       flip the latch there takes more than 0.8 ns to decide. ngspice's snsave and snload, which would restart a
       trial from its own saved state, crashed on resume with the kit's OSDI devices.
     - The step stays 25 ps and DOUT is taken 3.3 ns after CLK.
   * - The latch sequencing made once for all 16 columns saved no simulation time.
     - With 28 devices less in each latch (3,765 in the macro), the cut took 3,403 Newton iterations in 742 time
       points against 3,073 in 688, so devices times iterations stayed within 1%; which node took the extra time
       points was not traced. Its first drivers also took SAE to FIRE in 665 ps at ss, which raised the access
       time from 2.75 to 3.01 ns (2.76 ns once they were sized for 380 ps).
     - Not kept. The sequencing stays in each latch.
   * - The whole sign-off run took 112 minutes of wall time in CI for the release before (778 summed run minutes).
     - The operating points, 86 devices a trim and a new process for every column trial, above.
     - With the fixes above, the sign-off run of .ci/run on a clean clone took 46 minutes of wall time (2,764 s)
       and 284 summed run minutes. The macro runs took 12 to 14 minutes, except the checkerboard at tt (26 minutes,
       twice the others in two runs, while the inverse at tt took 14; the cause is not found yet) and the inverse at
       sf (19 minutes). signoff starts the benches in the order of their rows, locked rows first, so the words run
       at tt, a project row, started 32 minutes into the run and ended it.
