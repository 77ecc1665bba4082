/* sagmar firmware: training, the CTLE boost choice, the bathtub and the shmoo, over the register
 * bus of the lane's logic (the lane's logic, Register map).
 *
 * The firmware is written as straight-line code on a stack of its own; each register access gives
 * the word clock back to the bench (fw_step), which drives the bus at the next edge. A read's data
 * is there at the following fw_step. Every job counts its word clocks. */
#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <ucontext.h>

#include "sagmar_fw.h"
#include "sagmar_regs.h"

#define POLL_LIMIT 60000L      /* words a wait may take before the job fails */
#define N_RESULTS 96

static ucontext_t ctx_bench, ctx_fw;
static char fw_stack[1 << 18];

static int op_kind, op_addr, op_data;
static int rdata_in;
static long words;                 /* word clocks since the job began */
static int state;                  /* 0 idle, 1 running, FW_DONE, FW_FAILED */
static char job_name[32];
static char job_args[1024];
static unsigned ctrl_shadow;       /* CTRL's kept bits [3:1] */

static struct { char key[40]; double v; } results[N_RESULTS];
static int n_results;

static const char *latch_name[5] = {"d0", "d1", "e0", "e1", "m"};

/* ---- results */

static void put(const char *key, double v)
{
    for (int i = 0; i < n_results; i++)
        if (strcmp(results[i].key, key) == 0) { results[i].v = v; return; }
    if (n_results < N_RESULTS) {
        snprintf(results[n_results].key, sizeof results[n_results].key, "%s", key);
        results[n_results++].v = v;
    }
}

double fw_result(const char *key)
{
    for (int i = 0; i < n_results; i++)
        if (strcmp(results[i].key, key) == 0) return results[i].v;
    return NAN;
}

/* ---- arguments: key=value, blank separated */

static int arg_str(const char *key, char *out, size_t n)
{
    size_t kl = strlen(key);
    const char *p = job_args;
    while (*p) {
        while (*p == ' ') p++;
        if (strncmp(p, key, kl) == 0 && p[kl] == '=') {
            size_t i = 0;
            p += kl + 1;
            while (p[i] && p[i] != ' ' && i + 1 < n) { out[i] = p[i]; i++; }
            out[i] = 0;
            return 1;
        }
        while (*p && *p != ' ') p++;
    }
    return 0;
}

static long arg_int(const char *key, long dflt)
{
    char s[64], *end;
    long v;
    if (!arg_str(key, s, sizeof s)) return dflt;
    v = strtol(s, &end, 0);
    if (*end) {
        printf("firmware: argument %s=%s is not a whole number\n", key, s);
        return dflt;
    }
    return v;
}

/* ---- bus access: each gives the word clock back to the bench */

static void yield_op(int kind, unsigned addr, unsigned data)
{
    op_kind = kind;
    op_addr = (int)(addr & 0xFFu);
    op_data = (int)(data & 0xFFFFu);
    swapcontext(&ctx_fw, &ctx_bench);
}

static void wr(unsigned addr, unsigned data) { yield_op(FW_WRITE, addr, data); }

static unsigned rd(unsigned addr)
{
    yield_op(FW_READ, addr, 0);
    return (unsigned)rdata_in & 0xFFFFu;
}

static void idle(long n) { while (n-- > 0) yield_op(FW_IDLE, 0, 0); }

static int sext7(unsigned v) { return (v & 0x40u) ? (int)(v & 0x7Fu) - 128 : (int)(v & 0x7Fu); }
static int trim_value(unsigned v) { return (v & 0x20u) ? -(int)(v & 0x1Fu) : (int)(v & 0x1Fu); }
static unsigned thresh_code(int t) { return t < 0 ? (0x40u | (unsigned)(-t)) : (unsigned)t; }

/* ---- training */

