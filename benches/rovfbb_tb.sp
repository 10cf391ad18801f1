* rovfbb_tb: application circuit between port1 and port2, code bits from rovfbb_code.sp

* SUPPLIES AND REFERENCE
.param iref27=0.10m                   $ three-segment replica stack: M1 at IC 2.3 at code 0
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Bref vdd18 iref I={iref27*(temper+273.15)/300.15}

* INPUT: DC BLOCK, OFF-CHIP GATE COIL (Q 30), PAD
Cdc port1 ng 10p
Lg ng lgm 13.2n                        $ off-chip, tunes the input with Ls
Rlg lgm rfin {2*3.14159265*2.44e9*13.2n/30}
Cpadin rfin 0 100f

* OUTPUT PAD
Cpadout port2 0 100f

xdut rfin port2 vdd vdd18 0 iref b2 b1 b0 rovfbb_lna
