# rsram

rsram is a 16-word by 16-bit 8T SRAM scratchpad macro on IHP SG13G2 (sg13_lv devices) for the
sleeping tiles of an inference accelerator. In sleep its cell rail VCELL leaves the supply and is
held by an on-macro regulator just above the cells' data retention voltage (DRV), so a tile keeps
its data at a fraction of the array's leakage and wakes within a few clock cycles. At the chosen
trim code the rail sits near 0.44 V, and the drv bench's worst cell DRV over 32 mismatch samples
at ss and ff, 0 and 100 C, leaves at least 200 mV of guard below it (Results). The datasheet is
`doc/datasheet.rst`.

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
| rs_rail | `design/rs_rail.spice` | 48 um PMOS header with its HDR_OFF OR DIS interlock, diode-clamped discharge stack whose switch follows DIS through a self-timed pulse, 10 pF MIM decap |
| rs_reg | `design/rs_reg.spice` | five-transistor OTA with a 1.2/0.13 um mirror and a 6 x IBIAS tail, 4.8 um PMOS pass device, 2 x IBIAS rail sink, 2-bit trim |
| rsram_seq | `rtl/rsram_seq.sv`, synthesised by `make` to `build/rsram_seq.spice` | sleep and wake sequencer on sg13g2_stdcell |
| rsram | `design/rsram.spice` | the macro, with the wire loads between blocks |
| rsram (model) | `model/rsram.sv` | real-number SystemVerilog model of the macro around the sequencer's RTL, for chip simulation |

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

