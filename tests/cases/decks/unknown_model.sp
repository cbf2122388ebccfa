* MOSFET with a model nobody defined
V1 d 0 1
M1 d d 0 0 nosuchmodel w=1u l=1u

.control
set num_threads=1
op
print v(d)
.endc
.end
