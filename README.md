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

All figures below are from one run of `signoff run signoff/sagmar.toml` (2026-12-20), on the
schematic netlists of `analog/` with the kit's models (no layout is drawn or extracted yet), at the
four corners of the specification (tt; slow_hot and slow_cold: ss, 2.375 V, 85 / -40 C, wcs
passives; fast_cold: ff, 2.625 V, -40 C, bcs). A short run proves no low error rate: the lane
counts 256 bits after settling (PRBS-7, 320 bits sent); ngspice's devices are silent in transient.
The lane's decks run the npn13G2 with their self-heating network off (see doc/design_notes.rst).

| row (limit) | figure | where | status |
|---|---|---|---|
| PRBS-7 errors through the channel, tt (0) | 0 errors in 256 bits | lane, tt | met |
| PRBS-7 errors, every corner (0) | no figure at slow_hot: the lane's operating point is not found | lane | open |
| margin latch at the trained phase (0) | 0 disagreements in 56 bits at tt; no figure at slow_hot | lane | open |
| margin latch +16 codes (>= 1) | 0 disagreements in 64 bits at tt | lane | open (eye location fault) |
| CTLE eye, slow corners (>= 0.45 UI, >= 100 mVppd) | tt 0.50 UI, 203 mVppd (read low); no figure at slow_hot | lane | open |
| energy, pad to 16-bit word, tt (<= 16 pJ/bit) | 10.95 pJ/bit (vcc 62.7 mA + last 1:2 stage 7.4 mA) | lane + last-stage deck, tt | met |
| interpolator INL (<= 0.1 UI) | 0.026 (tt) .. 0.038 UI (slow_hot), all three outputs | pi | met |
| latch offset after trim, 8 seeds (<= 12 mV) | worst 7.97 mV (margin path, slow_hot, sample 1) | latch | met |
| back end errors / bits (0 / >= 256) | 0 errors in 256 bits at each corner | backend | met |
| side demultiplexers errors / bits (0 / >= 128) | 0 errors in 144 bits at tt, slow_hot, slow_cold; 48 in 144 at fast_cold | sidedemux | errors open, bits met |
| model, logic, flow rows | not built yet | | open |

Codes chosen at tt by the lane bench's own block runs (until the logic and model exist): CTLE boost 6
(calibration eyes at the CTLE output, one per boost code), data interpolator code 10 (eye centre
less the latch's clock-to-sampling delay of 8.5 ps, measured by a vernier), edge code = data code on
(Q, -I), margin code = data code then +16, trims zero (no mismatch in the lane run). Edge latches at
the trained code: 96 early, 32 late votes. Edge and margin loads (their first demux stage and
dividers, own supply): 18.7 mA.

![CTLE-output eye at tt](doc/eye_tt.png) ![channel loss](doc/channel_loss.png)


## Set-up and use

On a fresh machine of this kind (Debian with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff` on PATH):

    make lane     # runs the lane bench at tt and prints its figures (~25 CPU-minutes)
    make test     # remakes the generated files (channel netlist, bench stimuli) and runs the tests (pytest)

Each first installs the Python packages the project imports (`make setup`: numpy, matplotlib, pytest).

`bash .ci/run` does all of the set-up (apt and pip packages), then `make test`, then
`signoff run signoff/sagmar.toml` whole, and prints the open items.

The project needs `signoff`, its sign-off tool: `signoff run signoff/sagmar.toml` judges every row of
the specification at every corner. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the list of open items, `signoff/pending`.

## Layout of the tree

| folder | what |
|---|---|
| `analog/` | one block a file (`bias term ctle ckbuf pi latch mpre demux12 div2 cml2cmos cmosdes8 div8`) and the lane top `lane.sp` |
| `channel/` | `gen_channel.py` (generator, checker, plot) and the generated `channel.sp` |
| `benches/` | `lane.py` (bench `lane`), decks `pi.sp`, `latch.sp`, `backend.sp`, `sidedemux.sp` and their post scripts |
| `meas/` | measurement code: PRBS, waveform files, bit decisions and matching, eyes, energy |
| `signoff/` | `sagmar.toml` (cells and benches), `sagmar.limits.toml` (the specification's rows, locked), `pending` |
| `doc/` | interfaces, design review, design notes, block notes (blocks.rst), the logic's rules, plots |
| `tests/` | pytest tests; `cases/` inputs they write, `faults/` planted faults |
