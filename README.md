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

RESULTS_TABLE

## Set-up and use

On a fresh machine of this kind (Debian with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff` on PATH):

    make lane     # installs nothing; runs the lane bench at tt and prints its figures (~15 CPU-minutes)
    make test     # builds the channel netlist from its generator and runs the tests (pytest)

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
| `doc/` | interfaces, design review, design notes, the logic's rules, plots |
| `tests/` | pytest tests; `cases/` inputs they write, `faults/` planted faults |
