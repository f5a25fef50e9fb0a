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
| rs_array | `design/rs_array.spice`, typed out by `design/rs_array.py`; layout drawn by `layout/rs_array.py` | 16 x 16 cells, whose wires come from the extracted layout (`signoff/rs_array.toml`) |
| rs_rowdec | `design/rs_rowdec.spice` | input latches open only while CLK and CLKD are low, predecode, word-line drivers gated by CLK AND CLKD, column bus |
| rs_column | `design/rs_column.spice` | RBL precharge, skewed-inverter sense, output latch open only on reads, DIN latch, write driver, sleep clamps |
| rs_rail | `design/rs_rail.spice` | 40 um PMOS header with its HDR_OFF OR DIS interlock, diode-clamped discharge stack whose switch follows DIS through a self-timed pulse, 10 pF MIM decap |
| rs_reg | `design/rs_reg.spice` | five-transistor OTA with a 1.2/0.13 um mirror and a 6 x IBIAS tail, 4.8 um PMOS pass device, 2 x IBIAS rail sink, 2-bit trim |
| rsram_seq | `rtl/rsram_seq.sv`, synthesised by `make` to `build/rsram_seq.spice` | sleep and wake sequencer on sg13g2_stdcell |
| rsram | `design/rsram.spice` | the macro, with the wire loads between blocks |

The trim code for each process corner is in `design/trim.spice`, which `make trim` writes (its
record is `doc/trim.rst`), and the measured level of every code is in `doc/trim_levels.rst`. The
block benches at the crossings of the corners are tabulated in `doc/corners.rst`. The design review and its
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
| TRIM0, TRIM1 | in | Static. Rail level = VREF + 25 mV x (TRIM - 1.5) nominally. The step grows with temperature, from about 20 mV at 0 C to 27 mV at 100 C (table below). |
| VREF | in | 0.450 V through 10 kOhm. |
| IBIAS | in | 10 nA into the regulator's NMOS diode. |
| VDD, VDDR, VSS | supply | VDDR feeds the header, the regulator and the cell n-wells, so retention current can be measured apart from the periphery. |

## Results

Every figure below was printed by `signoff run` in the whole `.ci/run` of commit e65b6ee on a clean
clone, 2026-12-25, from ngspice on the kit's models, and again, unchanged, in that of commit 59b8e34. The bitcell array in every bench that holds it
(all the macro benches, drv, stability and discharge) is the extracted layout, with each coupling
capacitor taken to VSS at both ends (see Layout below). The other blocks, and the 16-cell column of
the drv bench, are schematics with junction areas and estimated wire loads. The array's own row
`array_read_bitline` runs on Magic's extraction with its coupling capacitors, and the two layout rules
are measured on the drawn GDS. No figure comes from the model yet. "Worst" is the worst value over
the row's corners and conditions. The function and retention rows run the checkerboard (pattern 0)
and its inverse (pattern 1) as separate runs.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical: each pattern written over its inverse and read back | 0 bits | 0 bits | tt, both patterns | met |
| function_corners | 0 bits | 0 bits | all five corners, both patterns | met |
| retention_errors: each pattern held, woken and read back | 0 bits | 0 bits | all corners, 1.08 and 1.32 V, both patterns | met |
| retention_settled_hold: held within 20 mV of the level before wake | at least 1 us | 35.54 us | ss 1.32 V | met |
| drv_guard: the regulator's own level in the same mismatch sample, at the array's load, less the worst DRV of a 16-cell column | at least 100 mV | 207.4 mV | ff 100 C, sample 3 of 32 | met |
| wake_time: SLEEP release to READY | at most 30 ns | 19.99 ns | ss | met |
| wake_first_read: errors in the first read after READY | 0 bits | 0 bits | all corners | met |
| read_access: clock rise to DOUT | at most 6 ns | 2.53 ns | ss 0 C | met |
| array_read_bitline (`signoff/rs_array.toml`): read word line to read bitline at half supply, worst column | at most 1.0 ns | 0.401 ns | ss 100 C | met |
| sleep_ratio: sleep current over the array's leakage at 1.2 V | at most 0.5 | 0.344 | ff 1.32 V 100 C | met |
| active_power: alternating reads and writes at 100 MHz | at most 500 uW | 246.9 uW | tt | met |
| regulator_phase_margin | at least 45 deg | 71.5 deg | ff 100 C | met |
| retention_trim_lower (stretch): retention one trim step below the chosen code | 0 bits | 0 bits | all corners, 1.08 and 1.32 V | met (stretch) |
| regulator_pass_current (own row): pass current at the stability operating point | 10 to 400 nA | 19.5 to 246.4 nA | ss 100 C, ff 100 C | met |
| wake_restore_margin (own row): VCELL within 30 mV of VDDR before the edge that raises READY | at least 2 ns | 2.82 ns | ss | met |
| discharge_floor (own row): lowest rail below the level with DIS held high 20 us on a stopped clock | at most 15 mV | 3.3 mV | ff 1.08 V | met |
| discharge_stuck_current (own row): VDDR current with DIS held high, over the settled retention current | at most 20 nA | 0.66 nA | ss 1.08 V | met |
| model_standby, break_even (stretch), sequencer_bench, sequencer_reset, sequencer_routing, sequencer_setup, sequencer_hold | | not measured | | pending: their benches are not built yet |
| latchup_tie_distance (LU.b): farthest N+ active outside a well from a substrate tie | at most 20 um | 0.63 um | drawn array | met |
| wide_metal_spacing: places closer than the wide-line rules | 0 | 0 | drawn array | met |

