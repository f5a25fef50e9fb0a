Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the specification and
the plan, and again later with three more cases. After the whole macro worked at every corner, the
schematic macro was read and rerun at corners, and the resulting plan changes were reviewed once more
(R and A rows). Each finding below was shown with a concrete failing
case. The table gives the fix that the design carries and the bench or test that covers it. A bench
named here prints the figure at every corner that its row runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A discharge clamp sized to land the rail on its level at ss dips 150 mV or more below it at
       ff, under the worst DRV, because the clamp's Vgs moves about 0.2 V across corners.
     - blocking
     - The clamp is sized so that the fastest corner still ends at or above the level, and a rail
       sink of 2 x IBIAS in the regulator brings the rail down the rest of the way.
     - ``retention`` prints ``rail_after_discharge_v`` and ``rail_min_v`` beside ``errors`` and
       ``settled_hold_us``.
   * - DR2
     - A rail restored from below overshoots by most of its deficit, because the OTA slews the pass
       gate slowly, and a PMOS pass cannot pull it back.
     - blocking
     - The rail only ever approaches the level from above, through the sink.
     - ``retention`` prints ``overshoot_mv`` after settling.
   * - DR3
     - Over four decades of pass current the low OTA gain moves the level by 22 mV or more.
     - blocking
     - The sink sets a 20 nA floor on the pass current. Trim steps are centred so codes 1 and 2
       carry little PTAT error.
     - ``retention`` prints ``level_error_mv``; ``stability`` prints ``dc_level_v`` and
       ``level_error_mv`` at 0 and 100 C.
   * - DR4
     - At sf 0 C the header leaks more than the array draws in sleep, so the pass cuts off and the
       rail climbs with nothing to pull it down.
     - serious
     - The 20 nA sink exceeds the header's leakage at every corner, so the pass always conducts.
     - ``stability`` prints ``pass_current_na``, which the row ``regulator_pass_current`` holds
       between 10 and 400 nA at every corner, 0 and 100 C.
   * - DR5
     - ACC_EN and SLP_BL change inside the word-line phase, so the access at the SLEEP edge gets a
       runt word line, and an access held while READY was low runs at the WAKE to ACTIVE edge.
     - serious
     - Both pass through latches in the row decoder that are open only while CLK and CLKD are low.
     - ``wake`` presents a write while READY is low and reads the row back (``first_read_errors``).
   * - DR6
     - With 0.5 ns of setup the old row's word line fires for about 0.1 ns at ss 100 C.
     - serious
     - Setup is 1.0 ns, and word lines open on CLKD, which tracks latch plus predecode.
     - ``read_access`` changes ADDR, CE and WE exactly one setup time before every edge, and so
       does the cycle after the stray address in ``function``; the ``rowdec`` block bench prints the
       CLKD margin and counts wrong word lines.
   * - DR7
     - An output latch open in every high phase shows the precharged bitline during writes, and a
       discharging read can cross DOUT twice.
     - serious
     - The latch opens only on a latched read. Read access is taken at the last DOUT crossing
       before CLK falls.
     - ``function`` checks DOUT in every cycle after the first read, including the write of row 0
       between the reads of rows 1 and 0; ``read_access`` takes the last crossing.
   * - DR8
     - CI was costed at 2,100 devices without the stretch run or the model's second run, about 48
       minutes on 8 cores before faults.
     - serious
     - Each pattern is its own run, preloaded by ``.ic``. Circuit faults aim at short rows. The CPU
       budget is set in clock cycles (A1).
     - ``.ci/run`` prints the wall time of each signoff run; the README records each bench's CPU
       time at tt.
   * - DR9
     - Break-even sleep time at tt 100 C is about 150 to 230 us against the 100 us stretch row,
       since each wake recharges 10 pF and the regulator's own current eats most of the saving.
     - serious (stretch)
     - None within this architecture. The row stays printed with its figure.
     - The model's ``break_even_us`` (not built yet).
   * - DR10
     - Counting the periphery's leakage on VDD in the sleep figure misses the row.
     - serious
     - The figure is I(VDDR) plus the IBIAS current. The periphery leakage is printed beside it.
     - ``sleep_current`` prints ``sleep_ratio`` and ``vdd_sleep_leak_ua``.
   * - DR11
     - At ss 0 C the input pair takes most of the rail, which leaves 60 to 80 mV for the tail.
     - serious
     - Wider input devices and at least 100 mV of tail headroom at the lowest code used.
     - ``stability`` prints ``tail_drain_v``.
   * - DR12
     - The word lines closed on CLKD, a delay after CLK falls, while the address latches opened at
       CLK's fall. An address moved after the hold time reached the decode while the word line was
       still open, and a write could land in a row that was never accessed.
     - serious
     - Word lines, WEN and REN are gated by CLK AND CLKD, so they close at CLK's fall. The input
       latches open only when CLK and CLKD are both low, and precharge starts with them.
     - ``function`` moves the address to the previous row right after the hold time of its last
       write, with CE and WE still asserted before an idle cycle, and reads that row back.
   * - DR13
     - The n-wells sit on VDDR, so the pull-up sees about 0.24 V more body bias at 1.32 V than at
       1.08 V, which raises the DRV of a mismatched cell, while the drv row only varies
       temperature.
     - serious
     - The drv bench runs each sample with the n-wells at 1.08 V and at 1.32 V and reports the
       smaller guard. The trim search is to do the same.
     - ``drv`` (``guard_mv``).
   * - DR14
     - SLEEP falling just after an edge in DISCHARGE went through an extra cycle with DIS low
       before WAKE, which made wake 30.4 ns against the 30 ns limit.
     - serious
     - BLOCK, OPEN and DISCHARGE go straight to WAKE. The header gate in the rail is HDR_OFF OR
       DIS, so the header cannot turn on before DIS is low.
     - ``wake`` releases SLEEP 0.3 ns after the edge that enters BLOCK, OPEN, DISCHARGE and RETAIN
       and prints the worst ``wake_ns``.
   * - R1
     - One trim step low at ss 1.08 V, with the rail settled at 0.443 V, every stored 1 of the
       checkerboard read back as 0. All 128 cells flipped inside one accepted 209 ns step of the
       hold, and the rail jumped 17 mV in the same step. A storage node holds under 1 fC, below the
       10 fC that the step control counts, so the flip was never seen by it.
     - blocking
     - Every deck with a hold bounds the step at 100 ns (TMAX). chgtol 1e-18 C also held the cells,
       but at 3.8 times the CPU, because it tightens every device charge in the clocked parts too.
     - ``retention``, ``retention_low``, ``wake`` and ``sleep_current`` print ``margin_mv``, the
       smallest signed cell margin over the run. The failing case reruns as ``retention_low`` at ss
       1.08 V.
   * - R2
     - 16 mismatch samples of the regulator's operating point at code 1 gave a level sigma of
       18 to 20 mV at ff 100 C and ss 0 C, about one trim step, from the 0.15/0.13 um mirror PMOS.
       The DRV guard subtracted the worst DRV from the nominal level of the code.
     - serious
     - Mirror 1.2/0.13 um and pass device 4.8 um, so the pass-to-mirror ratio stays 4, input pair
       doubled and the tail raised from 3 to 6 units for the added gate capacitance (A3). The
       sigma is now 8.2 mV at ff 100 C and 7.3 mV at ss 0 C. A drv run holds the regulator, the
       rail, a 16-cell column and the array, and takes the level of its own mismatch sample at
       VDDR 1.08 and 1.32 V, at the load of the whole array.
     - ``drv`` prints both sampled levels beside ``guard_mv``; ``stability`` prints the phase
       margin at the new sizes at every corner, 0 and 100 C.
   * - R3
     - READY rose one cycle after the header turned on, while at ss 1.08 V 0 C VCELL was still at
       1.029 V 9.3 ns later.
     - serious
     - Header 40 um (was 24 um) with a 2 um gate pull-down. VCELL is within 30 mV of VDDR 6.9 ns
       after the header turns on at ss, 3.1 ns before the edge that raises READY. A second WAKE
       cycle was not an option, because it breaks the 30 ns wake limit.
     - ``wake`` prints ``restore_ns`` and ``restore_margin_ns`` at every corner, held at 2 ns or
       more by the row ``wake_restore_margin``.
   * - R4
     - The trim step is proportional to absolute temperature, because each code scales the
       feedback side of the input pair, which shifts the level by n Vt ln 2 in weak inversion.
     - minor
     - Not made flat in this revision. The resized pair (R2) gives steps of 19.6 mV at ss 0 C to
       27.1 mV at fs 100 C, outside 25 mV within 3 mV at 0 C. A flat step needs a trim that is not
       a ratio of weak-inversion devices, for example a divider in the reference path, which is
       more than a small change. The measured level of every code at 0, 27 and 100 C is published
       in the README and ``doc/trim_levels.rst``, and the deviation stands in the pending list.
     - ``make trim_levels`` runs ``stability`` at every corner, 0, 27 and 100 C and every code.
   * - R5
     - At ff 100 C with code 3 the stability operating point held the rail at 0.454 V with 27.8 uA
       of pass current and a phase margin of -16 deg. Every cell held at 0 through its hold on Q
       alone had settled the other way. At ff 0 C with code 2 it hung in gmin stepping.
     - minor
     - The bench holds both nodes of every cell and starts Newton from the nominal level. The
       failing case now gives 0.489 V, 276 nA and 66 deg. The drv bench and the trim search take
       the level after REG_EN rises in a transient, and with the array from an operating point
       started at that level and held for 8 us.
     - The row ``regulator_pass_current`` fails the stability bench outside 10 to 400 nA.
   * - R8
     - With the clock stopped low in DISCHARGE, DIS stayed high and the clamp was no floor. VCELL
       fell to 0.304 V at ff 1.08 V 100 C, and the regulator drove 12.5 to 13.2 uA from VDDR
       through the clamp.
     - serious
     - The discharge switch takes its gate from DIS and a timer of kit devices (1 pF MIM charged
       through about 95 kOhm of rhigh), so the pulse ends by itself after 26 ns at ff 1.08 V 100 C
       and 83 ns at ss 1.32 V, while a running clock still ends it after 40 ns. The timer tracks
       the clamp, being shortest where the clamp is fastest.
     - ``discharge`` holds DIS high for 20 us and then releases it, at every corner and both
       supplies. The rows ``discharge_floor`` (at most 15 mV below the level) and
       ``discharge_stuck_current`` (at most 20 nA over the settled retention current) hold it.
   * - R6
     - ``drv.py`` took trim code 1 when ``design/trim.spice`` was missing, and a test kept that.
     - minor
     - The drv deck includes the trim table and writes its own level into ``drv.params``.
       ``drv.py`` fails when that file or its level is missing or unreadable.
     - ``tests/test_drv.py``
   * - R7
     - At tt 27 C the sleep current is several times the idle array current, since the regulator's
       bias outweighs the array's leakage there. The row is specified at ff 100 C.
     - product
     - None in this revision. The ratio is published at tt 27 and 100 C beside the row. A bias that
       tracks leakage would need its own review.
     - ``make sleep_typical`` runs ``sleep_current`` at tt, 27 and 100 C, settled (T2). On the
       tree of commit f9485b6 it read 0.0997 uA asleep against 0.0117 uA awake at 27 C (ratio
       8.49) and 0.156 uA against 0.184 uA at 100 C (0.845); the README gives the table.
   * - A1
     - About 1,300 clock cycles at 25 CPU-s each do not fit in an hour on eight cores, and the runs
       were already packed at 93%.
     - serious
     - Fewer cycles per run, inputs that change right after the hold time so that a cycle has one
       cluster of events, ``.ic`` on Q alone, and TMAX 1 ns in the clocked decks.
     - Every macro bench prints ``cpu_s``; ``.ci/run`` prints each run's CPU time and the README
       keeps the table.
   * - A2
     - The function bench wrote onto an operating point with Q = QB, so no write ever had to flip
       a held cell, and a weak write would still read back without error.
     - serious
     - Each function run preloads the inverse of its pattern, so that every write flips its cell.
     - ``function`` at every corner and both patterns.
   * - A3
     - A level sigma of 5 mV needs 30 to 55 times the mirror area. Widening the mirror alone drops
       the level about 45 mV, scaling the pass device triples the gate node's capacitance and
       longer L raises V_A and breaks the loop.
     - serious
     - The target is about 10 mV, with short L, the pass-to-mirror ratio kept and the tail raised
       with the gate capacitance (R2).
     - ``stability`` and ``drv``.
   * - A4
     - The plan sent a release in DISCHARGE through a cycle with DIS low, 30.4 ns against 30 ns.
     - serious
     - As built: BLOCK, OPEN and DISCHARGE go straight to WAKE, and the header gate is HDR_OFF OR
       DIS (DR14).
     - ``wake`` releases SLEEP in each state.
   * - A5
     - An unsigned margin reads the same before and after a flip.
     - minor
     - The printed margin is (Q - QB) times +1 for a stored 1 and -1 for a stored 0, so it goes
       negative on a flip.
     - ``margin_mv`` of the hold benches; ``tests/test_measure.py``.

