rsram datasheet
===============

rsram is a 16-word by 16-bit SRAM scratchpad for IHP SG13G2, built from sg13_lv devices, for the
tiles of an inference accelerator that sleep with their data kept. Its 8T cells sit on their own
rail, VCELL. Awake, a PMOS header ties VCELL to VDDR. In sleep the header opens, a short discharge
takes the rail down, and an on-macro regulator holds it just above the cells' data retention voltage
(DRV), set from VREF by a 2-bit trim. A sleep and wake sequencer in SystemVerilog blocks accesses
while the rail moves and raises READY once it is restored.

Every figure in this datasheet names the run that made it and says whether it comes from the
schematic, the extracted array or the model. Unless a figure says otherwise, it was printed by
``signoff run`` in the whole ``.ci/run`` of commit 427ca7b on a clean clone (2026-12-25). In
that run the bitcell array of the macro benches is Magic's extraction of the drawn layout, with its
coupling capacitors taken to VSS, and the array's own benches keep the coupling. The other blocks
are schematics with junction areas and estimated wire loads.

Main figures
------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Worst over the corners
     - Source
   * - Read and write, checkerboard and its inverse, errors
     - 0 bits
     - 0 bits at every corner
     - extracted array, other blocks schematic
   * - Retention: each pattern held 1 us on the settled rail, woken and read back, errors
     - 0 bits
     - 0 bits at every corner, 1.08 and 1.32 V
     - extracted array, other blocks schematic
   * - Hold within 20 mV of the level before wake
     - at least 1 us
     - 35.43 us (ss 1.32 V)
     - extracted array, other blocks schematic
   * - DRV guard, regulated level less the worst cell DRV (32 mismatch samples)
     - at least 100 mV
     - 207.5 mV (ff 100 C)
     - schematic 16-cell column, extracted array on the rail
   * - Wake, SLEEP release to READY
     - at most 30 ns
     - 19.99 ns (ss)
     - extracted array, other blocks schematic
   * - Errors in the first read after READY
     - 0 bits
     - 0 bits at every corner
     - extracted array, other blocks schematic
   * - Read access, clock rise to DOUT, ss 1.08 V
     - at most 6 ns
     - 2.71 ns (0 C)
     - extracted array, other blocks schematic
   * - Read bitline fall from the read word line, at half supply
     - at most 1.0 ns
     - 0.582 ns (ss 100 C)
     - drawn array, extracted with its coupling
   * - Read and write bitlines beyond the rails, alternating words written and read back
     - at most 100 mV (own rows)
     - 27.8 mV over VDD, 55.0 mV under VSS (ff)
     - drawn array, extracted with its coupling
   * - Sleep current over the array's leakage at 1.2 V, ff 1.32 V 100 C
     - at most 0.5
     - 0.344
     - extracted array, other blocks schematic
   * - Active power, reads and writes of alternating words at 100 MHz, tt
     - at most 500 uW
     - 247.9 uW
     - extracted array, other blocks schematic
   * - Regulator phase margin at the array's sleep load
     - at least 45 deg
     - 72.4 deg (ff 100 C)
     - extracted array, rail and regulator schematic
   * - Model standby current against the transistors, tt
     - at most 15 %
     - 0.12 %
     - model against a transistor run
   * - Retention one trim step lower (stretch)
     - 0 bits
     - 0 bits at every corner
     - extracted array, other blocks schematic
   * - Break-even sleep time, tt 100 C (stretch)
     - at most 100 us
     - 700 us, not met
     - model

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock, 100 MHz. Word lines are open while CLK and the internal delayed clock are both high.
       The clock may stop low in any state once SLEEP is high.
   * - CE, WE, A0 to A3
     - in
     - Chip enable, write enable and address, sampled at the rising edge.
   * - DIN0 to DIN15
     - in
     - Write data, taken at the rising edge of a write.
   * - DOUT0 to DOUT15
     - out
     - The last word read. The output latch is open only in the high phase of a read, so DOUT holds
       through writes, idle cycles and sleep.
   * - SLEEP
     - in
     - Synchronous. High requests retention, low requests wake. An access sampled at the same edge
       as SLEEP = 1 completes.
   * - RSTN
     - in
     - Asynchronous assert, synchronous release. Reset leaves the macro waking, with the header on.
   * - READY
     - out
     - High while accesses are accepted. After a wake from sleep it rises only once VCELL is within
       30 mV of VDDR. After a reset asserted in sleep it rises at the first rising edge after RSTN
       is released, which can be before VCELL is restored, and the first access is taken at the
       edge after that.
   * - TRIM0, TRIM1
     - in
     - Static trim of the retention level (code 1 at every process corner, see below).
   * - VREF
     - in
     - 0.450 V through 10 kOhm. Drives gates only.
   * - IBIAS
     - in
     - 10 nA into the regulator's NMOS diode.
   * - VDD, VDDR, VSS
     - supply
     - VDD feeds the periphery and the sequencer, VDDR the header, the regulator and the cells'
       n-wells. They are one supply at chip level, from 1.08 to 1.32 V. VDDR has its own pin so that
       the retention current can be measured apart from the periphery.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Where
   * - Clock period
     - 10 ns
     - every bench
   * - Setup of CE, WE, A, DIN and SLEEP to the rising edge
     - 1.0 ns
     - benches drive the setup case in read_access and function
   * - Hold after the rising edge
     - 0.3 ns
     - every bench changes inputs right after it
   * - Read access, clock rise to DOUT
     - at most 6 ns, 2.71 ns at ss 1.08 V 0 C
     - read_access
   * - Precharge released before the read word line opens, and restored after it and REN close
     - at least 0.1 ns each (own row), 0.481 ns at ff
     - read_access
   * - Wake, SLEEP release to READY
     - at most 30 ns, 19.99 ns at ss
     - wake
   * - VCELL restored before the edge that raises READY
     - at least 2 ns (own rows), 3.88 ns at ss 0 C, 2.96 ns at ss 100 C
     - wake
   * - Sleep entry, SLEEP sampled to RETAIN
     - 6 clock cycles
     - sequencer

