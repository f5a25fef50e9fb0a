Design notes
============

Each note records a failure met while designing a block, its cause and the fix that the design now
carries. Figures come from schematic simulation at the named corner.

Bit cell and array
------------------

First-cut DRV too high
   The first cell (0.15 um pull-up, 0.3 um NMOS) reached a DRV of 255 mV over 32 cells at ss. With
   the n-well reverse biased on VDDR the pull-up could not hold the high node against two NMOS
   off-currents. The pull-ups are now 0.40 um and the NMOS 0.20 um, and the worst DRV over the whole
   drv row is 225 mV.

Longer pull-up channel
   Raising the pull-up L to 0.25 to 0.5 um raised the DRV by about 40 mV at ff 100 C, so minimum L
   stays. NMOS off-current also rises with L in this kit (2.96 nA at 0.13 um against 20.6 nA at
   0.5 um, ff 100 C), so the storage NMOS stay at minimum L too.

DRV ramp too fast
   At 0.5 V/ms no cell flipped at ss 0 C, because femtoamp to picoamp subthreshold currents cannot
   move the storage nodes in time, and a 1 s ramp still read about 10 mV low. The drv bench ramps at
   50 mV/s. A 100 s ramp moves the result by only 1 to 3 mV.

DRV bench stalled mid-ramp
   "Timestep too small" appeared 7 to 9 s into the ramp on nodes fed through kit resistors, whose
   picosecond time constants double precision cannot resolve that far into the run. The supplies
   of the drv bench are driven directly and the held-low lines are tied to VSS.

Array layout
------------

Wire loads refused by LVS
   The first LVS of rs_array (``signoff run signoff/rs_array.toml --only drc,lvs``) refused the 96
   estimated wire loads (``cparasitic``) of the array schematic as ideal elements that no layout can
   hold. The generator now types out the 256 cells alone, and the wires come from the extracted
   layout.

Via at the end of a strap
   The same run found two M3.c1 errors at the bottom and top of the VSS strap, where the via2 of
   the outermost rails sat at the very end of the metal 3 line with no endcap. The straps now run
   0.3 um past the outer rails, and DRC is clean.

Macro runs seven times slower on the coupled extraction
   Magic's extraction of the array holds 8302 capacitors, 7452 of them between two signal nets
   (most under 0.05 fF, between a storage node and the lines that cross its cell). With it in the
   macro, ``read_access`` at ss 1.08 V took 875 CPU-s at 0 C and 677 CPU-s at 100 C, against about
   100 s on the schematic array, which would have put CI far past its hour. The same deck with
   every coupling capacitor taken to VSS at both ends took 99 CPU-s at 0 C. The access time was
   2.49 ns on the coupled netlist and 2.53 ns on the decoupled one, so the decoupled netlist is
   the slower of the two by 1.6%. The read bitlines couple mostly to their own WBLB track, which is
   held low during a read, and to the next RBL, which falls at the same time. The macro benches
   therefore simulate ``build/extracted/rs_array_decoupled.spice`` (``scripts/decouple.py``, run
   by ``make extracted``), and the array's own row ``array_read_bitline`` keeps Magic's coupled
   netlist.

Cell nets of the array inside the macro
   signoff renames a probe such as ``v(xarray.xr0c0.q)`` to the flat extracted net
   (``xarray.xr0c0_q``) where the deck instantiates the array itself. In the macro decks the array
   sits inside ``rsram`` (``xdut.xarray``), and the ``.ic`` preloads kept the schematic's name, so
   ngspice stopped on the first of them. ``benches/pattern.py`` now writes the macro's cell nets
   as the extraction names them (``xdut.xarray.xr0c0_q``), and ``benches/measure.py`` and
   ``benches/drv.py`` read either form.

Column
------

Column bench stopped at its last point
   "Timestep too small" appeared exactly at the stop time with TMAX 20 ps, whatever the stop time.
   TMAX 25 ps avoids it.

Measures invisible to the control block
   Results of netlist ``.meas`` lines were not visible as vectors in ``.control``, so the column
   bench takes its measures inside ``.control``.

Row decoder and sequencer
-------------------------

Shared output flip-flops
   Yosys merged the READY and ACC_EN flip-flops, and SLP_BL with REG_EN, and left port aliases that
   a SPICE subcircuit cannot express. The output flip-flops carry ``keep``, and the synthesis script
   fails unless every output is a flip-flop Q pin.

One-hot state
   One-hot coding gave 14 flip-flops and 598 transistors. Binary state (``-nofsm``) gives 11
   flip-flops and 502 transistors.

Slow word line after CLKD
   Four stages after CLKD (NAND3, two inverters, NOR) put the word line 0.33 ns behind CLKD at tt.
   One wide NAND3 of CLK, CLKD and the latched access now drives the phase line, in about 0.18 ns.

PCHB late at ss
   PCHB lagged SLP_BL by more than 0.7 ns at ss, which gave 19 column-bus errors in the rowdec bench,
   because a kit nor2_1 with weak series PMOS drove the bus inverter. nor2_2 and inv_2 pre-drivers
   fixed it.

CLKD margin at ff
   Two delay cells left only 0.25 ns of margin over the decode at ff for an address arriving at the
   edge. Three give 0.34 ns at ff 0 C.

RC delay for CLKD
   A poly resistor and MIM capacitor in place of the delay cells spread just as much between ss and
   ff, since both move with the corner, so the delay cells stayed.

Rail and regulator
------------------

Loop gain read zero at the VCELL port
   The feedback gate and the pass drain share VCELL, so a loop break there measured nothing. A
   small rsil link (about 25 Ohm) now separates the feedback gate (FB) from VCELL, and the stability
   bench injects across it.

Kit wire resistor refused
   The kit's ``Rparasitic`` has no form that the sign-off netlist reader accepts, so the sense link
   is an rsil.

