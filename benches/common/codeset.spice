* code bits from .param values, 0 or vdd on each controller output
.func bit(code, k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}
vq1c1_0 q1c1_0 0 {vdd*bit(q1c1, 0)}
vq1c1_1 q1c1_1 0 {vdd*bit(q1c1, 1)}
vq1c1_2 q1c1_2 0 {vdd*bit(q1c1, 2)}
vq1c1_3 q1c1_3 0 {vdd*bit(q1c1, 3)}
vq1c1_4 q1c1_4 0 {vdd*bit(q1c1, 4)}
vq1c1_5 q1c1_5 0 {vdd*bit(q1c1, 5)}
vq1c1_6 q1c1_6 0 {vdd*bit(q1c1, 6)}
vq1c2_0 q1c2_0 0 {vdd*bit(q1c2, 0)}
vq1c2_1 q1c2_1 0 {vdd*bit(q1c2, 1)}
vq1c2_2 q1c2_2 0 {vdd*bit(q1c2, 2)}
vq1c2_3 q1c2_3 0 {vdd*bit(q1c2, 3)}
vq1c2_4 q1c2_4 0 {vdd*bit(q1c2, 4)}
vq1c2_5 q1c2_5 0 {vdd*bit(q1c2, 5)}
vq1c2_6 q1c2_6 0 {vdd*bit(q1c2, 6)}
vq1cz_0 q1cz_0 0 {vdd*bit(q1cz, 0)}
vq1cz_1 q1cz_1 0 {vdd*bit(q1cz, 1)}
vq1cz_2 q1cz_2 0 {vdd*bit(q1cz, 2)}
vq1cz_3 q1cz_3 0 {vdd*bit(q1cz, 3)}
vq1cz_4 q1cz_4 0 {vdd*bit(q1cz, 4)}
vq1cz_5 q1cz_5 0 {vdd*bit(q1cz, 5)}
vq1cz_6 q1cz_6 0 {vdd*bit(q1cz, 6)}
vq1ld_0 q1ld_0 0 {vdd*bit(q1ld, 0)}
vq1ld_1 q1ld_1 0 {vdd*bit(q1ld, 1)}
vq1ld_2 q1ld_2 0 {vdd*bit(q1ld, 2)}
vq1ld_3 q1ld_3 0 {vdd*bit(q1ld, 3)}
vq1ld_4 q1ld_4 0 {vdd*bit(q1ld, 4)}
vq2c1_0 q2c1_0 0 {vdd*bit(q2c1, 0)}
vq2c1_1 q2c1_1 0 {vdd*bit(q2c1, 1)}
vq2c1_2 q2c1_2 0 {vdd*bit(q2c1, 2)}
vq2c1_3 q2c1_3 0 {vdd*bit(q2c1, 3)}
vq2c1_4 q2c1_4 0 {vdd*bit(q2c1, 4)}
vq2c1_5 q2c1_5 0 {vdd*bit(q2c1, 5)}
vq2c1_6 q2c1_6 0 {vdd*bit(q2c1, 6)}
vq2c2_0 q2c2_0 0 {vdd*bit(q2c2, 0)}
vq2c2_1 q2c2_1 0 {vdd*bit(q2c2, 1)}
vq2c2_2 q2c2_2 0 {vdd*bit(q2c2, 2)}
vq2c2_3 q2c2_3 0 {vdd*bit(q2c2, 3)}
vq2c2_4 q2c2_4 0 {vdd*bit(q2c2, 4)}
vq2c2_5 q2c2_5 0 {vdd*bit(q2c2, 5)}
vq2c2_6 q2c2_6 0 {vdd*bit(q2c2, 6)}
vq2cz_0 q2cz_0 0 {vdd*bit(q2cz, 0)}
vq2cz_1 q2cz_1 0 {vdd*bit(q2cz, 1)}
vq2cz_2 q2cz_2 0 {vdd*bit(q2cz, 2)}
vq2cz_3 q2cz_3 0 {vdd*bit(q2cz, 3)}
vq2cz_4 q2cz_4 0 {vdd*bit(q2cz, 4)}
vq2cz_5 q2cz_5 0 {vdd*bit(q2cz, 5)}
vq2cz_6 q2cz_6 0 {vdd*bit(q2cz, 6)}
vq2ld_0 q2ld_0 0 {vdd*bit(q2ld, 0)}
vq2ld_1 q2ld_1 0 {vdd*bit(q2ld, 1)}
vq2ld_2 q2ld_2 0 {vdd*bit(q2ld, 2)}
vq2ld_3 q2ld_3 0 {vdd*bit(q2ld, 3)}
vq2ld_4 q2ld_4 0 {vdd*bit(q2ld, 4)}
vq3c1_0 q3c1_0 0 {vdd*bit(q3c1, 0)}
vq3c1_1 q3c1_1 0 {vdd*bit(q3c1, 1)}
vq3c1_2 q3c1_2 0 {vdd*bit(q3c1, 2)}
vq3c1_3 q3c1_3 0 {vdd*bit(q3c1, 3)}
vq3c1_4 q3c1_4 0 {vdd*bit(q3c1, 4)}
vq3c1_5 q3c1_5 0 {vdd*bit(q3c1, 5)}
vq3c1_6 q3c1_6 0 {vdd*bit(q3c1, 6)}
vq3c2_0 q3c2_0 0 {vdd*bit(q3c2, 0)}
vq3c2_1 q3c2_1 0 {vdd*bit(q3c2, 1)}
vq3c2_2 q3c2_2 0 {vdd*bit(q3c2, 2)}
vq3c2_3 q3c2_3 0 {vdd*bit(q3c2, 3)}
vq3c2_4 q3c2_4 0 {vdd*bit(q3c2, 4)}
vq3c2_5 q3c2_5 0 {vdd*bit(q3c2, 5)}
vq3c2_6 q3c2_6 0 {vdd*bit(q3c2, 6)}
vq3cz_0 q3cz_0 0 {vdd*bit(q3cz, 0)}
vq3cz_1 q3cz_1 0 {vdd*bit(q3cz, 1)}
vq3cz_2 q3cz_2 0 {vdd*bit(q3cz, 2)}
vq3cz_3 q3cz_3 0 {vdd*bit(q3cz, 3)}
vq3cz_4 q3cz_4 0 {vdd*bit(q3cz, 4)}
vq3cz_5 q3cz_5 0 {vdd*bit(q3cz, 5)}
vq3cz_6 q3cz_6 0 {vdd*bit(q3cz, 6)}
vq3ld_0 q3ld_0 0 {vdd*bit(q3ld, 0)}
vq3ld_1 q3ld_1 0 {vdd*bit(q3ld, 1)}
vq3ld_2 q3ld_2 0 {vdd*bit(q3ld, 2)}
vq3ld_3 q3ld_3 0 {vdd*bit(q3ld, 3)}
vq3ld_4 q3ld_4 0 {vdd*bit(q3ld, 4)}
vband band 0 {vdd*band}