Every figure below was printed by `signoff run` in the whole `.ci/run` of commit 427ca7b on a clean
clone, 2026-12-25, from ngspice on the kit's models, Icarus and OpenROAD. Two netlists of the
bitcell array are simulated. The macro benches (function, retention, retention_low, wake,
read_access, sleep_current, active_power) and drv, stability, discharge and model take the
extracted layout with each coupling capacitor taken to VSS at both ends (see Layout below). The
array's own configuration, `signoff/rs_array.toml`, runs `array_read` and `array_write_read` on
Magic's extraction with its coupling capacitors kept, so the bitlines' coupling to each other is
seen there and nowhere else. The other blocks, and the 16-cell column of the drv bench, are
schematics with junction areas and estimated wire loads. The two layout rules are measured on the
drawn GDS. `model_standby` and `break_even` come from the model (Model below), and the sequencer
rows from Icarus and OpenROAD. "Worst" is the worst value over the row's corners and conditions.
The function and retention rows run the checkerboard (pattern 0) and its inverse (pattern 1) as
separate runs. The datasheet, `doc/datasheet.rst`, lists every row at every corner from the same
run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical: each pattern written over its inverse and read back | 0 bits | 0 bits | tt, both patterns | met |
| function_corners | 0 bits | 0 bits | all five corners, both patterns | met |
| retention_errors: each pattern held, woken and read back | 0 bits | 0 bits | all corners, 1.08 and 1.32 V, both patterns | met |
| retention_settled_hold: held within 20 mV of the level before wake | at least 1 us | 35.43 us | ss 1.32 V | met |
| drv_guard: the regulator's own level in the same mismatch sample, at the array's load, less the worst DRV of a 16-cell column | at least 100 mV | 207.5 mV | ff 100 C, sample 3 of 32 | met |
| wake_time: SLEEP release to READY | at most 30 ns | 19.99 ns | ss | met |
| wake_first_read: errors in the first read after READY | 0 bits | 0 bits | all corners | met |
| read_access: clock rise to DOUT | at most 6 ns | 2.71 ns | ss 0 C | met |
| array_read_bitline (`signoff/rs_array.toml`): read word line to read bitline at half supply, worst column | at most 1.0 ns | 0.582 ns | ss 100 C | met |
| sleep_ratio: sleep current over the array's leakage at 1.2 V | at most 0.5 | 0.344 | ff 1.32 V 100 C | met |
| active_power: reads and writes of alternating words at 100 MHz | at most 500 uW | 247.9 uW | tt | met |
| regulator_phase_margin | at least 45 deg | 72.4 deg | ff 100 C | met |
| model_standby: the model's standby current against a transistor run of the same sleep | at most 15% | 0.12% | tt | met |
| sequencer_bench: failures of the sequencer's testbench, RTL and synthesised netlist | 0 | 0 | Icarus | met |
| sequencer_reset: unknown outputs after reset, RTL and synthesised netlist | 0 | 0 | Icarus | met |
| sequencer_routing: detailed-route violations | 0 | 0 | OpenROAD | met |
| sequencer_setup: worst setup slack at slow and fast, 5% derate | at least 0 ns | 0.185 ns | slow | met |
| sequencer_hold: worst hold slack at slow and fast, 5% derate | at least 0 ns | 0.109 ns | fast | met |
| latchup_tie_distance (LU.b): farthest N+ active outside a well from a substrate tie | at most 20 um | 0.63 um | drawn array | met |
| wide_metal_spacing: places closer than the wide-line rules | 0 | 0 | drawn array | met |
| retention_trim_lower (stretch): retention one trim step below the chosen code | 0 bits | 0 bits | all corners, 1.08 and 1.32 V | met (stretch) |
| break_even (stretch): sleep time that repays one sleep and wake, from the model | at most 100 us | 700 us | tt 100 C | missed (stretch) |
| regulator_pass_current (own row): pass current at the stability operating point | 10 to 400 nA | 19.0 to 240.6 nA | ss 100 C, ff 100 C | met |
| wake_restore_margin (own row): VCELL within 30 mV of VDDR before the edge that raises READY | at least 2 ns | 3.88 ns | ss | met |
| wake_restore_margin_hot (own row): the same at ss 100 C, where the header restores slowest | at least 2 ns | 2.96 ns | ss 100 C | met |
| wake_dout_errors (own row): wrong DOUT bits over every read of the wake bench | 0 bits | 0 bits | all corners | met |
| read_access_errors (own row): wrong DOUT bits in the read access bench | 0 bits | 0 bits | all corners | met |
| precharge_read_order (own row): PCHB rise to the read word line, and the word line's and REN's fall to PCHB fall, the smaller | at least 0.1 ns | 0.481 ns | ff | met |
| sleep_rail_drift (own row): largest move of VCELL from its final value over the sleep current's window | at most 1 mV | 0.0001 mV | ff 1.32 V 100 C | met |
| discharge_floor (own row): lowest rail below the level with DIS held high 20 us on a stopped clock | at most 15 mV | 3.2 mV | ff 1.08 V | met |
| discharge_stuck_current (own row): VDDR current with DIS held high, over the settled retention current | at most 20 nA | 0.66 nA | ss 1.08 V | met |
| bitline_overshoot (own row, `signoff/rs_array.toml`): highest read or write bitline above VDD while alternating words are written and read back | at most 100 mV | 27.8 mV | ff | met |
| bitline_undershoot (own row, `signoff/rs_array.toml`): lowest bitline below VSS in the same run | at most 100 mV | 55.0 mV | ff | met |
| write_read_errors (own row, `signoff/rs_array.toml`): wrong DOUT bits and written cells that missed their word | 0 | 0 | tt, ss and ff | met |

Both configurations ended with SIGNOFF PASS. The four planted faults were each caught in the same
run: the decap typed a tenth of its size (`tests/faults/decap_length.patch`) failed
regulator_phase_margin (37.7 deg at ff 100 C), the regulator's bias diode typed 20 um long
(`bias_diode_length.patch`) failed sleep_ratio (0.560), DIS registered from the present state
(`dis_present_state.patch`) failed sequencer_bench (58 failures), and AC1's via to WWL drawn on
AC0's pad (`wwl_via_dropped.patch`) failed the array's LVS. Under the bias diode fault the model bench's standby current at tt 27 C rose from
0.100 uA to 0.251 uA (`signoff sim` on a patched copy of commit 7fd3f9f).

With code 1 at every corner (`make trim`), the stretch row runs code 0 everywhere and holds every
cell. The low-trim stretch row counts the cells that have lost their state at the cell nodes after
wake, plus the wrong DOUT bits of two rows read back (rows 0 and 15). Every binding retention row
reads all sixteen rows back.

