# Surotor

Surotor is a 2.0 Gb/s NRZ receiver lane for a network switch or retimer port, in IHP SG13G2 1.2 V CMOS (sg13_lv devices, rppd resistors, cap_cmim capacitors). It takes a differential signal at the pads and delivers 8-bit data and edge words at 250 MHz, which the lane's logic widens to 16-bit words at 125 MHz. The data path is a fixed two-stage CTLE feeding eight quarter-rate StrongARM slicers with offset trim, four for data and four for edges. Their eight 500 MHz clocks come from a four-stage differential CML ring that is injection-locked to the reference. The sampling phase is set on the reference side: binary current DACs move the injection from ring node to ring node in 64 codes a period (31.25 ps a code), so all eight phases rotate together and no phase interpolator is needed. A 6-bit frequency code of switched capacitors centres the free-running ring on the reference at every corner.

```
rxp/rxn -> term -> ctle1 (+ calsteer) -> ctle2 -> 4 data + 4 edge slicers -> retime -> 2 x demux4to8 -> data[7:0], edge[7:0] @ 250 MHz
refp/refn -> replica -> injectors of ring_core <- ring_dac <- inj[31:0]
ring_core (8 phases, band[1:0] fine[3:0]) -> 8 x cml2cmos -> slicer clocks, retime, div2 -> clk250 -> div2 -> clk125
replica -> cml2cmos -> refdiv -> ref125
bias: 50 uA iref -> ctle1, ctle2, replica, ring_dac
lane_ctrl (rtl/): gearbox 8:16, PRBS7/31, frequency pick, offset calibration, bang-bang CDR, rotator decoder, training sequencer, APB
```

## Results

Transistor figures are from the schematic in ngspice (kit devices with junction areas, estimated wire loads). None comes from an extracted layout, because no block is drawn yet. Model figures are estimates of the real-number model with the real logic, on parameters that the model bench takes from block simulations at the same corner; each states the noise and jitter it assumes (`doc/model.rst`). Every figure below comes from `signoff run signoff/lane.toml` in CI (`make test`) at the corner named, bench `lane` or `model`. The transistor lane runs at the codes that the logic found on the model and carries 528 compared PRBS7 bits with both aggressors sending, which proves no low error rate, and ngspice adds no device noise in transient.

RESULTS_TABLE

Every row not met yet, and every part of the specification not built yet, is listed with its reason in `signoff/pending`.

## Running

Two commands do everything on a fresh machine with the tools below installed. The first runs the whole transistor lane at the typical corner, after the model and the logic have found its codes; the second runs the tests and the sign-off, and is what CI runs.

```
make lane
make test
```

`make lane CORNER=ss_1v14_125c` runs another corner. A corner takes about 19 minutes of wall time on four cores: about 6 for the block characterisation and the model, and 12 for the transistor lane, whose four segments run side by side at CPU_PER_BIT CPU seconds a simulated bit. `make test` took CI_MINUTES minutes on 8 cores in its last clean-clone run.

Other targets:

| Target | Does |
|---|---|
| `make logic` | lint, Yosys synthesis, the Icarus reset test and the self-checking logic bench |
| `make model_params` | regenerates `tests/cases/model_tt.params`, the typical-corner parameter file of the logic bench, from the model bench |
| `make ring_sweep` | the ring's phase table and lock range at the typical corner |
| `make ring_mismatch` | 30 fixed-seed mismatch samples of the clock path (about 52 CPU minutes, not in CI) |
| `make channel` | regenerates the channel netlist and checks that it equals the committed one |
| `make plots` | redraws `doc/plots/channel.png`, and `doc/plots/eye_tt.png` and `doc/plots/bathtub_tt.png` from the run folder of `make lane` |

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy, Matplotlib and pytest (installed by `make deps`), and `signoff`, the sign-off command. `signoff run signoff/lane.toml` judges every row of the specification at the typical, slow and fast corners; its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the specification not yet built, are listed with their reasons in `signoff/pending`, which `make test` prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a leaf block, and the levels above them (`frontend.sp`, `clockpath.sp`, `lane.sp`) |
| `benches/` | ngspice decks, and command benches: `lane.py` (model and lane), `logic.py`, the ring benches |
| `channel/` | the channel generator, its netlist, and the bench sources |
| `surotor/` | measurement and characterisation code shared by the benches, and the model's runner |
| `rtl/` | the lane's logic, synthesisable SystemVerilog |
| `model/` | real-number SystemVerilog models of the blocks, the statistical eye, and the rotator budget |
| `scripts/` | plot generators and the ring's code sweep |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic and model manuals, design review, block pages, design notes and plots |
| `tests/` | tests of the measurement code, the channel and the model; `tests/logic/` holds the logic's benches, `tests/faults/` the planted faults, `tests/cases/` the inputs the project writes |
