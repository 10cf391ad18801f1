# Deliberate antenna violation: a minimum nfet whose gate carries a 100 x 97 um metal1 plate
# with no diffusion to drain it.
file delete -force gate_plate.mag
load gate_plate
snap internal
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 mx w 0.42 l 0.15 nf 1
select clear
box 0.645um 1.40um 0.935um 3.0um
paint metal1
if {$::env(PLATE)} {
    box -50um 3.0um 50um 100um
    paint metal1
}
cellname delete (UNNAMED)
select top cell
writeall force
quit -noprompt
