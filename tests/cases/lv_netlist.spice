* two levels with lv devices on some nets and an HBT on others
.subckt inner a b vdd gnd
xm1 a b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm2 a b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq1 c a gnd gnd npn13G2 Nx=1
.ends
.subckt outer in out hv vdd gnd
xi1 in mid vdd gnd inner
xi2 mid out vdd gnd inner
xq2 hv in gnd gnd npn13G2 Nx=2
xr1 hv q gnd rppd w=1e-6 l=2e-6 m=1 b=0
.ends
.subckt bjtonly c b e
xq3 c b e e npn13G2 Nx=1
.ends
