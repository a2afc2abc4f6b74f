* ==============================================================================
* channel.sp    package channel ladder, from python3 -m microburst.channel
* ==============================================================================

* 16 pi segments of 0.75 mm, lines 0 1 2, line 1 is the victim.
* Values come from channel/rlgc.toml. Edit that file and rerun the command above.

* ==============================================================================
* Coupled lines
* ==============================================================================
.subckt channel a0 a1 a2 b0 b1 b2

* segment 0
R0_0        a0         s0_0_0     0.43125
RS0_0_0     s0_0_0     s0_0_1     0.374131
LS0_0_0     s0_0_0     s0_0_1     5.8481e-10
RS0_0_1     s0_0_1     s0_0_2     1.17797
LS0_0_1     s0_0_1     s0_0_2     2.81547e-10
RS0_0_2     s0_0_2     s0_0_3     2.94153
LS0_0_2     s0_0_2     s0_0_3     1.07503e-10
RS0_0_3     s0_0_3     s0_0_4     9.06767
LS0_0_3     s0_0_3     s0_0_4     5.06723e-11
L0_0        s0_0_4     n0_1       1.64181e-10
R1_0        a1         s1_0_0     0.43125
RS1_0_0     s1_0_0     s1_0_1     0.374131
LS1_0_0     s1_0_0     s1_0_1     5.8481e-10
RS1_0_1     s1_0_1     s1_0_2     1.17797
LS1_0_1     s1_0_1     s1_0_2     2.81547e-10
RS1_0_2     s1_0_2     s1_0_3     2.94153
LS1_0_2     s1_0_2     s1_0_3     1.07503e-10
RS1_0_3     s1_0_3     s1_0_4     9.06767
LS1_0_3     s1_0_3     s1_0_4     5.06723e-11
L1_0        s1_0_4     n1_1       1.64181e-10
R2_0        a2         s2_0_0     0.43125
RS2_0_0     s2_0_0     s2_0_1     0.374131
LS2_0_0     s2_0_0     s2_0_1     5.8481e-10
RS2_0_1     s2_0_1     s2_0_2     1.17797
LS2_0_1     s2_0_1     s2_0_2     2.81547e-10
RS2_0_2     s2_0_2     s2_0_3     2.94153
LS2_0_2     s2_0_2     s2_0_3     1.07503e-10
RS2_0_3     s2_0_3     s2_0_4     9.06767
LS2_0_3     s2_0_3     s2_0_4     5.06723e-11
L2_0        s2_0_4     n2_1       1.64181e-10
K01_0       L0_0       L1_0       0.129735
K12_0       L1_0       L2_0       0.129735
K02_0       L0_0       L2_0       0.0433971

* segment 1
R0_1        n0_1       s0_1_0     0.43125
RS0_1_0     s0_1_0     s0_1_1     0.374131
LS0_1_0     s0_1_0     s0_1_1     5.8481e-10
RS0_1_1     s0_1_1     s0_1_2     1.17797
LS0_1_1     s0_1_1     s0_1_2     2.81547e-10
RS0_1_2     s0_1_2     s0_1_3     2.94153
LS0_1_2     s0_1_2     s0_1_3     1.07503e-10
RS0_1_3     s0_1_3     s0_1_4     9.06767
LS0_1_3     s0_1_3     s0_1_4     5.06723e-11
L0_1        s0_1_4     n0_2       1.64181e-10
R1_1        n1_1       s1_1_0     0.43125
RS1_1_0     s1_1_0     s1_1_1     0.374131
LS1_1_0     s1_1_0     s1_1_1     5.8481e-10
RS1_1_1     s1_1_1     s1_1_2     1.17797
LS1_1_1     s1_1_1     s1_1_2     2.81547e-10
RS1_1_2     s1_1_2     s1_1_3     2.94153
LS1_1_2     s1_1_2     s1_1_3     1.07503e-10
RS1_1_3     s1_1_3     s1_1_4     9.06767
LS1_1_3     s1_1_3     s1_1_4     5.06723e-11
L1_1        s1_1_4     n1_2       1.64181e-10
R2_1        n2_1       s2_1_0     0.43125
RS2_1_0     s2_1_0     s2_1_1     0.374131
LS2_1_0     s2_1_0     s2_1_1     5.8481e-10
RS2_1_1     s2_1_1     s2_1_2     1.17797
LS2_1_1     s2_1_1     s2_1_2     2.81547e-10
RS2_1_2     s2_1_2     s2_1_3     2.94153
LS2_1_2     s2_1_2     s2_1_3     1.07503e-10
RS2_1_3     s2_1_3     s2_1_4     9.06767
LS2_1_3     s2_1_3     s2_1_4     5.06723e-11
L2_1        s2_1_4     n2_2       1.64181e-10
K01_1       L0_1       L1_1       0.129735
K12_1       L1_1       L2_1       0.129735
K02_1       L0_1       L2_1       0.0433971

* segment 2
R0_2        n0_2       s0_2_0     0.43125
RS0_2_0     s0_2_0     s0_2_1     0.374131
LS0_2_0     s0_2_0     s0_2_1     5.8481e-10
RS0_2_1     s0_2_1     s0_2_2     1.17797
LS0_2_1     s0_2_1     s0_2_2     2.81547e-10
RS0_2_2     s0_2_2     s0_2_3     2.94153
LS0_2_2     s0_2_2     s0_2_3     1.07503e-10
RS0_2_3     s0_2_3     s0_2_4     9.06767
LS0_2_3     s0_2_3     s0_2_4     5.06723e-11
L0_2        s0_2_4     n0_3       1.64181e-10
R1_2        n1_2       s1_2_0     0.43125
RS1_2_0     s1_2_0     s1_2_1     0.374131
LS1_2_0     s1_2_0     s1_2_1     5.8481e-10
RS1_2_1     s1_2_1     s1_2_2     1.17797
LS1_2_1     s1_2_1     s1_2_2     2.81547e-10
RS1_2_2     s1_2_2     s1_2_3     2.94153
LS1_2_2     s1_2_2     s1_2_3     1.07503e-10
RS1_2_3     s1_2_3     s1_2_4     9.06767
LS1_2_3     s1_2_3     s1_2_4     5.06723e-11
L1_2        s1_2_4     n1_3       1.64181e-10
R2_2        n2_2       s2_2_0     0.43125
RS2_2_0     s2_2_0     s2_2_1     0.374131
LS2_2_0     s2_2_0     s2_2_1     5.8481e-10
RS2_2_1     s2_2_1     s2_2_2     1.17797
LS2_2_1     s2_2_1     s2_2_2     2.81547e-10
RS2_2_2     s2_2_2     s2_2_3     2.94153
LS2_2_2     s2_2_2     s2_2_3     1.07503e-10
RS2_2_3     s2_2_3     s2_2_4     9.06767
LS2_2_3     s2_2_3     s2_2_4     5.06723e-11
L2_2        s2_2_4     n2_3       1.64181e-10
K01_2       L0_2       L1_2       0.129735
K12_2       L1_2       L2_2       0.129735
K02_2       L0_2       L2_2       0.0433971