Accesses are single-cycle. The address, CE and WE are latched while CLK is low. A write takes DIN
at the rising edge, and a read drives DOUT within the access time and holds it until the next read.
The read bitlines are precharged to VDD except from the rising edge to the fall of the internal
delayed clock in a read, and in sleep, so they are held through writes and idle cycles.

Sleep and wake
~~~~~~~~~~~~~~

SLEEP is sampled at each rising edge, and the sequencer then steps through the states below, one
clock cycle each except DISCHARGE (four cycles) and RETAIN (until SLEEP falls).

.. list-table::
   :header-rows: 1

   * - State
     - What happens
     - Leaves when
   * - WAKE (reset)
     - header on, regulator off, READY low
     - after one cycle, to ACTIVE
   * - ACTIVE
     - READY high, accesses accepted
     - SLEEP = 1, to BLOCK
   * - BLOCK
     - accesses blocked, bitlines clamped, regulator enabled
     - next cycle, to OPEN
   * - OPEN
     - header off (HDR_OFF)
     - next cycle, to DISCHARGE
   * - DISCHARGE
     - DIS high, the discharge stack pulls VCELL down through a self-timed pulse
     - after four cycles, to RETAIN
   * - RETAIN
     - the regulator holds VCELL at its level, the clock may stop
     - SLEEP = 0, to WAKE

Releasing SLEEP in BLOCK, OPEN, DISCHARGE or RETAIN goes straight to WAKE. The header's gate is
HDR_OFF OR DIS, so the header and the discharge stack are never on together. Wake takes the wait
for the next rising edge, one cycle with the header on, and the clock-to-READY delay, about 20 ns in
all against the 30 ns limit.

.. figure:: plot_sleep_timing.png

   Sleep entry and wake at tt 1.2 V 27 C, from the wake bench (CI of 427ca7b, extracted array).

