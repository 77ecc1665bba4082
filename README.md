# sagmar

sagmar is the host-side receive lane of an optical module's retimer: a 16 Gb/s NRZ receiver with a
bang-bang CDR on IHP SG13G2, with npn13G2 HBT CML for the fast path and sg13_lv CMOS for bias,
control and the last demultiplexing. It sets itself apart with on-die margining: a second,
independent phase interpolator clocks a margin latch behind a threshold preamp, so a running link
can be stepped away from its trained point in phase and threshold, and its errors counted without
disturbing CDR tracking. That gives bathtubs and shmoos from the silicon itself.

```
 bench driver 800 mVppd, 25 ps edges -> AC coupling -> channel (RLGC, 14 dB at 8 GHz)
   -> term (pad, ESD, 50 ohm/side) -> ctle (2 HBT stages, boost[2:0], mute)
        -> latch D0 (ck_d), D1 (ck_d inv.) -> demux12 4 GHz -> demux12 2 GHz -> 8 x 2 Gb/s  [lane deck]
           -> demux12 1 GHz -> cml2cmos -> cmosdes8 -> 128-bit words @ 125 MHz           [backend bench]
        -> latch E0 (ck_e), E1 (ck_e inv.) -> edge trees                                [sidedemux bench]
        -> mpre (threshold DAC) -> latch M (ck_m) -> margin tree                        [sidedemux bench]
 bench I/Q 8 GHz -> ckbuf -> pi data (I,Q), pi edge (Q,-I), pi margin (I,Q)
 div2 on ck_d (-> D trees, edge retimers), div2 on ck_m (-> M tree); 4->2->1 GHz chain from ck_d's
 rst_n (chip reset pin) -> rstsync on ck_d -> every divider's preset; rstsync on ck_m (+ mrst_n) -> ck_m's
 iref 100 uA -> bias -> every tail
```

The blocks are hand-written SPICE subcircuits, one a file in `analog/` (ports in
`doc/interfaces.rst`); `analog/lane.sp` instantiates them. The latch, all five of the lane's
latches with their trim DACs and local clock buffers, is drawn by `layout/latch.py` (klayout.db)
and every bench simulates its extracted netlist (capacitance only); the other blocks are
schematics with estimated wire loads. The channel model is in `channel/`, the
benches in `benches/`, the measurement code in `meas/`.

## Results

The lane figures below are from the lane bench in a clean-clone run of `bash .ci/run` on commit
6988866 (2026-12-20): SIGNOFF OPEN (only pending items fail), both faults caught, 1570 s wall and
155 CPU-minutes (154.2 user, 1.3 system) on 8 cores. A second clean-clone run on commit 06a77f1
(the datasheet, the plots and the flow script added, none of them in the sign-off's benches) read
the same figures, SIGNOFF OPEN with both faults caught, in 1462 s wall and 150 CPU-minutes (148.3
user, 1.2 system). Everything is on the schematic netlists of
`analog/` with the kit's models; the npn13G2 self-heating network is off in every lane figure
(bounded at slow_hot by `make selfheat`: CTLE 0.18 dB, latch +0.51 ps). Corners: tt; slow_hot and
slow_cold (ss, 2.375 V, 85 / -40 C, wcs passives); fast_cold (ff, 2.625 V, -40 C, bcs). A short run
proves no low error rate: the lane counts 184..192 bits after settling (PRBS-7, 256 sent); ngspice's
devices are silent in transient.

The lane runs on the codes that the logic found on the model at the same corner: block runs give
the model's parameters (benches/modelpar.py), the firmware trains the model (offset calibration,
CDR lock, margin skew, margin map, boost choice), and the transistor lane takes its boost, data
and margin codes and trims.