Array operating point metastable
   With no help, every cell of the array settled at Q = QB of about 0.14 V in the operating point
   and drew crowbar current, 3.9 uA at ff 100 C against about 0.23 uA. ``.nodeset`` stopped
   converging beyond about 128 cells. The stability bench holds each storage node through 1 MOhm
   (open at AC) to a checkerboard while the operating point is found, which leaves at most 0.12 nA in
   a hold once the cells resolve.

Bias mirror current at ff 100 C
   Long mirror NMOS run at about 30 mV of Vgs there, where their current depends strongly on drain
   voltage, and the tail and sink came out at 1.8 to 2 times their ratio. A cascode mirror brings it
   to 1.37 times (sink 27 nA and tail 42 nA against 20 and 30).

Uneven trim step
   The TRIM1 step was 62 mV instead of 50 mV because the segments had different finger widths. All
   segments now use the same 0.3 um fingers.

Phase margin at ff 100 C
   With trim segments and a wide pair on the PG side the margin fell to 48 degrees. All trim moved
   to the feedback side, the pair went to L = 0.3 um at half the width, and the pass device and
   mirror shrank, which gives 61 degrees.

Tail headroom at ss 0 C
   The tail had 85 mV at ss 0 C. Input devices at L = 0.3 um, with their lower threshold, give
   175 mV.

Floating mirror with the regulator off
   A transient at ss 1.32 V stalled for more than 30 minutes with REG_EN low, because MIR floated. A
   pull-up on MIR fixed it.

Clamp too narrow
   The first clamp (0.3 um) ended the discharge at 0.95 V. At 2.2 um it ends at 0.473 V at ff
   100 C, 1.08 V, above the level.

Level error at ff 100 C
   With a pass-to-mirror ratio of 2 the level was 14.5 mV low at ff 100 C. A ratio of 4 puts the
   balance near 60 nA and the error at -6.8 mV.

Header restore against its leakage
   A header whose off-leakage stays under the 20 nA sink (24 um at L = 0.3 um, 17.6 nA at ff
   100 C) restores VCELL to within 20 mV of VDDR in 11.4 ns at ss 1.08 V 0 C, not within the 10 ns
   cycle that the plan asked. Off-leakage times on-resistance is about the same at any channel
   length. We kept the header, because the first access after wake comes two edges after the
   header turns on, and the wake bench reads correctly after it.

Whole macro
-----------

Operating point with the sparse solver
   The first whole-macro run spent more than four minutes in gmin stepping for its operating point,
   and a read bench of eight cycles ran for over eight CPU minutes. Every point's matrix factor was
   the cost. KLU (``.option klu``) finds the same operating point in about 9 s, and a cycle costs
   about 25 s at tt, most of it in device evaluation.

Loose solver tolerances gave false failures
   To save time the macro benches first ran with ``abstol=1e-10`` and ``chgtol=1e-13``. The
   retention bench then read back 384 wrong bits at tt 1.08 V after a 150 us hold, every cell of the
   inverse pattern turned over within a microsecond of the clock stopping at ss 1.32 V, the first read
   after wake failed at sf 1.08 V, and the function bench read 197 wrong bits at sf. Each case read
   back correctly with default current and charge tolerances, and the sf function case also with a
   0.1 ns step limit, so the failures came from steps that the loose tolerances let through, not from
   the circuit. The macro benches keep the default ``abstol`` and ``chgtol``, loosen only ``vntol``
   to 10 uV, and use the trapezoidal method, which took about 30% fewer time points than gear at the
   same tolerances. Default tolerances alone were not enough (next two notes).

Trapezoidal ringing in the hold
   With the pure trapezoidal method the retention bench stopped at ss 1.32 V with "timestep too
   small" on CLK 0.38 us into the hold, where the clock node rang by microvolts around zero as the
   step grew. ``xmu=0.45`` damped the method slightly, and the same hold then ran through.

Cells flipped when the step grew in a hold
   With default tolerances and ``xmu=0.45`` the retention bench read 232 wrong bits at tt 1.08 V:
   rows 1 to 15 of the checkerboard held its inverse before 1 us of the hold had passed, with the
   rail at 0.57 V, far above any cell's DRV. The step had doubled to 126 ns; the next one was cut
   to 32 ns and accepted with those storage nodes swapped and ringing by a millivolt from point to
   point. A swing of a few fF nodes is far below the 10 fC of charge that the step control counts
   (``chgtol``), and ``trtol=14`` made the same hold flip all 256 cells. The function bench at sf
   stopped at 391.5 ns with "timestep too small" in a sequencer gate. ``xmu=0.3`` cured both of
   these, but the next whole run flipped all 256 cells of the checkerboard at ss 1.08 V, 0.4 to
   1 us into the hold, and stopped the function bench at ff at 380.8 ns in the same gate. Gear,
   which does not ring, held the tt hold and ran the sf function bench through with no error, at
   about 1.3 times the run time. The macro benches use gear.

Whole CI over its hour
   The first whole CI run took 81 minutes. signoff runs the rows in the order of the limits, so the
   ten runs of the stretch row ``retention_trim_lower``, 11 to 19 CPU minutes each in the run before,
   start last and take two rounds of eight cores. With gear at default tolerances the next whole run
   took 83 minutes (commit c81c1e0), since one tt run of function or retention took 26 to 29 CPU
   minutes. A clock cycle of the whole macro costs about as much with or without an access, so the
   budget is counted in cycles. Each pattern is now its own run, no bench carries a cycle that its
   sequence does not need (reset takes no edge, and the clock stops right after the edge that enters
   RETAIN), and the stretch row reads two rows and checks every cell's nodes after wake instead of
   reading all sixteen.

