* Memoryless cubic stand-in for the LNA: v(port2) = a1 v(port1) + a3 v(port1)^3
* port1 carries no current, so v(port1) is the source EMF and the tone amplitude
* at IIP3 is sqrt(4/3 a1/|a3|) = 1.633 V, 8.239 dBm available from 50 ohm.
.param a1=4 a3=-2
* The cube is a product because ngspice's ^ drops the sign of a negative base.
Bcubic port2 0 v = {a1}*v(port1) + {a3}*v(port1)*v(port1)*v(port1)
.end