static const char *cause_text(unsigned c)
{
    switch (c) {
    case 1: return "offset beyond the trim range";
    case 2: return "timeout";
    case 3: return "no margin eye found";
    default: return "no cause given";
    }
}

/* Starts the logic's training and waits for its end; 1 when done, 0 on failure. */
static int run_training(unsigned extra)
{
    unsigned s = 0;
    long n = 0;
    wr(SAGMAR_CTRL, ctrl_shadow | extra | CTRL_START);
    idle(2);                                  /* the start takes two edges to show in STATUS */
    do {
        s = rd(SAGMAR_STATUS);
        if (++n > POLL_LIMIT) {
            printf("firmware: training still busy after %ld words (STATUS 0x%04x)\n", n, s);
            put("status_reg", s);
            return 0;
        }
    } while (!(s & (STATUS_DONE | STATUS_FAIL)));
    put("status_reg", s);
    put("train_words", rd(SAGMAR_TRAIN_WORDS));
    put("mdiv_presets", rd(SAGMAR_MDIV_PRESETS));
    if (s & STATUS_FAIL) {
        unsigned latch = STATUS_LATCH(s), mask = rd(SAGMAR_FAILMASK);
        put("fail_cause", STATUS_CAUSE(s));
        put("fail_latch", latch);
        put("failmask", mask);
        put("fail_stage", STATUS_STAGE(s));
        printf("# training failed at stage %u: %s", STATUS_STAGE(s), cause_text(STATUS_CAUSE(s)));
        if (latch >= 1 && latch <= 5) printf(", latch %s", latch_name[latch - 1]);
        if (mask) {
            printf(" (beyond the trim range:");
            for (int l = 0; l < 5; l++) if (mask & (1u << l)) printf(" %s", latch_name[l]);
            printf(")");
        }
        if (s & STATUS_MDIV_FAIL)
            printf(" (the margin divider's phase: errors at offset -32, -8, +8 or +32 codes after %u presets of it)",
                   (unsigned)fw_result("mdiv_presets"));
        printf("\n");
        return 0;
    }
    return 1;
}

/* ---- margin points */

static int point_ok(long off, long thr)
{
    if (off < -32 || off > 32 || thr < -63 || thr > 63) {
        printf("firmware: scan point refused: offset %ld, threshold %ld (the margin offset lies in "
               "-32..+32 codes and the threshold in -63..+63 codes)\n", off, thr);
        return 0;
    }
    return 1;
}

static int thresh_now = 0;

/* Errors of the margin latch at (offset, threshold) over a window of `words` clean words (set in
   CNT_WORDS by the caller); -1 when refused or when the window never ends. */
static long margin_point(long off, long thr, long *bits)
{
    unsigned m;
    long n = 0, err;
    if (!point_ok(off, thr)) return -1;
    wr(SAGMAR_MOFFSET, (unsigned)off & 0x7Fu);
    if (thr != thresh_now) { wr(SAGMAR_THRESH, thresh_code((int)thr)); thresh_now = (int)thr; }
    wr(SAGMAR_CTRL, ctrl_shadow | CTRL_CNT_START);
    idle(2);
    do {
        m = rd(SAGMAR_MSTAT);
        if (++n > POLL_LIMIT) {
            printf("firmware: margin count at offset %ld threshold %ld never ended\n", off, thr);
            return -1;
        }
    } while (!(m & MSTAT_DONE));
    err = (long)rd(SAGMAR_CNT_ERR_LO);
    err |= (long)rd(SAGMAR_CNT_ERR_HI) << 16;
    if (bits) {
        *bits = (long)rd(SAGMAR_CNT_BITS_LO);
        *bits |= (long)rd(SAGMAR_CNT_BITS_HI) << 16;
    }
    return err;
}

/* The data code's excursion while a scan runs: the code read between the polls of each count,
   unwrapped around the first read since span_start(); span_now() is max - min. */
static struct { int on, c0, lo, hi; } span;

static void span_start(void) { span.on = 0; span.lo = span.hi = 0; }