The discharge lands the rail above its level at every corner, and the regulator's 20 nA sink takes
it the rest of the way down, so the rail approaches its level from above and never undershoots.

.. figure:: plot_sleep_rail.png

   VCELL through sleep entry, hold and wake at ss 1.08 V 0 C and ff 1.32 V 100 C, from the wake
   bench (CI of 427ca7b, extracted array).

Retention
---------

The retention level is VREF plus a trim offset. Code 1 is used at every process corner: it is the
lowest code whose guard, the regulated level less the worst DRV of a 16-cell column in the same
mismatch sample, is at least 100 mV in each of 32 samples at 0 and 100 C (``make trim``,
``doc/trim.rst``). The stretch row runs code 0 and holds every cell.

The trim step is not the nominal 25 mV. It grows with absolute temperature, because each code
scales one side of the regulator's input pair, and it runs from 19.6 mV at ss 0 C to 27.1 mV at fs
100 C against 25 mV within 3 mV. We publish the measured levels instead (``doc/trim_levels.rst``,
operating points of the stability bench at the nominal sample, schematic, ``make trim_levels`` on
the tree of commit f4e4f24).

.. figure:: plot_trim_levels.png

   Regulated level of each trim code against temperature (``make trim_levels``, commit f4e4f24,
   schematic).

.. figure:: plot_drv.png

   Worst DRV of each drv sample beside the regulated level of the same sample, at ss and ff, 0 and
   100 C (CI of 427ca7b, extracted array with a schematic 16-cell column).

The regulator is a five-transistor OTA driving a PMOS pass device into 10 pF of MIM decap. Its
phase margin at the array's sleep load is at least 72.4 degrees at every corner, 0 and 100 C, with
the lowest at ff 100 C (CI of 427ca7b).

.. figure:: plot_loop_gain.png

   Loop gain of the regulator at ff 1.32 V 100 C, at the array's sleep load (CI of 427ca7b, extracted
   array).

When sleep pays
---------------

The sleep row is specified at ff 1.32 V 100 C, where the array leaks most and sleep saves about
two thirds of its current. At the typical corner the regulator's own current (IBIAS, a 6 x IBIAS
tail and the 2 x IBIAS rail sink, about 0.09 uA) weighs far more against a small array leakage, so
sleep costs more than it saves at 27 C and saves little at 100 C. The sleep bench averages over the
last 10 us of a 150 us settle, in which the rail moved less than 0.001 mV in every run below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Macro's VDDR current awake at 1.2 V
     - Array and regulator asleep
     - Sleep ratio
     - Source
   * - tt 1.2 V 27 C
     - 0.0117 uA
     - 0.0997 uA
     - 8.49
     - sleep_current, ``make sleep_typical`` on f9485b6, extracted array
   * - tt 1.2 V 100 C
     - 0.184 uA
     - 0.156 uA
     - 0.845
     - sleep_current, ``make sleep_typical`` on f9485b6, extracted array
   * - ff 1.32 V 100 C
     - 1.23 uA
     - 0.422 uA
     - 0.344
     - sleep_current, CI of 427ca7b, extracted array

The periphery's VDD leakage in sleep is left out of these currents, as the specification's ratio
counts the array and the regulator only. It is 0.027 uA at tt 27 C, 0.39 uA at tt 100 C and
2.43 uA at ff 1.32 V 100 C. The model bench's transistor reference, a shorter run of the extracted
array, the rail and the regulator alone, gives 0.0997 uA and 0.156 uA asleep at tt 27 and 100 C
(CI of 427ca7b). It takes the awake current from the extracted array alone, 0.0095 uA and 0.168 uA,
where the sleep bench takes the whole macro's VDDR current, which also holds the header's and the
regulator's leakage.

The break-even time is the sleep that repays the energy of one sleep and wake (the decap's charge
dropped to the level and restored, about 9 pJ) from the difference between the awake and asleep
currents. At tt 100 C it is 700 us, against the stretch goal of 100 us, which the macro does
not meet. A bias current that tracked the array's leakage would bring it down, and would need its
own review.

