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

Whole macro
-----------

Operating point with the sparse solver
   The first whole-macro run spent more than four minutes in gmin stepping for its operating point,
   and a read bench of eight cycles ran for over eight CPU minutes. Every point's matrix factor was
   the cost. KLU (``.option klu``) finds the same operating point in about 9 s, and a cycle costs
   about 25 s at tt, most of it in device evaluation.