static void span_read(void)
{
    int c = (int)(rd(SAGMAR_CODE_D) & 63u);
    if (!span.on) { span.on = 1; span.c0 = c; return; }
    c = ((c - span.c0 + 96) % 64) - 32;
    if (c < span.lo) span.lo = c;
    if (c > span.hi) span.hi = c;
}

static long span_now(void) { return span.hi - span.lo; }

/* Errors at one offset, threshold 0, counting only the low half (a window of a few words). While
   the window runs, the data code is read between the polls (span_read). */
static long errors_at(long off)
{
    unsigned m;
    long n = 0;
    if (!point_ok(off, 0)) return -1;
    wr(SAGMAR_MOFFSET, (unsigned)off & 0x7Fu);
    if (thresh_now != 0) { wr(SAGMAR_THRESH, 0); thresh_now = 0; }
    wr(SAGMAR_CTRL, ctrl_shadow | CTRL_CNT_START);
    idle(2);
    do {
        m = rd(SAGMAR_MSTAT);
        if (++n > POLL_LIMIT) {
            printf("firmware: margin count at offset %ld never ended\n", off);
            return -1;
        }
        if (!(m & MSTAT_DONE)) span_read();
    } while (!(m & MSTAT_DONE));
    return (long)rd(SAGMAR_CNT_ERR_LO);
}

/* One edge of the opening, searched from a guess (the last boost code's edge): outward code by code
   while the points stay error-free, else inward to the first error-free one. dir is +1 for the
   upper edge, -1 for the lower; returns the last error-free offset (0 when only offset 0 is), or
   99 on a fault; *fail_e is the error count at the first failing code beyond it (0 when the
   opening reaches the end of the offset range). */
static long edge_from(long guess, long dir, long *fail_e)
{
    long o, e, last;
    if (guess * dir < 1) guess = dir;
    *fail_e = 0;
    e = errors_at(guess);
    if (e < 0) return 99;
    if (e == 0) {
        last = guess;
        for (o = guess + dir; o >= -32 && o <= 32; o += dir) {
            e = errors_at(o);
            if (e < 0) return 99;
            if (e > 0) { *fail_e = e; break; }
            last = o;
        }
        return last;
    }
    *fail_e = e;
    for (o = guess - dir; o != 0; o -= dir) {
        e = errors_at(o);
        if (e < 0) return 99;
        if (e == 0) return o;
        *fail_e = e;
    }
    return 0;
}

/* The margin latch's own phase scan at threshold 0 around offset 0: the run of error-free offsets
   [lo, hi] holding 0, each edge searched from *lo and *hi as given; returns its width in codes (0
   when offset 0 fails, -1 on a fault). *score is the width in codes with a part of a code at each
   edge from the first failing code beyond it: 1 - 4 BER, at least 0 (1 at a first error, 0 at a
   crossing's centre, where a quarter of the bits fail: half of them change), so that openings of
   equal width rank by how far their edges reach into the next code. bits: margin bits a point.
   The margin offset is back at 0 at the end. */
static long opening(long *lo, long *hi, long bits, double *score)
{
    long e = errors_at(0), el, eh;
    double fl, fh;
    *score = 0.0;
    if (e < 0) return -1;
    if (e > 0) { *lo = 1; *hi = 0; return 0; }
    *hi = edge_from(*hi, 1, &eh);
    *lo = edge_from(*lo, -1, &el);
    if (*hi == 99 || *lo == 99) return -1;
    if (errors_at(0) < 0) return -1;
    fl = 1.0 - 4.0 * (double)el / (double)bits;
    fh = 1.0 - 4.0 * (double)eh / (double)bits;
    *score = (double)(*hi - *lo + 1) + (fl > 0.0 ? fl : 0.0) + (fh > 0.0 ? fh : 0.0);
    return *hi - *lo + 1;
}

