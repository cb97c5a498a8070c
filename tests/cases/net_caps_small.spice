* net_caps_small.spice    capacitor lines as Magic writes them, with known totals
.subckt small IN OUT VDD VSS
X0 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 IN VSS 1.5f
C1 mid IN 2.5e-16
C2 OUT VDD 0.5f
C3 MID VSS 300a
C4 i0 VSS 4f
.ends small
