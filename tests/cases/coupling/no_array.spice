.subckt array_core VSS
C0 xr0c0_q VSS 1e-15
