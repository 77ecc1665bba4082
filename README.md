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
 iref 100 uA -> bias -> every tail
```

The blocks are hand-written SPICE subcircuits, one a file in `analog/` (ports in
`doc/interfaces.rst`); `analog/lane.sp` instantiates them. The channel model is in `channel/`, the
benches in `benches/`, the measurement code in `meas/`.

## Results

All figures below are from one run of `bash .ci/run` on a clean clone of this tree (2026-12-20),
that is from `signoff run signoff/sagmar.toml` whole (22.6 minutes wall, 155 CPU-minutes on 8
cores); `signoff sim signoff/sagmar.toml lane --corner C` at each corner gave the same lane
figures. Everything is on the schematic netlists of `analog/` with the kit's models: no layout is
drawn or extracted yet. Corners: tt; slow_hot and slow_cold (ss, 2.375 V, 85 / -40 C, wcs
passives); fast_cold (ff, 2.625 V, -40 C, bcs). A short run proves no low error rate: the lane
counts 256 bits after settling (PRBS-7, 320 bits sent); ngspice's devices are silent in transient.
Every lane figure is taken with the npn13G2 self-heating network off (ngspice's VBIC network stops
the lane's decks; see doc/design_notes.rst); its effect is not bounded yet.

| row (limit) | tt | slow_hot | slow_cold | fast_cold | status |
|---|---|---|---|---|---|
| PRBS-7 errors through the channel (0), bits (>= 127) | 0 in 256 | 0 in 256 | 0 in 256 | 0 in 256 | met |
| margin latch at the trained phase (0) | 0 of 56 | 0 of 56 | 0 of 56 | 0 of 56 | met |
| margin latch +16 codes, half a UI (>= 1) | 22 of 64 | 19 of 64 | 11 of 64 | 13 of 64 | met |
| CTLE-output eye width (>= 0.45 UI; slow corners bind) | 0.91 UI | 0.91 UI | 0.88 UI | 0.89 UI | met on the schematic; the extracted latches are not drawn yet |
| CTLE-output eye height (>= 100 mVppd; slow corners bind) | 249 | 221 | 251 | 285 | met on the schematic; as above |
| energy, pad to 16-bit word (<= 16 pJ/bit, tt) | 10.94 pJ/bit | | | | met |
| interpolator INL (<= 0.1 UI) | 0.026 UI | 0.038 UI | 0.036 UI | 0.030 UI | met (worst of the three outputs) |
| latch offset after trim, 8 seeds (<= 12 mV) | 2.03 mV | 2.28 mV | 1.97 mV | 1.97 mV | met (worst of 8 seeds, data and margin paths) |
| back end errors / bits (0 / >= 256) | 0 / 256 | 0 / 256 | 0 / 256 | 0 / 256 | met |
| side demultiplexers errors / bits (0 / >= 128) | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 | met |
| model, logic and flow rows | | | | | not built yet (signoff/pending) |

The CTLE's design target at the slow corners (0.60 UI and 150 mVppd at its output) holds on the
schematic: 0.91 UI x 221 mVppd at slow_hot, 0.88 UI x 251 mVppd at slow_cold.

Until the logic and the model exist, the lane bench chooses its codes from block runs of its own at
each corner, as training will: the CTLE boost whose calibration eye (channel, term and CTLE, one
run a code) is widest; the data interpolator code that puts the data latches' sampling instant
(clock crossing plus the latch's clock-to-sampling delay, measured by a vernier) on that eye's
centre; the edge code equal to it on (Q, -I), half a UI later; the margin code that puts the margin
path's sampling instant (mpre + latch, its own vernier) on the same point, then +16 codes; trims
zero (no mismatch in the lane run). Then it powers the lane up with its clocks stopped (1 us, the
bias line's ~110 ns time constant nine times over) and starts the run from that state.

| code or delay | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| CTLE boost (widest calibration eye) | 3 (0.89 UI) | 2 (0.89 UI) | 4 (0.88 UI) | 5 (0.89 UI) |
| latch clock-to-sampling delay | 8.5 ps | 12.9 ps | 8.9 ps | 4.8 ps |
| margin path (mpre + latch) clock-to-sampling delay | -4.5 ps | -1.0 ps | -6.1 ps | -5.2 ps |
| data code, margin code at offset 0 | 16, 22 | 14, 21 | 16, 23 | 19, 23 |
| edge latches at the trained code: early, late votes | 37, 92 | 54, 75 | 56, 73 | 52, 76 |
| vcc, edge and margin loads (own supply), last 1:2 stage | 62.7, 18.6, 7.4 mA | 59.3, 17.8, 7.1 mA | 57.3, 16.8, 6.7 mA | 66.4, 19.5, 7.7 mA |

(A negative clock-to-sampling delay: mpre delays the margin latch's view of the data by more than
the latch's own delay, so the margin path samples its input before its clock's crossing.)

![CTLE-output eye at tt](doc/eye_tt.png) ![CTLE-output eye at slow_hot](doc/eye_slow_hot.png)
![channel loss](doc/channel_loss.png)


## Set-up and use

On a fresh machine of this kind (Debian with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff` on PATH):

    make lane         # the lane bench at tt: block runs, training on the model, the transistor lane
                      # on the trained codes, the model-to-transistor eye (~22 CPU-minutes)
    make bench BENCH=model   # the model bench at tt: block runs, then the model with the firmware
    make test         # remakes the generated files (channel netlist, bench stimuli, nodesets, the
                      # logic bench's synthetic lane), fails if they differ from the committed ones,
                      # lints and synthesises the logic, builds the model program and the logic bench
                      # (Verilator), and runs the tests (pytest)
    make logic-bench  # the logic's reset test (Icarus) and its self-checking bench (Verilator)
    make crossed      # each block's shortest bench at the crossed corners (~155 CPU-minutes, not in CI)
    make selfheat     # CTLE and latch at slow_hot with the npn13G2 self-heating on and off (not in CI)

