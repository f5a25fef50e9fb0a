# rsram

rsram is a 16-word by 16-bit 8T SRAM scratchpad macro on IHP SG13G2 (sg13_lv devices) for the
sleeping tiles of an inference accelerator. In sleep its cell rail VCELL leaves the supply and is
held by an on-macro regulator just above the cells' data retention voltage (DRV), so a tile keeps
its data at a fraction of the array's leakage and wakes within a few clock cycles. The 8T cell's
decoupled read port lets the storage pair be sized for hold and write rather than read stability,
which is what lets the rail go this low.

## Block diagram

```
 VDD (periphery, logic)                                VDDR (retention supply)
   |                                                     |            |
 CLK ADDR CE WE ---> rs_rowdec ---WWL[15:0],RWL[15:0]--> |            |
   |   (latches, predecode, CLKD,                   +----+----+  +----+-----+
   |    word-line drivers, column bus)              | rs_rail |  | rs_reg   |<- VREF, IBIAS,
   |                                                | header, |  | 5T OTA,  |   TRIM[1:0]
 SLEEP RSTN -> rsram_seq (SV, sg13g2 cells)          | clamp,  |  | PMOS pass|
   |   READY, ACC_EN, SLP_BL, REG_EN, HDR_OFF, DIS --> | decap   |  | 2xI sink |
   |                                                +----+----+--+----+-----+
   |                                                     |   VCELL (cell rail)
 DIN[15:0] --> rs_column x16 <-- WBL/WBLB/RBL --> rs_array (16 x 16 rs_bitcell)
 DOUT[15:0] <-- (precharge, skewed-inverter sense,        n-wells on VDDR
                 output latch, write driver, sleep clamps)
```

| Block | File | Contents |
|---|---|---|
| rs_bitcell | `design/rs_bitcell.spice` | 8T cell, pull-ups 0.40/0.13 um with their n-well on VDDR, storage NMOS 0.20/0.13 um, read stack 0.30 um |
| rs_array | `design/rs_array.spice`, typed out by `design/rs_array.py` | 16 x 16 cells with estimated wire loads |
| rs_rowdec | `design/rs_rowdec.spice` | input latches open only while CLK and CLKD are low, predecode, word-line drivers gated by CLK AND CLKD, column bus |
| rs_column | `design/rs_column.spice` | RBL precharge, skewed-inverter sense, output latch open only on reads, DIN latch, write driver, sleep clamps |
| rs_rail | `design/rs_rail.spice` | PMOS header with its HDR_OFF OR DIS interlock, diode-clamped discharge stack, 10 pF MIM decap |
| rs_reg | `design/rs_reg.spice` | five-transistor OTA, PMOS pass device, 2 x IBIAS rail sink, 2-bit trim |
| rsram_seq | `rtl/rsram_seq.sv`, synthesised by `make` to `build/rsram_seq.spice` | sleep and wake sequencer on sg13g2_stdcell |
| rsram | `design/rsram.spice` | the macro, with the wire loads between blocks |

The trim code for each process corner is in `design/trim.spice`. The design review and its
coverage are in `doc/design_review.rst`, and the failures met while designing in
`doc/design_notes.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz. Word lines are open while CLK and the internal delayed clock are both high. |
| CE, WE, A0..A3 | in | Sampled at the rising edge, setup 1.0 ns, hold 0.3 ns. |
| DIN0..DIN15 | in | Written at the rising edge of a write. |
| DOUT0..DOUT15 | out | The last word read, held through writes, idle cycles and sleep. |
| SLEEP | in | Synchronous. High requests retention, low requests wake. |
| RSTN | in | Asynchronous assert, synchronous release. Reset leaves the macro waking. |
| READY | out | High while accesses are accepted. |
| TRIM0, TRIM1 | in | Static. Rail level = VREF + 25 mV x (TRIM - 1.5). |
| VREF | in | 0.450 V through 10 kOhm. |
| IBIAS | in | 10 nA into the regulator's NMOS diode. |
| VDD, VDDR, VSS | supply | VDDR feeds the header, the regulator and the cell n-wells, so retention current can be measured apart from the periphery. |

## Results

Every figure below comes from schematic simulation in ngspice on the kit's models, with junction
areas and estimated wire loads, and was printed by `signoff run signoff/rsram.toml` (run
RESULTS_RUN). No figure comes from the model or an extracted layout yet.

RESULTS_TABLE

## Setting up and testing

The project needs the `signoff` command, ngspice, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`.

```
make all
make test
```

`make all` synthesises the sequencer and writes its kit-cell netlist, and rewrites the generated
netlist and bench stimuli from their scripts. `make test` runs the project's own tests and ends
with a count of passes and failures. `make signoff` runs `signoff run signoff/rsram.toml`, and
`.ci/run` does all of this the way CI does, printing the pending list and the wall time of each
sign-off run.

## Benches

The macro benches (`benches/*.sp`) are plain ngspice decks. Their input drives and preloads are
typed out by `benches/pattern.py` into `benches/*.stim`, and their figures are computed from the
waveforms by `benches/measure.py`, which is tested in `tests/`. Every input reaches its pin
through a kit poly resistor of about 200 Ohm with 150 ps edges, DOUT carries 10 fF, and the clock
stops low through the long sleep holds.

BENCH_TABLE

The block benches in `benches/blocks/` (column, rowdec, seq, rail) were used to design each block
and are registered in the configuration without rows, so CI does not run them. Their measures are
written in ngspice's control language and have no known-answer tests yet, which the pending list
records.
