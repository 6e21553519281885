MOS device of a model outside the kit
Vg1 g1 0 3.4
M1 0 g1 0 0 nch w=1u l=1u
.end
