* Bench DRAM, aggressor ends and supply package

* DQ, DQS_t or DQS_c on writes
.subckt dram_termination pad vddq
Rodt pad vddq 60
Cpad pad 0 250f
.ends

* read driver, src is an ideal PWL node from 0 to VDDQ
.subckt dram_driver src pad
Rdrive src pad 40
Cpad pad 0 250f
.ends

.subckt aggressor_driver src line
Rdrive src line 40
.ends

.subckt aggressor_termination line vddq
Rodt line vddq 60
.ends

* one supply net, board to die
.subckt package_supply ideal die
Rpackage ideal mid 0.1
Lpackage mid die 0.2n
.ends