Whole CI over its hour with the extracted array
   The ``.ci/run`` of commit e65b6ee, the first with the extracted array, took 61.6 minutes (3698 s)
   against 54.2 on the schematic array. The runs of ``signoff/rsram.toml``, packed without a gap,
   come to 57.7 minutes of eight cores, and the drawn array's own configuration adds one minute. Three
   attempts at the CPU, all run by hand on copies of that CI's decks:

   1. Coupling capacitors taken to VSS in the macro's copy of the extraction, which brought a
      ``read_access`` run from 875 to 99 CPU-s (the note on the coupled extraction above). Summing
      the original and the moved capacitors of each net into one (850 capacitors instead of 1700)
      changed the first 100 ns of ``function`` at tt by nothing beyond run-to-run scatter (134 and
      141 CPU-s, and 128 s on the schematic array with its estimated loads).
   2. The drv runs cost about 11 CPU-s more than on the schematic array, in the two passes that hold
      the array. Moving those passes last and giving them ``noopiter`` left them at 3 to 13 CPU-s
      each, and one sample of ff 100 C still fell into true gmin stepping (58 CPU-s), so the deck
      was left as it was. ``noopiter`` in the macro decks saves nothing either, since their operating
      point takes about 14 CPU-s.
   3. The retention runs at 0 C and 1.32 V (ss and sf) take twice the CPU of the others with as many
      time points. Run to 130 ns, 900 ns, 3 us and 20 us, the ss deck needs about 6,000 more Newton
      iterations than at 1.08 V, all between 130 and 900 ns, over seven accepted points of the hold,
      while the regulator's output climbs to VDDR with its pass device off. ``itl4=40`` gave the same
      count to the iteration, and ``abstol=1e-11`` 1.5% fewer, so neither was kept. The cause is not
      found.

   The next whole run, on commit 59b8e34 with the same benches and figures, took 51.8 minutes
   (3105 s) and 300 CPU minutes of macro runs against 354, so one whole run varies by about 15% on
   this machine. The budget holds with about 8 minutes to spare, less than that scatter allows for,
   and the churn at 0 C and 1.32 V is the first place to look for more.

One cluster of events a cycle
   Inputs that changed a setup time before each edge, while the latches were open, set off the
   decode in the middle of the low phase, apart from the edges. They now change right after the hold
   time, when the latches are closed, and the decode follows the falling clock. Only ``read_access``
   and the cycle after the stray address in ``function`` keep the 1.0 ns setup case.

