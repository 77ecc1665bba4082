/* The logic's register map (the lane's logic, Register map): addresses and fields. */
#ifndef SAGMAR_REGS_H
#define SAGMAR_REGS_H

#define SAGMAR_VERSION       0x00u   /* RO, 0x0002 */
#define SAGMAR_CTRL          0x01u   /* RW, W1 */
#define SAGMAR_STATUS        0x02u   /* RO */
#define SAGMAR_FAILMASK      0x03u   /* RO, [0] d0 [1] d1 [2] e0 [3] e1 [4] m */
#define SAGMAR_BOOST         0x04u   /* RW [2:0] */
#define SAGMAR_MOFFSET       0x05u   /* RW [6:0] two's complement, walked one code a word */
#define SAGMAR_THRESH        0x06u   /* RW [6] sign, [5:0] magnitude */
#define SAGMAR_LATENCY       0x07u   /* RW [3:0] words from a word's last bit to data_in */
#define SAGMAR_CODE_START    0x08u   /* RW [5:0] */
#define SAGMAR_KP            0x09u   /* RW [2:0]: a vote moves the phase by 2^KP / 64 code */
#define SAGMAR_KI            0x0Au   /* RW [4:0] */
#define SAGMAR_LOCK_WIN      0x0Bu   /* RW [7:0] */
#define SAGMAR_LOCK_TOL      0x0Cu   /* RW [2:0] */
#define SAGMAR_TO_LOCK       0x0Du   /* RW [15:0] words */
#define SAGMAR_TO_MAP        0x0Eu   /* RW [15:0] words */
#define SAGMAR_MAP_WIN       0x0Fu   /* RW [7:0] words */
#define SAGMAR_TRIM(l)       (0x10u + (unsigned)(l))   /* RW, T [5] sign, [4:0] magnitude; l: d0 d1 e0 e1 m */
#define SAGMAR_SKEW          0x15u   /* RW, T [6:0] two's complement */
#define SAGMAR_MAP           0x16u   /* RW, T [7:0], 120..135 (clamped) */
#define SAGMAR_SCAN_WORDS    0x17u   /* RW [3:0] */
#define SAGMAR_CODE_D        0x18u   /* RO [5:0] */
#define SAGMAR_CODE_M        0x19u   /* RO [5:0] */
#define SAGMAR_MPOS          0x1Au   /* RO [6:0] walked offset, [14:8] walked skew */
#define SAGMAR_FREQ          0x1Bu   /* RO [15:0] two's complement, 1/4096 code a word */
#define SAGMAR_TRAIN_WORDS   0x1Cu   /* RO [15:0] */
#define SAGMAR_MDIV_PRESETS  0x1Du   /* RO [1:0] presets of the margin divider in the last training */
#define SAGMAR_PSAT          0x1Eu   /* RW [5:0]: the vote's saturation after lock (63 at reset) */
#define SAGMAR_CNT_WORDS     0x20u   /* RW [15:0] */
#define SAGMAR_MSTAT         0x21u   /* RO [0] window running, [1] window done */
#define SAGMAR_CNT_ERR_LO    0x22u
#define SAGMAR_CNT_ERR_HI    0x23u
#define SAGMAR_CNT_BITS_LO   0x24u
#define SAGMAR_CNT_BITS_HI   0x25u
#define SAGMAR_PRBS_CTRL     0x28u   /* RW, W1 [0] on, [1] source (1: self-test word), [2] clear (W1), [3] inject (W1) */
#define SAGMAR_PRBS_STAT     0x29u
#define SAGMAR_PRBS_ERR_LO   0x2Au
#define SAGMAR_PRBS_ERR_HI   0x2Bu
#define SAGMAR_PRBS_WORDS_LO 0x2Cu
#define SAGMAR_PRBS_WORDS_HI 0x2Du

/* CTRL */
#define CTRL_START      (1u << 0)
#define CTRL_SKIP_CAL   (1u << 1)
#define CTRL_MUTE       (1u << 2)
#define CTRL_FREEZE     (1u << 3)
#define CTRL_CNT_START  (1u << 4)

/* STATUS */
#define STATUS_STAGE(s)   ((s) & 7u)      /* 0 idle 1 start 2 calibration 3 lock 4 skew 5 map 6 done 7 margin divider */
#define STATUS_BUSY       (1u << 3)
#define STATUS_DONE       (1u << 4)
#define STATUS_FAIL       (1u << 5)
#define STATUS_CAUSE(s)   (((s) >> 6) & 3u)   /* 1 offset beyond the trim range, 2 timeout, 3 no margin eye (stage 4 or 7) */
#define STATUS_LATCH(s)   (((s) >> 8) & 7u)   /* 1 d0 2 d1 3 e0 4 e1 5 m */
#define STATUS_LOCKED     (1u << 11)
#define STATUS_MDIV_RST   (1u << 12)      /* the margin divider's preset is held */
#define STATUS_SETTLED    (1u << 13)
#define STATUS_MDIV_FAIL  (1u << 14)      /* the margin divider's phase check failed after its last preset */

/* MSTAT */
#define MSTAT_RUNNING   (1u << 0)
#define MSTAT_DONE      (1u << 1)

#endif
