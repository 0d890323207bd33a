* rc_pole: 50 ohm from IN to OUT and 1.5 pF from OUT's wiring to VSS, one pole for the loss budget's tests
.subckt lna IN OUT VDD VSS
R1 IN OUT__1 50
Rw0 OUT__1 OUT 10
Cw0 OUT__1 VSS 1.5p
R2 VDD VSS 1k
.ends lna
