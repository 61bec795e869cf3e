.subckt block a b
xr a b sub rhigh w=0.5u l=10u
.ends block
