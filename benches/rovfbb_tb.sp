* rovfbb_tb: application circuit between port1 and port2

* SUPPLIES AND REFERENCE
.param iref27=1.15m                    $ Mr density for IC 2 in M1 at code 0
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Bref vdd18 iref I={iref27*(temper+273.15)/300.15}

* CODE BITS
Vbit2 bit2 0 {vdd18*code2}
Vbit1 bit1 0 {vdd18*code1}
Vbit0 bit0 0 {vdd18*code0}
Rbit2 bit2 b2 1k
Rbit1 bit1 b1 1k
Rbit0 bit0 b0 1k

* INPUT: DC BLOCK, OFF-CHIP GATE COIL (Q 30), PAD
Cdc port1 ng 10p
Lg ng lgm 13.2n                        $ off-chip, tunes the input with Ls
Rlg lgm rfin {2*3.14159265*2.44e9*13.2n/30}
Cpadin rfin 0 100f

* OUTPUT PAD
Cpadout port2 0 100f

xdut rfin port2 vdd vdd18 0 iref b2 b1 b0 rovfbb_lna