* segment 3
R0_3        n0_3       s0_3_0     0.43125
RS0_3_0     s0_3_0     s0_3_1     0.374131
LS0_3_0     s0_3_0     s0_3_1     5.8481e-10
RS0_3_1     s0_3_1     s0_3_2     1.17797
LS0_3_1     s0_3_1     s0_3_2     2.81547e-10
RS0_3_2     s0_3_2     s0_3_3     2.94153
LS0_3_2     s0_3_2     s0_3_3     1.07503e-10
RS0_3_3     s0_3_3     s0_3_4     9.06767
LS0_3_3     s0_3_3     s0_3_4     5.06723e-11
L0_3        s0_3_4     n0_4       1.64181e-10
R1_3        n1_3       s1_3_0     0.43125
RS1_3_0     s1_3_0     s1_3_1     0.374131
LS1_3_0     s1_3_0     s1_3_1     5.8481e-10
RS1_3_1     s1_3_1     s1_3_2     1.17797
LS1_3_1     s1_3_1     s1_3_2     2.81547e-10
RS1_3_2     s1_3_2     s1_3_3     2.94153
LS1_3_2     s1_3_2     s1_3_3     1.07503e-10
RS1_3_3     s1_3_3     s1_3_4     9.06767
LS1_3_3     s1_3_3     s1_3_4     5.06723e-11
L1_3        s1_3_4     n1_4       1.64181e-10
R2_3        n2_3       s2_3_0     0.43125
RS2_3_0     s2_3_0     s2_3_1     0.374131
LS2_3_0     s2_3_0     s2_3_1     5.8481e-10
RS2_3_1     s2_3_1     s2_3_2     1.17797
LS2_3_1     s2_3_1     s2_3_2     2.81547e-10
RS2_3_2     s2_3_2     s2_3_3     2.94153
LS2_3_2     s2_3_2     s2_3_3     1.07503e-10
RS2_3_3     s2_3_3     s2_3_4     9.06767
LS2_3_3     s2_3_3     s2_3_4     5.06723e-11
L2_3        s2_3_4     n2_4       1.64181e-10
K01_3       L0_3       L1_3       0.129735
K12_3       L1_3       L2_3       0.129735
K02_3       L0_3       L2_3       0.0433971

* segment 4
R0_4        n0_4       s0_4_0     0.43125
RS0_4_0     s0_4_0     s0_4_1     0.374131
LS0_4_0     s0_4_0     s0_4_1     5.8481e-10
RS0_4_1     s0_4_1     s0_4_2     1.17797
LS0_4_1     s0_4_1     s0_4_2     2.81547e-10
RS0_4_2     s0_4_2     s0_4_3     2.94153
LS0_4_2     s0_4_2     s0_4_3     1.07503e-10
RS0_4_3     s0_4_3     s0_4_4     9.06767
LS0_4_3     s0_4_3     s0_4_4     5.06723e-11
L0_4        s0_4_4     n0_5       1.64181e-10
R1_4        n1_4       s1_4_0     0.43125
RS1_4_0     s1_4_0     s1_4_1     0.374131
LS1_4_0     s1_4_0     s1_4_1     5.8481e-10
RS1_4_1     s1_4_1     s1_4_2     1.17797
LS1_4_1     s1_4_1     s1_4_2     2.81547e-10
RS1_4_2     s1_4_2     s1_4_3     2.94153
LS1_4_2     s1_4_2     s1_4_3     1.07503e-10
RS1_4_3     s1_4_3     s1_4_4     9.06767
LS1_4_3     s1_4_3     s1_4_4     5.06723e-11
L1_4        s1_4_4     n1_5       1.64181e-10
R2_4        n2_4       s2_4_0     0.43125
RS2_4_0     s2_4_0     s2_4_1     0.374131
LS2_4_0     s2_4_0     s2_4_1     5.8481e-10
RS2_4_1     s2_4_1     s2_4_2     1.17797
LS2_4_1     s2_4_1     s2_4_2     2.81547e-10
RS2_4_2     s2_4_2     s2_4_3     2.94153
LS2_4_2     s2_4_2     s2_4_3     1.07503e-10
RS2_4_3     s2_4_3     s2_4_4     9.06767
LS2_4_3     s2_4_3     s2_4_4     5.06723e-11
L2_4        s2_4_4     n2_5       1.64181e-10
K01_4       L0_4       L1_4       0.129735
K12_4       L1_4       L2_4       0.129735
K02_4       L0_4       L2_4       0.0433971

* segment 5
R0_5        n0_5       s0_5_0     0.43125
RS0_5_0     s0_5_0     s0_5_1     0.374131
LS0_5_0     s0_5_0     s0_5_1     5.8481e-10
RS0_5_1     s0_5_1     s0_5_2     1.17797
LS0_5_1     s0_5_1     s0_5_2     2.81547e-10
RS0_5_2     s0_5_2     s0_5_3     2.94153
LS0_5_2     s0_5_2     s0_5_3     1.07503e-10
RS0_5_3     s0_5_3     s0_5_4     9.06767
LS0_5_3     s0_5_3     s0_5_4     5.06723e-11
L0_5        s0_5_4     n0_6       1.64181e-10
R1_5        n1_5       s1_5_0     0.43125
RS1_5_0     s1_5_0     s1_5_1     0.374131
LS1_5_0     s1_5_0     s1_5_1     5.8481e-10
RS1_5_1     s1_5_1     s1_5_2     1.17797
LS1_5_1     s1_5_1     s1_5_2     2.81547e-10
RS1_5_2     s1_5_2     s1_5_3     2.94153
LS1_5_2     s1_5_2     s1_5_3     1.07503e-10
RS1_5_3     s1_5_3     s1_5_4     9.06767
LS1_5_3     s1_5_3     s1_5_4     5.06723e-11
L1_5        s1_5_4     n1_6       1.64181e-10
R2_5        n2_5       s2_5_0     0.43125
RS2_5_0     s2_5_0     s2_5_1     0.374131
LS2_5_0     s2_5_0     s2_5_1     5.8481e-10
RS2_5_1     s2_5_1     s2_5_2     1.17797
LS2_5_1     s2_5_1     s2_5_2     2.81547e-10
RS2_5_2     s2_5_2     s2_5_3     2.94153
LS2_5_2     s2_5_2     s2_5_3     1.07503e-10
RS2_5_3     s2_5_3     s2_5_4     9.06767
LS2_5_3     s2_5_3     s2_5_4     5.06723e-11
L2_5        s2_5_4     n2_6       1.64181e-10
K01_5       L0_5       L1_5       0.129735
K12_5       L1_5       L2_5       0.129735
K02_5       L0_5       L2_5       0.0433971

