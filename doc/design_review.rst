Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the specification and
the plan, and again later with three more cases. After the whole macro worked at every corner, the
schematic macro was read and rerun at corners, and the resulting plan changes were reviewed once more
(R and A rows). R2 to R5 and R8 are not closed in this revision and stand in the pending list. Each finding below was shown with a concrete failing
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
     - ``stability`` prints ``pass_current_na``, which must stay above half the sink current.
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
   * - R6
     - ``drv.py`` took trim code 1 when ``design/trim.spice`` was missing, and a test kept that.
     - minor
     - The drv deck includes the trim table and writes its own level into ``drv.params``.
       ``drv.py`` fails when that file or its level is missing or unreadable.
     - ``tests/test_drv.py``
   * - R7
     - At tt 27 C the sleep current is about four times the idle array current, since 60 nA of
       regulator bias outweighs 11 nA of array leakage. The row is specified at ff 100 C.
     - product
     - None in this revision. The ratio is published at tt 27 and 100 C beside the row. A bias that
       tracks leakage would need its own review.
     - ``make sleep_typical`` runs ``sleep_current`` at tt, 27 and 100 C; the README gives the
       ratios.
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
   * - A5
     - An unsigned margin reads the same before and after a flip.
     - minor
     - The printed margin is (Q - QB) times +1 for a stored 1 and -1 for a stored 0, so it goes
       negative on a flip.
     - ``margin_mv`` of the hold benches; ``tests/test_measure.py``.

Not found to fail in the first review: read access, wake from RETAIN, active power and phase margin
at the sleep load. The first review did not read corner-by-corner DRV values, the OTA's mismatch
offset, the layout or the drv bench's cost.