Figures printed beside the rows in the same run, for the findings of the design review: rail at the
end of the self-timed discharge 0.526 V at its lowest (fs 1.08 V) against a level of 0.4375 V; lowest
rail in the hold 0.434 V (ff 1.08 V); level error at wake from -3.1 mV (ff 1.08 V) to +5.4 mV (sf);
overshoot after the rail's minimum at most 0.07 mV; VCELL restored 6.12 ns after the header turns on
at ss 0 C, 3.88 ns before READY, and 7.04 ns at ss 100 C, 2.96 ns before it; in sleep at ff 100 C,
0.422 uA on VDDR with 0.011 uA of bias against 1.23 uA awake, and 2.43 uA of periphery leakage on
VDD, which the row leaves out; the lowest read-1 bitline before REN falls in `array_write_read`,
1.083 V at ss against a sense trip of 0.567 V. The stability bench prints the pass current and the
tail drain voltage at every corner and temperature, and the drv bench each sample's level at 1.08
and 1.32 V (417.7 to 453.8 mV at code 1).

Every bench that holds cells prints `margin_mv`, the smallest signed margin (Q - QB) of probed cells
over the run, with the sign of the stored value, so it turns negative on a flip. A cell's margin is
not taken in the cycle that writes its row. Its lowest value was 434.1 mV in retention (ff 1.08 V),
407.3 mV in the low-trim bench (ff 1.08 V, taken on a 1 us grid of all 256 cells), 435.5 mV in
wake and 435.0 mV in sleep_current (both ff).

### Where sleep pays

The sleep row is specified at ff 100 C, where the array leaks most. At the typical corner the
regulator's own current (IBIAS, the 6 x IBIAS tail and the 2 x IBIAS rail sink, about 0.09 uA in
all) weighs far more against a small array leakage, so at 27 C sleep costs more than staying awake
and at 100 C it saves little. The sleep bench settles for 150 us and averages over the last 10 us,
and the row `sleep_rail_drift` fails a run whose rail moves more than 1 mV in that window. The tt
figures come from `make sleep_typical` (`signoff sim` of the sleep bench at tt 27 and 100 C, on the
tree of commit f9485b6, periphery schematics with the extracted array, whose sleep deck, stimulus
and circuits are those of commit 427ca7b), and the ff figures from the sign-off run above. The model bench's settled transistor reference gives the same sleep current
within 1% (Model).

| Corner | Macro's VDDR current awake at 1.2 V | Array and regulator asleep | Rail drift over the window | Sleep ratio | Source |
|---|---|---|---|---|---|
| tt 27 C | 0.0117 uA | 0.0997 uA | 0.00003 mV | 8.49 | sleep_current, `make sleep_typical` on f9485b6 |
| tt 100 C | 0.184 uA | 0.156 uA | 0.00002 mV | 0.845 | sleep_current, `make sleep_typical` on f9485b6 |
| ff 100 C, 1.32 V | 1.23 uA | 0.422 uA | 0.0001 mV | 0.344 | sleep_current, `.ci/run` of commit 427ca7b |

In sleep the periphery on VDD leaks beside these currents, 0.027 uA at tt 27 C, 0.39 uA at tt
100 C and 2.43 uA at ff 1.32 V 100 C. The sleep row leaves it out, because the specification's
ratio counts the array and the regulator only. The model bench takes the awake current from the
extracted array alone, and the sleep bench from the macro's whole VDDR current awake. At tt 100 C
one sleep and wake costs 9.6 pJ and sleep saves 11 nA, so sleep pays only after 700 us
(stretch row break_even, 100 us). A bias that tracks the array's leakage would move the break-even
point, and would need its own review. `make sleep_typical` ends with an error from `signoff sim`,
because it judges the sleep_ratio row at tt too, where the specification does not set it.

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

## Model