With code 1 at every corner (`make trim`), the stretch row runs code 0 everywhere and holds every
cell. The low-trim stretch row counts the cells that have lost their state at the cell nodes after
wake, plus the wrong DOUT bits of two rows read back (rows 0 and 15). Every binding retention row
reads all sixteen rows back.

Figures printed beside the rows in the same run, for the findings of the design review: rail at the
end of the self-timed discharge 0.526 V at its lowest (fs 1.08 V) against a level of 0.4375 V; lowest
rail in the hold 0.434 V (ff 1.08 V); level error at wake from -3.3 mV (ff 1.08 V) to +5.4 mV (sf);
overshoot after the rail's minimum at most 0.08 mV; VCELL restored 7.18 ns after the header turns on
at ss, 2.82 ns before READY; in sleep at ff 100 C, 0.422 uA on VDDR with 0.011 uA of bias against
1.23 uA awake, and 2.43 uA of periphery leakage on VDD, which the row leaves out. The stability
bench prints the pass current and the tail drain voltage at every corner and temperature, and the
drv bench each sample's level at 1.08 and 1.32 V (417.6 to 453.8 mV at code 1).

Every bench that holds cells prints `margin_mv`, the smallest signed margin (Q - QB) of probed cells
over the run, with the sign of the stored value, so it turns negative on a flip. Its lowest value
was 434.0 mV in retention (ff 1.08 V), 407.2 mV in the low-trim bench (ff 1.08 V, taken on a 1 us
grid of all 256 cells), 435.4 mV in wake and 434.8 mV in sleep_current (both ff).

### Where sleep pays

The sleep row is specified at ff 100 C, where the array leaks most. At the typical corner the
regulator's own current (about 11 nA of bias plus the 60 nA tail and the 20 nA rail sink) weighs far more
against a small array leakage, so at room temperature sleep costs more than staying awake:

| Corner | Array awake at 1.2 V | Array and regulator asleep | Sleep ratio | Source |
|---|---|---|---|---|
| tt 27 C | 0.0110 uA | 0.0438 uA | 3.97 | `signoff sim` at tt, 27 and 100 C, tree of commit cb2e75c, schematic |
| tt 100 C | 0.179 uA | 0.113 uA | 0.63 | `signoff sim` at tt, 27 and 100 C, tree of commit cb2e75c, schematic |
| ff 100 C, 1.32 V | 1.23 uA | 0.422 uA | 0.344 | `.ci/run` of commit e65b6ee, extracted array |

At tt 27 C the rail is still falling through the 40 us settle window of the bench (0.492 V, 21 mV
over the last 10 us), so the asleep figure there is a little high. A bias that tracks the array's
leakage would move the break-even point, and would need its own review.

### Trim levels

Each trim code scales the feedback side of the regulator's input pair, which moves the level by
n Vt ln 2 in weak inversion, so the step grows with absolute temperature. It does not stay within
25 mV plus or minus 3 mV from 0 to 100 C, so we publish the measured levels instead (operating points of
the stability bench at the nominal sample, schematic, `make trim_levels` on the tree of commit
f4e4f24). The pending list keeps the deviation.