static void setup_common(void)
{
    ctrl_shadow = 0;
    thresh_now = 0;
    if (arg_int("lat", -1) >= 0) wr(SAGMAR_LATENCY, (unsigned)arg_int("lat", 2));
    if (arg_int("code_start", -1) >= 0) wr(SAGMAR_CODE_START, (unsigned)arg_int("code_start", 0));
    if (arg_int("kp", -1) >= 0) wr(SAGMAR_KP, (unsigned)arg_int("kp", 2));
    if (arg_int("ki", -1) >= 0) wr(SAGMAR_KI, (unsigned)arg_int("ki", 1));
    /* the vote's saturation after lock: 32 of 63 (1/2 code a word) hunts over fewer codes than the
       full step (5 at slow_hot); the lock stage acquires at the full step, and the logic takes it
       back after 8 words voting one way (a drift or a jitter swing) */
    wr(SAGMAR_PSAT, (unsigned)arg_int("psat", 32));
    if (arg_int("to_lock", -1) >= 0) wr(SAGMAR_TO_LOCK, (unsigned)arg_int("to_lock", 2048));
}

/* The data code the lane is to run on: the CDR's code read once a word over n words, averaged on
   the code circle. The loop dithers by a few codes at lock, so one read is a sample of the dither,
   not its centre. */
static unsigned mean_code(long n)
{
    const double turn = 6.283185307179586 / 64.0;
    double c = 0.0, s = 0.0, m;
    for (long k = 0; k < n; k++) {
        double a = (double)(rd(SAGMAR_CODE_D) & 63u) * turn;
        c += cos(a);
        s += sin(a);
    }
    m = atan2(s, c) / turn;
    return (unsigned)(((long)floor(m + 0.5) % 64 + 64) % 64);
}

static void read_trained(void)
{
    int skew;
    for (int l = 0; l < 5; l++) {
        char k[16];
        snprintf(k, sizeof k, "trim_%s", latch_name[l]);
        put(k, trim_value(rd(SAGMAR_TRIM(l))));
    }
    skew = sext7(rd(SAGMAR_SKEW));
    put("skew_codes", skew);
    put("code_data", mean_code(arg_int("code_words", 64)));
    put("code_margin", (double)(((int)fw_result("code_data") + skew + 64) % 64));
    put("boost", rd(SAGMAR_BOOST) & 7u);
    put("map", rd(SAGMAR_MAP) & 0xFFu);
}

/* Training, then the boost choice: at each boost code, after the CDR has followed the new eye, the
   margin latch's phase scan at threshold 0, each edge searched from the last code's. The measure is
   the eye without the CDR's dither: the error-free run's width in codes with a part of a code at
   each edge from the errors of the first failing code beyond it (opening()), plus the data code's
   span during the scan and the second half of the settling (dither_boostN: the dither, which the
   margin point follows and which narrows the run by its span); the widest wins, ties to the lower
   code. With the small step at lock (PSAT) the span is 1..4 codes at every boost, so this agrees
   with the noise-free eye; with the full step the sharpest eyes hunted over 5..6 codes and the same
   measure chose eyes that lost timing margin. The margin skew is then moved to the middle of the
   winner's opening. A point counts `bwords` words (16: about one period of the CDR's hunting seen
   at lock, so that every code sees its dither). */
