* nominal codes of the band chosen by the band parameter
.param q1c1 = {band*n1m_q1c1 + (1-band)*n4m_q1c1}
.param q1c2 = {band*n1m_q1c2 + (1-band)*n4m_q1c2}
.param q1cz = {band*n1m_q1cz + (1-band)*n4m_q1cz}
.param q1ld = {band*n1m_q1ld + (1-band)*n4m_q1ld}
.param q2c1 = {band*n1m_q2c1 + (1-band)*n4m_q2c1}
.param q2c2 = {band*n1m_q2c2 + (1-band)*n4m_q2c2}
.param q2cz = {band*n1m_q2cz + (1-band)*n4m_q2cz}
.param q2ld = {band*n1m_q2ld + (1-band)*n4m_q2ld}
.param q3c1 = {band*n1m_q3c1 + (1-band)*n4m_q3c1}
.param q3c2 = {band*n1m_q3c2 + (1-band)*n4m_q3c2}
.param q3cz = {band*n1m_q3cz + (1-band)*n4m_q3cz}
.param q3ld = {band*n1m_q3ld + (1-band)*n4m_q3ld}