| Corner | Temperature | Code 0 (V) | Code 1 (V) | Code 2 (V) | Code 3 (V) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 C | 0.4226 | 0.4427 | 0.4629 | 0.4831 | 20.1 | 20.2 |
| tt | 27 C | 0.4203 | 0.4423 | 0.4643 | 0.4863 | 22.0 | 22.0 |
| tt | 100 C | 0.4133 | 0.4401 | 0.4670 | 0.4938 | 26.8 | 26.9 |
| ss | 0 C | 0.4230 | 0.4426 | 0.4623 | 0.4820 | 19.6 | 19.7 |
| ss | 27 C | 0.4207 | 0.4422 | 0.4637 | 0.4852 | 21.5 | 21.5 |
| ss | 100 C | 0.4155 | 0.4420 | 0.4684 | 0.4949 | 26.4 | 26.5 |
| ff | 0 C | 0.4227 | 0.4429 | 0.4632 | 0.4835 | 20.2 | 20.3 |
| ff | 27 C | 0.4201 | 0.4422 | 0.4643 | 0.4863 | 22.0 | 22.1 |
| ff | 100 C | 0.4088 | 0.4357 | 0.4625 | 0.4894 | 26.8 | 26.9 |
| sf | 0 C | 0.4230 | 0.4429 | 0.4628 | 0.4828 | 19.9 | 19.9 |
| sf | 27 C | 0.4210 | 0.4427 | 0.4644 | 0.4862 | 21.7 | 21.8 |
| sf | 100 C | 0.4218 | 0.4471 | 0.4729 | 0.4986 | 25.4 | 25.7 |
| fs | 0 C | 0.4225 | 0.4427 | 0.4630 | 0.4833 | 20.2 | 20.3 |
| fs | 27 C | 0.4199 | 0.4420 | 0.4641 | 0.4862 | 22.1 | 22.1 |
| fs | 100 C | 0.4096 | 0.4367 | 0.4637 | 0.4907 | 27.0 | 27.1 |

## Layout

The bitcell array is drawn by `layout/rs_array.py` (`make layout`) in plain shapes on the kit's
layers and written to `build/gds/`, which is not committed. The cell is 3.885 um by 2.57 um
(9.98 um2), with the storage pair drawn as mirror images about the cell's middle. Rows are
mirrored, so each pair of rows shares its VSS rail and substrate tie, or its VDDR rail, n-well tie
and n-well. Every cell holds a substrate tie and an n-well tie on VDDR, and neighbouring columns
share the contact of the read stack's VSS. Word lines run on Metal2 and bitlines on Metal3, and
Metal3 straps on the right join the rows' VSS, VDDR and VCELL lines. The 16 x 16 array covers
2692.6 um2 (64.54 um by 41.72 um, wells included). `doc/rs_bitcell.png` and `doc/rs_array.png` picture it
(`make layout_png`).

In the `.ci/run` of commit e65b6ee, `signoff run signoff/rs_array.toml` found no DRC error in
either cell, and LVS matched the cell (8 devices) and the array (2048 devices, 83 ports). The
planted layout fault (`tests/faults/wwl_via_dropped.patch`, AC1's via to WWL drawn on AC0's pad)
failed LVS, as it should. The project's own script, `scripts/layout_rules.py`, found every N+ area
within 0.63 um of a substrate tie (LU.b allows 20 um) and no wide-line spacing below the rules.

`make extracted` runs `signoff extract`, whose netlist from Magic holds 8302 capacitors, 1443 fF in
all. A read bitline carries 13.8 fF, 8.5 fF of it to its own WBLB track. The macro benches simulate
a copy with every coupling capacitor taken to VSS at both ends (`scripts/decouple.py`), because the
coupled netlist made a macro run five to seven times slower. On the coupled netlist, read access
at ss 1.08 V 0 C was 2.49 ns, and on the decoupled one 2.53 ns (`signoff sim`, design notes).

## Setting up and testing