Operating point with every cell preloaded
   With ``.ic`` on Q and QB of 256 cells the operating point took 33 s at tt, because ngspice visits
   every node for each ``.ic`` node at every iteration. ``.ic`` on Q alone preloads every cell just
   as well in 20 s. The first Newton attempt is still singular, at the noise node of a PSP device
   (``#NOI``), and falls back to gmin stepping. ``rshunt=1e15`` only moved the singular node.

Cells flipped inside one long step of a hold
   One trim step low at ss 1.08 V every stored 1 of the checkerboard read back as 0, with the rail
   at 0.443 V and a static DRV near 0.18 V. Saved nodes showed all 128 cells turning over inside
   one accepted 209 ns step, while the rail jumped 17 mV. A storage node holds under 1 fC, below the
   10 fC of charge that the step control counts, so Newton's landing in the other stable state was
   accepted. Every deck with a hold now caps the step at 100 ns and prints the smallest signed margin
   of probed cells, which turns negative on a flip. The same case then holds every cell with a margin
   of 443 mV (``signoff sim ... retention_low --corner ss --at vdd=1.08``, schematic). chgtol 1e-18 C
   also held the cells, at 3.8 times the CPU.

Timestep too small after the first edge at ss 1.32 V
   With the inverse pattern the retention benches drove every DIN high, since the stimulus inverted
   the data pins with the pattern. At ss 1.32 V that operating point fell through dynamic and true
   gmin stepping into source stepping, with a singular node inside a DIN drive resistor, and both the
   retention and the low-trim run then stopped 0.4 ns after the first edge with "timestep too small"
   on the VDDR source. Data pins now follow the pattern only in benches that write, and stay low
   elsewhere. Both runs then held every cell.

Timestep too small again once retention wrote
   Once the retention bench carried a write on the sleep edge, its data pins followed the pattern
   again, so with the inverse pattern every DIN was high through the operating point. The run at
   ss 1.32 V (``.ci/run`` of commit f9485b6) stopped 0.46 ns after the first edge with "timestep
   too small" on the VDDR source, as above. With DIN at 0 V through the operating point alone, the
   same run (``signoff sim signoff/rsram.toml retention --corner ss --at vdd=1.32 --at
   pattern=1``) stopped 0.39 ns after the third edge instead, on the VDD source, with every DIN
   high again after the write. DIN now carries its data level only from the hold time before a
   write to the hold time after it, and is parked at 0 V otherwise, in every bench.

Slow runs at ss 1.32 V
   The retention runs at ss and sf 1.32 V take 780 to 830 CPU s against 375 to 430 s at 1.08 V
   (``.ci/run`` of commit 3138704), with the same number of accepted time points. Newton needs about eight iterations a point there, against
   about four at tt, and a fifth of the points are rejected. Each run still stays well under the
   16 minutes that we allow one run, so this is not pursued further here.

Regulator level and DRV guard
-----------------------------

Level offset from the mirror
   With 0.15/0.13 um mirror devices the regulator's level moved with mismatch by a sigma of
   18.3 mV at ff 100 C and 20.0 mV at ss 0 C, as much as a trim step, and most of it came from the
   threshold mismatch of the mirror. The mirror is now 1.2/0.13 um and the pass device 4.8 um in
   four fingers, so the pass-to-mirror ratio stays 4. The tail has 6 units instead of 3, to keep
   the PG pole above the crossover against the larger gates on PG, and the input pair has twice
   its fingers, so its current density and the tail headroom do not change. L stays at 0.13 um in
   the mirror, because a longer L raises V_A and with it a loop gain that ff 100 C cannot take.

   =============================================== ==================== ====================
   Figure                                          0.15 um mirror,      1.2 um mirror,
                                                   3-unit tail          6-unit tail
   =============================================== ==================== ====================
   Level sigma, 16 samples, ff 100 C, code 1       18.3 mV              8.2 mV
   Level sigma, 16 samples, ss 0 C, code 2         20.0 mV              7.3 mV
   Phase margin, five corners at 0 and 100 C       61.1 deg (ff 100 C)  69.3 deg (ff 100 C)
   Lowest phase margin of 16 samples, ff 100 C     48.0 deg             61.3 deg
   Level error, five corners at 0 and 100 C        -6.8 to +5.2 mV      -2.1 to +8.7 mV
   Tail headroom, ss 0 C                           175 mV               177 mV
   Sleep ratio, ff 1.32 V 100 C                    0.289                0.328
   =============================================== ==================== ====================

   The figures come from ``signoff sim signoff/rsram.toml stability`` (``--samples 16`` at ff
   100 C and ss 0 C) on the trees of commits 61bb92f (before) and da40b86 (after), and from
   ``signoff sim signoff/rsram.toml sleep_current --corner ff`` on da40b86. The sleep ratio before
   is that of the ``.ci/run`` of commit 3138704. All of them are schematic.

   The retention bench still reads back every bit with the new sizes. At 1.08 V with pattern 0 the
   level error at wake is -3.5 mV at ff (-8.4 mV in the ``.ci/run`` of commit 3138704) and -0.2 mV
   at ss, the overshoot at most 0.13 mV, and the rail holds within 20 mV for 149.2 us at ff and
   58.3 us at ss (``signoff sim signoff/rsram.toml retention --corner ff`` and ``--corner ss``,
   each ``--at vdd=1.08 --at pattern=0``, on the tree of commit 5f5919f, schematic).

Level at light load
   With the tail doubled, PG meets MIR near 120 nA of pass current instead of 60 nA. Where the rail
   carries little current, PG sits close to VDDR, the mirror's output device leaves saturation and
   the level rises. At sf 100 C (38 nA) the level error is +8.7 mV with 29.7 dB of loop gain,
   against +1.6 mV and 38.4 dB before. A pass device of 2.4 um (ratio 2) keeps the balance near
   60 nA: level error -5.4 to +3.9 mV over the five corners, phase margin 63.9 deg at ff 100 C and
   57.2 deg at the lowest of 16 samples there (``signoff sim signoff/rsram.toml stability`` with
   that pass device on the tree of commit da40b86, schematic). We kept the ratio of 4. The level
   only errs upwards at light load, which costs no retention margin, and at ff 100 C, where the
   array loads the rail most, the ratio of 4 gives the higher level and the larger phase margin.

Stability operating point in the other state
   At ff 100 C with code 3 the stability bench found a rail at 0.454 V with 27.8 uA of pass
   current and a phase margin of -16 deg. Every cell held at 0 through its 1 MOhm hold on Q had
   settled with Q high instead, pulled down to about 0.2 V by the hold, and each hold drew about
   0.2 uA. At ff 0 C with code 2 the same bench was still in gmin stepping after 2.5 minutes. The
   bench now holds both nodes of every cell and starts Newton from the nominal level
   (``.nodeset`` on VCELL and FB). With a trial sizing, the nodeset alone still left one of 16
   samples at ff 100 C at 64.5 uA, which the second hold cured, so we keep both. The two cases now
   give 0.4892 V, 275.6 nA and 66.2 deg, and 0.4632 V, 25.6 nA and 80.2 deg. The row
   ``regulator_pass_current`` fails the bench when the pass current leaves 10 to 400 nA: half the
   sink at the bottom, and the array's sleep leakage at ff 100 C plus the sink (258 nA, and 302 nA
   at the highest of 16 samples) with room above it. On the tree of commit 61bb92f it reads
   27808 nA in the failing case. Figures from ``signoff sim signoff/rsram.toml stability --corner
   ff --at temp=0,100 --at trim_code=0,1,2,3`` on the tree of commit da40b86, schematic.

DRV guard against the nominal level
   The drv bench subtracted the worst DRV from the nominal level of the trim code, while the
   regulator's own level moves with mismatch by about a trim step. A drv run now holds the
   regulator, the rail and the 16-cell column, and all of them draw their mismatch in the same
   sample. Two level passes raise REG_EN with the rail 60 mV above the nominal level, at VDDR
   1.08 and 1.32 V, so the sink brings the rail down onto the level, and read it after 80 us.
   The four DRV passes then ramp the rail as before from a source that the deck attaches in those
   passes alone. The guard at each supply is the level less the worst DRV at that supply.

   signoff keeps a run's draws across ``alterparam`` and ``reset`` only while every pass has the
   same devices in the same order. The ramp source is the only element that some passes lack, and
   it draws nothing. In one run, the level read twice came out the same to the last printed digit, and so did the
   waveforms of a DRV pass repeated after it. The regulator's bias node read the same in a level
   pass and a DRV pass with the source placed ahead of the regulator.

   ======== ===================== ===================== ============= ============
   Corner   Level at 1.08 V       Level at 1.32 V       Worst guard   Sample
   ======== ===================== ===================== ============= ============
   ss 0 C   445.7 to 472.5 mV     445.6 to 472.5 mV     267.0 mV      3
   ss 100 C 452.0 to 478.7 mV     451.6 to 478.4 mV     270.2 mV      21
   ff 0 C   427.5 to 454.2 mV     427.4 to 454.2 mV     237.5 mV      14
   ff 100 C 439.9 to 468.5 mV     445.8 to 476.9 mV     239.8 mV      3
   ======== ===================== ===================== ============= ============

   Every smallest guard falls at 1.32 V. The cells' smallest margin in the level passes was
   427.3 mV (ff 0 C), and one run took 5.3 to 6.9 CPU-s of analysis at ss 0 C. Figures from
   ``signoff sim signoff/rsram.toml drv``, 32 samples at each corner, on the tree of commit
   e5acffb, schematic.