`model/rsram.sv` is a real-number SystemVerilog model of the macro for chip simulation. It
instantiates `rtl/rsram_seq.sv` and models the memory, DOUT with its access delay, VCELL through
discharge, settling, hold and restore, READY, and the supply currents `I_VDD` and `I_VDDR`. Each
rail phase is a closed form from the value and time at which the phase began, for example the
restore VCELL = VDDR - (VDDR - V0) exp(-t / tau). Every parameter is a real with its typical
(tt 1.2 V 27 C) value, and any of them can be set at run time as `+name=value`. When VCELL falls
below `v_drv_v`, the memory reads unknown.

The model bench (`benches/model.py`, bench `model`) runs two short ngspice decks at its corner and
writes the parameters as `model.params` in its run folder. `benches/model_blocks.sp` puts the
extracted array and `rs_rail` each on a forced VCELL (1.2 V, then the level) for the array and
header leakage, and runs two copies of `rs_reg` with `rs_rail` at the corner's code and the next
one for the regulator and bias current, the level offset and the trim step. `benches/model_sleep.sp`
is the transistor reference: the extracted array, `rs_rail` and `rs_reg` through the sequencer's
sleep timing (BLOCK, OPEN, four DISCHARGE cycles at 100 MHz, then RETAIN), settled for 100 us and
averaged over its last 10 us, and then woken. The bench fails if the rail still moves by more than
1 mV over that window. The discharge landing and settling slope, the restore time constant and the
energy of one sleep and wake come from that run, and none of them enters the standby figure. The
bench then runs the model in Icarus (`benches/model_tb.sv`) through one sleep and wake, and prints
the model's standby current (array and regulator, bias included, in RETAIN) against the reference,
and the break-even sleep time from the model's energy and currents. The access time, the energy of
an access, the periphery leakage and the DRV bound are typical values from the macro benches, named
in the model's comments, and the model bench does not rerun them.

## Sequencer bench and flow

The sequencer has its own testbench, `benches/sequencer_tb.sv`, which runs in Icarus inside the
real-number model. `benches/sequencer.py` (bench `sequencer`) runs it once on `rtl/rsram_seq.sv`
and once on the netlist from `make seq`, with the kit's cell models copied into the run folder
without their timing blocks, which Icarus 13 cannot read. The testbench checks that:

- every sleep entry goes WAKE, ACTIVE, BLOCK, OPEN, exactly four DISCHARGE cycles, then RETAIN,
  with each state's outputs;
- DIS is never high while HDR_OFF is low, and READY never rises before VCELL is within 30 mV of VDDR;
- accesses while READY is low are dropped, and the access at the SLEEP edge completes;
- releasing SLEEP in BLOCK, OPEN, every DISCHARGE cycle or RETAIN goes straight to WAKE;
- RSTN works in every state, and the clock can stop and restart in every state of the entry;
- all 16 words read back after each wake.

The reset test starts with every input unknown or toggling and counts the sequencer's outputs,
READY and DOUT that are unknown during reset and after its release. The gate-level run uses
zero-delay cells, so it checks the netlist's function and not its timing.

`flow/run_flow.py` (bench `sequencer_flow`) takes the RTL through the kit's stock OpenROAD flow on
sg13g2_stdcell at a 10 ns clock, in the run folder, with `CORNERS = slow fast`. It then reads the
final database and its SPEF in one OpenROAD session per corner, with a derate of 0.95 early and
1.05 late, and prints the detailed-route violations and the worst setup and hold slack. SLEEP and
RSTN keep the macro's 1.0 ns setup and 0.3 ns hold, and the outputs get the same budget at the
row decoder's latches (`flow/constraint.sdc`). The extraction uses the flow's nominal rules, so the
derate is the only margin on the wires.

## Layout