The project needs the `signoff` command, ngspice, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`.

```
make all
make test
```

`make all` synthesises the sequencer and writes its kit-cell netlist, rewrites the generated
netlist and bench stimuli from their scripts, draws the array and extracts it. Python needs
KLayout's `klayout.db` module. `make test` runs the project's own tests and ends
with a count of passes and failures. `make signoff` runs `signoff run signoff/rsram.toml`, and
`.ci/run` does all of this the way CI does, printing the pending list, the wall time of each
sign-off run and the CPU time of each of its runs. `make sleep_typical` runs the sleep bench at the
typical corner, 27 and 100 C, which no row asks for (about 4 CPU minutes a run). Three more targets
run outside CI: `make trim` searches the trim code of each process corner over 32 mismatch samples
at 0 and 100 C and writes `design/trim.spice` and `doc/trim.rst`, `make trim_levels` writes the
level table above, and `make crossings` runs the block benches at the crossings of the corners into
`doc/corners.rst`. `JOBS=N` sets how many simulations run at once.

`make plots PLOT_LABEL='CI of 59b8e34'` draws the datasheet's plots into `doc/` from
`build/signoff/rsram/`, the folder that a whole sign-off run leaves (`PLOT_RUNS` names other folders,
for example those of `signoff sim --out`). They show VCELL through sleep entry, hold and wake at ss and
ff, the sleep and wake timing at tt, the worst DRV of every drv sample beside its regulated level, the
regulator's loop gain at ff 100 C, the trim levels against temperature (from `doc/trim_levels.rst`)
and the model's sleep ratio and break-even time. Every plot prints the label, so it must name the run
that made the data, and says whether the data come from the schematic, the extracted array or the
model. `scripts/datasheet_plots.py` stops with a message when a run that a plot needs is missing, and
then draws nothing. `PLOT_OPTIONS` passes it more options, for example `--drv-at ss:0` for drv runs at
one corner and temperature (`python3 scripts/datasheet_plots.py --help` lists them). It draws with
Debian's matplotlib through `/usr/bin/python3` (`PLOT_PYTHON`). The tests of its readers run without
matplotlib.

## Benches

The macro benches (`benches/*.sp`) are plain ngspice decks. Their input drives and preloads are
typed out by `benches/pattern.py` into `benches/*.stim`, and their figures are computed from the
waveforms by `benches/measure.py`, which is tested in `tests/`. Every input reaches its pin
through a kit poly resistor of about 200 Ohm with 150 ps edges, DOUT carries 10 fF, and the clock
stops low through the long sleep holds.

Inputs change right after the 0.3 ns hold time of the edge before, so each clock cycle has one
cluster of events. The setup case (every input exactly 1.0 ns before its edge) is kept in
`read_access` and in the cycle that follows the stray address of `function`. Cells are preloaded by
`.ic` on Q alone. A pattern is preloaded in the retention benches, and its inverse in `function`, so
that every write flips its cell. The decks with a clocked part only bound the step at 1 ns. The
decks with a hold bound it at 100 ns, because a storage node holds under 1 fC and a longer step
once let every stored 1 turn over unseen (design notes).

A clock cycle of the whole macro costs about as much CPU with or without an access, so the budget is
counted in cycles. Each bench prints `cpu_s`, the CPU time of its analyses on one thread (netlist
parsing, about 6 s, is left out), and `.ci/run` lists it for every run. The figures below come from
the `.ci/run` of commit 59b8e34, with eight runs side by side on eight cores, on the extracted array.

| Bench | Rows | Edges a run | Runs in CI | CPU time of one run |
|---|---|---|---|---|
| `function` | function_typical, function_corners | 34 | 10 | 6.3 to 8.0 min, 8.0 min at worst (ss) |
| `retention` | retention_errors, retention_settled_hold | 26 and a 150 us hold | 20 | 5.3 to 6.5 min, 11.0 to 12.4 min at ss and sf 1.32 V |
| `retention_low` | retention_trim_lower (stretch) | 12 and a 150 us hold | 10 | 3.1 to 3.7 min, 6.7 to 6.8 min at ss and sf 1.32 V |
| `wake` | wake_time, wake_first_read, wake_restore_margin | 32 and a 150 us hold | 5 | 6.0 to 7.2 min |
| `read_access` | read_access | 6 | 2 | 1.9 min (ss 0 C), 1.6 min (ss 100 C) |
| `sleep_current` | sleep_ratio | 8 and 43 us of holds, twice | 1 | 3.4 min (ff) |
| `active_power` | active_power | 21 | 1 | 4.4 min at tt |
| `stability` | regulator_phase_margin, regulator_pass_current | operating point and .ac | 10 | 5 to 11 s of wall time |
| `drv` (16-cell column, regulator, rail and array, one mismatch sample) | drv_guard | level passes and a slow rail ramp | 128 | 12 to 83 CPU-s of analysis, mean 25 s, and about 16 s more of loading for its eight passes |
| `discharge` (rail, regulator and array) | discharge_floor, discharge_stuck_current | 20 us with DIS held high, 10 us after | 10 | 24 to 40 CPU-s |
| `array_read` (array and 16 columns, `signoff/rs_array.toml`) | array_read_bitline | two reads | 6 | 32 to 39 CPU-s |

The macro runs took 300 CPU minutes in all, and the whole `.ci/run` took 51.8 minutes (3105 s) on
eight cores: 3038 s for `signoff/rsram.toml` and 48 s for `signoff/rs_array.toml`. The same code one
commit earlier (e65b6ee, whose figures are the same) took 354 CPU minutes and 61.6 minutes, so the
CPU time of one run varies by about 15% from one whole run to the next on this machine. The runs at
0 C and 1.32 V (ss and sf) take about twice the CPU of the other corners, because Newton needs
thousands of iterations in the first microsecond of the hold, while the regulator's output climbs
to VDDR (design notes). The planted faults took 16 s and 2 s.

The block benches in `benches/blocks/` (column, rowdec, seq, rail) were used to design each block
and are registered in the configuration without rows, so CI does not run them. Their measures are
written in ngspice's control language and have no known-answer tests yet, which the pending list
records.