* segment 6
R0_6        n0_6       s0_6_0     0.43125
RS0_6_0     s0_6_0     s0_6_1     0.374131
LS0_6_0     s0_6_0     s0_6_1     5.8481e-10
RS0_6_1     s0_6_1     s0_6_2     1.17797
LS0_6_1     s0_6_1     s0_6_2     2.81547e-10
RS0_6_2     s0_6_2     s0_6_3     2.94153
LS0_6_2     s0_6_2     s0_6_3     1.07503e-10
RS0_6_3     s0_6_3     s0_6_4     9.06767
LS0_6_3     s0_6_3     s0_6_4     5.06723e-11
L0_6        s0_6_4     n0_7       1.64181e-10
R1_6        n1_6       s1_6_0     0.43125
RS1_6_0     s1_6_0     s1_6_1     0.374131
LS1_6_0     s1_6_0     s1_6_1     5.8481e-10
RS1_6_1     s1_6_1     s1_6_2     1.17797
LS1_6_1     s1_6_1     s1_6_2     2.81547e-10
RS1_6_2     s1_6_2     s1_6_3     2.94153
LS1_6_2     s1_6_2     s1_6_3     1.07503e-10
RS1_6_3     s1_6_3     s1_6_4     9.06767
LS1_6_3     s1_6_3     s1_6_4     5.06723e-11
L1_6        s1_6_4     n1_7       1.64181e-10
R2_6        n2_6       s2_6_0     0.43125
RS2_6_0     s2_6_0     s2_6_1     0.374131
LS2_6_0     s2_6_0     s2_6_1     5.8481e-10
RS2_6_1     s2_6_1     s2_6_2     1.17797
LS2_6_1     s2_6_1     s2_6_2     2.81547e-10
RS2_6_2     s2_6_2     s2_6_3     2.94153
LS2_6_2     s2_6_2     s2_6_3     1.07503e-10
RS2_6_3     s2_6_3     s2_6_4     9.06767
LS2_6_3     s2_6_3     s2_6_4     5.06723e-11
L2_6        s2_6_4     n2_7       1.64181e-10
K01_6       L0_6       L1_6       0.129735
K12_6       L1_6       L2_6       0.129735
K02_6       L0_6       L2_6       0.0433971

* segment 7
R0_7        n0_7       s0_7_0     0.43125
RS0_7_0     s0_7_0     s0_7_1     0.374131
LS0_7_0     s0_7_0     s0_7_1     5.8481e-10
RS0_7_1     s0_7_1     s0_7_2     1.17797
LS0_7_1     s0_7_1     s0_7_2     2.81547e-10
RS0_7_2     s0_7_2     s0_7_3     2.94153
LS0_7_2     s0_7_2     s0_7_3     1.07503e-10
RS0_7_3     s0_7_3     s0_7_4     9.06767
LS0_7_3     s0_7_3     s0_7_4     5.06723e-11
L0_7        s0_7_4     n0_8       1.64181e-10
R1_7        n1_7       s1_7_0     0.43125
RS1_7_0     s1_7_0     s1_7_1     0.374131
LS1_7_0     s1_7_0     s1_7_1     5.8481e-10
RS1_7_1     s1_7_1     s1_7_2     1.17797
LS1_7_1     s1_7_1     s1_7_2     2.81547e-10
RS1_7_2     s1_7_2     s1_7_3     2.94153
LS1_7_2     s1_7_2     s1_7_3     1.07503e-10
RS1_7_3     s1_7_3     s1_7_4     9.06767
LS1_7_3     s1_7_3     s1_7_4     5.06723e-11
L1_7        s1_7_4     n1_8       1.64181e-10
R2_7        n2_7       s2_7_0     0.43125
RS2_7_0     s2_7_0     s2_7_1     0.374131
LS2_7_0     s2_7_0     s2_7_1     5.8481e-10
RS2_7_1     s2_7_1     s2_7_2     1.17797
LS2_7_1     s2_7_1     s2_7_2     2.81547e-10
RS2_7_2     s2_7_2     s2_7_3     2.94153
LS2_7_2     s2_7_2     s2_7_3     1.07503e-10
RS2_7_3     s2_7_3     s2_7_4     9.06767
LS2_7_3     s2_7_3     s2_7_4     5.06723e-11
L2_7        s2_7_4     n2_8       1.64181e-10
K01_7       L0_7       L1_7       0.129735
K12_7       L1_7       L2_7       0.129735
K02_7       L0_7       L2_7       0.0433971

* segment 8
R0_8        n0_8       s0_8_0     0.43125
RS0_8_0     s0_8_0     s0_8_1     0.374131
LS0_8_0     s0_8_0     s0_8_1     5.8481e-10
RS0_8_1     s0_8_1     s0_8_2     1.17797
LS0_8_1     s0_8_1     s0_8_2     2.81547e-10
RS0_8_2     s0_8_2     s0_8_3     2.94153
LS0_8_2     s0_8_2     s0_8_3     1.07503e-10
RS0_8_3     s0_8_3     s0_8_4     9.06767
LS0_8_3     s0_8_3     s0_8_4     5.06723e-11
L0_8        s0_8_4     n0_9       1.64181e-10
R1_8        n1_8       s1_8_0     0.43125
RS1_8_0     s1_8_0     s1_8_1     0.374131
LS1_8_0     s1_8_0     s1_8_1     5.8481e-10
RS1_8_1     s1_8_1     s1_8_2     1.17797
LS1_8_1     s1_8_1     s1_8_2     2.81547e-10
RS1_8_2     s1_8_2     s1_8_3     2.94153
LS1_8_2     s1_8_2     s1_8_3     1.07503e-10
RS1_8_3     s1_8_3     s1_8_4     9.06767
LS1_8_3     s1_8_3     s1_8_4     5.06723e-11
L1_8        s1_8_4     n1_9       1.64181e-10
R2_8        n2_8       s2_8_0     0.43125
RS2_8_0     s2_8_0     s2_8_1     0.374131
LS2_8_0     s2_8_0     s2_8_1     5.8481e-10
RS2_8_1     s2_8_1     s2_8_2     1.17797
LS2_8_1     s2_8_1     s2_8_2     2.81547e-10
RS2_8_2     s2_8_2     s2_8_3     2.94153
LS2_8_2     s2_8_2     s2_8_3     1.07503e-10
RS2_8_3     s2_8_3     s2_8_4     9.06767
LS2_8_3     s2_8_3     s2_8_4     5.06723e-11
L2_8        s2_8_4     n2_9       1.64181e-10
K01_8       L0_8       L1_8       0.129735
K12_8       L1_8       L2_8       0.129735
K02_8       L0_8       L2_8       0.0433971