The bitcell array is drawn by `layout/rs_array.py` (`make layout`) as the kit's sg13_lv devices in
plain shapes on the kit's layers, rather than from its device PCells, because separate PCells
cannot share diffusion and contacts between devices as a dense cell must. The script writes
`build/gds/`, which is not committed. The cell is 3.885 um by 2.57 um
(9.98 um2), with the storage pair drawn as mirror images about the cell's middle. Rows are
mirrored, so each pair of rows shares its VSS rail and substrate tie, or its VDDR rail, n-well tie
and n-well. Every cell holds a substrate tie and an n-well tie on VDDR, and neighbouring columns
share the contact of the read stack's VSS. Word lines run on Metal2 and bitlines on Metal3, and
Metal3 straps on the right join the rows' VSS, VDDR and VCELL lines. Each read bitline runs
between two VSS tracks on Metal3, a shield on the side of its column's WBLB and a track on the
edge that each mirrored pair of columns shares, so no write bitline or other read bitline lies
beside it. The 16 x 16 array covers 2692.6 um2 (64.54 um by 41.72 um, wells included).
`doc/rs_bitcell.png` and `doc/rs_array.png` picture it (`make layout_png`).

In the `.ci/run` of commit 427ca7b, `signoff run signoff/rs_array.toml` found no DRC error in
either cell, and LVS matched the cell (8 devices) and the array (2048 devices, 83 ports). The
planted layout fault (`tests/faults/wwl_via_dropped.patch`, AC1's via to WWL drawn on AC0's pad)
failed LVS, as it should. The project's own script, `scripts/layout_rules.py`, found every N+ area
within 0.63 um of a substrate tie (LU.b allows 20 um) and no wide-line spacing below the rules.

`make extracted` runs `signoff extract`, whose netlist from Magic holds 8056 capacitors, 1735 fF in
all. A read bitline carries 22.6 fF, 17.8 fF of it to VSS (7.7 fF to its shield), 1.8 fF to its
own WBLB track, none to its own WBL and 0.28 fF to the next column's read bitline. As first drawn,
with the read bitline beside WBLB, it carried 13.8 fF, 8.5 fF of it to WBLB. The macro benches
simulate a copy with every coupling capacitor taken to VSS at both ends (`scripts/decouple.py`),
because the coupled netlist made a macro run five to seven times slower, so only the array's own
benches (`array_read`, `array_write_read`) see one bitline move another. On the coupled netlist of the array as first drawn, with the read bitline beside WBLB,
read access at ss 1.08 V 0 C was 2.49 ns, and on the decoupled one 2.53 ns (`signoff sim`, design
notes).

## Setting up and testing

