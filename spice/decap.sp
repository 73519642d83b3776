* decap: one 100 pF unit of on-die supply decoupling with its damping resistor
.subckt decap supply vss

* 4.2 ohm: two units on VDD and three on VDDQ put 2.1 and 1.4 ohm in series with the
* 200 and 300 pF, which with the 0.1 ohm, 0.2 nH package branch damp the supply resonance
* near critically (zeta 1.1 and 0.92 at tt)
Cunit supply inner {100p*cscale}
Runit inner vss {4.2*rscale}
.ends