* segment 9
R0_9        n0_9       s0_9_0     0.43125
RS0_9_0     s0_9_0     s0_9_1     0.374131
LS0_9_0     s0_9_0     s0_9_1     5.8481e-10
RS0_9_1     s0_9_1     s0_9_2     1.17797
LS0_9_1     s0_9_1     s0_9_2     2.81547e-10
RS0_9_2     s0_9_2     s0_9_3     2.94153
LS0_9_2     s0_9_2     s0_9_3     1.07503e-10
RS0_9_3     s0_9_3     s0_9_4     9.06767
LS0_9_3     s0_9_3     s0_9_4     5.06723e-11
L0_9        s0_9_4     n0_10      1.64181e-10
R1_9        n1_9       s1_9_0     0.43125
RS1_9_0     s1_9_0     s1_9_1     0.374131
LS1_9_0     s1_9_0     s1_9_1     5.8481e-10
RS1_9_1     s1_9_1     s1_9_2     1.17797
LS1_9_1     s1_9_1     s1_9_2     2.81547e-10
RS1_9_2     s1_9_2     s1_9_3     2.94153
LS1_9_2     s1_9_2     s1_9_3     1.07503e-10
RS1_9_3     s1_9_3     s1_9_4     9.06767
LS1_9_3     s1_9_3     s1_9_4     5.06723e-11
L1_9        s1_9_4     n1_10      1.64181e-10
R2_9        n2_9       s2_9_0     0.43125
RS2_9_0     s2_9_0     s2_9_1     0.374131
LS2_9_0     s2_9_0     s2_9_1     5.8481e-10
RS2_9_1     s2_9_1     s2_9_2     1.17797
LS2_9_1     s2_9_1     s2_9_2     2.81547e-10
RS2_9_2     s2_9_2     s2_9_3     2.94153
LS2_9_2     s2_9_2     s2_9_3     1.07503e-10
RS2_9_3     s2_9_3     s2_9_4     9.06767
LS2_9_3     s2_9_3     s2_9_4     5.06723e-11
L2_9        s2_9_4     n2_10      1.64181e-10
K01_9       L0_9       L1_9       0.129735
K12_9       L1_9       L2_9       0.129735
K02_9       L0_9       L2_9       0.0433971

* segment 10
R0_10       n0_10      s0_10_0    0.43125
RS0_10_0    s0_10_0    s0_10_1    0.374131
LS0_10_0    s0_10_0    s0_10_1    5.8481e-10
RS0_10_1    s0_10_1    s0_10_2    1.17797
LS0_10_1    s0_10_1    s0_10_2    2.81547e-10
RS0_10_2    s0_10_2    s0_10_3    2.94153
LS0_10_2    s0_10_2    s0_10_3    1.07503e-10
RS0_10_3    s0_10_3    s0_10_4    9.06767
LS0_10_3    s0_10_3    s0_10_4    5.06723e-11
L0_10       s0_10_4    n0_11      1.64181e-10
R1_10       n1_10      s1_10_0    0.43125
RS1_10_0    s1_10_0    s1_10_1    0.374131
LS1_10_0    s1_10_0    s1_10_1    5.8481e-10
RS1_10_1    s1_10_1    s1_10_2    1.17797
LS1_10_1    s1_10_1    s1_10_2    2.81547e-10
RS1_10_2    s1_10_2    s1_10_3    2.94153
LS1_10_2    s1_10_2    s1_10_3    1.07503e-10
RS1_10_3    s1_10_3    s1_10_4    9.06767
LS1_10_3    s1_10_3    s1_10_4    5.06723e-11
L1_10       s1_10_4    n1_11      1.64181e-10
R2_10       n2_10      s2_10_0    0.43125
RS2_10_0    s2_10_0    s2_10_1    0.374131
LS2_10_0    s2_10_0    s2_10_1    5.8481e-10
RS2_10_1    s2_10_1    s2_10_2    1.17797
LS2_10_1    s2_10_1    s2_10_2    2.81547e-10
RS2_10_2    s2_10_2    s2_10_3    2.94153
LS2_10_2    s2_10_2    s2_10_3    1.07503e-10
RS2_10_3    s2_10_3    s2_10_4    9.06767
LS2_10_3    s2_10_3    s2_10_4    5.06723e-11
L2_10       s2_10_4    n2_11      1.64181e-10
K01_10      L0_10      L1_10      0.129735
K12_10      L1_10      L2_10      0.129735
K02_10      L0_10      L2_10      0.0433971

* segment 11
R0_11       n0_11      s0_11_0    0.43125
RS0_11_0    s0_11_0    s0_11_1    0.374131
LS0_11_0    s0_11_0    s0_11_1    5.8481e-10
RS0_11_1    s0_11_1    s0_11_2    1.17797
LS0_11_1    s0_11_1    s0_11_2    2.81547e-10
RS0_11_2    s0_11_2    s0_11_3    2.94153
LS0_11_2    s0_11_2    s0_11_3    1.07503e-10
RS0_11_3    s0_11_3    s0_11_4    9.06767
LS0_11_3    s0_11_3    s0_11_4    5.06723e-11
L0_11       s0_11_4    n0_12      1.64181e-10
R1_11       n1_11      s1_11_0    0.43125
RS1_11_0    s1_11_0    s1_11_1    0.374131
LS1_11_0    s1_11_0    s1_11_1    5.8481e-10
RS1_11_1    s1_11_1    s1_11_2    1.17797
LS1_11_1    s1_11_1    s1_11_2    2.81547e-10
RS1_11_2    s1_11_2    s1_11_3    2.94153
LS1_11_2    s1_11_2    s1_11_3    1.07503e-10
RS1_11_3    s1_11_3    s1_11_4    9.06767
LS1_11_3    s1_11_3    s1_11_4    5.06723e-11
L1_11       s1_11_4    n1_12      1.64181e-10
R2_11       n2_11      s2_11_0    0.43125
RS2_11_0    s2_11_0    s2_11_1    0.374131
LS2_11_0    s2_11_0    s2_11_1    5.8481e-10
RS2_11_1    s2_11_1    s2_11_2    1.17797
LS2_11_1    s2_11_1    s2_11_2    2.81547e-10
RS2_11_2    s2_11_2    s2_11_3    2.94153
LS2_11_2    s2_11_2    s2_11_3    1.07503e-10
RS2_11_3    s2_11_3    s2_11_4    9.06767
LS2_11_3    s2_11_3    s2_11_4    5.06723e-11
L2_11       s2_11_4    n2_12      1.64181e-10
K01_11      L0_11      L1_11      0.129735
K12_11      L1_11      L2_11      0.129735
K02_11      L0_11      L2_11      0.0433971

