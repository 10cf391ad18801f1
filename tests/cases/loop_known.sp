* Known loop: inverting transconductor, buffer and return resistor into a gate-like load
* The loop is open between the return node x and the gate node g, where the
* measurement puts its break. Closed, its gain is
* T = gm ro / (1 + s ro co) * zg / (zg + rr), with zg = rg || cg:
* 500 at DC (54.0 dB), crossing 1 at 0.724 MHz with 65.7 degrees of margin.
* Read into an unloaded x it is 1000, 1.59 MHz and 90.1 degrees.
.param gm=1m ro=1meg co=100p rr=10k rg=10k cg=20p

* AMPLIFIER
Gamp o 0 g 0 {gm}
Ro o 0 {ro}
Co o 0 {co}
Ebuf r 0 o 0 1
Rr r x {rr}

* GATE LOAD
Rg g 0 {rg}
Cg g 0 {cg}

* PORT
* Drives the amplifier's output as port 1 reaches the replica's gate. It must
* stay at ac 0 in a loop-gain run.
Vport p 0 dc 0 ac 0
Gport 0 o p 0 100u
.end
