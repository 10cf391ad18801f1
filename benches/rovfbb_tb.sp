* rovfbb_tb: application circuit between port1 and port2, code bits from rovfbb_code.sp

* SUPPLIES AND REFERENCES
* The chip turns both references off while PD is high. Each has the compliance
* of a real source, so ISENSE stops when its switch is open and both follow
* the 1.8 V rail as it rises.
.param iref27=0.10m                   $ three-segment replica stack: M1 at IC 2.3 at code 0
.param isense27=0.22m                 $ Ms at one eighth of M1's current at the typical code
.param isense_scale=1
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Bref vdd18 iref I={iref27*(temper+273.15)/300.15}*(1-v(pdin)/{vdd18})*max(1-exp(-v(vdd18,iref)/0.1),0)
Bsense vdd18 isense I={isense_scale*isense27*(temper+273.15)/300.15}*(1-v(pdin)/{vdd18})*max(1-exp(-v(vdd18,isense)/0.1),0)

* MODE PINS
* 1.8 V logic through 1 kOhm, as the code bits. PD may step once, at 0.1 us.
.param loop=0 pd=0 pd_after={pd}
Vloop loopin 0 {vdd18*loop}
Vpd pdin 0 pwl(0 {vdd18*pd} 0.1u {vdd18*pd} 0.101u {vdd18*pd_after})
Rloop loopin loop 1k
Rpd pdin pd 1k

* INPUT: DC BLOCK, OFF-CHIP GATE COIL (Q 30), PAD
Cdc port1 ng 10p
Lg ng lgm 13.2n                        $ off-chip, tunes the input with Ls
Rlg lgm rfin {2*3.14159265*2.44e9*13.2n/30}
Cpadin rfin 0 100f

* OUTPUT PAD
Cpadout port2 0 100f

xdut rfin port2 vdd vdd18 0 iref b2 b1 b0 loop pd isense rovfbb_lna