| row (limit) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| trained boost, data code, margin code | 5, 49, 53 | 3, 13, 22 | 3, 14, 20 | 6, 50, 54 |
| PRBS-7 errors (0) in bits (>= 127) | 0 in 192 | 0 in 192 | 0 in 192 | 0 in 184 |
| margin latch at the trained code (0), of 24 | 0 | 0 | 0 | 0 |
| margin latch +16 codes, half a UI (>= 1), of 64 (63 at fast_cold) | 8 | 32 | 3 | 9 |
| CTLE-output eye (>= 0.45 UI, >= 100 mVppd; slow corners bind, extracted latches pending) | 0.813 UI, 351 mV | 0.875 UI, 330 mV | 0.891 UI, 203 mV | 0.859 UI, 284 mV |
| model eye against transistors, width / height error (<= 20 %) | 1.0 / 3.9 % | 2.9 / 4.5 % | 1.1 / 1.0 % | 0.7 / 4.4 % |
| edge latches, early / late votes | 40 / 62 | 46 / 56 | 82 / 20 | 51 / 50 |
| energy, pad to 16-bit word (<= 16 pJ/bit, tt) | 10.94 pJ/bit | | | |

Model bench (the model with the firmware on each corner's block runs; estimates at 1e-12 with RJ
0.5 ps rms, dual-Dirac alpha 14.07, DJ from the block runs), from the same clean-clone run, at tt /
slow_hot / slow_cold / fast_cold: timing margin 0.691 / 0.723 / 0.651 / 0.752 UI (>= 0.2), jitter
tolerance 1.4 / 1.5 / 1.6 / 1.5 UIpp at 1 MHz (>= 1) and 0.58 / 0.62 / 0.62 / 0.60 UIpp at 20 MHz
(>= 0.1), training 36.1 / 31.1 / 37.4 / 32.5 us (<= 50). The model bench read the block runs that
the lane bench had stored at each corner. The run's spec check read OPEN: 23 of 26 items passed,
the three failing being the flow's rows (pending). Latch offset after trim: at most 3.03 mV over the
32 samples (<= 12). Logic bench in the same run: 13 cases, 0 failures; reset test: 0 outputs
unknown. The planted interpolator fault (tests/faults/pi_core_load.patch) read timing margin
-0.113 UI at tt and -0.079 UI at slow_hot (0.704 and 0.770 UI at slow_cold and fast_cold); the
logic fault failed 2 logic cases. A third planted fault, trim DAC units at a quarter width
(tests/faults/trim_unit_width.patch), read 22.2 mV at slow_hot against the offset row's 12 mV, but
in CI one of its 32 runs stopped at the operating point, which is no catch: it is a listed miss
(signoff/pending, fault_circuit_a) and not in the configuration. The whole-lane energy (stretch row) reads 19.05 pJ/bit at tt,
over its 16.

The datasheet, doc/datasheet.rst, gathers these figures with the pins, registers, operating
conditions, power and known limits. Open items, with their figures, are in `signoff/pending`; the crossed corners in
doc/crossed_corners.rst; the logic in doc/logic.rst; the model and firmware in doc/model.rst.

![CTLE-output eye at tt](doc/eye_tt.png) ![CTLE-output eye at slow_hot](doc/eye_slow_hot.png)
![channel loss](doc/channel_loss.png)

(The eye plots are from the first lane's runs, before this lane's repairs.)

![bathtub at tt and slow_hot](doc/bathtub.png)
Bathtub: the model with the firmware on block runs of the schematic, `make plots` of 20 Dec 2026 on commit 3b76168 with the plot code and the model's trace output (then uncommitted): 512 bits a point, dual-Dirac with RJ 0.5 ps rms assumed, 0.691 UI (tt) and 0.722 UI (slow_hot) open at an estimated 1e-12, as the model bench's timing margin.

![shmoo at tt and slow_hot](doc/shmoo.png)
Shmoo: the margin latch's phase offset by threshold after training, RJ 0.5 ps rms on, 512 bits a point; the model on block runs of the schematic, the same `make plots` run.

![training trace at tt and slow_hot](doc/training.png)
Training: the five trims, the data and margin interpolator codes and the boost against time; the model's train job with its trace on block runs of the schematic, the same `make plots` run.


## Set-up and use