Not found to fail in the first review: read access, wake from RETAIN, active power and phase margin
at the sleep load. The first review did not read corner-by-corner DRV values, the OTA's mismatch
offset, the layout or the drv bench's cost.

Third review
------------

After the corners closed and the array was drawn, the landed macro was read as netlists and rerun
on the kit: a coupled write on Magic's extraction of the drawn array with its 16 columns, the
sleep figures' trees and rails, wake at the hot slow corner, the DRV of the kit's 6T macro cell
beside rs_bitcell, and the stimulus of each bench. One more reader then took the planned fix for
T1 with only the specification and the plan (C rows).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Writing alternating data into row 0 of the coupled extraction, the read bitline of a column
       writing 0 rose to 1.83 V at ff 1.32 V 100 C, 0.51 V over VDD, as its WBLB rose. The
       precharge was off whenever the DIN latch was shut, so RBL floated through every write, and
       8.5 fF of its 13.8 fF coupled to its own WBLB track. The macro benches use the copy with the
       coupling taken to VSS, so none of them could see it. With the precharge held on through the
       write, RBL still peaked 0.14 V (tt) and 0.16 V (ff) over VDD.
     - serious
     - The precharge is off only from CLK rise to CLKD fall of a latched read, and in sleep
       (``XPCON`` in rs_rowdec is an AOI of READ and LEBI with SLPL). Each cell runs a VSS shield
       on Metal3 between WBLB and RBL and a VSS track on the edge shared with the mirrored
       neighbour, so RBL couples 1.8 fF to WBLB and 7.7 fF to its shield.
     - ``array_write_read`` in ``signoff/rs_array.toml``, on the coupled extraction at tt, ss and
       ff: rows ``bitline_overshoot`` and ``bitline_undershoot`` (at most 100 mV) and
       ``write_read_errors`` (0). In the
       ``.ci/run`` of commit 427ca7b: at most 27.8 mV over VDD and 55.0 mV under VSS (both ff),
       and 0 errors at every corner.
   * - T2
     - The typical sleep figures (tt 27 C: 0.0438 uA asleep, ratio 3.97) came from an older tree
       with a three-unit tail and from a rail still 50 mV above its level at the end of a 40 us
       window, where the pass device was off and the sink drew on the decap.
     - serious
     - ``sleep_current`` settles for 150 us and averages over the last 10 us, and prints
       ``rail_drift_mv``, the largest move of VCELL from its final value in that window. The model
       bench's transistor reference averages over a settled window too and fails when its rail
       moves more than 1 mV.
     - Row ``sleep_rail_drift`` (at most 1 mV) wherever ``sleep_current`` runs; ``make
       sleep_typical`` at tt 27 and 100 C for the README table. ``make sleep_typical`` on the
       tree of commit f9485b6 read a drift of 0.00003 mV at 27 C and 0.00002 mV at 100 C, and the
       ``.ci/run`` of commit 427ca7b 0.0001 mV at ff 1.32 V 100 C.
   * - T3
     - The header's restore is slowest at ss 1.08 V 100 C, which no row ran. The wake bench there
       read a restore of 8.27 ns and a margin of 1.73 ns to the edge that raises READY, against
       the 2 ns of the own row.
     - serious
     - The header is 48 um (12 fingers of 4 um) at L = 0.3 um instead of 40 um. Of the crossings
       of the corners, the rail block bench restores slowest at ss 1.08 V 100 C (7.8 ns with
       40 um, 6.7 ns with 48 um), so that is the one temperature added to the row. The in-rush
       grows 1.19 times, and the header's leakage in sleep stays under 0.14 of the array's plus
       the sink's at ff 1.32 V 100 C.
     - Row ``wake_restore_margin`` at every corner's own temperature (ss at 0 C) and
       ``wake_restore_margin_hot`` at ss 100 C. In the ``.ci/run`` of
       commit 427ca7b: 3.88 ns at ss 0 C and 2.96 ns at ss 100 C, with READY at 19.99 ns at worst.
   * - T4
     - The active power pattern wrote and read 0x5555 at every access, so DIN, the write bitlines
       and DOUT never toggled between accesses.
     - minor
     - Writes alternate 0x5555 and 0xAAAA, reads alternate the same words, and each row's first
       write lands on its inverse.
     - ``active_power`` at tt; ``tests/test_pattern.py`` checks that every write and every read
       toggles every bit. In the ``.ci/run`` of commit 427ca7b:
       247.9 uW.
   * - T5
     - ``read_access`` printed ``read_errors`` and ``wake`` printed ``dout_errors``, and no row
       judged either. The access on the edge that samples SLEEP=1 was never a write.
     - minor
     - Both are judged by rows. The first sleep of the wake and retention benches carries a write
       of the checkerboard on that edge, into row 5 preloaded with its inverse, so every bit of
       it must flip. Wake reads that row back after the first wake, and retention reads every row.
     - Rows ``read_access_errors`` and ``wake_dout_errors`` (0) at every corner, and
       ``retention_errors``. In the ``.ci/run`` of commit
       427ca7b: 0 wrong bits in every run of both benches, and 0 bits in retention.
   * - T6
     - The README opened by crediting the 8T cell's sizing for hold for the low rail. Run side by
       side on one falling rail with 256 mismatch cells of each, the kit's own 6T macro cell and
       rs_bitcell had the same worst DRV within 11 mV at ss, tt and ff.
     - minor
     - The README claims only what the project's own runs show, the worst DRV and guard of the
       drv bench. Lowering the worst DRV by sizing the storage pair is later work.
     - README (opening and Results).
   * - C1
     - The plan stated the precharge's edges three ways. Released from the read's evaluation
       signal, PCHB rises after the read word line and the read stack fights it. Restored at CLK
       fall, PCHB falls with REN and the word line while the output latch is still open.
     - serious
     - One edge rule, which the AOI gives: PCHB rises from LEBI, four gates after CLK rises and
       before CLKD opens the read word line, and falls from LEBI again, after CLKD falls, which is
       after CLK has closed the word line and REN.
     - Row ``precharge_read_order`` (at least 0.1 ns) on ``read_access`` at every corner, the
       smaller of PCHB rise to the word line's rise and of the later of REN's and the word line's
       fall to PCHB fall; ``tests/test_measure.py`` includes a return while the latch is open.
       In the ``.ci/run`` of commit 427ca7b the smaller interval was 0.481 ns at ff (PCHB rise to the
       word line) and 1.16 ns at ss 0 C; the return lagged REN by 0.675 ns at ff.
   * - C2
     - Moving RBL to the column's edge would put it beside the next column's RBL in mirrored
       cells, where a read 1 beside a read 0 ends near 0.41 V at ss 1.08 V against a 0.57 to
       0.64 V trip, inside the rails.
     - serious
     - RBL lies between two VSS tracks and is never beside another RBL or a write bitline. The
       coupled bench reads row 0 (0x5555) and row 1 (0xAAAA), so every read 1 lies between read 0s.
     - ``array_write_read`` prints ``read1_min_v``, the lowest read-1 bitline before REN falls,
       beside ``sense_trip_v``. In the
       ``.ci/run`` of commit 427ca7b the lowest read-1 bitline was 1.083 V against a trip of
       0.567 V at ss, 1.203 V against 0.661 V at tt and 1.322 V against 0.765 V at ff.
   * - C3
     - The coupled bench was costed at 5 to 8 CPU-min a run from an old CI figure.
     - not a fault
     - None. The bench runs one write and one read of each word, 21 ns.
     - The CPU table in the README. In the ``.ci/run`` of commit 427ca7b
       ``array_write_read`` took 114 s (ff), 129 s (tt) and 296 s (ss) of CPU.
   * - S1
     - Found after the third review: a reset asserted in RETAIN raises READY at the first edge after
       RSTN's release, which can precede VCELL's restore; the datasheet said otherwise.
     - minor
     - Datasheet corrected. The first access comes one edge later.
     - None.

Not found to fail in the third review: the DRV bench, the HDR_OFF OR DIS interlock, the self-timed
discharge, header leakage against the sink, the CLK-low latches and the retention read-back. The
third review did not read the layout beyond the read and write bitlines.
