* register outputs, 1 kohm each
.subckt pi_reg s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sq0 sq1
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 q0 q1
r0 s0 th0 1k
r1 s1 th1 1k
r2 s2 th2 1k
r3 s3 th3 1k
r4 s4 th4 1k
r5 s5 th5 1k
r6 s6 th6 1k
r7 s7 th7 1k
r8 s8 th8 1k
r9 s9 th9 1k
r10 s10 th10 1k
r11 s11 th11 1k
r12 s12 th12 1k
r13 s13 th13 1k
r14 s14 th14 1k
r15 s15 th15 1k
rq0 sq0 q0 1k
rq1 sq1 q1 1k
.ends pi_reg
