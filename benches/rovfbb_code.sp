* rovfbb_code: trim code bits from 1.8 V logic through 1 kOhm

Vbit2 bit2 0 {vdd18*code2}
Vbit1 bit1 0 {vdd18*code1}
Vbit0 bit0 0 {vdd18*code0}
Rbit2 bit2 b2 1k
Rbit1 bit1 b1 1k
Rbit0 bit0 b0 1k