Each first installs the Python packages the project imports (`make setup`: numpy, matplotlib, pytest).
The logic and the model need Verilator (5.046 here), Icarus Verilog and Yosys (with read_slang) on
PATH.

`bash .ci/run` does all of the set-up (apt and pip packages), then `make test`, then
`signoff run signoff/sagmar.toml` whole, and prints the open items and its wall and CPU time.

The project needs `signoff`, its sign-off tool: `signoff run signoff/sagmar.toml` judges every row of
the specification at every corner. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the list of open items, `signoff/pending`.

## Layout of the tree

| folder | what |
|---|---|
| `analog/` | one block a file (`bias term ctle ckbuf pi latch mpre demux12 div2 cml2cmos cmosdes8 div8`) and the lane top `lane.sp` |
| `channel/` | `gen_channel.py` (generator, checker, plot) and the generated `channel.sp` |
| `benches/` | `lane.py` (benches `lane` and `model`), `modelpar.py` (block runs to the model's parameter file), decks `pi.sp`, `latch.sp`, `backend.sp`, `sidedemux.sp`, `biasup.sp`, `ctle_op.sp` and their post scripts, `logic/reset_tb.sv`, `crossed/` (the crossed corners) |
| `rtl/` | the lane's logic, synthesisable SystemVerilog: `regs`, `prbs7`, `margin_cnt`, `cdr_filter`, `train_seq`, `sagmar_ctrl` (doc/logic.rst) |
| `model/` | the real-number SystemVerilog model of the lane around the logic, the model program, the logic bench, `budget.py` (doc/model.rst) |
| `firmware/` | C firmware over DPI-C: training, boost choice, bathtub and shmoo scans |
| `meas/` | measurement code: PRBS, waveform files, bit decisions and matching, eyes, energy |
| `signoff/` | `sagmar.toml` (cells and benches), `sagmar.limits.toml` (the specification's rows, locked), `pending` |
| `doc/` | interfaces, design review, design notes, block notes (blocks.rst), the logic (logic.rst), the model and firmware (model.rst), crossed corners, plots |
| `tests/` | pytest tests; `cases/` inputs they write, `faults/` planted faults |