static int job_train(void)
{
    long settle = arg_int("settle", 48), bwords = arg_int("bwords", 16);
    long mask = arg_int("boosts", 0xFF), fixed = arg_int("boost", -1);
    long best = -1, best_w = -1, best_lo = 0, best_hi = 0, lo = -8, hi = 8;
    double best_score = -1.0;
    setup_common();
    if (fixed >= 0) wr(SAGMAR_BOOST, (unsigned)fixed & 7u);
    if (!run_training(0)) { put("status", 1); return 0; }
    if (fixed < 0) {
        wr(SAGMAR_CNT_WORDS, (unsigned)bwords);
        for (long b = 0; b < 8; b++) {
            long w, span;
            double score;
            char k[24];
            if (!(mask & (1L << b))) continue;
            wr(SAGMAR_BOOST, (unsigned)b);
            idle(settle / 2);
            span_start();
            for (long k = settle / 2; k < settle; k++) span_read();
            w = opening(&lo, &hi, 64 * bwords, &score);
            span = span_now();
            if (w == 0) { lo = -8; hi = 8; }
            if (w < 0) { put("status", 1); return 0; }
            snprintf(k, sizeof k, "open_boost%ld", b);
            put(k, (double)w);
            snprintf(k, sizeof k, "dither_boost%ld", b);
            put(k, (double)span);
            snprintf(k, sizeof k, "score_boost%ld", b);
            put(k, score);
            score += (double)span;
            if (score > best_score) { best_score = score; best_w = w; best = b; best_lo = lo; best_hi = hi; }
        }
        if (best < 0) { printf("firmware: no boost code to choose from\n"); put("status", 1); return 0; }
        wr(SAGMAR_BOOST, (unsigned)best);
        idle(settle);
        if (best_w > 0) {
            int skew = sext7(rd(SAGMAR_SKEW));
            int centre = (int)floor(0.5 * (double)(best_lo + best_hi));
            if (centre != 0) {
                wr(SAGMAR_SKEW, (unsigned)(skew + centre) & 0x7Fu);
                idle(48);       /* walked one code a word, then settled */
            }
        }
        put("boost_open_codes", (double)best_w);
    }
    read_trained();
    put("status", 0);
    return 1;
}

/* ---- scans */

static FILE *open_out(const char *dflt)
{
    char path[512];
    FILE *f;
    if (!arg_str("out", path, sizeof path)) snprintf(path, sizeof path, "%s", dflt);
    f = fopen(path, "w");
    if (!f) printf("firmware: cannot write %s\n", path);
    return f;
}

/* Bathtub: the margin latch's errors by offset at one threshold. */
static int job_bathtub(void)
{
    long lo = arg_int("lo", -32), hi = arg_int("hi", 32), step = arg_int("step", 1);
    long thr = arg_int("thresh", 0), nw = arg_int("words", 8);
    FILE *f;
    if (step < 1 || !point_ok(lo, thr) || !point_ok(hi, thr) || lo > hi) {
        printf("firmware: bathtub over %ld..%ld step %ld refused\n", lo, hi, step);
        return 0;
    }
    setup_common();
    f = open_out("bathtub.csv");
    if (!f) return 0;
    wr(SAGMAR_CNT_WORDS, (unsigned)nw);
    fprintf(f, "offset_codes,threshold_code,errors,bits\n");
    for (long o = lo; o <= hi; o += step) {
        long bits = 0, e = margin_point(o, thr, &bits);
        char k[24];
        if (e < 0) { fclose(f); return 0; }
        fprintf(f, "%ld,%ld,%ld,%ld\n", o, thr, e, bits);
        snprintf(k, sizeof k, "err%+ld", o);
        put(k, (double)e);
        snprintf(k, sizeof k, "bits%+ld", o);
        put(k, (double)bits);
    }
    fclose(f);
    if (thr != 0) wr(SAGMAR_THRESH, 0);
    thresh_now = 0;
    return margin_point(0, 0, NULL) >= 0;
}