The project needs the `signoff` command, ngspice, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`.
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
typical corner, 27 and 100 C, which no row asks for (about 6.5 CPU minutes a run). Three more targets
run outside CI: `make trim` searches the trim code of each process corner over 32 mismatch samples
at 0 and 100 C and writes `design/trim.spice` and `doc/trim.rst`, `make trim_levels` writes the
level table above, and `make crossings` runs the block benches at the crossings of the corners into
`doc/corners.rst`. `JOBS=N` sets how many simulations run at once.

`make plots PLOT_LABEL='CI of 427ca7b'` draws the datasheet's plots into `doc/` from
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
matplotlib. `make electrical PLOT_LABEL='whole .ci/run of commit 427ca7b'` writes the datasheet's
electrical tables, `doc/electrical.rst`, from the same folders (`scripts/datasheet_table.py`).
`make sequencer` and `make sequencer_flow` run the sequencer's bench and flow alone.

## Benches

The macro benches (`benches/*.sp`) are plain ngspice decks. Their input drives and preloads are
typed out by `benches/pattern.py` into `benches/*.stim`, and their figures are computed from the
waveforms by `benches/measure.py`, which is tested in `tests/`. Every input reaches its pin
through a kit poly resistor of about 200 Ohm with 150 ps edges, DOUT carries 10 fF, and the clock
stops low through the long sleep holds. DIN carries data only from the hold time before a write to
the hold time after it, and is parked at 0 V otherwise (design notes).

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
the `.ci/run` of commit 427ca7b, with eight runs side by side on eight cores, on the extracted array.
That run's host was slower than the one of commit 59b8e34: the same decks took 1.25 to 1.7 times
their CPU time there (300 CPU minutes in all then, 417 now).

| Bench | Rows | Edges a run | Runs in CI | CPU time of one run |
|---|---|---|---|---|
| `function` | function_typical, function_corners | 34 | 10 | 8.6 to 10.2 min, 10.2 min at worst (ss) |
| `retention` | retention_errors, retention_settled_hold | 26 and a 150 us hold | 20 | 6.9 to 8.8 min, 15.1 to 19.6 min at ss and sf 1.32 V |
| `retention_low` | retention_trim_lower (stretch) | 12 and a 150 us hold | 10 | 4.2 to 4.8 min, 7.9 to 8.0 min at ss and sf 1.32 V |
| `wake` | wake_time, wake_first_read, wake_restore_margin, wake_restore_margin_hot, wake_dout_errors | 32 and a 150 us hold | 6 | 7.8 to 9.6 min |
| `read_access` | read_access, read_access_errors, precharge_read_order | 6 | 7 (ss 0 C twice) | 1.7 to 2.1 min |
| `sleep_current` | sleep_ratio, sleep_rail_drift | 8 and 153 us of holds, twice | 1 | 6.1 min (ff) |
| `active_power` | active_power | 21 | 1 | 6.3 min at tt |
| `stability` | regulator_phase_margin, regulator_pass_current | operating point and .ac | 10 | a few seconds |
| `drv` (16-cell column, regulator, rail and array, one mismatch sample) | drv_guard | level passes and a slow rail ramp | 128 | not printed by the bench; 12 to 83 CPU-s of analysis, mean 25 s, in the run of 59b8e34 |
| `discharge` (rail, regulator and array) | discharge_floor, discharge_stuck_current | 20 us with DIS held high, 10 us after | 10 | 19 to 33 CPU-s |
| `model` (array, rail and regulator; model in Icarus) | model_standby, break_even (stretch) | block runs and a 100 us settled sleep | 2 | 82 CPU-s (27 C), 69 CPU-s (100 C) |
| `sequencer` (Icarus) | sequencer_bench, sequencer_reset | RTL and netlist | 1 | 0.3 CPU-s |
| `sequencer_flow` (OpenROAD) | sequencer_routing, sequencer_setup, sequencer_hold | synthesis to detailed route, two timing corners | 1 | 56 CPU-s |
| `array_read` (array and 16 columns, `signoff/rs_array.toml`) | array_read_bitline | two reads | 6 | 54 to 60 CPU-s |
| `array_write_read` (coupled array and 16 columns, `signoff/rs_array.toml`) | bitline_overshoot, bitline_undershoot, write_read_errors | two writes and two reads, 21 ns | 3 | 107 CPU-s (ff), 125 CPU-s (tt), 266 CPU-s (ss) |

The macro runs took 417 CPU minutes in all, and the whole `.ci/run` took 83.2 minutes (4993 s) on
eight cores: 4674 s for `signoff/rsram.toml`, 278 s for `signoff/rs_array.toml` and about 40 s for
the tests. That is over the hour. The host ran the same decks about as slowly as the one of
d57a33d, 1.36 times slower than the host of 59b8e34, so on the faster host the run would take about
61 minutes, an estimate and not a run. Against the run of d57a33d (72.9 minutes), the array's
configuration takes 3.7 minutes more, because it runs alone before the macro's and its coupled
bench at ss takes 4.4 CPU minutes, and the macro's configuration 6.5 minutes more. Its new runs are
one wake run at ss 100 C (7.8 CPU minutes), five read_access runs (about 10 CPU minutes) and a
150 us settle in the sleep runs, here and in the planted regulator fault (about 1.6 CPU minutes
each). The CPU time of one run also varies by about
15% from one whole run to the next on one machine. The runs at 0 C and 1.32 V (ss and sf) take
about twice the CPU of the other corners, because Newton needs thousands of iterations in the
first microsecond of the hold, while the regulator's output climbs to VDDR (design notes). The
planted faults took 321 s in all in `signoff/rsram.toml` and 3 s in the array's configuration.

The block benches in `benches/blocks/` (column, rowdec, seq, rail, header) were used to design each block
and are registered in the configuration without rows, so CI does not run them. Their measures are
written in ngspice's control language and have no known-answer tests yet, which the pending list
records.