Level at the column's load
   The drv bench loads the rail with 16 cells instead of 256. At ff 100 C the rail's current then
   falls to about 25 nA, far below the balance of the mirror, and the level sits well above its
   value in the macro. A trial deck that added the rest of the array to the level passes, after
   every device that draws, kept every DRV of the same samples to the last digit, and put the
   level 22.5 to 36.8 mV lower at 1.32 V and 19.1 to 28.1 mV lower at 1.08 V in 25 samples at
   ff 100 C. The smallest guard of those 25 was 212.5 mV, against 239.8 mV with the column alone.
   The same comparison gave 13 mV with a 2.4 um pass device (ratio 2, on the tree of commit
   da40b86) and 8 mV with the former sizing (commit 61bb92f with this bench). The trial's level
   passes cost about 20 CPU-s each against 2, and 7 of 32 samples stopped with "timestep too
   small" on REG_EN within the first 100 ns. The next two notes give the cause and the bench that
   now loads the level passes with the array. Figures from
   ``signoff sim signoff/rsram.toml drv --corner ff --at temp=100``, 32 samples, with and without
   ``--at array=1`` (the trial) on the tree of commit e5acffb, schematic.

Rail restore and a stopped clock
--------------------------------

The figures in this section come from schematic simulation of the rail, regulator and array (or the
whole macro where a macro bench is named) on the tree of the commit that added this section.

READY before the rail was restored
   READY rises at the clock edge after the one that turns the header on, and the 24 um header took
   10.3 ns from HDR_OFF at ss 1.08 V 0 C to bring VCELL within 30 mV of VDDR (rail block bench), so
   READY rose on a rail that was still short. A second WAKE cycle is not an option, because SLEEP
   falling just after an edge would then take wake past 30 ns. The header is now 40 um at L = 0.3
   um, and its gate pull-down is 2 um. From HDR_OFF falling, the rail block bench now restores in
   6.5 ns at ss (``signoff sim signoff/rsram.toml rail --corner ss``). The wake bench takes the
   restore from the edge that turns the header on to the edge that raises READY, worst over its four
   releases:

   ====== ============== ====================== =========
   Corner Restore (ns)   Margin to READY's edge Wake (ns)
   ====== ============== ====================== =========
   ss     6.90           3.10                   19.99
   fs     6.75           3.25                   19.93
   tt     5.24           4.76                   19.89
   sf     5.14           4.86                   19.93
   ff     4.35           5.65                   19.84
   ====== ============== ====================== =========

   Each line is ``signoff sim signoff/rsram.toml wake --corner X``, whole macro. Every run read the
   first word after READY without error. The fs, tt, sf and ff lines were run before the switch-gate
   driver and the interlock pull-ups were made smaller (see "Timer leakage in sleep"), which added
   0.08 ns to the restore at ss.

Header leakage budget
   The header must leak less than the array's sleep current plus the 20 nA sink, or the pass device
   cuts off and the rail floats up. The note "Header restore against its leakage" held it under the
   sink alone. The header block
   bench (``benches/blocks/header.sp``) holds the rail and the array at the level on separate
   sources and reads the header's drain current and the array's current. The budget binds at sf
   100 C, where the fast PMOS header leaks while the slow NMOS array draws little:

   ====== ====== ====== ================ =============== ============
   Corner Temp   VDDR   Header (nA)      Array (nA)      Ratio
   ====== ====== ====== ================ =============== ============
   sf     100 C  1.32 V 14.9             13.1            0.45
   sf     100 C  1.08 V 14.6             23.0            0.34
   tt     100 C  1.32 V 7.8              30.8            0.15
   ff     100 C  1.32 V 28.4             235             0.11
   ss     100 C  1.32 V 2.07             -1.40           0.11
   ====== ====== ====== ================ =============== ============

   The ratio is the header current over the array current plus 20 nA. A negative array current
   means that the array feeds the rail. The ratio stays below 0.011 at every corner at 0 C and at
   tt 27 C. Each line is
   ``signoff sim signoff/rsram.toml header --corner X --at temp=0,100 --at vdd=1.08,1.32``.