On a fresh machine of this kind (Debian with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff` on PATH):

    make layout       # the drawn latch: build/gds/latch.gds (never committed) and doc/latch_layout.png
    make lane         # the lane bench at tt: block runs, training on the model, the transistor lane
                      # on the trained codes, the model-to-transistor eye (~30 CPU-minutes)
    make bench BENCH=model   # the model bench at tt: its own block runs, then the model with the
                             # firmware
    make test         # remakes the generated files (channel netlist, bench stimuli, nodesets, the
                      # logic bench's synthetic lane), fails if they differ from the committed ones,
                      # lints and synthesises the logic, builds the model program and the logic bench
                      # (Verilator), and runs the tests (pytest)
    make logic-bench  # the logic's reset test (Icarus) and its self-checking bench (Verilator)
    make flow         # the logic through the kit's stock OpenROAD flow (flow/run_flow.py); over 100
                      # CPU-minutes, not in CI, and it does not close timing yet (signoff/pending)
    make crossed      # each block's shortest bench at the crossed corners (~155 CPU-minutes, not in CI)
    make selfheat     # CTLE and latch at slow_hot with the npn13G2 self-heating on and off (not in CI)
    make reset-sweep  # the chip reset's release at 8 pin phases across one ck_d period, every corner (not in CI)
    make eyes         # doc/eye_tt.png and doc/eye_slow_hot.png from the lane bench's runs (not in CI)
    make plots        # doc/bathtub.png, shmoo.png, training.png: the model bench's parameter files at tt and
                      # slow_hot, then the model's bench, train and shmoo jobs (~15 CPU-minutes, not in CI)

Each first installs the Python packages the project imports (`make setup`: numpy, matplotlib, pytest).
The logic and the model need Verilator (5.046 here), Icarus Verilog and Yosys (with read_slang) on
PATH.

`bash .ci/run` does all of the set-up (apt and pip packages), then `make test`, then `make layout`,
then `signoff run` whole on each configuration in `signoff/` (`sagmar.toml`, the lane; `latch.toml`,
the drawn latch: DRC, LVS, extraction and its offset row), and prints the open items and its wall
and CPU time.

The project needs `signoff`, its sign-off tool: `signoff run signoff/sagmar.toml` judges every row of
the specification at every corner. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the list of open items, `signoff/pending`.

## Layout of the tree

| folder | what |
|---|---|
| `analog/` | one block a file (`bias term ctle ckbuf pi latch mpre demux12 div2 cml2cmos cmosdes8 div8 rstsync`) and the lane top `lane.sp` |
| `layout/` | `latch.py`: the latch drawn by klayout.db (the kit's PCells and the npn13G2 cells of sg13g2_pr.gds, wired by explicit shapes) |
| `channel/` | `gen_channel.py` (generator, checker, plot) and the generated `channel.sp` |
| `benches/` | `lane.py` (benches `lane` and `model`), `modelpar.py` (block runs to the model's parameter file), decks `pi.sp`, `latch.sp` (bench `latchchar`) and `latch_offset.sp` (bench `latch`) with their shared `latch_circuit.inc` and `latch_search.inc`, `backend.sp`, `sidedemux.sp`, `biasup.sp`, `ctle_op.sp` and their post scripts, `logic/reset_tb.sv`, `crossed/` (the crossed corners) |
| `rtl/` | the lane's logic, synthesisable SystemVerilog: `regs`, `prbs7`, `margin_cnt`, `cdr_filter`, `train_seq`, `sagmar_ctrl` (doc/logic.rst) |
| `flow/` | the logic through the kit's stock OpenROAD flow (`run_flow.py`, `config.mk`, SDC, figures); `make flow`, outside CI |
| `model/` | the real-number SystemVerilog model of the lane around the logic, the model program, the logic bench, `budget.py`, `plots.py` (the bathtub, shmoo and training plots; doc/model.rst) |
| `firmware/` | C firmware over DPI-C: training, boost choice, bathtub and shmoo scans |
| `meas/` | measurement code: PRBS, waveform files, bit decisions and matching, eyes, energy, the bathtub's dual-Dirac fit |
| `signoff/` | `sagmar.toml` (cells and benches), `latch.toml` (the drawn latch), `sagmar.limits.toml` and `latch.limits.toml` (the specification's rows, locked), `pending` |
| `doc/` | the datasheet (datasheet.rst), interfaces, design review, design notes, block notes (blocks.rst), bench notes (benches.rst), the logic (logic.rst), the model and firmware (model.rst), crossed corners, plots |
| `tests/` | pytest tests; `cases/` inputs they write, `faults/` planted faults |
