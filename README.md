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

RESULTS

## Running

Two commands do everything on a fresh machine with the tools below installed. The first runs the whole transistor lane at the typical corner; the second runs the tests and the sign-off, and is what CI runs.

```
make lane
make test
```

`make lane CORNER=ss_1v14_125c` runs another corner. `make channel` regenerates the channel netlist and checks that it equals the committed one.

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, Matplotlib and pytest (installed by `make deps`), and `signoff`, the sign-off command. `signoff run signoff/lane.toml` judges every row of the specification at the typical, slow and fast corners; its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the specification not yet built, are listed with their reasons in `signoff/pending`, which `make test` prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a leaf block, and the levels above them (`frontend.sp`, `clockpath.sp`, `lane.sp`) |
| `benches/` | ngspice decks and the lane bench `lane.py` |
| `channel/` | the channel generator, its netlist, and the bench sources |
| `surotor/` | measurement code shared by the benches |
| `model/` | the rotator budget |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, block notes and plots |
| `tests/` | tests of the measurement code, the channel and the model |
