# Surotor

Surotor is a 2.0 Gb/s NRZ receiver lane for a network switch or retimer port, in IHP SG13G2 1.2 V CMOS (sg13_lv devices, rppd resistors, cap_cmim capacitors). It takes a differential signal at the pads and delivers 8-bit data and edge words at 250 MHz, which the lane's logic will widen to 16-bit words at 125 MHz. The data path is a fixed two-stage CTLE feeding eight quarter-rate StrongARM slicers with offset trim, four for data and four for edges. Their eight 500 MHz clocks come from a four-stage differential CML ring that is injection-locked to the reference. The sampling phase is set on the reference side: binary current DACs move the injection from ring node to ring node in 64 codes a period (31.25 ps a code), so all eight phases rotate together and no phase interpolator is needed.

```
rxp/rxn -> term -> ctle1 (+ calsteer) -> ctle2 -> 4 data + 4 edge slicers -> retime -> 2 x demux4to8 -> data[7:0], edge[7:0] @ 250 MHz
refp/refn -> replica -> injectors of ring_core <- ring_dac <- inj[31:0]
ring_core (8 phases) -> 8 x cml2cmos -> slicer clocks, retime, div2 -> clk250 -> div2 -> clk125
replica -> cml2cmos -> refdiv -> ref125
bias: 50 uA iref -> ctle1, ctle2, replica, ring_dac
```

## Results

Every figure here is from the schematic in ngspice (kit devices with junction areas, estimated wire loads), and none from an extracted layout or a model: no block is drawn and the model is not built yet. A lane figure comes from the lane bench run by `signoff run signoff/lane.toml` in CI (`make test`) at the corner named; `make lane` repeats the typical corner. The lane carries 528 compared PRBS7 bits, which proves no low error rate, and ngspice adds no device noise in transient.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| prbs7_typical (bit errors) | 0 | 0 | | | bench `lane`, schematic |
| prbs7_bits (bits compared) | at least 508 | 528 | 528 | 528 | bench `lane`, schematic |
| prbs7_corners (errors, extracted ring) | 0 | pending: ring not drawn | | | |
| bit errors on the schematic | | 0 | 0 | 0 | bench `lane`, schematic |
| vertical_eye (mV) | at least 50 at ss | 268.4 | 305.6 | 229.2 | bench `lane`, schematic |
| main cursor at the slicers (mV) | | 220.9 | 233.5 | 199.4 | bench `lane`, schematic |
| energy (pJ/bit) | at most 28 at tt | 5.81 | 5.17 | 6.69 | bench `lane`, schematic |
| channel_loss (dB at 1 GHz) | at least 14 | 14.29 | | | bench `channel`, board model |
| channel_next (dB below launch) | at most 30 | 29.29 | | | bench `channel`, board model |
| channel_fext (dB below launch) | at most 30 | 29.38 | | | bench `channel`, board model |

The rotator INL on the schematic ring is 1.03 LSB peak to peak at the typical corner over all 64 codes (`make ring_sweep`, 64 runs of bench `ring_lock`); the row rotator_inl holds it on the extracted ring at the slow and fast corners, which is not drawn yet. The budget (`python3 model/budget.py`, model) predicts 0.62 LSB at zero band residual and 1.59 LSB at 3.2 %.

Until the lane's logic exists, the lane bench chooses the codes that the logic will find: the band from the free-running ring at the corner, the rotator code from an eye scan of the front end and the data clock's phase at codes 0 and 8, and every trim at zero. Every row not met yet, and every part of the specification not built yet, is listed with its reason in `signoff/pending`.

## Running

Two commands do everything on a fresh machine with the tools below installed. The first runs the whole transistor lane at the typical corner; the second runs the tests and the sign-off, and is what CI runs.

```
make lane
make test
```

`make lane CORNER=ss_1v14_125c` runs another corner. The lane bench runs its three segments side by side and takes close to an hour of wall time a corner, because the lane is about 2000 PSP transistors at about 7 CPU seconds a simulated bit; `make test` runs the three corners side by side. `make plots` redraws `doc/plots/channel.png` (`scripts/plot_channel.py`) and `doc/plots/eye_tt.png` (`scripts/plot_eye.py`, from the lane bench's typical run folder). `make channel` regenerates the channel netlist and checks that it equals the committed one.

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, Matplotlib and pytest (installed by `make deps`), and `signoff`, the sign-off command. `signoff run signoff/lane.toml` judges every row of the specification at the typical, slow and fast corners; its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the specification not yet built, are listed with their reasons in `signoff/pending`, which `make test` prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a leaf block, and the levels above them (`frontend.sp`, `clockpath.sp`, `lane.sp`) |
| `benches/` | ngspice decks and the lane bench `lane.py` |
| `channel/` | the channel generator, its netlist, and the bench sources |
| `surotor/` | measurement code shared by the benches |
| `model/` | the rotator budget |
| `scripts/` | plot generators and the ring's code sweep |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, block notes and plots |
| `tests/` | tests of the measurement code, the channel and the model |
