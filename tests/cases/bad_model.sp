* a transistor whose model does not exist
V1 d 0 dc 1
M1 d d 0 0 nokit w=1u l=1u
R1 d 0 1k
.control
set num_threads=1
op
print v(d)
.endc
.end