* segment 12
R0_12       n0_12      s0_12_0    0.43125
RS0_12_0    s0_12_0    s0_12_1    0.374131
LS0_12_0    s0_12_0    s0_12_1    5.8481e-10
RS0_12_1    s0_12_1    s0_12_2    1.17797
LS0_12_1    s0_12_1    s0_12_2    2.81547e-10
RS0_12_2    s0_12_2    s0_12_3    2.94153
LS0_12_2    s0_12_2    s0_12_3    1.07503e-10
RS0_12_3    s0_12_3    s0_12_4    9.06767
LS0_12_3    s0_12_3    s0_12_4    5.06723e-11
L0_12       s0_12_4    n0_13      1.64181e-10
R1_12       n1_12      s1_12_0    0.43125
RS1_12_0    s1_12_0    s1_12_1    0.374131
LS1_12_0    s1_12_0    s1_12_1    5.8481e-10
RS1_12_1    s1_12_1    s1_12_2    1.17797
LS1_12_1    s1_12_1    s1_12_2    2.81547e-10
RS1_12_2    s1_12_2    s1_12_3    2.94153
LS1_12_2    s1_12_2    s1_12_3    1.07503e-10
RS1_12_3    s1_12_3    s1_12_4    9.06767
LS1_12_3    s1_12_3    s1_12_4    5.06723e-11
L1_12       s1_12_4    n1_13      1.64181e-10
R2_12       n2_12      s2_12_0    0.43125
RS2_12_0    s2_12_0    s2_12_1    0.374131
LS2_12_0    s2_12_0    s2_12_1    5.8481e-10
RS2_12_1    s2_12_1    s2_12_2    1.17797
LS2_12_1    s2_12_1    s2_12_2    2.81547e-10
RS2_12_2    s2_12_2    s2_12_3    2.94153
LS2_12_2    s2_12_2    s2_12_3    1.07503e-10
RS2_12_3    s2_12_3    s2_12_4    9.06767
LS2_12_3    s2_12_3    s2_12_4    5.06723e-11
L2_12       s2_12_4    n2_13      1.64181e-10
K01_12      L0_12      L1_12      0.129735
K12_12      L1_12      L2_12      0.129735
K02_12      L0_12      L2_12      0.0433971

* segment 13
R0_13       n0_13      s0_13_0    0.43125
RS0_13_0    s0_13_0    s0_13_1    0.374131
LS0_13_0    s0_13_0    s0_13_1    5.8481e-10
RS0_13_1    s0_13_1    s0_13_2    1.17797
LS0_13_1    s0_13_1    s0_13_2    2.81547e-10
RS0_13_2    s0_13_2    s0_13_3    2.94153
LS0_13_2    s0_13_2    s0_13_3    1.07503e-10
RS0_13_3    s0_13_3    s0_13_4    9.06767
LS0_13_3    s0_13_3    s0_13_4    5.06723e-11
L0_13       s0_13_4    n0_14      1.64181e-10
R1_13       n1_13      s1_13_0    0.43125
RS1_13_0    s1_13_0    s1_13_1    0.374131
LS1_13_0    s1_13_0    s1_13_1    5.8481e-10
RS1_13_1    s1_13_1    s1_13_2    1.17797
LS1_13_1    s1_13_1    s1_13_2    2.81547e-10
RS1_13_2    s1_13_2    s1_13_3    2.94153
LS1_13_2    s1_13_2    s1_13_3    1.07503e-10
RS1_13_3    s1_13_3    s1_13_4    9.06767
LS1_13_3    s1_13_3    s1_13_4    5.06723e-11
L1_13       s1_13_4    n1_14      1.64181e-10
R2_13       n2_13      s2_13_0    0.43125
RS2_13_0    s2_13_0    s2_13_1    0.374131
LS2_13_0    s2_13_0    s2_13_1    5.8481e-10
RS2_13_1    s2_13_1    s2_13_2    1.17797
LS2_13_1    s2_13_1    s2_13_2    2.81547e-10
RS2_13_2    s2_13_2    s2_13_3    2.94153
LS2_13_2    s2_13_2    s2_13_3    1.07503e-10
RS2_13_3    s2_13_3    s2_13_4    9.06767
LS2_13_3    s2_13_3    s2_13_4    5.06723e-11
L2_13       s2_13_4    n2_14      1.64181e-10
K01_13      L0_13      L1_13      0.129735
K12_13      L1_13      L2_13      0.129735
K02_13      L0_13      L2_13      0.0433971

* segment 14
R0_14       n0_14      s0_14_0    0.43125
RS0_14_0    s0_14_0    s0_14_1    0.374131
LS0_14_0    s0_14_0    s0_14_1    5.8481e-10
RS0_14_1    s0_14_1    s0_14_2    1.17797
LS0_14_1    s0_14_1    s0_14_2    2.81547e-10
RS0_14_2    s0_14_2    s0_14_3    2.94153
LS0_14_2    s0_14_2    s0_14_3    1.07503e-10
RS0_14_3    s0_14_3    s0_14_4    9.06767
LS0_14_3    s0_14_3    s0_14_4    5.06723e-11
L0_14       s0_14_4    n0_15      1.64181e-10
R1_14       n1_14      s1_14_0    0.43125
RS1_14_0    s1_14_0    s1_14_1    0.374131
LS1_14_0    s1_14_0    s1_14_1    5.8481e-10
RS1_14_1    s1_14_1    s1_14_2    1.17797
LS1_14_1    s1_14_1    s1_14_2    2.81547e-10
RS1_14_2    s1_14_2    s1_14_3    2.94153
LS1_14_2    s1_14_2    s1_14_3    1.07503e-10
RS1_14_3    s1_14_3    s1_14_4    9.06767
LS1_14_3    s1_14_3    s1_14_4    5.06723e-11
L1_14       s1_14_4    n1_15      1.64181e-10
R2_14       n2_14      s2_14_0    0.43125
RS2_14_0    s2_14_0    s2_14_1    0.374131
LS2_14_0    s2_14_0    s2_14_1    5.8481e-10
RS2_14_1    s2_14_1    s2_14_2    1.17797
LS2_14_1    s2_14_1    s2_14_2    2.81547e-10
RS2_14_2    s2_14_2    s2_14_3    2.94153
LS2_14_2    s2_14_2    s2_14_3    1.07503e-10
RS2_14_3    s2_14_3    s2_14_4    9.06767
LS2_14_3    s2_14_3    s2_14_4    5.06723e-11
L2_14       s2_14_4    n2_15      1.64181e-10
K01_14      L0_14      L1_14      0.129735
K12_14      L1_14      L2_14      0.129735
K02_14      L0_14      L2_14      0.0433971

