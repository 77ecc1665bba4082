/* The firmware's entry points, called by the bench over DPI-C once a word clock. */
#ifndef SAGMAR_FW_H
#define SAGMAR_FW_H

/* fw_step's answers: the register access for the next word clock, or the job's end */
#define FW_IDLE   0
#define FW_WRITE  1
#define FW_READ   2
#define FW_DONE   3
#define FW_FAILED 4

#ifdef __cplusplus
extern "C" {
#endif

/* Starts a job ("train", "bathtub", "shmoo", "point", "read", "write") with its arguments, blank
   separated key=value; returns 0, or -1 for an unknown job or a job still running. */
int fw_begin(const char *job, const char *args);

/* One word clock: rdata is bus_rdata now; returns FW_IDLE, FW_WRITE or FW_READ with *addr and
   *wdata set for the next edge, or FW_DONE / FW_FAILED once the job has ended. */
int fw_step(int rdata, int *addr, int *wdata);

/* A figure the last job left (NaN when it left none of that name). */
double fw_result(const char *key);

#ifdef __cplusplus
}
#endif

#endif