.. figure:: plot_sleep_model.png

   Sleep ratio and break-even time at tt from the model (CI of 427ca7b).

Electrical characteristics
--------------------------

The tables below give every row at every corner and condition at which it runs, with its limit,
its source and signoff's status for the row, generated from the same run by ``make electrical``.
A sampled row shows the worst sample of each condition. signoff's status says "on the schematic"
for every deck of this configuration, and the From column says which blocks were extracted.

.. include:: electrical.rst

Model
-----

``model/rsram.sv`` is a real-number SystemVerilog model of the macro for chip simulation. It
instantiates the sequencer's RTL and models the memory, DOUT with its access delay, VCELL through
discharge, settling, hold and restore, READY, and the supply currents I_VDD and I_VDDR. Every
parameter is a real with its typical value and can be set at run time as ``+name=value``. The model
bench (``benches/model.py``) writes a file of such lines, ``model.params``, at each corner that it
runs. Data is lost, and the memory reads unknown, when VCELL falls below the parameter
``v_drv_v``, so a sleep that goes wrong shows in a chip simulation too.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - CLK, RSTN, SLEEP, CE, WE, ADDR[3:0], DIN[15:0], TRIM[1:0]
     - logic in
     - as the macro's pins
   * - DOUT[15:0], READY
     - logic out
     - as the macro's pins
   * - VDD, VDDR, VREF
     - real in
     - supply and reference voltages (V)
   * - IBIAS
     - real in
     - bias current (A)
   * - VCELL
     - real out
     - cell rail (V)
   * - I_VDD, I_VDDR
     - real out
     - supply currents (A)

The array leakage, header leakage, regulator and bias current, level and trim step come from block
runs at the corner. The discharge landing and settling slope, the restore time constant and the
energy of one sleep and wake come from a transistor run of the extracted array, the rail and the
regulator through the sequencer's sleep timing, which is also the reference for the model's standby
current. The access time, the energy of an access, the periphery leakage and the DRV bound are
typical values taken from the macro benches, as the model's comments say, and are not rerun by the
model bench.

Layout
------

The bitcell array is drawn in plain shapes on the kit's layers. The cell is 3.885 um by 2.57 um, and
the 16 x 16 array covers 64.54 um by 41.72 um. Bitlines run on Metal3, and each read bitline lies
between two VSS tracks, a shield on the side of its column's WBLB and a track on the edge shared with
the mirrored neighbour, so that no write bitline or other read bitline is beside it. In Magic's
extraction a read bitline carries 22.6 fF, of which 17.8 fF goes to VSS, 1.8 fF to its own WBLB
and none to its own WBL. In the CI of 427ca7b, ``signoff run signoff/rs_array.toml`` found no
error of the kit's DRC deck in the cell or the array, and LVS matched both. The periphery, the regulator and the rail are schematics and are not drawn.

.. figure:: rs_array.png

   The drawn 16 x 16 array (``make layout_png``).

Deviations
----------

The macro meets every binding row of the specification in the run above. The points below are
where it departs from the plan or from a stretch goal, or where a finding is still open.

- The trim step grows with temperature, from 19.6 mV at ss 0 C to 27.1 mV at fs 100 C, against
  25 mV within 3 mV. The measured levels are published instead (Retention).
- The break-even sleep time at tt 100 C is 700 us, against the stretch goal of 100 us. The
  regulator's own current sets it (When sleep pays).
- In sleep the periphery on VDD still leaks, about 2.4 uA at ff 1.32 V 100 C against the plan's
  0.3 uA. The sleep row counts the array and the regulator (VDDR and IBIAS), as the specification
  defines it, and the periphery stays powered outside it.
- The model's access time, access energy, periphery leakage and DRV bound are typical values from
  the macro benches, and the model bench does not rerun them.
- The sequencer's flow extracts its wires with the flow's nominal rules, so the 5% derate is the
  only margin on them.