* segment 15
R0_15       n0_15      s0_15_0    0.43125
RS0_15_0    s0_15_0    s0_15_1    0.374131
LS0_15_0    s0_15_0    s0_15_1    5.8481e-10
RS0_15_1    s0_15_1    s0_15_2    1.17797
LS0_15_1    s0_15_1    s0_15_2    2.81547e-10
RS0_15_2    s0_15_2    s0_15_3    2.94153
LS0_15_2    s0_15_2    s0_15_3    1.07503e-10
RS0_15_3    s0_15_3    s0_15_4    9.06767
LS0_15_3    s0_15_3    s0_15_4    5.06723e-11
L0_15       s0_15_4    b0         1.64181e-10
R1_15       n1_15      s1_15_0    0.43125
RS1_15_0    s1_15_0    s1_15_1    0.374131
LS1_15_0    s1_15_0    s1_15_1    5.8481e-10
RS1_15_1    s1_15_1    s1_15_2    1.17797
LS1_15_1    s1_15_1    s1_15_2    2.81547e-10
RS1_15_2    s1_15_2    s1_15_3    2.94153
LS1_15_2    s1_15_2    s1_15_3    1.07503e-10
RS1_15_3    s1_15_3    s1_15_4    9.06767
LS1_15_3    s1_15_3    s1_15_4    5.06723e-11
L1_15       s1_15_4    b1         1.64181e-10
R2_15       n2_15      s2_15_0    0.43125
RS2_15_0    s2_15_0    s2_15_1    0.374131
LS2_15_0    s2_15_0    s2_15_1    5.8481e-10
RS2_15_1    s2_15_1    s2_15_2    1.17797
LS2_15_1    s2_15_1    s2_15_2    2.81547e-10
RS2_15_2    s2_15_2    s2_15_3    2.94153
LS2_15_2    s2_15_2    s2_15_3    1.07503e-10
RS2_15_3    s2_15_3    s2_15_4    9.06767
LS2_15_3    s2_15_3    s2_15_4    5.06723e-11
L2_15       s2_15_4    b2         1.64181e-10
K01_15      L0_15      L1_15      0.129735
K12_15      L1_15      L2_15      0.129735
K02_15      L0_15      L2_15      0.0433971

* node 0
C0_0        a0         0          5.33194e-14
RD0_0_0     a0         d0_0_0     119926
CD0_0_0     d0_0_0     0          1.93272e-15
RD0_0_1     a0         d0_0_1     5931.52
CD0_0_1     d0_0_1     0          1.62427e-15
C1_0        a1         0          5.33194e-14
RD1_0_0     a1         d1_0_0     119926
CD1_0_0     d1_0_0     0          1.93272e-15
RD1_0_1     a1         d1_0_1     5931.52
CD1_0_1     d1_0_1     0          1.62427e-15
C2_0        a2         0          5.33194e-14
RD2_0_0     a2         d2_0_0     119926
CD2_0_0     d2_0_0     0          1.93272e-15
RD2_0_1     a2         d2_0_1     5931.52
CD2_0_1     d2_0_1     0          1.62427e-15
CM01_0      a0         a1         3.7125e-15
CM12_0      a1         a2         3.7125e-15
CM02_0      a0         a2         3.75e-16

* node 1
C0_1        n0_1       0          1.06639e-13
RD0_1_0     n0_1       d0_1_0     59963.1
CD0_1_0     d0_1_0     0          3.86543e-15
RD0_1_1     n0_1       d0_1_1     2965.76
CD0_1_1     d0_1_1     0          3.24855e-15
C1_1        n1_1       0          1.06639e-13
RD1_1_0     n1_1       d1_1_0     59963.1
CD1_1_0     d1_1_0     0          3.86543e-15
RD1_1_1     n1_1       d1_1_1     2965.76
CD1_1_1     d1_1_1     0          3.24855e-15
C2_1        n2_1       0          1.06639e-13
RD2_1_0     n2_1       d2_1_0     59963.1
CD2_1_0     d2_1_0     0          3.86543e-15
RD2_1_1     n2_1       d2_1_1     2965.76
CD2_1_1     d2_1_1     0          3.24855e-15
CM01_1      n0_1       n1_1       7.425e-15
CM12_1      n1_1       n2_1       7.425e-15
CM02_1      n0_1       n2_1       7.5e-16

* node 2
C0_2        n0_2       0          1.06639e-13
RD0_2_0     n0_2       d0_2_0     59963.1
CD0_2_0     d0_2_0     0          3.86543e-15
RD0_2_1     n0_2       d0_2_1     2965.76
CD0_2_1     d0_2_1     0          3.24855e-15
C1_2        n1_2       0          1.06639e-13
RD1_2_0     n1_2       d1_2_0     59963.1
CD1_2_0     d1_2_0     0          3.86543e-15
RD1_2_1     n1_2       d1_2_1     2965.76
CD1_2_1     d1_2_1     0          3.24855e-15
C2_2        n2_2       0          1.06639e-13
RD2_2_0     n2_2       d2_2_0     59963.1
CD2_2_0     d2_2_0     0          3.86543e-15
RD2_2_1     n2_2       d2_2_1     2965.76
CD2_2_1     d2_2_1     0          3.24855e-15
CM01_2      n0_2       n1_2       7.425e-15
CM12_2      n1_2       n2_2       7.425e-15
CM02_2      n0_2       n2_2       7.5e-16

* node 3
C0_3        n0_3       0          1.06639e-13
RD0_3_0     n0_3       d0_3_0     59963.1
CD0_3_0     d0_3_0     0          3.86543e-15
RD0_3_1     n0_3       d0_3_1     2965.76
CD0_3_1     d0_3_1     0          3.24855e-15
C1_3        n1_3       0          1.06639e-13
RD1_3_0     n1_3       d1_3_0     59963.1
CD1_3_0     d1_3_0     0          3.86543e-15
RD1_3_1     n1_3       d1_3_1     2965.76
CD1_3_1     d1_3_1     0          3.24855e-15
C2_3        n2_3       0          1.06639e-13
RD2_3_0     n2_3       d2_3_0     59963.1
CD2_3_0     d2_3_0     0          3.86543e-15
RD2_3_1     n2_3       d2_3_1     2965.76
CD2_3_1     d2_3_1     0          3.24855e-15
CM01_3      n0_3       n1_3       7.425e-15
CM12_3      n1_3       n2_3       7.425e-15
CM02_3      n0_3       n2_3       7.5e-16

* node 4
C0_4        n0_4       0          1.06639e-13
RD0_4_0     n0_4       d0_4_0     59963.1
CD0_4_0     d0_4_0     0          3.86543e-15
RD0_4_1     n0_4       d0_4_1     2965.76
CD0_4_1     d0_4_1     0          3.24855e-15
C1_4        n1_4       0          1.06639e-13
RD1_4_0     n1_4       d1_4_0     59963.1
CD1_4_0     d1_4_0     0          3.86543e-15
RD1_4_1     n1_4       d1_4_1     2965.76
CD1_4_1     d1_4_1     0          3.24855e-15
C2_4        n2_4       0          1.06639e-13
RD2_4_0     n2_4       d2_4_0     59963.1
CD2_4_0     d2_4_0     0          3.86543e-15
RD2_4_1     n2_4       d2_4_1     2965.76
CD2_4_1     d2_4_1     0          3.24855e-15
CM01_4      n0_4       n1_4       7.425e-15
CM12_4      n1_4       n2_4       7.425e-15
CM02_4      n0_4       n2_4       7.5e-16