Discharge left on by a stopped clock
   An integrator's clock gate may stop the clock in DISCHARGE, which holds DIS high. The clamp is no
   floor, since it still carries about 10 uA at the level at ff 100 C. With DIS held high for
   20 us the rail fell to 0.292 V at ff 1.08 V and 0.320 V at fs 1.08 V, and 13.2 uA and 12.5 uA
   flowed from VDDR through the pass device and the clamp (``benches/discharge.sp`` on the 24 um
   rail). Even ss and sf at 1.32 V fell 25 and 53 mV below their level and drew 0.93 and 1.89 uA.

   The switch now takes its gate from a timer inside rs_rail. While DIS is high, 1 pF charges
   through about 95 kOhm of rhigh, and an inverter with a weak PMOS load ends the pulse once that
   node passes about an NMOS threshold. The timer resets as soon as DIS falls. The sense trips
   early where the NMOS is fast, and rhigh falls with temperature, so the pulse is shortest where
   the clamp is fastest: 26 ns at ff 100 C 1.08 V, 40 ns at fs 100 C and 83 ns at ss 0 C 1.32 V. A
   running clock still ends the discharge at 40 ns wherever the timer is longer. At ff the
   retention bench now ends DISCHARGE at 0.540 V instead of 0.479 V and still holds 147 us of its
   150 us hold within the band (``signoff sim signoff/rsram.toml retention --corner ff --at vdd=1.08
   --at pattern=0``, whole macro). At ss 1.32 V, the slowest settle, the discharge still ends on the
   clock at 0.656 V and the settled hold is 54.8 us, as before (the same command with ``--corner ss
   --at vdd=1.32``). Both runs read back every bit, with cell margins of 429 and 461 mV.

   The kit's resistor and capacitor corners move the pulse whatever the MOS corner, and the sign-off
   corners pair ff only with the fast ones. We therefore reran the discharge deck of ff and fs at
   1.08 V with ``res_wcs`` and ``cap_wcs`` swapped in (the run folder's ``run.sp`` in ngspice). At ff
   the pulse grows to 51.4 ns and the rail ends it at 0.467 V, 30 mV above its level, and at fs to
   53.2 ns, ending at 0.490 V against 0.4625 V. With ``res_bcs`` and ``cap_bcs`` at ss and sf 1.32 V
   the pulse is still 42 and 41 ns, so a running clock sets the discharge there too.

   With DIS held high for 20 us and then released, the discharge bench gives at every corner:

   ====== ====== ============ =================== ==================== ===========
   Corner VDDR   Lowest rail  Below its level     Stuck over settled   Cell margin
   ====== ====== ============ =================== ==================== ===========
   ff     1.08 V 0.429 V      8.4 mV              -5.9 nA              429 mV
   ff     1.32 V 0.431 V      6.9 mV              -7.1 nA              431 mV
   fs     1.08 V 0.462 V      0.3 mV              -1.3 nA              462 mV
   fs     1.32 V 0.463 V      -0.2 mV             -1.6 nA              463 mV
   tt     1.08 V 0.465 V      -27.1 mV            0.2 nA               465 mV
   tt     1.32 V 0.484 V      -46.8 mV            0.3 nA               484 mV
   ss     1.08 V 0.500 V      -37.3 mV            0.5 nA               500 mV
   ss     1.32 V 0.515 V      -52.3 mV            0.5 nA               515 mV
   sf     1.08 V 0.489 V      -26.5 mV            0.3 nA               489 mV
   sf     1.32 V 0.507 V      -44.5 mV            0.4 nA               507 mV
   ====== ====== ============ =================== ==================== ===========

   Each line is ``signoff sim signoff/rsram.toml discharge --corner X --at vdd=1.08,1.32``. The
   rail's lowest point at ff is the regulator's own level, about 8 mV low there, and no corner
   undershoots it. At the slow corners the rail is still settling from above when the run ends.

   A clamp that is a true floor would have to pass under about 20 nA at the level at ff 100 C,
   nearly three decades less than now, or roughly a quarter of a volt more threshold. With the
   clamp's threshold moving about 0.2 V between ff 100 C and ss 0 C, it would leave the slow
   corners far above their level after any discharge, so we timed the pulse instead. A discharge
   that ends on the regulator's own comparison with VREF would not depend on a timer at all, but it
   needs a change in rs_reg.

Timer leakage in sleep
   The first cut of the timer and interlock raised the sleep current at ff 1.32 V 100 C from 0.347
   to 0.390 uA (sleep ratio 0.315), because a 3 um PMOS driving the switch gate and 2 um interlock
   pull-ups sit off across the full supply through the whole sleep. At 1 um each the sleep current is
   0.374 uA and the ratio 0.305 (``signoff sim signoff/rsram.toml sleep_current --corner ff``, whole
   macro). The header's own leakage does not add to it, since the regulator's pass device carries that
   much less.

Level at the array's load
   A drv run now reads the regulator's level with the whole array on the rail, as in the macro. Two
   passes with the column alone find the level at the column's load as before, from 60 mV above
   the nominal level with REG_EN rising. Two more passes add ``rs_array``, its word lines and
   bitlines on VSS. They take the level from the operating point of the closed loop, with REG_EN
   high and Newton started from the column's level (``.nodeset`` on VCELL and FB, as in the
   stability bench), and then hold it for 8 us. The settle check asks for less than 0.25 mV over
   the last 5 us, the 50 uV/us of the former 1 mV over 20 us. Every cell of the array's passes is
   preloaded by ``.ic`` on its low node alone (the array as a checkerboard), so that its high node
   follows the rail. An ``.ic`` on the high node would pin it away from the rail and feed current
   into the rail through the pull-up in the operating point.

   The DRV passes leave the array out. It is the last instance of the deck, so the regulator, the
   rail and the column draw the same mismatch in every pass. At ff 100 C sample 1 the four DRV
   waveforms were byte for byte the same as in a run without the array in any pass, and the
   array's pass at 1.08 V, run twice, read 434.182 mV both times.

   Two transient approaches were tried first and dropped, each with 12 us passes, because a pass of
   the column's 80 us costs about 25 CPU-s with the array at ss 0 C. With REG_EN rising and the rail
   5 mV above the column's level, the regulator's turn-on lifted the rail by up to 12 mV at ss 0 C,
   which the 20 nA sink needs more than 6 us to remove, and 5 of 24 samples failed the settle check.
   With REG_EN high from the start, both samples at sf 100 C still moved 5.7 to 9.3 mV over the last
   5 us, and one of two at ss 100 C 0.33 mV. There the loop carries little current, and the array's
   few nanoamps lower the level by about 20 mV (500.4 to 480.6 mV at 1.08 V, sf 100 C sample 1),
   which the rail approaches slowly.

   ======== ===================== ===================== ============= ======== ============
   Corner   Level at 1.08 V       Level at 1.32 V       Worst guard   Sample   CPU a run
   ======== ===================== ===================== ============= ======== ============
   ss 0 C   445.7 to 472.5 mV     445.6 to 472.5 mV     267.0 mV      3        13.3 to 57.5 s
   ff 100 C 417.5 to 445.0 mV     418.8 to 446.3 mV     211.7 mV      14       11.1 to 22.1 s
   ======== ===================== ===================== ============= ======== ============

   Both smallest guards fall at 1.32 V. At ff 100 C the array lowers the level by 19.1 to 28.7 mV
   at 1.08 V and 22.6 to 38.5 mV at 1.32 V, and the worst guard drops from 239.8 mV to 211.7 mV.
   At ss 0 C the levels and the worst guard are those of the column alone. In sample 1 the guard
   is 186.8 mV at fs 100 C (level 473.6 and 474.1 mV, 5.1 and 4.4 mV under the column's), 193.5 mV
   at fs 0 C, 350.4 mV at sf 100 C and 350.7 mV at sf 0 C, all at 1.32 V. Every level pass drifted
   by less than 0.1 uV over its last 5 us, and the smallest signed margin of the column and the
   four probed array cells in the level passes was 417.2 mV (ff 100 C). CPU is the analysis time
   of all eight passes, and its mean was 15.8 s at ff 100 C and 19.7 s at ss 0 C. The operating
   point of the closed loop sets the spread. At ss 0 C sample 28 it took 2,546 iterations of gmin
   stepping (41.5 CPU-s at 1.32 V) against about 100 in most samples, and 4 of the 32 runs there
   took more than 22 s.
   Figures from ``signoff sim signoff/rsram.toml drv`` with 32 samples (``--corner ff --at
   temp=100`` and ``--corner ss --at temp=0``) and with 2 samples (``--corner fs,sf --at
   temp=0,100``) on the tree of commit 27c5241, schematic.

Timestep too small with the array on the rail
   The trial that first put the array on the rail held each of its cells through 1 MOhm on both
   nodes. Rerun at ff 100 C on the tree of commit e5acffb with ``--at array=1``, sample 5 of the 11
   that ran failed. At 1.08 V plain Newton converged from zero to an operating point
   with every array cell between its states (Q near 0.1 V and QB near 0.36 V for a stored 1), each
   cell fighting its holds, and VSS carried 193 uA instead of 0.4 uA. The first time step then
   failed with "timestep too small" on REG_EN, the first node of the circuit, not because of the
   REG_EN edge. Preloading each cell by ``.ic`` forces it into its state in the operating point,
   and every run above went through. The operating point with 256 ``.ic`` nodes then took
   about 12.5 CPU-s at ss 0 C, most of each iteration going to the ``.ic`` rows under ngspice's
   SPARSE solver, after a plain Newton attempt that fails there in every pass. ``.option klu
   noopiter`` brings it to 1.7 s. It applies to the DRV passes too, which moved the worst DRV of
   ff 100 C sample 1 by 0.02 mV against the former bench.

Timestep too small in a ramp pass at sf 0 C
   The first whole ``make trim`` (320 runs on the tree of commit ef4852c) stopped in one sample,
   sf 0 C sample 29, in the DRV ramp at 1.32 V and a stored 1, with "timestep too small" on a
   storage node 8.24 s into the ramp, with the rail near 90 mV, where a cell was flipping. The same
   deck went through with ``.option klu`` alone, and also with SPARSE and noopiter, and gave the
   same DRV within 0.2 mV (113.7 and 120.0 mV, guard 317.6 mV at code 1), so noopiter with KLU was
   the cause. An option set in one pass stays set after ``reset``, so it cannot be kept to the
   array's operating point alone. The deck now uses KLU without noopiter, which costs about 10 CPU-s
   more in the operating point with the array at sf 0 C, and ``make trim`` was run again.

Layout rules
------------

Wide-line spacing missed between two wide lines
   The kit's KLayout DRC deck (5.16 Metal1, 5.17 Metaln and 5.25 TopMetal2) checks M1.e, M1.f,
   Mn.e, Mn.f and TM2.bR as the separation of the layer from its own wide part. With the default
   shielding, the edge of a wide line hides itself, so a gap between two lines that are both wide is
   never reported. Two 0.4 um Metal1 lines 0.2 um apart gave no M1.e marker in KLayout 0.30.8, while
   a 0.4 um line beside a 0.2 um line gave one. ``scripts/layout_rules.py`` runs a space check of the
   whole layer instead and keeps each pair whose wide part faces the other edge over more than the
   rule's run, and its test of two wide lines expects one place.

Model and sleep economics
-------------------------

Break-even far beyond its goal at tt 100 C
   The model bench at tt 100 C (``signoff sim signoff/rsram.toml model --corner tt --at temp=100``
   on the tree of commit 7fd3f9f) gave a break-even sleep time of 691 us against the stretch goal
   of 100 us, and 150 to 230 us had been expected. The array draws 168 nA awake there, and asleep
   the array still draws 38 nA at the level while the regulator and rail draw 106 nA and IBIAS
   11 nA, so sleep saves only 12 nA against about 9 pJ for one sleep and wake. The regulator's
   share is set by the 6 x IBIAS tail, which keeps the pass gate's pole above the loop crossover at
   ff 100 C, and by the 2 x IBIAS rail sink, which keeps the pass device conducting where the
   header leaks more than the array. No fix is made. A bias that tracks the array's leakage would
   cut the regulator's current at tt, and would need its own review of the phase margin at ff 100 C.
   The stretch row stays printed with its figure.

Typical sleep figures from a rail that had not settled
   The README's typical sleep figures (0.0438 uA asleep at tt 27 C, a ratio of 3.97) came from an
   older tree with a three-unit regulator tail, averaged over the last 10 us of a 40 us settle.
   At tt 27 C the rail was still about 50 mV above its level there, falling at the rate that the
   2 x IBIAS sink draws from the decap, with the pass device off, so the window saw the sink and
   not the regulator. The settle is now 150 us and the row ``sleep_rail_drift`` fails any run
   whose rail moves more than 1 mV over the window. Settled, the same bench at tt 27 C
   (``signoff sim signoff/rsram.toml sleep_current --corner tt`` on commit 30f36f5, schematic
   periphery with the extracted array) read 0.0997 uA asleep, a ratio of 8.66, with the rail
   moving 0.00002 mV over the window.

Planted faults
--------------

A regulator slip that lowered the sleep current
   The first candidate for the planted fault at sleep_ratio typed the six mirror units of the
   regulator's tail at L = 0.2 um instead of 2 um, expecting about ten times the tail current. In
   a run of the sleep bench at ff 1.32 V 100 C the sleep current fell instead, from 0.42 uA to
   0.37 uA, a ratio of 0.30 that still meets the row. So the short units carry less than the 2 um
   reference at the same gate voltage, which points to a higher threshold at short channel length
   (not looked into further). The planted fault types the
   bias diode itself at 20 um, which raises every mirror's current, and the same run read a ratio
   of 0.56.

Array bitlines
--------------

Read bitline driven past VDD by its own write bitline
   In the third design review, a write of alternating words on Magic's coupled extraction
   took the read bitline of a column that writes 0 to 1.83 V at ff 1.32 V 100 C as its WBLB rose.
   Of RBL's 13.8 fF, 8.5 fF went to the WBLB track of its own column, 0.31 um away on Metal3, and
   1.3 fF to the next column's RBL. The precharge was off whenever the DIN latch was shut, so RBL
   floated through every write, and nothing static lay between the two tracks. With the precharge
   held on through the writes, ``array_write_read`` on the old layout still read RBL 118 mV over
   VDD at tt, 94 mV at ss and 131 mV at ff, and a read 1 beside two read 0s drooped to 1.03 V at
   ss 1.08 V. Each cell now runs a VSS shield on Metal3 between WBLB and RBL and a second VSS track
   on the edge that a mirrored pair of columns shares. RBL jogs on Metal2 to its track between them,
   and both VSS tracks are tied to the cell's rail at its foot, so the pitch is unchanged. RBL now
   couples 1.8 fF to WBLB, 0.28 fF to the next RBL and 7.7 fF to the shield (an extraction with
   the shield labelled on its own), and carries 22.6 fF in all. The overshoot fell to 25 to 28 mV
   at the three corners, and a read 1 no longer droops below VDD. The larger bitline slowed
   ``array_read_bitline`` from 0.401 ns to 0.582 ns at ss 100 C, within its 1.0 ns.

Rail restore at 100 C
---------------------

Restore margin short at ss 100 C
   The row wake_restore_margin ran ss at 0 C alone, where the 40 um header left 2.82 ns between the
   restored rail and the edge that raises READY. A wake run at ss 1.08 V 100 C (``signoff sim
   signoff/rsram.toml wake --corner ss --at temp=100`` on an earlier tree) read a restore of 8.27 ns
   and a margin of 1.73 ns against 2 ns, with READY at 19.99 ns and the first read correct. The
   header is weakest at ss 100 C, and no corner of the specification runs it there. Of the
   crossings in doc/corners.rst, only ss_hot restores more slowly than ss 0 C in the rail block
   bench (7.6 against 6.6 ns, ff_low_hot 5.0 ns), so the own row wake_restore_margin_hot runs the
   wake bench once more, at ss 100 C.

   The header is now 48 um (12 fingers of 4 um) at L = 0.3 um. The rail block bench now takes the
   restore as one trigger and target, because two absolute times near 250 us kept only 0.1 ns, and
   it prints the peak VDDR current in the restore (in-rush):

   ========= ============== ============== ============== ==============
   Crossing  Restore, 40 um Restore, 48 um In-rush, 40 um In-rush, 48 um
   ========= ============== ============== ============== ==============
   ss_cold   6.77 ns        5.78 ns        2.05 mA        2.44 mA
   ss_hot    7.78 ns        6.67 ns        1.82 mA        2.17 mA
   ff_cold   3.88 ns        3.33 ns        4.60 mA        5.45 mA
   ========= ============== ============== ============== ==============

   Each line is ``signoff sim benches/crossings.toml rail --corner X --at temp=T --samples 0``, with T
   the crossing's temperature. The in-rush grows by 1.19 at most, within the width ratio of 1.2. The
   2 um gate pull-down stays, because the header gate still reaches half supply 0.32 ns after HDR_OFF
   at ss 0 and 100 C, against 0.31 ns with 40 um (the run folder's deck in ngspice, with
   v(xrail.hg) saved). In the whole macro:

   ========= ============ ====================== ========= ==========
   Corner    Restore (ns) Margin to READY's edge Wake (ns) First read
   ========= ============ ====================== ========= ==========
   ss 0 C    6.12         3.88                   19.99     0 errors
   ss 100 C  7.04         2.96                   19.99     0 errors
   ========= ============ ====================== ========= ==========

   The ss 0 C line is ``signoff sim signoff/rsram.toml wake --corner ss`` and the ss 100 C line the
   same with ``--at temp=100``. Note that ``--corner ss`` alone now starts the 100 C run too, because
   the new row adds it. The other corners of the row were not rerun.

   The wider header leaks more into the rail in sleep, and the regulator's pass device carries that
   much less. The header bench (``signoff sim signoff/rsram.toml header --corner ff,sf --at temp=100
   --at vdd=1.32``) reads 34.1 nA against 28.4 nA at ff 1.32 V 100 C, a ratio of 0.134 to the array's
   235 nA plus the 20 nA sink, and 17.9 nA against 14.9 nA at sf, where the ratio rises from 0.47 to
   0.56. The lowest pass current of the stability bench falls from 19.5 to 19.0 nA (ss 100 C, all
   corners at 0 and 100 C). The sleep bench at ff (``signoff sim signoff/rsram.toml sleep_current
   --corner ff``) reads a ratio of 0.344 and 0.422 uA, the figures of the README's CI run, with the rail at 0.4358 V and a drift
   of -0.0001 mV over the last 10 us.

Discharge bench hung at its operating point
   With the 48 um header, the discharge bench at ff 1.32 V 100 C (``.ci/run`` of commit f9485b6)
   stayed in dynamic gmin stepping for more than 14 CPU minutes, where it had taken 30 s in all.
   The same deck with the 40 um header, or with KLU in place of SPARSE, found the operating point
   at once, and with KLU it read 1.70 mV below the level against 1.84 mV for the 40 um header. The
   deck now uses KLU, as the macro decks do.
