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
areas and estimated wire loads, and was printed by `signoff run signoff/rsram.toml` in
the whole `.ci/run` of commit c81c1e0 on a clean clone, 2026-12-24. No figure comes from the model or an
extracted layout yet. "Worst" is the worst value over the row's corners and conditions.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical: checkerboard and inverse written and read back | 0 bits | 0 bits | tt | met |
| function_corners | 0 bits | 0 bits | all five corners | met |
| retention_errors: checkerboard and inverse held, woken and read back | 0 bits | 0 bits | all corners, 1.08 and 1.32 V | met |
| retention_settled_hold: held within 20 mV of the level before wake | at least 1 us | 54.99 us | ss 1.32 V | met |
| drv_guard: trimmed level less the worst DRV of a 16-cell column | at least 100 mV | 212.1 mV | ff 100 C, sample 27 of 32 | met |
| wake_time: SLEEP release to READY | at most 30 ns | 20.00 ns | ss | met |
| wake_first_read: errors in the first read after READY | 0 bits | 0 bits | all corners | met |
| read_access: clock rise to DOUT | at most 6 ns | 2.39 ns | ss 0 C (schematic array) | met on the schematic; the row names the extracted array, not drawn yet |
| sleep_ratio: sleep current over the array's leakage at 1.2 V | at most 0.5 | 0.289 | ff 1.32 V 100 C | met |
| active_power: alternating reads and writes at 100 MHz | at most 500 uW | 250.9 uW | tt | met |
| regulator_phase_margin | at least 45 deg | 61.1 deg | ff 100 C | met |
| retention_trim_lower (stretch): retention one trim step below the chosen code | 0 bits | 128 bits | ss 1.08 V | missed (stretch, gates nothing) |
| model_standby, break_even (stretch), sequencer_bench, sequencer_reset, sequencer_routing, sequencer_setup, sequencer_hold, latchup_tie_distance, wide_metal_spacing | | not measured | | pending: their benches are not built yet |

Figures printed beside the rows in the same run, for the findings of the design review: rail at the
end of DISCHARGE 0.479 V at its lowest (ff 1.08 V) against a level of 0.4375 V; lowest rail in the
hold 0.428 V (ff 1.08 V); level error at wake -8.4 mV at worst (ff 1.08 V); overshoot after the
rail's minimum at most 0.65 mV; in sleep at ff 100 C, 0.347 uA on VDDR with 0.011 uA of bias against
1.20 uA awake, and 2.42 uA of periphery leakage on VDD, which the row leaves out. The stability
bench prints the pass current and the tail drain voltage at every corner and temperature.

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

Each bench's CPU time is one run at tt on one thread, as signoff runs it: with the eight runs of a
whole `.ci/run` side by side on eight cores for function, retention, retention_low, wake,
active_power and stability, and with `signoff sim ... --corner tt` beside that run for the benches
whose rows have no tt corner (read_access, sleep_current, drv).

| Bench | Rows | Runs in CI | CPU time of one tt run |
|---|---|---|---|
| `function` | function_typical, function_corners | 5 | 28.9 min |
| `retention` (two patterns a run) | retention_errors, retention_settled_hold | 10 | 25.9 min at 1.08 V, 27.8 min at 1.32 V |
| `retention_low` (one pattern a run) | retention_trim_lower (stretch) | 10 | 9.2 min at 1.08 V, 9.5 min at 1.32 V |
| `wake` | wake_time, wake_first_read | 5 | 11.2 min |
| `read_access` | read_access | 2 | 4.5 min (0 C), 4.3 min (100 C) |
| `sleep_current` | sleep_ratio | 1 | 12.1 min |
| `active_power` | active_power | 1 | 7.9 min |
| `stability` | regulator_phase_margin | 10 | 15 s (0 C), 10 s (100 C) |
| `drv` (block bench of 16 cells, one mismatch sample) | drv_guard | 128 | 12 s a sample, both n-well supplies |

The whole `.ci/run` took 83 minutes (4965 s; the signoff run 4951 s) on eight cores, over the
hour that it is meant to fit in; the pending list records it.

The block benches in `benches/blocks/` (column, rowdec, seq, rail) were used to design each block
and are registered in the configuration without rows, so CI does not run them. Their measures are
written in ngspice's control language and have no known-answer tests yet, which the pending list
records.