* node 5
C0_5        n0_5       0          1.06639e-13
RD0_5_0     n0_5       d0_5_0     59963.1
CD0_5_0     d0_5_0     0          3.86543e-15
RD0_5_1     n0_5       d0_5_1     2965.76
CD0_5_1     d0_5_1     0          3.24855e-15
C1_5        n1_5       0          1.06639e-13
RD1_5_0     n1_5       d1_5_0     59963.1
CD1_5_0     d1_5_0     0          3.86543e-15
RD1_5_1     n1_5       d1_5_1     2965.76
CD1_5_1     d1_5_1     0          3.24855e-15
C2_5        n2_5       0          1.06639e-13
RD2_5_0     n2_5       d2_5_0     59963.1
CD2_5_0     d2_5_0     0          3.86543e-15
RD2_5_1     n2_5       d2_5_1     2965.76
CD2_5_1     d2_5_1     0          3.24855e-15
CM01_5      n0_5       n1_5       7.425e-15
CM12_5      n1_5       n2_5       7.425e-15
CM02_5      n0_5       n2_5       7.5e-16

* node 6
C0_6        n0_6       0          1.06639e-13
RD0_6_0     n0_6       d0_6_0     59963.1
CD0_6_0     d0_6_0     0          3.86543e-15
RD0_6_1     n0_6       d0_6_1     2965.76
CD0_6_1     d0_6_1     0          3.24855e-15
C1_6        n1_6       0          1.06639e-13
RD1_6_0     n1_6       d1_6_0     59963.1
CD1_6_0     d1_6_0     0          3.86543e-15
RD1_6_1     n1_6       d1_6_1     2965.76
CD1_6_1     d1_6_1     0          3.24855e-15
C2_6        n2_6       0          1.06639e-13
RD2_6_0     n2_6       d2_6_0     59963.1
CD2_6_0     d2_6_0     0          3.86543e-15
RD2_6_1     n2_6       d2_6_1     2965.76
CD2_6_1     d2_6_1     0          3.24855e-15
CM01_6      n0_6       n1_6       7.425e-15
CM12_6      n1_6       n2_6       7.425e-15
CM02_6      n0_6       n2_6       7.5e-16

* node 7
C0_7        n0_7       0          1.06639e-13
RD0_7_0     n0_7       d0_7_0     59963.1
CD0_7_0     d0_7_0     0          3.86543e-15
RD0_7_1     n0_7       d0_7_1     2965.76
CD0_7_1     d0_7_1     0          3.24855e-15
C1_7        n1_7       0          1.06639e-13
RD1_7_0     n1_7       d1_7_0     59963.1
CD1_7_0     d1_7_0     0          3.86543e-15
RD1_7_1     n1_7       d1_7_1     2965.76
CD1_7_1     d1_7_1     0          3.24855e-15
C2_7        n2_7       0          1.06639e-13
RD2_7_0     n2_7       d2_7_0     59963.1
CD2_7_0     d2_7_0     0          3.86543e-15
RD2_7_1     n2_7       d2_7_1     2965.76
CD2_7_1     d2_7_1     0          3.24855e-15
CM01_7      n0_7       n1_7       7.425e-15
CM12_7      n1_7       n2_7       7.425e-15
CM02_7      n0_7       n2_7       7.5e-16

* node 8
C0_8        n0_8       0          1.06639e-13
RD0_8_0     n0_8       d0_8_0     59963.1
CD0_8_0     d0_8_0     0          3.86543e-15
RD0_8_1     n0_8       d0_8_1     2965.76
CD0_8_1     d0_8_1     0          3.24855e-15
C1_8        n1_8       0          1.06639e-13
RD1_8_0     n1_8       d1_8_0     59963.1
CD1_8_0     d1_8_0     0          3.86543e-15
RD1_8_1     n1_8       d1_8_1     2965.76
CD1_8_1     d1_8_1     0          3.24855e-15
C2_8        n2_8       0          1.06639e-13
RD2_8_0     n2_8       d2_8_0     59963.1
CD2_8_0     d2_8_0     0          3.86543e-15
RD2_8_1     n2_8       d2_8_1     2965.76
CD2_8_1     d2_8_1     0          3.24855e-15
CM01_8      n0_8       n1_8       7.425e-15
CM12_8      n1_8       n2_8       7.425e-15
CM02_8      n0_8       n2_8       7.5e-16

* node 9
C0_9        n0_9       0          1.06639e-13
RD0_9_0     n0_9       d0_9_0     59963.1
CD0_9_0     d0_9_0     0          3.86543e-15
RD0_9_1     n0_9       d0_9_1     2965.76
CD0_9_1     d0_9_1     0          3.24855e-15
C1_9        n1_9       0          1.06639e-13
RD1_9_0     n1_9       d1_9_0     59963.1
CD1_9_0     d1_9_0     0          3.86543e-15
RD1_9_1     n1_9       d1_9_1     2965.76
CD1_9_1     d1_9_1     0          3.24855e-15
C2_9        n2_9       0          1.06639e-13
RD2_9_0     n2_9       d2_9_0     59963.1
CD2_9_0     d2_9_0     0          3.86543e-15
RD2_9_1     n2_9       d2_9_1     2965.76
CD2_9_1     d2_9_1     0          3.24855e-15
CM01_9      n0_9       n1_9       7.425e-15
CM12_9      n1_9       n2_9       7.425e-15
CM02_9      n0_9       n2_9       7.5e-16

* node 10
C0_10       n0_10      0          1.06639e-13
RD0_10_0    n0_10      d0_10_0    59963.1
CD0_10_0    d0_10_0    0          3.86543e-15
RD0_10_1    n0_10      d0_10_1    2965.76
CD0_10_1    d0_10_1    0          3.24855e-15
C1_10       n1_10      0          1.06639e-13
RD1_10_0    n1_10      d1_10_0    59963.1
CD1_10_0    d1_10_0    0          3.86543e-15
RD1_10_1    n1_10      d1_10_1    2965.76
CD1_10_1    d1_10_1    0          3.24855e-15
C2_10       n2_10      0          1.06639e-13
RD2_10_0    n2_10      d2_10_0    59963.1
CD2_10_0    d2_10_0    0          3.86543e-15
RD2_10_1    n2_10      d2_10_1    2965.76
CD2_10_1    d2_10_1    0          3.24855e-15
CM01_10     n0_10      n1_10      7.425e-15
CM12_10     n1_10      n2_10      7.425e-15
CM02_10     n0_10      n2_10      7.5e-16