/* Shmoo: offsets x thresholds. */
static int job_shmoo(void)
{
    long olo = arg_int("olo", -32), ohi = arg_int("ohi", 32), ostep = arg_int("ostep", 2);
    long tlo = arg_int("tlo", -63), thi = arg_int("thi", 63), tstep = arg_int("tstep", 3);
    long nw = arg_int("words", 4);
    FILE *f;
    if (ostep < 1 || tstep < 1 || olo > ohi || tlo > thi || !point_ok(olo, tlo) || !point_ok(ohi, thi)) {
        printf("firmware: shmoo over offsets %ld..%ld, thresholds %ld..%ld refused\n", olo, ohi, tlo, thi);
        return 0;
    }
    setup_common();
    f = open_out("shmoo.csv");
    if (!f) return 0;
    wr(SAGMAR_CNT_WORDS, (unsigned)nw);
    fprintf(f, "offset_codes,threshold_code,errors,bits\n");
    for (long o = olo; o <= ohi; o += ostep)
        for (long t = tlo; t <= thi; t += tstep) {
            long bits = 0, e = margin_point(o, t, &bits);
            if (e < 0) { fclose(f); return 0; }
            fprintf(f, "%ld,%ld,%ld,%ld\n", o, t, e, bits);
        }
    fclose(f);
    wr(SAGMAR_THRESH, 0);
    thresh_now = 0;
    return margin_point(0, 0, NULL) >= 0;
}

/* One point: off=, thresh=, words=. */
static int job_point(void)
{
    long bits = 0, e;
    long off = arg_int("off", 0), thr = arg_int("thresh", 0);
    if (!point_ok(off, thr)) return 0;
    thresh_now = 1000;                        /* the threshold register is written whatever it holds */
    if (arg_int("words", -1) > 0) wr(SAGMAR_CNT_WORDS, (unsigned)arg_int("words", 4));
    e = margin_point(off, thr, &bits);
    if (e < 0) return 0;
    put("errors", (double)e);
    put("bits", (double)bits);
    return 1;
}

static int job_read(void)
{
    put("value", rd((unsigned)arg_int("addr", 0)));
    return 1;
}

static int job_write(void)
{
    wr((unsigned)arg_int("addr", 0), (unsigned)arg_int("data", 0));
    return 1;
}

/* ---- the job's own stack */

static void fw_main(void)
{
    int ok = 0;
    if (strcmp(job_name, "train") == 0) ok = job_train();
    else if (strcmp(job_name, "bathtub") == 0) ok = job_bathtub();
    else if (strcmp(job_name, "shmoo") == 0) ok = job_shmoo();
    else if (strcmp(job_name, "point") == 0) ok = job_point();
    else if (strcmp(job_name, "read") == 0) ok = job_read();
    else if (strcmp(job_name, "write") == 0) ok = job_write();
    put("words", (double)words);
    put("us", (double)words * 0.008);
    state = ok ? FW_DONE : FW_FAILED;
    /* returning resumes the bench (uc_link) */
}

int fw_begin(const char *job, const char *args)
{
    static const char *known[] = {"train", "bathtub", "shmoo", "point", "read", "write"};
    int found = 0;
    if (state == 1) {
        printf("firmware: job %s asked for while %s runs\n", job, job_name);
        return -1;
    }
    for (size_t i = 0; i < sizeof known / sizeof known[0]; i++) found |= strcmp(job, known[i]) == 0;
    if (!found) {
        printf("firmware: unknown job '%s'\n", job);
        return -1;
    }
    snprintf(job_name, sizeof job_name, "%s", job);
    snprintf(job_args, sizeof job_args, "%s", args ? args : "");
    n_results = 0;
    words = 0;
    getcontext(&ctx_fw);
    ctx_fw.uc_stack.ss_sp = fw_stack;
    ctx_fw.uc_stack.ss_size = sizeof fw_stack;
    ctx_fw.uc_link = &ctx_bench;
    makecontext(&ctx_fw, (void (*)(void))fw_main, 0);
    state = 1;
    return 0;
}

int fw_step(int rdata, int *addr, int *wdata)
{
    *addr = 0;
    *wdata = 0;
    if (state != 1) return state == FW_FAILED ? FW_FAILED : FW_DONE;
    rdata_in = rdata;
    words++;
    swapcontext(&ctx_bench, &ctx_fw);
    if (state != 1) return state;
    *addr = op_addr;
    *wdata = op_data;
    return op_kind;
}