* node 11
C0_11       n0_11      0          1.06639e-13
RD0_11_0    n0_11      d0_11_0    59963.1
CD0_11_0    d0_11_0    0          3.86543e-15
RD0_11_1    n0_11      d0_11_1    2965.76
CD0_11_1    d0_11_1    0          3.24855e-15
C1_11       n1_11      0          1.06639e-13
RD1_11_0    n1_11      d1_11_0    59963.1
CD1_11_0    d1_11_0    0          3.86543e-15
RD1_11_1    n1_11      d1_11_1    2965.76
CD1_11_1    d1_11_1    0          3.24855e-15
C2_11       n2_11      0          1.06639e-13
RD2_11_0    n2_11      d2_11_0    59963.1
CD2_11_0    d2_11_0    0          3.86543e-15
RD2_11_1    n2_11      d2_11_1    2965.76
CD2_11_1    d2_11_1    0          3.24855e-15
CM01_11     n0_11      n1_11      7.425e-15
CM12_11     n1_11      n2_11      7.425e-15
CM02_11     n0_11      n2_11      7.5e-16

* node 12
C0_12       n0_12      0          1.06639e-13
RD0_12_0    n0_12      d0_12_0    59963.1
CD0_12_0    d0_12_0    0          3.86543e-15
RD0_12_1    n0_12      d0_12_1    2965.76
CD0_12_1    d0_12_1    0          3.24855e-15
C1_12       n1_12      0          1.06639e-13
RD1_12_0    n1_12      d1_12_0    59963.1
CD1_12_0    d1_12_0    0          3.86543e-15
RD1_12_1    n1_12      d1_12_1    2965.76
CD1_12_1    d1_12_1    0          3.24855e-15
C2_12       n2_12      0          1.06639e-13
RD2_12_0    n2_12      d2_12_0    59963.1
CD2_12_0    d2_12_0    0          3.86543e-15
RD2_12_1    n2_12      d2_12_1    2965.76
CD2_12_1    d2_12_1    0          3.24855e-15
CM01_12     n0_12      n1_12      7.425e-15
CM12_12     n1_12      n2_12      7.425e-15
CM02_12     n0_12      n2_12      7.5e-16

* node 13
C0_13       n0_13      0          1.06639e-13
RD0_13_0    n0_13      d0_13_0    59963.1
CD0_13_0    d0_13_0    0          3.86543e-15
RD0_13_1    n0_13      d0_13_1    2965.76
CD0_13_1    d0_13_1    0          3.24855e-15
C1_13       n1_13      0          1.06639e-13
RD1_13_0    n1_13      d1_13_0    59963.1
CD1_13_0    d1_13_0    0          3.86543e-15
RD1_13_1    n1_13      d1_13_1    2965.76
CD1_13_1    d1_13_1    0          3.24855e-15
C2_13       n2_13      0          1.06639e-13
RD2_13_0    n2_13      d2_13_0    59963.1
CD2_13_0    d2_13_0    0          3.86543e-15
RD2_13_1    n2_13      d2_13_1    2965.76
CD2_13_1    d2_13_1    0          3.24855e-15
CM01_13     n0_13      n1_13      7.425e-15
CM12_13     n1_13      n2_13      7.425e-15
CM02_13     n0_13      n2_13      7.5e-16

* node 14
C0_14       n0_14      0          1.06639e-13
RD0_14_0    n0_14      d0_14_0    59963.1
CD0_14_0    d0_14_0    0          3.86543e-15
RD0_14_1    n0_14      d0_14_1    2965.76
CD0_14_1    d0_14_1    0          3.24855e-15
C1_14       n1_14      0          1.06639e-13
RD1_14_0    n1_14      d1_14_0    59963.1
CD1_14_0    d1_14_0    0          3.86543e-15
RD1_14_1    n1_14      d1_14_1    2965.76
CD1_14_1    d1_14_1    0          3.24855e-15
C2_14       n2_14      0          1.06639e-13
RD2_14_0    n2_14      d2_14_0    59963.1
CD2_14_0    d2_14_0    0          3.86543e-15
RD2_14_1    n2_14      d2_14_1    2965.76
CD2_14_1    d2_14_1    0          3.24855e-15
CM01_14     n0_14      n1_14      7.425e-15
CM12_14     n1_14      n2_14      7.425e-15
CM02_14     n0_14      n2_14      7.5e-16

* node 15
C0_15       n0_15      0          1.06639e-13
RD0_15_0    n0_15      d0_15_0    59963.1
CD0_15_0    d0_15_0    0          3.86543e-15
RD0_15_1    n0_15      d0_15_1    2965.76
CD0_15_1    d0_15_1    0          3.24855e-15
C1_15       n1_15      0          1.06639e-13
RD1_15_0    n1_15      d1_15_0    59963.1
CD1_15_0    d1_15_0    0          3.86543e-15
RD1_15_1    n1_15      d1_15_1    2965.76
CD1_15_1    d1_15_1    0          3.24855e-15
C2_15       n2_15      0          1.06639e-13
RD2_15_0    n2_15      d2_15_0    59963.1
CD2_15_0    d2_15_0    0          3.86543e-15
RD2_15_1    n2_15      d2_15_1    2965.76
CD2_15_1    d2_15_1    0          3.24855e-15
CM01_15     n0_15      n1_15      7.425e-15
CM12_15     n1_15      n2_15      7.425e-15
CM02_15     n0_15      n2_15      7.5e-16

* node 16
C0_16       b0         0          5.33194e-14
RD0_16_0    b0         d0_16_0    119926
CD0_16_0    d0_16_0    0          1.93272e-15
RD0_16_1    b0         d0_16_1    5931.52
CD0_16_1    d0_16_1    0          1.62427e-15
C1_16       b1         0          5.33194e-14
RD1_16_0    b1         d1_16_0    119926
CD1_16_0    d1_16_0    0          1.93272e-15
RD1_16_1    b1         d1_16_1    5931.52
CD1_16_1    d1_16_1    0          1.62427e-15
C2_16       b2         0          5.33194e-14
RD2_16_0    b2         d2_16_0    119926
CD2_16_0    d2_16_0    0          1.93272e-15
RD2_16_1    b2         d2_16_1    5931.52
CD2_16_1    d2_16_1    0          1.62427e-15
CM01_16     b0         b1         3.7125e-15
CM12_16     b1         b2         3.7125e-15
CM02_16     b0         b2         3.75e-16
.ends channel

* ==============================================================================
* Pad and ESD capacitance, one end
* ==============================================================================
.subckt pads p0 p1 p2
CP0         p0         0          '150f*cscale'
CP1         p1         0          '150f*cscale'
CP2         p2         0          '150f*cscale'
.ends pads
